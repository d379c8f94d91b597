sapdet offset bench
* ==============================================================================
* offset.sp                            offset mode and dark normal mode
* ==============================================================================

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35

.include ../cells/sapdet.sp
.include pins.inc

* offset mode: amplifier input on the replica
rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* second channel in normal mode, dark, for the detector-to-replica offset
iiref2 iref2 0     10u
rref2  iref2 0     10meg
ciref2 iref2 0     1p
rtm2   tm2   0     1k
rtin2  tin2  tins  1k
cout2  vout2 0     2p
cvref2 vref2 0     2p
rrf2   rfin2 0     50
xdark  rfin2 vout2 vref2 tout2 tref2 tin2 iref2 tm2 tm2 vdd 0   sapdet

* One mismatch sample at ff_hot loses its operating point in the feedback
* string's resistor self-heating nodes, which source stepping does not
* recover. A 1 Tohm shunt on every node finds it, and moves the readings by
* about 2 uV at the input on a sample that converges without it.
.option rshunt=1e12

.control
set num_threads=1
op
let offset = 1000*(v(vout) - v(vref))/10
let dark = 1000*(v(vout2) - v(vref2))/10
let dark_detector = 1000*(v(xdark.xcore.det) - v(vref2))
let dark_vout = v(vout2)
let tail_vsd = v(vdd) - v(xdark.xcore.xamp.tail)
echo offset_mv = $&offset
echo dark_offset_mv = $&dark
echo dark_detector_mv = $&dark_detector
echo dark_vout_v = $&dark_vout
echo tail_vsd_v = $&tail_vsd
.endc

.end
