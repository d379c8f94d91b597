sapdet loop bench
* ==============================================================================
* loop.sp                              readout loop gain in every mode
* ==============================================================================
* The loop is broken at the op-amp output of the whole channel by
* Middlebrook's double injection, a series voltage in one copy of the
* channel and a shunt current in a second copy. Both sides keep their real
* loads, so no copy of the load is needed. Every mode is run with the ADC
* alone and again with the tester's probe on tout and tref (200 pF and
* 1 Gohm on each). The worst case sets the margin.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 ctester=1f

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc

* ------------------------------------------------------------------------------
* Voltage injection
* ------------------------------------------------------------------------------
rrf    rfin  0     50
xdut   rfin amp vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_opened
vbreak vout  amp   dc 0 ac 1
ctout  tout  0     {ctester}
rtout  tout  0     1g
ctref  tref  0     {ctester}
rtref  tref  0     1g

* ------------------------------------------------------------------------------
* Current injection, second channel with its own pins
* ------------------------------------------------------------------------------
iiref2 iref2 0     10u
rref2  iref2 0     10meg
ciref2 iref2 0     1p
rtm02  tm0s  tm02  1k
rtm12  tm1s  tm12  1k
rtin2  tins  tin2  1k
cout2  vout2 0     2p
cvref2 vref2 0     2p
rrf2   rfin2 0     50
xcur   rfin2 amp2 vout2 vref2 tout2 tref2 tin2 iref2 tm02 tm12 vdd 0   sapdet_opened
vshort vout2 amp2  dc 0
ishunt 0     vout2 dc 0 ac 1
ctout2 tout2 0     {ctester}
rtout2 tout2 0     1g
ctref2 tref2 0     {ctester}
rtref2 tref2 0     1g

* The offset mode's operating point at tt is lost in the feedback string's
* self-heating nodes, as in the offset bench, and a 1 Tohm shunt on every
* node finds it.
.option rshunt=1e12

.control
set num_threads=1
let margins = vector(6)
let crossings = vector(6)
let index = 0

* ADC alone, then with the tester's probe
foreach probe 1f 200p
alterparam ctester=$probe

* normal, offset and gain modes
foreach code 0 1 2
  if $code = 0
    alterparam tm0v=0
    alterparam tm1v=0
  end
  if $code = 1
    alterparam tm0v=1
    alterparam tm1v=0
  end
  if $code = 2
    alterparam tm0v=0
    alterparam tm1v=1
  end
  reset
  ac dec 40 1k 1g

  let voltage_ratio = -v(amp)/v(vout)
  let current_ratio = i(vshort)/(1 - i(vshort))
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=ugf
  let margins[index] = 180 + phase_unity
  let crossings[index] = ugf
  let index = index + 1
  destroy all
end
end

let normal = margins[0]
let offset = margins[1]
let gain = margins[2]
let normal_probed = margins[3]
let offset_probed = margins[4]
let gain_probed = margins[5]
let phase_margin_deg = vecmin(margins)
let unity_gain_hz = vecmax(crossings)
echo phase_margin_normal_deg = $&normal
echo phase_margin_offset_deg = $&offset
echo phase_margin_gain_deg = $&gain
echo phase_margin_normal_probed_deg = $&normal_probed
echo phase_margin_offset_probed_deg = $&offset_probed
echo phase_margin_gain_probed_deg = $&gain_probed
echo unity_gain_hz = $&unity_gain_hz
echo phase_margin_deg = $&phase_margin_deg
.endc

.end
