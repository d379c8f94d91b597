sapdet range bench
* ==============================================================================
* range.sp                             readout input range in normal mode
* ==============================================================================
* A current drawn from the detector node into the common foot moves the
* detector as RF does, with the foot's current held. The chord gain of the
* readout against its small-signal gain gives the largest detector shift
* that the output passes within 1%, read by the same reading as the model
* bench's.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 inject=0

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc

rrf    rfin  0     50
xdut   rfin det vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_probed

iinj   det   xdut.xdet.foot 0

.control
set num_threads=1

* 25 nA steps, about 0.2 mV of detector shift each, to past the output's floor
dc iinj 0 6u 25n
let detector = v(det) - v(xdut.xdet.foot)
let readout = v(vout) - v(vref)
let dark_vout = v(vout)[0]

* the reading is made by models/read_range.py from these two sweeps
set wr_singlescale
wrdata range_detector.txt detector
wrdata range_readout.txt readout
echo dark_vout_v = $&dark_vout
.endc

.end
