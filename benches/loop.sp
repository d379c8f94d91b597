readout loop gain broken at the op-amp output
* ==============================================================================
* loop.sp                              readout loop gain and phase margin
* ==============================================================================
* The loop is opened at the op-amp output by a large L (DC closed, AC open),
* and the test signal enters the load side through a large C. The op-amp
* output drives a copy of its load (2 pF and a feedback string) so that it
* sees the same impedance as in the closed loop.

.include ../cells/sapdet_bias.sp
.include ../cells/sapdet_opamp.sp
.include ../cells/sapdet_feedback.sp

.param vcm = 0.33

* ------------------------------------------------------------------------------
* supply and reference current
* ------------------------------------------------------------------------------
vsup   vdd   0     {vdd}
iref   pbias 0     10u
rref   pbias 0     10meg
cref   pbias 0     1p

xbias  pbias idet irep iptc vdd    sapdet_bias
vdet   idet  0     {vcm}
vrep   irep  0     {vcm}
vptc   iptc  0     0.45

* ------------------------------------------------------------------------------
* replica and detector side
* ------------------------------------------------------------------------------
* Stand-in for the replica: a DC level behind 1.7 kohm of rppd, the replica's
* resistance at 100 C. Replace it by sapdet_detector once that cell exists.
vrlev  rlev  0     {vcm}
xrrep  rlev  vref  0     rppd w=1u l=6.5u
cvref  vref  0     2p

* detector path, 15 kohm isolation and about 3 kohm of gate in one rppd
vdlev  dlev  0     {vcm}
xrdet  dlev  inp   0     rppd w=1u l=68u

* copy of the replica for the load copy
xrrepc rlev  vrefc 0     rppd w=1u l=6.5u
cvrefc vrefc 0     2p

* ------------------------------------------------------------------------------
* amplifier and loop break
* ------------------------------------------------------------------------------
xamp   inp   fb    amp   pbias vdd 0  sapdet_opamp

lbreak amp   vout  1e9
cbreak vout  test  1
vtest  test  0     dc 0 ac 1

* closed-loop load
xfb    vout  fb    vref  0      sapdet_feedback
cload  vout  0     2p

* load copy on the op-amp output
xfbc   amp   fbc   vrefc 0      sapdet_feedback
cloadc amp   0     2p

.control
* defaults stand if a measure fails, so a lost crossing reads as a failure
let ugf         = -1
let phase_unity = -999

op
ac dec 40 1 1g

let loopgain = -v(amp)/v(vout)
let gain_db  = db(loopgain)
let phase    = 180/pi*cph(loopgain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_unity find phase at=ugf

let phase_margin_deg = 180 + phase_unity
let unity_gain_hz    = ugf
let dc_loop_gain_db  = gain_db[0]
print phase_margin_deg
print unity_gain_hz
print dc_loop_gain_db
.endc

.end
