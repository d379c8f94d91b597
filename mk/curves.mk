# =============================================================================
# curves.mk                           datasheet curves from bench runs
# =============================================================================

CURVES_OUT         := build/signoff/curves
CURVES_LABEL       ?= $(shell git describe --always --dirty 2>/dev/null)
POWER_CSV          ?=
TEMPERATURE_CSV    ?=
TRANSISTOR_NETLIST ?=

.PHONY: curves

# The benches run in a folder apart, because signoff sim empties its folder
# first and the default folder is shared with other runs of these benches.
curves: all
	signoff sim -j 2 --out $(CURVES_OUT) $(CONFIG) s11 step --corner tt
	$(PYTHON) tools/plot_curves.py \
	  --s11  $(CURVES_OUT)/spec/s11/tt \
	  --step $(CURVES_OUT)/spec/step/tt \
	  $(if $(POWER_CSV),--power-csv $(POWER_CSV)) \
	  $(if $(TEMPERATURE_CSV),--temperature-csv $(TEMPERATURE_CSV)) \
	  $(if $(TRANSISTOR_NETLIST),--transistor-netlist $(TRANSISTOR_NETLIST)) \
	  --label "$(CURVES_LABEL)" --out doc
