# ==============================================================================
# Makefile    Build, simulate and sign off the hybrid supply
# ==============================================================================

SIGNOFF ?= signoff
CONFIGS  = $(wildcard signoff/*.toml)

.PHONY: all tools typ corners mc core test clean

all: rtl

include rtl/rules.mk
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

typ: tools rtl
	$(SIGNOFF) sim signoff/hybrid.toml profile --corner tt

corners: tools rtl
	@for corner in tt ss_cold ff_hot; do \
	    for bench in regulation ripple efficiency step psrr loop startup; do \
	        $(SIGNOFF) sim signoff/hybrid.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

mc: tools rtl
	$(SIGNOFF) sim signoff/hybrid.toml regulation --corner tt --samples 8
	$(SIGNOFF) sim signoff/hybrid.toml ripple --corner tt --samples 8

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
CORE_GDS    = build/layout/sense_core.gds
CORE_NET    = build/extracted/sense_core_merged.spice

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
# Sign-off
# ------------------------------------------------------------------------------

test: tools rtl soft_start_tb check-measures check-layout $(CORE_NET)
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
