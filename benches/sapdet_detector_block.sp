sapdet_detector block bench
* ==============================================================================
* sapdet_detector_block.sp             responsivity of the drawn detector
* ==============================================================================
* The whole channel is held in offset mode at the corner's own temperature.
* With the amplifier's input on the replica, the detector node settles in
* nanoseconds and the shift is read straight from det against vref.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n

.include ../cells/sapdet.sp
.include pins.inc
.include rf_drive.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.control
set num_threads=1
save v(xdut.xcore.det) v(vref)
tran 1p 25n 0 1.2p
let signal = v(xdut.xcore.det) - v(vref)
meas tran det_dark avg signal from=1n  to=3n
meas tran det_rf   avg signal from=20n to=25n
let responsivity = (det_dark - det_rf)/3.1623e-6
echo responsivity_vpw = $&responsivity
.endc

.end
