# arbti: NBTI ageing derates for sky130.
# make derates    the main job on the default profile (tt_025C_1v80 unless CORNERS is given)
# make fit        the alpha-power fit of every flavour's inverter and its held-out proof
# make check      the tests and every check that CI runs

PYTHON ?= python3
PROFILE ?= ten-year-105C
SET ?= rd-predictive
CORNERS ?= tt_025C_1v80
ifeq ($(CORNERS),all)
override CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
endif

.PHONY: derates characterise fit signoff tests pending check clean

derates: characterise signoff pending

characterise:
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m arbti characterise --corner $$corner --profile $(PROFILE) --set $(SET) || exit 1; \
	done

fit:
	$(PYTHON) -m arbti fit --profile $(PROFILE) --set $(SET)

signoff: characterise
	signoff run signoff/arbti.toml

tests:
	$(PYTHON) -m pytest -q

pending:
	$(PYTHON) -m arbti pending

check: tests fit characterise signoff pending

clean:
	rm -rf build
