# =============================================================================
# dark_slot.mk                        recovery after a 41 GHz burst
# =============================================================================

DARK_SLOT_OUT      := build/records/dark_slot
DARK_SLOT_LONG_OUT := build/records/dark_slot_long

.PHONY: dark-slot dark-slot-long

# one run a corner, side by side
dark-slot: all
	signoff sim -j 3 --out $(DARK_SLOT_OUT) $(RECORDS) dark_slot --corner tt,ss_cold,ff_hot

# slot-long bursts through the stand-in, two corners side by side
dark-slot-long: all
	signoff sim -j 2 --out $(DARK_SLOT_LONG_OUT) $(RECORDS) dark_slot_long --corner tt,ss_cold
