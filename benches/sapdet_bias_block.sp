sapdet_bias block bench
* ==============================================================================
* sapdet_bias_block.sp                 mirror ratios of the drawn bias bank
* ==============================================================================

.param vdd=1.2

.include ../cells/sapdet_lines.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_bias.sp
.include ../cells/sapdet_supply.sp
.include ../cells/sapdet_opamp.sp

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsup   vdd   0     {vdd}

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

* terminated RF input, no power
rrf    rfin  0     50

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xlines rfin  rfn   ptcn  ptcr 0              sapdet_lines
xptc   rfn   ptcn  ptcr  0                   sapdet_ptc
xdet   rfn   det   rep   0                   sapdet_detector
xbias  pbias idet  irep  iptc vdd 0          sapdet_bias
xsup   vdd   vddq  iref 0                     sapdet_supply

* ammeters on the reference and the three mirror outputs
vpbias iref  pbias 0
videt  idet  det   0
virep  irep  rep   0
viptc  iptc  ptcr  0

* op-amp as a follower on the replica, with its tail and load on pbias
xamp   rep   out   out   iref  vdd 0         sapdet_opamp
cout   out   0     2p

* extra detector current for the offset's slope, off for the ratio reading
iprobe 0     det   0

.control
set num_threads=1
* det - rep kept in the constant plot, which outlives each analysis
let offset = vector(2)
op

* Detector and replica sit on the real detector block, so both mirrors see
* the drain voltages of the channel. The replica is read against the
* detector, so the reference's own error drops out of mirror_ratio. The PTC
* output is read against the current leaving pbias.
let ratio = i(virep)/i(videt)
let error = 100*(ratio/8 - 1)
let ptc_error = 100*(-i(viptc)/(7*i(vpbias)) - 1)
let idet = 1e6*i(videt)
let iptc = 1e6*i(viptc)
let offset[0] = 1e3*(v(det) - v(rep))
let dark = offset[0]
let det_v = v(det)
let rep_v = v(rep)
let ptcr_v = v(ptcr)
echo mirror_ratio = $&ratio
echo ratio_error_pct = $&error
echo ptc_ratio_error_pct = $&ptc_error
echo idet_ua = $&idet
echo iptc_ua = $&iptc
echo det_rep_mv = $&dark
echo det_v = $&det_v
echo rep_v = $&rep_v
echo ptcr_v = $&ptcr_v

* slope of det - rep against the ratio, from 1% more detector current
let step = 0.01*i(videt)
alter iprobe = $&step
op
let offset[1] = 1e3*(v(det) - v(rep))
let slope = offset[1] - offset[0]
echo offset_per_pct_mv = $&slope
.endc

.end
