sapdet gain bench
* ==============================================================================
* gain.sp                              test-mode gain against normal gain
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.30 inject=0

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc
.include tester_procedure.inc

.csparam tin1 = {tin1}
.csparam tin2 = {tin2}
.csparam tin3 = {tin3}

rrf    rfin  0     50
xdut   rfin det vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_probed

* Small current drawn from the detector node into the common foot, so that
* the foot carries its usual current, as under RF, and the replica is free.
iinj   det   xdut.xdet.foot {inject}

.control
set num_threads=1
* readings kept in the constant plot, which outlives each analysis
let detector = vector(2)
let readout = vector(2)
let tester = vector(3)

* normal gain from a 100 nA step at the detector
op
let detector[0] = v(det) - v(xdut.xdet.foot)
let readout[0] = v(vout) - v(vref)
alterparam inject=100n
reset
op
let detector[1] = v(det) - v(xdut.xdet.foot)
let readout[1] = v(vout) - v(vref)

* gain mode at the tester's three tin levels. The lowest stays at 0.30 V,
* where vout = tin keeps the output NMOS out of its knee at ff_hot even on a
* die with a 3 sigma low offset.
alterparam inject=0
alterparam tm1v=1
alterparam tinv = $&tin1
reset
op
let tester[0] = v(vout)
alterparam tinv = $&tin2
reset
op
let tester[1] = v(vout)
alterparam tinv = $&tin3
reset
op
let tester[2] = v(vout)

let normal = (readout[1] - readout[0])/(detector[1] - detector[0])
let test_low = (tester[1] - tester[0])/(0.1*(tin2 - tin1))
let test_high = (tester[2] - tester[1])/(0.1*(tin3 - tin2))
let error_low = 100*abs(test_low/normal - 1)
let error_high = 100*abs(test_high/normal - 1)
let worst = max(error_low, error_high)
let bend_pct = 100*(test_high - test_low)/test_low
echo normal_gain = $&normal
echo test_gain_low = $&test_low
echo test_gain_high = $&test_high
echo error_low_pct = $&error_low
echo error_high_pct = $&error_high
echo error_pct = $&worst
echo bend_pct = $&bend_pct
.endc

.end
