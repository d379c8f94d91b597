sapdet tester bench
* ==============================================================================
* tester.sp                            wafer-sort test sequence, dark
* ==============================================================================

.param vdd=1.2

* the tester's meter on each access pin
.param rmeter=1g

.include tester_procedure.inc

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Every phase waits, then reads over its last taverage. The first phase
* counts from the start of the supply ramp. Each settling time counts from
* the first edge of its phase.

.param tramp    = 10u
.param tmode    = 100p
.param ttin     = 1u

* settling bands: 0.1 mV, 0.1% of each tin step, and 1e-5 of the level
* behind the tip resistors
.param band     = 0.1m
.param stepband = 1m
.param tipband  = 1e-5
.param tcheck   = 20u

* edge times
.param tphase   = {twait + taverage}
.param toffon   = {tpowerup + taverage}
.param tgainon  = {toffon + tphase}
.param tstep2   = {tgainon + tphase}
.param tstep3   = {tstep2 + tphase}
.param ttipon   = {tstep3 + tphase}
.param tdarkon  = {ttipon + ttip + taverage}
.param tstoreon = {tdarkon + tphase}
.param tstop    = {tstoreon + tphase}

* copies for the control section
.csparam toffon   = {toffon}
.csparam tgainon  = {tgainon}
.csparam tstep2   = {tstep2}
.csparam tstep3   = {tstep3}
.csparam ttipon   = {ttipon}
.csparam tdarkon  = {tdarkon}
.csparam tstoreon = {tstoreon}
.csparam tstop    = {tstop}
.csparam taverage = {taverage}
.csparam tcheck   = {tcheck}
.csparam band     = {band}
.csparam stepband = {stepband}
.csparam tipband  = {tipband}
.csparam tin1     = {tin1}
.csparam tin2     = {tin2}
.csparam tin3     = {tin3}
.csparam ratio_floor = {ratio_floor}

.include ../cells/sapdet.sp

* ------------------------------------------------------------------------------
* Pin drive
* ------------------------------------------------------------------------------
* The impedances and loads of pins.inc, with the tester's edges in place of
* its static levels. tin follows the supply up so that no pin is driven
* above vdd while the supply ramps. The reference sink is on from the start,
* as on a tester, so iref starts about 0.45 V below ground.

vsup   vdd   0     pwl(0 0 {tramp} {vdd})

iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

vtm0   tm0s  0     pwl(0 0 {toffon} 0 {toffon+tmode} {vdd}
+                      {tgainon} {vdd} {tgainon+tmode} 0)
rtm0   tm0s  tm0   1k
vtm1   tm1s  0     pwl(0 0 {tgainon} 0 {tgainon+tmode} {vdd}
+                      {tdarkon} {vdd} {tdarkon+tmode} 0)
rtm1   tm1s  tm1   1k
vtin   tins  0     pwl(0 0 {tramp} {tin1}
+                      {tstep2} {tin1} {tstep2+ttin} {tin2}
+                      {tstep3} {tin2} {tstep3+ttin} {tin3})
rtin   tins  tin   1k

cout   vout  0     2p
cvref  vref  0     2p

* ------------------------------------------------------------------------------
* Probe card
* ------------------------------------------------------------------------------
* A tip resistor at each access needle, bypassed by a relay except in the
* meter check, then the card's 200 pF and the meter behind its own relay.
* The meters' relays open for the last phase, in which the chip's ADC
* takes the stored dark reading.

vbypass bypass 0   pwl(0 1 {ttipon} 1 {ttipon+tmode} 0 {tdarkon} 0 {tdarkon+tmode} 1)
vrelay relay 0     pwl(0 1 {tstoreon} 1 {tstoreon+tmode} 0)

rtipo  tout  cardo {rtip}
stipo  tout  cardo bypass 0 relay
ctout  cardo 0     200p
stout  cardo mout  relay  0 relay
rtout  mout  0     {rmeter}

rtipr  tref  cardr {rtip}
stipr  tref  cardr bypass 0 relay
ctref  cardr 0     200p
stref  cardr mref  relay  0 relay
rtref  mref  0     {rmeter}

.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

* dark input
rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.option method=gear reltol=1e-4

.control
set num_threads=1
save cardo cardr vout vref tin tm0 tm1 vdd iref
tran 50n $&tstop 0 50n

* ------------------------------------------------------------------------------
* Phase table
* ------------------------------------------------------------------------------
* normal, offset, three tin levels, the top level behind the tip resistors,
* normal, normal with the meters off
compose start  values 0 $&toffon $&tgainon $&tstep2 $&tstep3 $&ttipon $&tdarkon $&tstoreon
compose finish values $&toffon $&tgainon $&tstep2 $&tstep3 $&ttipon $&tdarkon $&tstoreon $&tstop
compose tested values 0 0 1 1 1 1 0 0
compose stored values 0 0 0 0 0 0 0 1

