# =============================================================================
# layout.mk                           drawn blocks from the layout script
# =============================================================================

KLAYOUT       ?= klayout
LAYOUT_SCRIPT := layout/sapdet_layout.py
DRAWN         := sapdet_detector sapdet_ptc sapdet_testmux sapdet_opamp sapdet_feedback sapdet_bias sapdet_supply
DRAWN_GDS     := $(DRAWN:%=build/gds/%.gds)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# One KLayout at a time on the machine. Two processes that load the kit's
# SG13_dev PCells together can break its via_stack module, and the sign-off's
# fault builds run in copies of the project, so the lock lives outside it.
KLAYOUT_LOCK  ?= /tmp/sapdet-klayout.lock

.PHONY: layout

layout: $(DRAWN_GDS)

build/gds/%.gds: $(LAYOUT_SCRIPT)
	mkdir -p $(@D)
	flock $(KLAYOUT_LOCK) $(KLAYOUT) -zz -r $(LAYOUT_SCRIPT) -rd cell=$* -rd out=$@
