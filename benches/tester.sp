sapdet tester bench
* ==============================================================================
* tester.sp                            wafer-sort test sequence, dark
* ==============================================================================

.param vdd=1.2

* the tester's meter on each access pin
.param rmeter=1g

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The first phase counts from the start of the supply ramp. Each settling
* time counts from the first edge of its phase.

* phase lengths
.param tramp    = 10u
.param tnormal  = 400u
.param toffset  = 300u
.param tlevel   = 300u
.param tdark    = 300u
.param tstore   = 300u

* edges and tester levels
.param tmode    = 100p
.param ttin     = 1u
.param tin1     = 0.30
.param tin2     = 0.33
.param tin3     = 0.47
.param tin4     = 0.50

* settling bands (0.1 mV, and 0.1% of each tin step), and the look-back of
* the second reading in each phase
.param band     = 0.1m
.param stepband = 1m
.param tcheck   = 20u

* edge times
.param toffon   = {tnormal}
.param tgainon  = {toffon + toffset}
.param tstep2   = {tgainon + tlevel}
.param tstep3   = {tstep2 + tlevel}
.param tstep4   = {tstep3 + tlevel}
.param tdarkon  = {tstep4 + tlevel}
.param tstoreon = {tdarkon + tdark}
.param tstop    = {tstoreon + tstore}

* copies for the control section
.csparam toffon   = {toffon}
.csparam tgainon  = {tgainon}
.csparam tstep2   = {tstep2}
.csparam tstep3   = {tstep3}
.csparam tstep4   = {tstep4}
.csparam tdarkon  = {tdarkon}
.csparam tstoreon = {tstoreon}
.csparam tstop    = {tstop}
.csparam tcheck   = {tcheck}
.csparam band     = {band}
.csparam stepband = {stepband}
.csparam tin1     = {tin1}
.csparam tin2     = {tin2}
.csparam tin3     = {tin3}
.csparam tin4     = {tin4}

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
+                      {tstep3} {tin2} {tstep3+ttin} {tin3}
+                      {tstep4} {tin3} {tstep4+ttin} {tin4})
rtin   tins  tin   1k

cout   vout  0     2p
cvref  vref  0     2p

* tester's probe and meter on the access pins. The probe card's relays
* take the meters off the pins for the last phase, in which the chip's ADC
* takes the stored dark reading.
ctout  tout  0     200p
ctref  tref  0     200p
vrelay relay 0     pwl(0 1 {tstoreon} 1 {tstoreon+tmode} 0)
stout  tout  mout  relay 0  relay
rtout  mout  0     {rmeter}
stref  tref  mref  relay 0  relay
rtref  mref  0     {rmeter}
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e13

* dark input
rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.option method=gear reltol=1e-4

.control
set num_threads=1
save tout tref vout vref tin tm0 tm1 vdd iref
tran 10n $&tstop 0 20n

* ------------------------------------------------------------------------------
* Phase table
* ------------------------------------------------------------------------------
* normal, offset, four tin levels, normal, normal with the meters off
compose start  values 0 $&toffon $&tgainon $&tstep2 $&tstep3 $&tstep4 $&tdarkon $&tstoreon
compose finish values $&toffon $&tgainon $&tstep2 $&tstep3 $&tstep4 $&tdarkon $&tstoreon $&tstop
compose tested values 0 0 1 1 1 1 0 0
compose stored values 0 0 0 0 0 0 0 1

* The tester reads the access pins. Gain phases read tout, the others
* tout - tref. The last phase is read by the chip's ADC on vout - vref, and
* every phase's end is also read there for comparison. Comparisons are
* written as gt, ge and le, because the control language takes > and < as
* file redirection.
let output = v(tout)
let readout = output - v(tref)
let adc = v(vout) - v(vref)
let adc_output = v(vout)
let sample = vector(length(time))

let final = vector(8)
let back = vector(8)
let settle = vector(8)
let adc_final = vector(8)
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

  * end value, at the next edge, and the look-back reading
  let last = vecmax((time le to)*sample)
  let early = vecmax((time le (to - tcheck))*sample)
  let final[phase] = reading[last]
  let back[phase] = reading[early]
  let adc_final[phase] = adc_reading[last]

  * band, 0.1% of the tin step, else 0.1 mV
  let target = final[phase]
  let bound = band
  let error = abs(reading - target)
  if tested[phase] gt 0
    if phase gt 2
      let bound = stepband*abs(target - final[phase - 1])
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
let dark_first_creep_uv = 1e6*(final[0] - back[0])
let powerup_settle_us = 1e6*settle[0]

let offset_reading_mv = 1000*final[1]
let offset_mv = offset_reading_mv/10
let offset_creep_uv = 1e6*(final[1] - back[1])
let offset_settle_us = 1e6*settle[1]

let vout_tin1_v = final[2]
let vout_tin2_v = final[3]
let vout_tin3_v = final[4]
let vout_tin4_v = final[5]
let test_gain_low = (final[3] - final[2])/(0.1*(tin2 - tin1))
let test_gain_high = (final[5] - final[4])/(0.1*(tin4 - tin3))
let creep = abs(final - back)*tested
let level_creep_uv = 1e6*vecmax(creep)
let gain_settle_us = 1e6*settle[2]
let tin2_settle_us = 1e6*settle[3]
let tin3_settle_us = 1e6*settle[4]
let tin4_settle_us = 1e6*settle[5]

let dark_mv = 1000*final[6]
let dark_creep_uv = 1e6*(final[6] - back[6])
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
let adc_gain_high = (adc_final[5] - adc_final[4])/(0.1*(tin4 - tin3))
let gain_meter_error_pct = 100*(test_gain_low/adc_gain_low - 1)

echo dark_first_mv = $&dark_first_mv
echo dark_first_creep_uv = $&dark_first_creep_uv
echo powerup_settle_us = $&powerup_settle_us
echo offset_reading_mv = $&offset_reading_mv
echo offset_mv = $&offset_mv
echo offset_creep_uv = $&offset_creep_uv
echo offset_settle_us = $&offset_settle_us
echo vout_tin1_v = $&vout_tin1_v
echo vout_tin2_v = $&vout_tin2_v
echo vout_tin3_v = $&vout_tin3_v
echo vout_tin4_v = $&vout_tin4_v
echo test_gain_low = $&test_gain_low
echo test_gain_high = $&test_gain_high
echo level_creep_uv = $&level_creep_uv
echo gain_settle_us = $&gain_settle_us
echo tin2_settle_us = $&tin2_settle_us
echo tin3_settle_us = $&tin3_settle_us
echo tin4_settle_us = $&tin4_settle_us
echo dark_mv = $&dark_mv
echo dark_creep_uv = $&dark_creep_uv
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
wrdata tester_waves.dat readout v(tout) v(tin) v(tm0) v(tm1) v(vdd) v(iref)
.endc

.end
