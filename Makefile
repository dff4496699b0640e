# arbti: NBTI ageing derates for sky130.
# make derates    the main job on the default profile (tt_025C_1v80 unless CORNERS is given, and
#                 every corner with CORNERS=all): tables, Liberty, SDC derates, signoff and the pending list
# make map        Yosys maps the small design with every written Liberty
# make fit        the alpha-power fit of every flavour's inverter and its held-out proof
# make sample     CI's fixed sample at ss and ff, and make signoff-sample its sign-off
# make bench      every case of bench/cases at the baseline's stored points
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

# CI's fixed sample of the ss and ff corners, chosen once: the three 01v8 cells fresh and aged and the
# kit's inv_2 fresh. The bench's corner cases run on it, so it keeps all three 01v8 cells.
SAMPLE_CORNERS = ss_100C_1v60 ff_n40C_1v95
SAMPLE_CELLS = arbti_inv_01v8,arbti_nand2_01v8,arbti_nor2_01v8,sky130_fd_sc_hd__inv_2
SAMPLE_FLAVOURS = 01v8
SAMPLE_CONFIGS = signoff/arbti_corners_ci.toml signoff/kitcells_corners_ci.toml

# The configurations of the corners a run builds: tt, and ss with ff
SIGNOFF_CONFIGS =
ifneq ($(filter tt_025C_1v80,$(CORNERS)),)
SIGNOFF_CONFIGS += signoff/arbti.toml signoff/arbti_hv.toml signoff/kitcells.toml
endif
ifneq ($(filter ss_100C_1v60,$(CORNERS)),)
ifneq ($(filter ff_n40C_1v95,$(CORNERS)),)
SIGNOFF_CONFIGS += signoff/arbti_corners.toml signoff/arbti_hv_corners.toml signoff/kitcells_corners.toml
endif
endif

# Each configuration is first held to what its run built, then runs whole; a failure of any fails the target.
# A kit configuration's libraries are written whole and measured first (signoff's reference check
# alone), then written without each cell whose own median passes the bound; after the whole run
# every written cell's median is checked.
define signoff_each
	$(PYTHON) -m arbti configs --profile $(PROFILE) --corners "$(1)" $(if $(2),--cells $(2)) $(3)
	@failed=0; for config in $(3); do \
	  case $$config in signoff/kitcells*) \
	    $(PYTHON) -m arbti kit-library whole $$config && signoff run $$config --only reference || { failed=1; continue; }; \
	    $(PYTHON) -m arbti kit-library leave-out $$config; status=$$?; \
	    [ $$status -eq 0 ] || failed=1; [ $$status -le 1 ] || continue;; \
	  esac; \
	  echo "signoff run $$config"; signoff run $$config || failed=1; \
	  case $$config in signoff/kitcells*) $(PYTHON) -m arbti kit-library check $$config || failed=1;; esac; \
	done; test $$failed -eq 0
endef

.PHONY: derates venv characterise derate sample sdc paths crosscheck audit fit map signoff signoff-sample \
	bench tests pending check clean

venv: $(VENV)

$(VENV):
	python3 -m venv build/venv
	$(VENV) -m pip install -q --disable-pip-version-check -e .

derates: characterise derate bench signoff pending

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

# The CI sample at ss and ff, fresh and aged, and the derates of its flavour
sample: venv
	@for corner in $(SAMPLE_CORNERS); do \
	  $(PYTHON) -m arbti characterise --corner $$corner --cells $(SAMPLE_CELLS) --profile $(PROFILE) --set $(SET) \
	    && $(PYTHON) -m arbti derate --corner $$corner --flavours $(SAMPLE_FLAVOURS) --profile $(PROFILE) || exit 1; \
	done

# Tests that read the built outputs: the derate cross-check against a separate testbench, and the
# kit cell at ff against the kit's ff table
crosscheck: derate sample
	$(PYTHON) -m pytest -q -m built

# The ageing audit of every aged netlist and table; it takes the first-order sensitivity from the fit
audit: characterise fit
	$(PYTHON) -m arbti audit --tables --profile $(PROFILE) --set $(SET)

fit: venv
	$(PYTHON) -m arbti fit --profile $(PROFILE) --set $(SET)

# Each case re-simulates the baseline's points, fresh and aged, in two decks of its own; the no-op
# case fails the target if it flags a move
bench: characterise
	$(PYTHON) -m arbti bench --all

map: characterise
	$(PYTHON) -m arbti map --profile $(PROFILE)

# The planted faults' audit takes the first-order sensitivity from the fit, so the fit comes first. A run
# of corners that no configuration covers whole fails here rather than sign off nothing.
signoff: characterise fit
	@test -n "$(strip $(SIGNOFF_CONFIGS))" || { echo "signoff: no configuration covers CORNERS=$(CORNERS);" \
	  "tt, all, and a list holding both ss_100C_1v60 and ff_n40C_1v95 are signed off"; exit 1; }
	$(call signoff_each,$(CORNERS),,$(SIGNOFF_CONFIGS))

signoff-sample: sample fit
	$(call signoff_each,$(SAMPLE_CORNERS),$(SAMPLE_CELLS),$(SAMPLE_CONFIGS))

tests: venv
	$(PYTHON) -m pytest -q

pending: venv
	$(PYTHON) -m arbti pending

check: tests fit characterise derate sample sdc paths crosscheck map audit bench signoff signoff-sample pending

# A variable of this file, for the tests that hold each configuration to what its run builds
print-%:
	@echo '$($*)'

clean:
	rm -rf build
