# ==============================================================================
# rules.mk    Known-answer tests of the bench measurements
# ==============================================================================

PYTHON ?= python3

.PHONY: check-measures check-layout check-trunks check-flow

check-measures:
	$(PYTHON) tests/run_measures.py

check-layout:
	$(PYTHON) tests/test_merge_fingers.py
	$(PYTHON_EXE) tests/test_trunk_check.py

# supply trunks of the drawn core against the kit's current limits
check-trunks: $(CORE_GDS)
	$(PYTHON_EXE) layout/trunk_check.py $(CORE_GDS)

check-flow:
	$(PYTHON) tests/test_flow_figures.py
