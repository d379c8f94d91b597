sapdet power bench
* ==============================================================================
* power.sp                             supply power, normal mode, dark
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35

.include ../cells/sapdet.sp
.include pins.inc

rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.option method=gear reltol=1e-4
.tran 0.1n 200n

.meas tran supply_a avg i(vsup) from=100n to=200n
.meas tran power_uw  param='-supply_a*vdd*1e6'

.end
