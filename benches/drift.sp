sapdet drift bench
* ==============================================================================
* drift.sp                             responsivity at 0, 27 and 100 C
* ==============================================================================
* The reference current moves by the 1% that the pin allows over temperature,
* low when cold and high when hot, which lowers the hot responsivity.
*
* The channel is held in offset mode, with the detector's gate to the
* amplifier open. In normal mode the amplifier's input and loop make the
* detector node settle over some 200 ns, and the DC shift is the same within
* 0.5% once settled, because neither load draws DC.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n

.include ../cells/sapdet.sp
.include pins.inc
.include rf_drive.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* KLU factors the matrix in a third of the time of the default solver
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(xdut.xcore.det) v(vref)
let gamma = vector(3)
let index = 0
foreach celsius 27 0 100
  option temp=$celsius
  let side = ($celsius - 27)/abs($celsius - 27 + 1e-9)
  let iref_now = 10e-6*(1 + 0.01*side)
  alter iiref = $&iref_now
  tran 1p 25n 0 1.2p
  let signal = v(xdut.xcore.det) - v(vref)
  meas tran det_dark avg signal from=1n  to=3n
  meas tran det_rf   avg signal from=20n to=25n
  let gamma[index] = (det_dark - det_rf)/3.1623e-6
  let index = index + 1
  destroy all
end
let g27 = gamma[0]
let g0 = gamma[1]
let g100 = gamma[2]
let drift0 = 100*(g0/g27 - 1)
let drift100 = 100*(g100/g27 - 1)
let worst = max(abs(drift0), abs(drift100))
echo responsivity_27c_vpw = $&g27
echo responsivity_0c_vpw = $&g0
echo responsivity_100c_vpw = $&g100
echo drift_0c_pct = $&drift0
echo drift_100c_pct = $&drift100
echo drift_pct = $&worst
.endc

.end
