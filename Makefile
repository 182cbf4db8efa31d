# ==============================================================================
# Makefile  Build, conversion and test targets of Wastherm
# ==============================================================================

PYTHON_SYSTEM ?= /usr/bin/python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
IVERILOG      ?= iverilog
PDK_ROOT      ?= /opt/pdk
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL           := rtl/wastherm_ctrl.sv
COSIM         := build/rtl/wastherm_ctrl_cosim.vvp
MODEL         := build/model/wastherm_model_run.vvp

# The transistor conversion of the convert bench runs 128 cycles, so the
# co-simulated controller is built with that length. The first_conversion
# bench runs a second build of 16 cycles.
COSIM_CYCLES  := 128
FIRST_CYCLES  := 16
COSIM_FIRST   := build/rtl/wastherm_ctrl_cosim_$(FIRST_CYCLES).vvp

.PHONY: all venv gds layout-plot convert logic flow plots pytest signoff test clean

all: venv $(COSIM) $(COSIM_FIRST) $(MODEL) gds

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Controller for co-simulation, and the model
# ------------------------------------------------------------------------------

$(COSIM): rtl/wastherm_ctrl_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Pwastherm_ctrl_cosim.CYCLES=$(COSIM_CYCLES) -o $@ $^

$(COSIM_FIRST): rtl/wastherm_ctrl_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Pwastherm_ctrl_cosim.CYCLES=$(FIRST_CYCLES) -o $@ $^

$(MODEL): model/wastherm_model_run.sv model/wastherm_model.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Layouts of the drawn blocks
# ------------------------------------------------------------------------------

KLAYOUT_ENV   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes its preprocessed modules to $TMPDIR under
# fixed names and deletes them after loading, so two KLayout runs at once (the
# fault builds run side by side) delete each other's files. Each run gets its
# own TMPDIR.
KLAYOUT_RUN   = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_ENV) klayout -zz -r $(1); \
		st=$$?; rm -rf $$tmp; exit $$st

gds: build/gds/ptat_core.gds build/gds/sc_frontend.gds build/gds/ota.gds build/gds/comparator.gds

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(call KLAYOUT_RUN,$<)

layout-plot: gds
	$(call KLAYOUT_RUN,layout/plot.py)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff keeps a command's output in its command.log until the command ends,
# so the lines that ngspice runs print there are followed while it runs.
CONVERT_OUT   := build/convert

