# ==============================================================================
# Makefile    Build, simulate and sign off the hybrid supply
# ==============================================================================

SIGNOFF    ?= signoff
PYTHON_EXE ?= python3
CONFIGS     = $(wildcard signoff/*.toml)
CORE_GDS    = build/layout/sense_core.gds
CORE_NET    = build/extracted/sense_core_merged.spice
FLOW_WORK   = build/flow
FLOW_GDS    = $(FLOW_WORK)/results/ihp-sg13g2/soft_start/base/6_final.gds

.PHONY: all tools typ corners mc servo core seq model datasheet crossings test clean

all: rtl

include rtl/rules.mk
include model/rules.mk
include tests/rules.mk

# ------------------------------------------------------------------------------
# Tool and kit checks
# ------------------------------------------------------------------------------

tools:
	@for tool in $(SIGNOFF) ngspice $(IVERILOG) $(VVP); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "Makefile: $$tool not found" >&2; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { \
	    echo "Makefile: the ihp-sg13g2 kit is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || { \
	    echo "Makefile: ngspice's ivlng.so (d_cosim with Icarus) not found" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: tools rtl $(CORE_NET)
	$(SIGNOFF) sim signoff/hybrid.toml profile --corner tt

corners: tools rtl $(CORE_NET)
	@for corner in tt ss_cold ff_hot; do \
	    for bench in regulation ripple efficiency step psrr loop startup; do \
	        $(SIGNOFF) sim signoff/hybrid.toml $$bench --corner $$corner --samples 0 || exit 1; \
	    done; \
	done

mc: tools rtl $(CORE_NET)
	$(SIGNOFF) sim signoff/hybrid.toml regulation --corner tt --samples 8
	$(SIGNOFF) sim signoff/hybrid.toml ripple --corner tt --samples 8

# Settling of the standing-current servo after a load step, at every corner
# and switching load; the switching plateaus of the benches rest on it.
servo: tools rtl $(CORE_NET)
	$(SIGNOFF) validate benches/servo.toml
	$(SIGNOFF) sim benches/servo.toml servo_step --corner tt,ss_cold,ff_hot \
	    --at iload=0.003,0.01,0.015 --samples 0 --out build/servo -j 4

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

core: $(CORE_NET)
	$(SIGNOFF) run signoff/core.toml --only drc,lvs,pex

$(CORE_GDS): layout/sense_core.py ip/sense_core.sp ip/class_ab.sp ip/conveyor.sp
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/sense_core.py $@

# picture for the documents, committed
doc/sense_core.png: $(CORE_GDS) layout/draw_png.py
	$(PYTHON_EXE) layout/draw_png.py $< $@

# Magic writes each finger as a device; the merged netlist is what benches run.
$(CORE_NET): $(CORE_GDS) layout/merge_fingers.py
	$(SIGNOFF) extract -D merged= signoff/core.toml sense_core
	$(PYTHON) layout/merge_fingers.py build/extracted/sense_core.spice $@

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# The testbenches hold the reset test. Each flow run starts afresh in build/flow.

seq: soft_start_tb soft_start_model_tb
	flow/run_flow.sh
	$(PYTHON) flow/flow_figures.py $(FLOW_WORK)

$(FLOW_GDS): $(SOFT_START_SV) $(wildcard flow/*)
	flow/run_flow.sh

# picture for the documents, committed
doc/soft_start_routed.png: $(FLOW_GDS) layout/draw_png.py
	$(PYTHON_EXE) layout/draw_png.py $< $@

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The model bench characterises the blocks at each corner and leaves the
# model's arguments in its run folders. The sweep then runs the model with
# them: efficiency against load and a seeded 1 ms load sequence per corner,
# into build/model.

MODEL_RUNS = $(MODEL_BUILD)/characterised

model: tools rtl model-images $(CORE_NET)
	$(SIGNOFF) sim signoff/hybrid.toml model --corner tt,ss_cold,ff_hot --samples 0 \
	    --out $(MODEL_RUNS) -j 3 || echo "make model: the model bench missed a row; the sweep checks its parameters"
	$(PYTHON) model/sweep.py $(MODEL_BUILD) $(MODEL_RUNS)/spec/model

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Written from the last signoff run of both configurations and the model's
# sweep; make test and make model first.

datasheet: tools rtl $(CORE_NET)
	@$(PYTHON_EXE) -c "import matplotlib" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet matplotlib
	$(SIGNOFF) validate doc/plots/plots.toml
	$(SIGNOFF) sim doc/plots/plots.toml ripple_wave step_wave startup_wave psrr_wave \
	    --corner tt --samples 0 --out build/plots -j 4
	$(PYTHON_EXE) doc/datasheet.py doc/datasheet.md

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# A long sweep of every block bench at the crossings of the ranges, run by
# hand before the corners are closed and never in CI. Each crossing keeps its
# own folder, because signoff empties the output folder first.

CROSS_OUT     = build/signoff/cross
CROSS_BENCHES = bias_divider level_shifter_levels power_stage_loads comparator_trip \
                conveyor_gain class_ab_gout ota_coupling ota_headroom \
                inner_loop_pass inner_loop_sink linear_loop

# Every crossing runs even where an earlier one misses a row, so that one
# pass records them all; the target fails at the end if any crossing did.
CROSSINGS = "benches/crossings.toml $(CROSS_BENCHES) --corner ss_cold --at temp=85 --out $(CROSS_OUT)/ss_85" \
            "benches/crossings.toml $(CROSS_BENCHES) --corner ff_hot --at temp=-20 --out $(CROSS_OUT)/ff_m20" \
            "benches/crossings.toml $(CROSS_BENCHES) --corner ff_hot --at vdd=1.6 --out $(CROSS_OUT)/ff_1v6" \
            "benches/crossings.toml $(CROSS_BENCHES) --corner ff_wcs --out $(CROSS_OUT)/ff_wcs" \
            "benches/crossings.toml $(CROSS_BENCHES) --corner ss_bcs --out $(CROSS_OUT)/ss_bcs" \
            "benches/crossings.toml level_shifter_levels --corner ss_cold --at vdd=2.0 --out $(CROSS_OUT)/ls_ss_2v0" \
            "signoff/core.toml sense --corner ss_cold --at temp=85 --out $(CROSS_OUT)/sense_ss_85" \
            "signoff/core.toml sense --corner ff_hot --at temp=-20 --out $(CROSS_OUT)/sense_ff_m20" \
            "signoff/core.toml sense --corner ff_hot --at vdd=1.6 --out $(CROSS_OUT)/sense_ff_1v6" \
            "benches/crossings_core.toml sense --corner ff_wcs,ss_bcs --out $(CROSS_OUT)/sense_passives"

crossings: tools rtl $(CORE_NET)
	$(SIGNOFF) validate benches/crossings.toml
	$(SIGNOFF) validate benches/crossings_core.toml
	@runs=0; missed=0; \
	for crossing in $(CROSSINGS); do \
	    runs=$$((runs + 1)); \
	    echo "$(SIGNOFF) sim $$crossing --samples 0 -j 2"; \
	    $(SIGNOFF) sim $$crossing --samples 0 -j 2 || missed=$$((missed + 1)); \
	done; \
	echo "crossings: $$missed of $$runs runs missed a row or failed"; \
	test $$missed -eq 0

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

test: tools rtl soft_start_tb check-measures check-model-measures check-layout check-trunks check-flow check-datasheet $(CORE_NET)
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
