sapdet_detector block bench
* ==============================================================================
* sapdet_detector_block.sp             conversion of the drawn detector
* ==============================================================================
* The whole channel is held in offset mode at the corner's own temperature,
* so the amplifier's input sits on the replica and the detector node settles
* in nanoseconds. The detector's shift (det against vref) is referred to the
* square of the 41 GHz amplitude at its own port rfn, which leaves out how
* much of the available power the lines and PTC network bring to that port.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n

.include ../cells/sapdet.sp
.include pins.inc
.include rf_drive.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* KLU, readings equal to the default solver's within 1e-4
.option klu

.control
set num_threads=1
save v(xdut.xcore.det) v(vref) v(xdut.rfn)
tran 1p 45n 0 1.2p

* detector shift, early and late
let signal = v(xdut.xcore.det) - v(vref)
meas tran det_dark  avg signal from=1n  to=3n
meas tran det_early avg signal from=20n to=25n
meas tran det_late  avg signal from=40n to=45n
let shift = det_dark - det_late
let creep = 100*(det_early - det_late)/shift

* 41 GHz amplitude at rfn over the late window, 205 whole periods
let phase = 2*pi*41e9*time
let in_phase = v(xdut.rfn)*cos(phase)
let quadrature = v(xdut.rfn)*sin(phase)
meas tran rfn_cos integ in_phase   from=40n to=45n
meas tran rfn_sin integ quadrature from=40n to=45n
let rfn_peak = 2*sqrt(rfn_cos^2 + rfn_sin^2)/5e-9

let conversion = shift/rfn_peak^2
let network = rfn_peak^2/3.1623e-6
let responsivity = shift/3.1623e-6
let shift_mv = 1e3*shift
let rfn_peak_mv = 1e3*rfn_peak
echo shift_mv = $&shift_mv
echo creep_pct = $&creep
echo rfn_peak_mv = $&rfn_peak_mv
echo rfn_v2_per_w = $&network
echo responsivity_vpw = $&responsivity
echo conversion_per_v = $&conversion
.endc

.end
