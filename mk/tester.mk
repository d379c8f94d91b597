# =============================================================================
# tester.mk                           wafer-sort sequence on the channel
# =============================================================================

TESTER_OUT := build/records/tester

.PHONY: tester

# The test gain at sort over process, then the sequence with meters of
# 10 Mohm, 90 Mohm (just below the bound), 100 Mohm and 1 Gohm on the access
# pins, about 8 minutes of CPU a run.
tester: all
	signoff sim --out $(TESTER_OUT)_sort $(RECORDS) gain --corner tt,sort_fast,sort_slow
	signoff sim -j 3 --out $(TESTER_OUT) $(RECORDS) tester --corner tt,slow_cold \
	  --at rmeter=10meg,90meg,100meg,1g
