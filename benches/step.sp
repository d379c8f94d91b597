sapdet step bench
* ==============================================================================
* step.sp                              readout settling after a detector step
* ==============================================================================
* A 100 nA step is drawn from the detector node into the common foot in
* normal mode, about the detector's shift at -25 dBm. The settled change
* comes from two operating points, so the transient's reading is held
* against the true final value.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 inject=0
.param istep=100n tstep=200n

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc

rrf    rfin  0     50
xdut   rfin det vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_probed

* settled levels by operating point, then the step with a 1 ns edge
ihold  det   xdut.xdet.foot {inject}
istep  det   xdut.xdet.foot pwl(0 0 {tstep} 0 {tstep+1n} {istep})

.option method=gear reltol=1e-4

.control
set num_threads=1
let settled = vector(2)

op
let settled[0] = v(vout) - v(vref)
alterparam inject=100n
reset
op
let settled[1] = v(vout) - v(vref)

alterparam inject=0
reset
save vout vref
tran 1n 1.3u
let readout = v(vout) - v(vref)
let change = settled[1] - settled[0]
let change_mv = 1000*change
meas tran start avg readout from=150n to=200n
meas tran at200n find readout at=400n
meas tran at500n find readout at=700n
meas tran at1u   find readout at=1.2u
let error_200n = 100*(at200n - settled[1])/change
let error_500n = 100*(at500n - settled[1])/change
let error_1u = 100*(at1u - settled[1])/change
let start_error = 100*(start - settled[0])/change
echo step_change_mv = $&change_mv
echo start_error_pct = $&start_error
echo error_200n_pct = $&error_200n
echo error_500n_pct = $&error_500n
echo error_pct = $&error_1u

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step_readout.dat readout
.endc

.end