convert: all
	rm -rf $(CONVERT_OUT)
	@signoff sim signoff/wastherm.toml convert --corner tt --at temp=27 --out $(CONVERT_OUT) & sim=$$!; \
	    until log=$$(ls $(CONVERT_OUT)/spec/convert/*/command.log 2>/dev/null) || ! kill -0 $$sim 2>/dev/null; do \
	        sleep 1; \
	    done; \
	    test -z "$$log" || tail -n +1 -F --pid=$$sim $$log 2>/dev/null | grep --line-buffered -E '^(ngspice|note):'; \
	    wait $$sim

logic: venv
	$(PYTHON) -m wastherm.logic

flow: venv
	$(PYTHON) -m wastherm.flow --threads 2

# Plots of the documents, from the runs of a sign-off folder
PLOTS_FROM ?= build/signoff/wastherm/spec

plots: venv
	$(PYTHON) -m wastherm.plots $(PLOTS_FROM) --out doc

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Sweeps outside CI, recorded under records/
# ------------------------------------------------------------------------------

# A sweep's runs may miss a row; the record states each miss, and the
# record step exits non-zero after writing it.

SWEEPS           := build/sweeps
CROSSINGS        := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := ratio startup supply core_loop beta ota_loop comparator \
                    startup_mismatch ota_offset comparator_offset
RAMP_CORNERS     := tt ss_cold ff_hot
RAMPS            := 1u 10u 100u 1m
MISMATCH_BENCHES := startup_mismatch ota_offset comparator_offset
SWEEP_JOBS       ?= 3

.PHONY: crossings supply_ramps mismatch trim_mismatch noise

crossings: all
	mkdir -p $(SWEEPS)/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
	        --out $(SWEEPS)/crossings/$$corner > $(SWEEPS)/crossings/$$corner.log 2>&1 || true; \
	done
	for corner in $(CROSSINGS); do \
	    signoff sim sweeps/crossings.toml clockgen --corner $$corner -j 3 \
	        --out $(SWEEPS)/crossings/clockgen_$$corner > $(SWEEPS)/crossings/clockgen_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m wastherm.record crossings --config sweeps/crossings.toml --out records/crossings.txt \
	    --title "Crossing runs of each block's shortest bench (core from its extracted layout, other blocks from their schematics)" --command "make crossings" \
	    --note "Crossings (sweeps/crossings.toml): ss_cold is ss MOS, 0 C, 1.08 V, passives wcs; ff_hot_low is ff MOS, 85 C, 1.08 V, passives bcs;" \
	    --note "ss_bcs is ss MOS, 0 C, 1.08 V, passives bcs; ff_wcs is ff MOS, 85 C, 1.32 V, passives wcs." \
	    --note "Rows held at tt alone are run and printed, and their misses are not counted." \
	    --note "The mismatch benches run with nominal devices here, so their rows are left out and only their figures are printed." \
	    --note "The clock generator ran on cells/clockgen.sp of commit $$(git log -1 --format=%h -- cells/clockgen.sp)$$(git diff --quiet HEAD -- cells/clockgen.sp || echo ', with uncommitted changes')." \
	    $(foreach corner,$(CROSSINGS),$(corner)=$(SWEEPS)/crossings/$(corner).log) \
	    $(foreach corner,$(CROSSINGS),clockgen/$(corner)=$(SWEEPS)/crossings/clockgen_$(corner).log)

supply_ramps: all
	mkdir -p $(SWEEPS)/ramps
	for corner in $(RAMP_CORNERS); do for ramp in $(RAMPS); do \
	    signoff sim sweeps/supply_ramps.toml supply_ramp --corner $$corner --at ramp=$$ramp -j 1 \
	        --out $(SWEEPS)/ramps/$${corner}_$$ramp > $(SWEEPS)/ramps/$${corner}_$$ramp.log 2>&1 || true; \
	done; done
	$(PYTHON) -m wastherm.record ramps --out records/supply_ramps.txt \
	    --title "Core start-up after supply ramps (core from its extracted layout); settling timed from the end of the ramp" \
	    --command "make supply_ramps" \
	    $(foreach corner,$(RAMP_CORNERS),$(foreach ramp,$(RAMPS),$(corner)/$(ramp)=$(SWEEPS)/ramps/$(corner)_$(ramp).log))

mismatch: all
	mkdir -p $(SWEEPS)
	signoff sim signoff/wastherm.toml $(MISMATCH_BENCHES) --samples 200 -j $(SWEEP_JOBS) \
	    --out $(SWEEPS)/mismatch > $(SWEEPS)/mismatch.log 2>&1 || true
	$(PYTHON) -m wastherm.record mismatch --config signoff/wastherm.toml --folder $(SWEEPS)/mismatch/spec \
	    --figure startup_mismatch.vbe_mv --figure startup_mismatch.dvbe_mv \
	    --title "Mismatch sweep of 200 samples at tt, 1.2 V and 27 C (core, front end, OTA and comparator from their extracted layouts)" --command "make mismatch" \
	    --out records/mismatch.txt mismatch=$(SWEEPS)/mismatch.log

trim_mismatch: all
	mkdir -p $(SWEEPS)
	signoff sim signoff/wastherm.toml trim --samples 200 -j $(SWEEP_JOBS) \
	    --out $(SWEEPS)/trim_mismatch > $(SWEEPS)/trim_mismatch.log 2>&1 || true
	$(PYTHON) -m wastherm.record mismatch --config signoff/wastherm.toml --folder $(SWEEPS)/trim_mismatch/spec \
	    --figure trim.error_signed_c --figure trim.step_c --figure trim.count_0c --figure trim.count_85c \
	    --figure trim.vos --figure trim.vc --figure trim.r \
	    --title "Trimmed reading of the model over 200 mismatch samples at tt, 1.2 V (core, front end, OTA and comparator from their extracted layouts)" \
	    --command "make trim_mismatch" \
	    --note "Every sample fits the model's parameters to its own block runs, trims at 10 and 75 C and reads 0 to 85 C on a 0.25 C grid." \
	    --out records/trim_mismatch.txt mismatch=$(SWEEPS)/trim_mismatch.log

# Noise estimate at tt, .noise from the powered-up state
noise: all
	mkdir -p $(SWEEPS)
	signoff sim sweeps/noise.toml noise --corner tt -j 1 \
	    --out $(SWEEPS)/noise > $(SWEEPS)/noise.log 2>&1 || true
	$(PYTHON) -m wastherm.record noise --out records/noise.txt \
	    --title "Noise estimate at tt, 1.2 V and 27 C (core, front end, OTA and comparator from their extracted layouts)" \
	    --command "make noise" \
	    --note "ngspice has no periodic noise analysis, so the noise figures are estimates from .noise at the static operating point of each phase." \
	    --note "kT/C is computed from the capacitance of the kit's cap_cmim at this corner." \
	    --note "Wide band: sample-to-sample noise, averaged over the transfers of a conversion. Low band: common to every sample of a conversion." \
	    --note "The reading noise takes each wide band with twice its kT/C, over 1024(1 - mu) dVBE and 1024 mu VBE transfers, plus the low bands whole." \
	    --note "The OTA's noise is read at the summing node against vcm, in unity feedback through the integrator reset, which errs high against a transfer." \
	    --note "It enters each transfer as the OTA's offset does, alpha-weighted on dVBE transfers, its wide band averaged and its low band whole." \
	    --note "Noise below 1 Hz, the OTA's flicker noise among it, is left out: it moves successive readings together, as a drift that the trim does not remove." \
	    --note "The wide-band noise of vcm, against which the top plates sample and give up their charge, is not included." \
	    tt=$(SWEEPS)/noise.log
