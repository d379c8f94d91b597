# =============================================================================
# sapdet_mode.tcl                     map the mode decoder to sg13g2_stdcell
# =============================================================================
# Run from the project root: yosys -c rtl/sapdet_mode.tcl
# TMPDIR must point to a writable folder because yosys-abc keeps its files there.

yosys -import

set liberty "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
set output  "build/sapdet_mode.v"
if {[info exists ::env(MODE_NETLIST)]} {
    set output $::env(MODE_NETLIST)
}

# read and synthesise
read_liberty -lib $liberty
read_slang rtl/sapdet_mode.sv
hierarchy -check -top sapdet_mode
synth -top sapdet_mode -flatten

# map to the kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Port aliases would leave assign statements with no cell behind them.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# check and write
check -assert
stat -liberty $liberty
file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nodec $output
