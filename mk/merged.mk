# =============================================================================
# merged.mk                           extracted netlists with merged fingers
# =============================================================================

MERGED       := sapdet_detector sapdet_ptc sapdet_testmux sapdet_opamp sapdet_bias sapdet_feedback sapdet_supply
MERGED_SPICE := $(MERGED:%=build/merged/%.spice)

.PHONY: merged

merged: $(MERGED_SPICE)

# The detector's two fingers stay apart. The kit draws l and w once for
# each instance, so copies of one finger would share a draw that separate
# fingers average, and the dark residue would read wider. Each replica unit's
# two fingers are merged, since the eight units still average eight draws
# and every finger on the RF model adds about 24 equations to the rf bench.
KEEP_sapdet_detector := detrf

# Each block's own configuration extracts it, because the channel's
# configuration names these files as its extracted netlists.
build/merged/%.spice: build/gds/%.gds cells/%.sp signoff/%.toml tools/merge_fingers.py mk/merged.mk
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@ --keep $(KEEP_$*)