* The meter reads the card's side of the access pins. Gain phases read
* tout, the others tout - tref. The last phase is read by the chip's ADC on
* vout - vref, and every phase is also read there for comparison.
* Comparisons are written as gt, ge and le, because the control language
* takes > and < as file redirection.
let output = v(cardo)
let readout = output - v(cardr)
let adc = v(vout) - v(vref)
let adc_output = v(vout)
let sample = vector(length(time))
let final = vector(8)
let back = vector(8)
let settle = vector(8)
let adc_final = vector(8)
let ref_final = vector(8)
let phase = 0
repeat 8
  let from = start[phase]
  let to = finish[phase]

  * reading of this phase
  if tested[phase] gt 0
    let reading = output
    let adc_reading = adc_output
  else
    let reading = readout
    let adc_reading = adc
  end
  if stored[phase] gt 0
    let reading = adc
  end

  * average over the phase's last taverage, from the running integral
  let first = vecmax((time le (to - taverage))*sample)
  let last = vecmax((time le to)*sample)
  let span = time[last] - time[first]
  let area = integ(reading)
  let final[phase] = (area[last] - area[first])/span
  let area = integ(adc_reading)
  let adc_final[phase] = (area[last] - area[first])/span
  let area = integ(v(cardr))
  let ref_final[phase] = (area[last] - area[first])/span
  let early = vecmax((time le (to - taverage - tcheck))*sample)
  let back[phase] = reading[early]

  * band: 0.1% of the tin step, 1e-5 of the level behind the tips, else 0.1 mV
  let target = reading[last]
  let bound = band
  let error = abs(reading - target)
  if tested[phase] gt 0
    if phase gt 2
      let bound = stepband*abs(target - final[phase - 1])
    end
    if phase eq 5
      let bound = tipband*abs(target)
    end
  end

  * last exit from the band, interpolated, none if the reading never left it
  let outside = (error gt bound)*(time ge from)*(time le to)
  let settle[phase] = 0
  if vecmax(outside) gt 0
    let k = vecmax(outside*sample)
    let fraction = (error[k] - bound)/(error[k] - error[k + 1])
    let settle[phase] = time[k] + fraction*(time[k + 1] - time[k]) - from
  end

  let phase = phase + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let dark_first_mv = 1000*final[0]
let powerup_settle_us = 1e6*settle[0]

let offset_reading_mv = 1000*final[1]
let offset_mv = offset_reading_mv/10
let offset_settle_us = 1e6*settle[1]

let vout_tin1_v = final[2]
let vout_tin2_v = final[3]
let vout_tin3_v = final[4]
let test_gain_low = (final[3] - final[2])/(0.1*(tin2 - tin1))
let test_gain_high = (final[4] - final[3])/(0.1*(tin3 - tin2))
let gain_bend_pct = 100*(test_gain_high/test_gain_low - 1)
let creep = abs(final - back)*tested
let level_creep_uv = 1e6*vecmax(creep)
let gain_settle_us = 1e6*settle[2]
let tin2_settle_us = 1e6*settle[3]
let tin3_settle_us = 1e6*settle[4]

* meter check behind the tip resistors, on each pin
let tip_ratio_out = final[5]/final[4]
let tip_ratio_ref = ref_final[5]/ref_final[4]
let tip_settle_us = 1e6*settle[5]
let below = (tip_ratio_out lt ratio_floor) + (tip_ratio_ref lt ratio_floor)
let meter_caught = below gt 0

let dark_mv = 1000*final[6]
let dark_settle_us = 1e6*settle[6]
let dark_repeat_uv = 1e6*(final[6] - final[0])

* the stored reading, and the meter's error on each reading against the ADC
let dark_stored_mv = 1000*final[7]
let dark_stored_creep_uv = 1e6*(final[7] - back[7])
let dark_stored_settle_us = 1e6*settle[7]
let dark_meter_error_uv = 1e6*(final[6] - final[7])
let dark_relay_shift_uv = 1e6*(adc_final[6] - final[7])
let offset_meter_error_uv = 1e6*(final[1] - adc_final[1])
let adc_gain_low = (adc_final[3] - adc_final[2])/(0.1*(tin2 - tin1))
let adc_gain_high = (adc_final[4] - adc_final[3])/(0.1*(tin3 - tin2))
let gain_meter_error_pct = 100*(test_gain_low/adc_gain_low - 1)

echo dark_first_mv = $&dark_first_mv
echo powerup_settle_us = $&powerup_settle_us
echo offset_reading_mv = $&offset_reading_mv
echo offset_mv = $&offset_mv
echo offset_settle_us = $&offset_settle_us
echo vout_tin1_v = $&vout_tin1_v
echo vout_tin2_v = $&vout_tin2_v
echo vout_tin3_v = $&vout_tin3_v
echo test_gain_low = $&test_gain_low
echo test_gain_high = $&test_gain_high
echo gain_bend_pct = $&gain_bend_pct
echo level_creep_uv = $&level_creep_uv
echo gain_settle_us = $&gain_settle_us
echo tin2_settle_us = $&tin2_settle_us
echo tin3_settle_us = $&tin3_settle_us
echo tip_ratio_out = $&tip_ratio_out
echo tip_ratio_ref = $&tip_ratio_ref
echo tip_settle_us = $&tip_settle_us
echo meter_caught = $&meter_caught
echo dark_mv = $&dark_mv
echo dark_settle_us = $&dark_settle_us
echo dark_repeat_uv = $&dark_repeat_uv
echo dark_stored_mv = $&dark_stored_mv
echo dark_stored_creep_uv = $&dark_stored_creep_uv
echo dark_stored_settle_us = $&dark_stored_settle_us
echo dark_meter_error_uv = $&dark_meter_error_uv
echo dark_relay_shift_uv = $&dark_relay_shift_uv
echo offset_meter_error_uv = $&offset_meter_error_uv
echo adc_gain_low = $&adc_gain_low
echo adc_gain_high = $&adc_gain_high
echo gain_meter_error_pct = $&gain_meter_error_pct

* waveforms for inspection
set wr_singlescale
set wr_vecnames
wrdata tester_waves.dat readout v(cardo) v(cardr) v(tin) v(tm0) v(tm1) v(vdd) v(iref)
.endc

.end
