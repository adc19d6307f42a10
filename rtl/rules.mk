# ==============================================================================
# rules.mk    Icarus builds of the soft-start sequencer
# ==============================================================================

IVERILOG      ?= iverilog
VVP           ?= vvp
IVERILOG_FLAGS = -g2012 -Wall

RTL_BUILD     = build/rtl
SOFT_START_SV = rtl/soft_start.sv
SOFT_START_TB = tb/soft_start_tb.sv

.PHONY: rtl soft_start_tb

# ------------------------------------------------------------------------------
# Co-simulation image
# ------------------------------------------------------------------------------
# d_cosim loads the first top-level module, so the image holds soft_start alone.

rtl: $(RTL_BUILD)/soft_start.vvp

$(RTL_BUILD)/soft_start.vvp: $(SOFT_START_SV)
	@command -v $(IVERILOG) >/dev/null 2>&1 || { \
	    echo "rtl/rules.mk: $(IVERILOG) not found; install Icarus Verilog or set IVERILOG" >&2; \
	    exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s soft_start -o $@ $<

# ------------------------------------------------------------------------------
# Self-checking testbench
# ------------------------------------------------------------------------------

soft_start_tb: $(RTL_BUILD)/soft_start_tb.vvp
	$(VVP) -n $<

$(RTL_BUILD)/soft_start_tb.vvp: $(SOFT_START_TB) $(SOFT_START_SV) tb/soft_start_reference.svh
	@command -v $(IVERILOG) >/dev/null 2>&1 || { \
	    echo "rtl/rules.mk: $(IVERILOG) not found; install Icarus Verilog or set IVERILOG" >&2; \
	    exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s soft_start_tb -o $@ $(filter %.sv,$^)
