sapdet_feedback block bench
* ==============================================================================
* sapdet_feedback_block.sp             feedback ratio of the drawn string
* ==============================================================================

.param vdd=1.2 vdiff=5m

.include ../cells/sapdet_feedback.sp
.include ../cells/sapdet_opamp.sp
.include ../cells/sapdet_bias.sp
.include ../cells/sapdet_supply.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_lines.sp

* ------------------------------------------------------------------------------
* Supply, reference and stimulus
* ------------------------------------------------------------------------------

vsup   vdd   0     {vdd}

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

* terminated RF input, no power
rrf    rfin  0     50

* inp is stepped from 5 mV above the replica to 5 mV below it, which keeps
* the output within 50 mV of the replica and off the output NMOS's knee.
vdiff  inp   ref   {vdiff}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xlines rfin  rfn   ptcn  ptcr 0              sapdet_lines
xptc   rfn   ptcn  ptcr  0                   sapdet_ptc
xdet   rfn   det   ref   0                   sapdet_detector
xbias  iref  det   ref   ptcr vdd 0          sapdet_bias
xsup   vdd   vddq  iref 0                     sapdet_supply

xamp   inp   fb    out   iref vdd 0          sapdet_opamp
xfb    out   fb    ref   tout tref 0         sapdet_feedback

* ADC inputs
cadco  out   0     2p
cadcr  ref   0     2p

.control
set num_threads=1
let input = vector(2)
let output = vector(2)
let tap = vector(2)

* two points, so that the amplifier's offset cancels
op
let input[0] = v(inp) - v(ref)
let output[0] = v(out) - v(ref)
let tap[0] = v(fb) - v(ref)
alterparam vdiff=-5m
reset
op
let input[1] = v(inp) - v(ref)
let output[1] = v(out) - v(ref)
let tap[1] = v(fb) - v(ref)

* string ratio, and the closed-loop gain that adds the op-amp's own error
let ratio = (tap[1] - tap[0])/(output[1] - output[0])
let ratio_error = 100*(ratio/0.1 - 1)
let gain = (output[1] - output[0])/(input[1] - input[0])
let gain_error = 100*(gain/10 - 1)
echo ref_v = $&v(ref)
echo string_ratio = $&ratio
echo ratio_error_pct = $&ratio_error
echo closed_loop_gain = $&gain
echo gain_error_pct = $&gain_error
.endc

.end
