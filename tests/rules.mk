# ==============================================================================
# rules.mk    Known-answer tests of the bench measurements
# ==============================================================================

PYTHON ?= python3

.PHONY: check-measures check-layout check-flow

check-measures:
	$(PYTHON) tests/run_measures.py

check-layout:
	$(PYTHON) tests/test_merge_fingers.py

check-flow:
	$(PYTHON) tests/test_flow_figures.py
