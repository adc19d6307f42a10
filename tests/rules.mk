# ==============================================================================
# rules.mk    Known-answer tests of the bench measurements
# ==============================================================================

PYTHON ?= python3

.PHONY: check-measures

check-measures:
	$(PYTHON) tests/run_measures.py
