# =============================================================================
# logic.mk                            mode decoder netlist from the RTL
# =============================================================================

PYTHON       ?= python3
YOSYS        ?= yosys

MODE_RTL     := rtl/sapdet_mode.sv
MODE_SCRIPT  := rtl/sapdet_mode.tcl
MODE_MAPPED  := build/sapdet_mode.v
MODE_LOG     := build/sapdet_mode.yosys.log
MODE_SPICE   := cells/sapdet_mode.sp
MODE_WRITER  := tools/write_mode_netlist.py

.PHONY: mode mode-test

mode: $(MODE_SPICE)

# synthesis
# yosys-abc writes its scratch files under TMPDIR, which must exist.
$(MODE_MAPPED): $(MODE_RTL) $(MODE_SCRIPT)
	mkdir -p $(@D)
	TMPDIR=/tmp MODE_NETLIST=$@ $(YOSYS) -q -l $(MODE_LOG) -c $(MODE_SCRIPT)

# SPICE subcircuit
$(MODE_SPICE): $(MODE_MAPPED) $(MODE_WRITER)
	$(PYTHON) $(MODE_WRITER) --source $(MODE_RTL) $< $@

mode-test:
	$(PYTHON) -m pytest -q tests/test_write_mode_netlist.py

# -----------------------------------------------------------------------------
# Logic bench
# -----------------------------------------------------------------------------

LOGIC_BENCH  := tb/sapdet_mode_tb.sv
LOGIC_RUNNER := tb/run_logic.py

.PHONY: logic-bench

# RTL and mapped gates, both counted
logic-bench: $(MODE_MAPPED) $(LOGIC_BENCH) $(LOGIC_RUNNER)
	$(PYTHON) $(LOGIC_RUNNER)
