# =============================================================================
# dark_slot.mk                        recovery after a 41 GHz burst
# =============================================================================

DARK_SLOT_OUT := build/records/dark_slot

.PHONY: dark-slot

# one run a corner, side by side
dark-slot: all
	signoff sim -j 3 --out $(DARK_SLOT_OUT) $(RECORDS) dark_slot --corner tt,ss_cold,ff_hot
