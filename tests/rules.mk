# ==============================================================================
# rules.mk    Known-answer tests of the bench measurements
# ==============================================================================

PYTHON ?= python3

.PHONY: check-measures check-model-measures check-layout check-trunks check-flow check-datasheet

check-measures:
	$(PYTHON) tests/run_measures.py

# The loop bench at a load that never trips the comparator must stop on the
# missing lx edges.
check-model-measures: $(MODEL_BUILD)/model_measure_tb.vvp $(MODEL_BUILD)/loop_tb.vvp
	$(VVP) -n $(MODEL_BUILD)/model_measure_tb.vvp
	@$(VVP) -n $(MODEL_BUILD)/loop_tb.vvp +iload=0.0003 +window_us=1 >$(MODEL_BUILD)/no_edges.log 2>&1; \
	status=$$?; \
	if [ $$status -eq 0 ] || ! grep -q "no lx rising edge" $(MODEL_BUILD)/no_edges.log; then \
	    echo "tests/rules.mk: loop_tb did not stop without lx edges (exit $$status)" >&2; \
	    cat $(MODEL_BUILD)/no_edges.log >&2; \
	    exit 1; \
	fi
	@echo "loop_tb stops without lx edges"

$(MODEL_BUILD)/model_measure_tb.vvp: model/loop_measure.sv tests/model_measure_tb.sv
	$(need_icarus)
	$(IVERILOG) $(IVERILOG_FLAGS) -s model_measure_tb -o $@ $^

check-layout:
	$(PYTHON) tests/test_merge_fingers.py
	$(PYTHON_EXE) tests/test_trunk_check.py

# supply trunks of the drawn core against the kit's current limits
check-trunks: $(CORE_GDS)
	$(PYTHON_EXE) layout/trunk_check.py $(CORE_GDS)

check-flow:
	$(PYTHON) tests/test_flow_figures.py

check-datasheet:
	$(PYTHON) tests/test_datasheet.py
