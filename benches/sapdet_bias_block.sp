sapdet_bias block bench
* ==============================================================================
* sapdet_bias_block.sp                 replica-to-detector ratio of the drawn bank
* ==============================================================================

.param vdd=1.2

.include ../cells/sapdet_lines.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_bias.sp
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

* ammeters on the reference and the three mirror outputs
vpbias iref  pbias 0
videt  idet  det   0
virep  irep  rep   0
viptc  iptc  ptcr  0

* op-amp as a follower on the replica, with its tail and load on pbias
xamp   rep   out   out   iref  vdd 0         sapdet_opamp
cout   out   0     2p

.control
set num_threads=1
op

* The replica is read against the detector, so the reference's own error
* drops out. The PTC output is read against the current leaving pbias.
let ratio = i(virep)/i(videt)
let error = 100*(ratio/8 - 1)
let ptc_error = 100*(-i(viptc)/(7*i(vpbias)) - 1)
let idet = 1e6*i(videt)
let offset = 1e3*(v(det) - v(rep))
echo mirror_ratio = $&ratio
echo ratio_error_pct = $&error
echo ptc_ratio_error_pct = $&ptc_error
echo idet_ua = $&idet
echo det_rep_mv = $&offset
.endc

.end
