sapdet responsivity against power
* ==============================================================================
* sweep_power.sp                       detector responsivity, -40 to -20 dBm
* ==============================================================================
* A record outside the sign-off run (make sweep-power). Each point is a short
* transient read at the detector in offset mode, as in the drift bench.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=1u ton=4n tramp=2n

.include ../cells/sapdet.sp
.include pins.inc
.include rf_drive.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.option method=gear reltol=1e-4

.control
set num_threads=1
foreach below 40 35 30 25 20
  let watts = 1e-3*10^(-$below/10)
  alterparam prf = $&watts
  reset
  tran 1p 25n 0 1.2p
  let signal = v(xdut.xcore.det) - v(vref)
  meas tran det_dark avg signal from=1n  to=3n
  meas tran det_rf   avg signal from=20n to=25n
  let gamma = (det_dark - det_rf)/watts
  echo responsivity_vpw_minus_$below = $&gamma
  destroy all
end
.endc

.end
