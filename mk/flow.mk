# =============================================================================
# flow.mk                             placed and routed mode decoder
# =============================================================================

FLOW_SCRIPT  := flow/run_flow.sh

.PHONY: flow flow-test

# The script runs the whole flow afresh from the RTL on every call.
flow:
	bash $(FLOW_SCRIPT)

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_reports.py
