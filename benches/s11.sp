sapdet s11 bench
* ==============================================================================
* s11.sp                               input reflection, 40.5 to 42.5 GHz
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35

.include ../cells/sapdet.sp
.include pins.inc

* port of 50 ohm; with 2 V behind it the incident wave at rfin is 1 V
vport  rfs   0     dc 0 ac 2
rport  rfs   rfin  50

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.control
set num_threads=1
ac lin 41 40.5g 42.5g
let reflection = db(v(rfin) - 1)
let worst = vecmax(reflection)
meas ac s11_mid_db find reflection at=41.5g
echo s11_db = $&worst

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata s11_band.dat reflection
ac lin 105 35g 48g
let reflection = db(v(rfin) - 1)
wrdata s11_wide.dat reflection
.endc

.end
