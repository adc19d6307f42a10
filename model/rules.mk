# ==============================================================================
# rules.mk    Icarus builds of the loop model and its benches
# ==============================================================================

MODEL_BUILD = build/model
MODEL_SV    = model/hybrid_loop.sv model/loop_measure.sv

.PHONY: model-images soft_start_model_tb

define need_icarus
@command -v $(IVERILOG) >/dev/null 2>&1 || { \
    echo "model/rules.mk: $(IVERILOG) not found; install Icarus Verilog or set IVERILOG" >&2; \
    exit 1; }
@mkdir -p $(@D)
endef

# ------------------------------------------------------------------------------
# Model benches
# ------------------------------------------------------------------------------

model-images: $(MODEL_BUILD)/loop_tb.vvp $(MODEL_BUILD)/sequence_tb.vvp

$(MODEL_BUILD)/loop_tb.vvp: $(MODEL_SV) model/loop_tb.sv
	$(need_icarus)
	$(IVERILOG) $(IVERILOG_FLAGS) -s loop_tb -o $@ $^

$(MODEL_BUILD)/sequence_tb.vvp: $(MODEL_SV) model/sequence_tb.sv
	$(need_icarus)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequence_tb -o $@ $^

# ------------------------------------------------------------------------------
# Sequencer around the model
# ------------------------------------------------------------------------------
# The bench checks logic and switch states, so it takes the 1 ns step between
# switching events.

soft_start_model_tb: $(MODEL_BUILD)/soft_start_model_tb.vvp
	$(VVP) -n $< +coarse_ns=1.0

$(MODEL_BUILD)/soft_start_model_tb.vvp: $(SOFT_START_SV) model/hybrid_loop.sv tb/soft_start_model_tb.sv tb/soft_start_reference.svh
	$(need_icarus)
	$(IVERILOG) $(IVERILOG_FLAGS) -s soft_start_model_tb -o $@ $(filter %.sv,$^)
