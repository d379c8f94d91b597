sapdet open pins bench
* ==============================================================================
* openpins.sp                          mode pins left open at power-up
* ==============================================================================
* Two channels share a supply that ramps up in 50 ns. The first has tm0 and
* tm1 driven low, the second leaves both pins open with only their wiring
* on them, so its pull-downs alone must select normal mode. The pins ride
* up with the supply through the cells' gates until the pull-downs turn on,
* and the readout then needs about 1 us to settle, so the outputs are read
* over the last 500 ns and once more 1 us earlier to show the settling.

.param vdd=1.2 tramp=50n tstop=6u

.include ../cells/sapdet.sp

* ------------------------------------------------------------------------------
* Supply, one sense source for each channel
* ------------------------------------------------------------------------------
vsup   vdd   0     pwl(0 0 {tramp} {vdd})
vdrv   vdd   vdd1  0
vopen  vdd   vdd2  0

* ------------------------------------------------------------------------------
* Channel with the pins driven low
* ------------------------------------------------------------------------------
iiref1 iref1 0     10u
rref1  iref1 0     10meg
ciref1 iref1 0     1p
rtm01  tm01  0     1k
rtm11  tm11  0     1k
rtin1  tin1  tins  1k
cout1  vout1 0     2p
cvref1 vref1 0     2p
rrf1   rfin1 0     50
xdrv   rfin1 vout1 vref1 tout1 tref1 tin1 iref1 tm01 tm11 vdd1 0   sapdet

* ------------------------------------------------------------------------------
* Channel with the pins open
* ------------------------------------------------------------------------------
iiref2 iref2 0     10u
rref2  iref2 0     10meg
ciref2 iref2 0     1p
ctm02  tm02  0     20f
ctm12  tm12  0     20f
rtin2  tin2  tins  1k
cout2  vout2 0     2p
cvref2 vref2 0     2p
rrf2   rfin2 0     50
xopen  rfin2 vout2 vref2 tout2 tref2 tin2 iref2 tm02 tm12 vdd2 0   sapdet

* tin is open in mission mode; the tester's source stays at rest here
vtin   tins  0     0.35

.option method=gear reltol=1e-4
.save v(vout1) v(vref1) v(vout2) v(vref2) v(tm02) v(tm12) i(vdrv) i(vopen)
.tran 0.1n {tstop} 0 5n

.meas tran driven_out  avg par('v(vout1)-v(vref1)') from={tstop-500n} to={tstop}
.meas tran open_out    avg par('v(vout2)-v(vref2)') from={tstop-500n} to={tstop}
.meas tran driven_soon avg par('v(vout1)-v(vref1)') from={tstop-1.5u} to={tstop-1u}
.meas tran open_soon   avg par('v(vout2)-v(vref2)') from={tstop-1.5u} to={tstop-1u}
.meas tran driven_a    avg i(vdrv)                  from={tstop-500n} to={tstop}
.meas tran open_a      avg i(vopen)                 from={tstop-500n} to={tstop}
.meas tran pin_high    max par('max(v(tm02),v(tm12))') from={tramp} to={tstop}

.meas tran output_shift_mv param='1000*(open_out-driven_out)'
.meas tran earlier_shift_mv param='1000*(open_soon-driven_soon)'
.meas tran driven_supply_ua param='1e6*driven_a'
.meas tran open_supply_ua   param='1e6*open_a'
.meas tran supply_shift_ua  param='1e6*(open_a-driven_a)'
.meas tran open_pin_mv      param='1000*pin_high'

.end
