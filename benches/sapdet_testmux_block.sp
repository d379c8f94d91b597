sapdet_testmux block bench
* ==============================================================================
* sapdet_testmux_block.sp              divider tap ratio of the drawn mux
* ==============================================================================

.param vdd=1.2 tinv=0.20

.include ../cells/sapdet_testmux.sp
.include ../cells/sapdet_mode.sp
.include ../cells/sapdet_lines.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_bias.sp
.include ../cells/sapdet_opamp.sp
.include ../cells/sapdet_supply.sp

* ------------------------------------------------------------------------------
* Supply, reference and pins
* ------------------------------------------------------------------------------

vsup   vdd   0     {vdd}

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

* gain mode, tm1 = 1 and tm0 = 0
vtm0   tm0s  0     0
rtm0   tm0s  tm0   1k
vtm1   tm1s  0     {vdd}
rtm1   tm1s  tm1   1k

* tester's tin
vtin   tins  0     {tinv}
rtin   tins  tin   1k

* terminated RF input, no power
rrf    rfin  0     50

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xlines rfin  rfn   ptcn  ptcr 0              sapdet_lines
xptc   rfn   ptcn  ptcr  0                   sapdet_ptc
xdet   rfn   det   rep   0                   sapdet_detector
xbias  iref  det   rep   ptcr vdd 0          sapdet_bias

xsup   vdd   vddq  iref 0                     sapdet_supply
xmode  tm0 tm1 sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b vddq 0
+      sapdet_mode
xmux   det rep tin inp sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b
+      tm0 tm1 vddq 0 sapdet_testmux

* op-amp as a follower, so that inp sees its real input
xamp   inp   out   out   iref  vdd 0         sapdet_opamp
cout   out   0     2p

.control
set num_threads=1
let tap = vector(2)
let source = vector(2)

* tin at both ends of its range, as the tester applies it
op
let tap[0] = v(inp) - v(rep)
let source[0] = v(tins) - v(rep)
alterparam tinv=0.50
reset
op
let tap[1] = v(inp) - v(rep)
let source[1] = v(tins) - v(rep)

* the ratio of the two differences, so that offsets at inp cancel
let ratio = (tap[1] - tap[0])/(source[1] - source[0])
let error = 100*(ratio/0.1 - 1)
echo tap_ratio = $&ratio
echo ratio_error_pct = $&error
.endc

.end
