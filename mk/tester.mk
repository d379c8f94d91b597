# =============================================================================
# tester.mk                           wafer-sort sequence on the channel
# =============================================================================

TESTER_OUT := build/records/tester

.PHONY: tester

# meters of 10 Mohm, 100 Mohm and 1 Gohm on the access pins
tester: all
	signoff sim -j 3 --out $(TESTER_OUT) $(RECORDS) tester --corner tt,slow_cold \
	  --at rmeter=10meg,100meg,1g
