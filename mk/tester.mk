# =============================================================================
# tester.mk                           wafer-sort sequence on the channel
# =============================================================================

TESTER_OUT := build/records/tester

.PHONY: tester

tester: all
	signoff sim --out $(TESTER_OUT) $(RECORDS) tester --corner tt,slow_cold
