# arbti: NBTI ageing derates for sky130.
# make derates    the main job on the default profile (tt_025C_1v80 unless CORNERS is given):
#                 tables, Liberty, SDC derates, signoff and the pending list
# make map        Yosys maps the small design with every written Liberty
# make fit        the alpha-power fit of every flavour's inverter and its held-out proof
# make check      the tests and every check that CI runs

# The pinned Python packages live in a venv under build/, made on first use; .ci/run makes the same one
VENV = build/venv/bin/python
PYTHON ?= $(VENV)
PROFILE ?= ten-year-105C
SET ?= rd-predictive
CORNERS ?= tt_025C_1v80
ifeq ($(CORNERS),all)
override CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
endif

.PHONY: derates venv characterise derate sdc paths crosscheck audit fit map signoff tests pending check clean

venv: $(VENV)

$(VENV):
	python3 -m venv build/venv
	$(VENV) -m pip install -q --disable-pip-version-check -e .

derates: characterise derate signoff pending

characterise: venv
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m arbti characterise --corner $$corner --profile $(PROFILE) --set $(SET) || exit 1; \
	done

derate: characterise
	@for corner in $(CORNERS); do \
	  $(PYTHON) -m arbti derate --corner $$corner --profile $(PROFILE) || exit 1; \
	done

# OpenSTA reads each fresh Liberty with its SDC
sdc: derate
	$(PYTHON) -m arbti sdc --profile $(PROFILE)

# One inverter per flavour, fresh Liberty plus SDC against its aged netlist, and the six-cell chain
# with and without met1 wires in three ways against its transistor-level twin
paths: derate
	$(PYTHON) -m arbti paths --profile $(PROFILE)

# Tests that read the built outputs: the derate cross-check against a separate testbench
crosscheck: derate
	$(PYTHON) -m pytest -q -m built

# The ageing audit of every aged netlist and table; it takes alpha, gamma and V_th0 from the fit
audit: characterise fit
	$(PYTHON) -m arbti audit --tables --profile $(PROFILE) --set $(SET)

fit: venv
	$(PYTHON) -m arbti fit --profile $(PROFILE) --set $(SET)

map: characterise
	$(PYTHON) -m arbti map --profile $(PROFILE)

# Every configuration runs whole, and a failure of any fails the target. The planted faults' audit
# takes alpha, gamma and V_th0 from the fit, so the fit comes first.
SIGNOFF_CONFIGS = signoff/arbti.toml signoff/arbti_hv.toml signoff/kitcells.toml
signoff: characterise fit
	@failed=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || failed=1; \
	done; test $$failed -eq 0

tests: venv
	$(PYTHON) -m pytest -q

pending: venv
	$(PYTHON) -m arbti pending

check: tests fit characterise derate sdc paths crosscheck map audit signoff pending

clean:
	rm -rf build
