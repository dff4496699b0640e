# arbti: NBTI ageing derates for sky130.
# make derates    the main job on the default profile (tt_025C_1v80 unless CORNERS is given)
# make map        Yosys maps the small design with every written Liberty
# make fit        the alpha-power fit of every flavour's inverter and its held-out proof
# make check      the tests and every check that CI runs

PYTHON ?= python3
PROFILE ?= ten-year-105C
SET ?= rd-predictive
CORNERS ?= tt_025C_1v80
ifeq ($(CORNERS),all)
override CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
endif

.PHONY: derates characterise fit map signoff tests pending check clean

derates: characterise signoff pending

characterise:
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m arbti characterise --corner $$corner --profile $(PROFILE) --set $(SET) || exit 1; \
	done

fit:
	$(PYTHON) -m arbti fit --profile $(PROFILE) --set $(SET)

map: characterise
	$(PYTHON) -m arbti map --profile $(PROFILE)

# Both configurations run whole, and a failure of either fails the target
signoff: characterise
	signoff run signoff/arbti.toml; first=$$?; signoff run signoff/arbti_hv.toml; second=$$?; \
	  test $$first -eq 0 && test $$second -eq 0

tests:
	$(PYTHON) -m pytest -q

pending:
	$(PYTHON) -m arbti pending

check: tests fit characterise map signoff pending

clean:
	rm -rf build
