sapdet reading against crest factor
* ==============================================================================
* crest.sp                             channel reading of multi-tone inputs
* ==============================================================================
* Five cases run in turn on one mismatch draw, each in offset mode at the
* same average available power: dark, CW, a two-tone at 41 +- 0.1 GHz,
* eight tones 50 MHz apart with equal phases, and sixteen tones 25 MHz apart
* with the fixed phases below (400 MHz wide, about 9 dB of crest). Every
* case reads det - vref over the same two windows of 40 ns, which hold
* whole envelope periods of each case (5, 20 and 40 ns), and the dark run's
* readings over the same windows are taken off.
*
* The sixteen phases are numpy's default_rng(721) drawn uniformly over 0 to
* 360 degrees and rounded. Sixteen tones cannot reach a 9 dB crest with the
* power spread of OFDM, so this set has <P^2>/<P>^2 of 3.15 against 2.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n
.param tones=1 spacing=0 phaseset=0

.include ../cells/sapdet.sp
.include pins.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* ------------------------------------------------------------------------------
* Multi-tone source of 50 ohm
* ------------------------------------------------------------------------------

.param ph1=135  ph2=84   ph3=341  ph4=342  ph5=277  ph6=75   ph7=60   ph8=347
.param ph9=356  ph10=224 ph11=243 ph12=188 ph13=85  ph14=127 ph15=317 ph16=241

* tone k of tones, offset from frf, the set's power shared equally
.func weight(k) {k <= tones ? 1/sqrt(tones) : 0}
.func offset(k) {(k - (tones + 1)/2)*spacing}
.func angle(k, degrees) {6.283185307*offset(k)*time + phaseset*degrees*0.01745329252}

* complex envelope, mean power 1, and its instantaneous power
benvi  envi  0     v = weight(1)*cos(angle(1, ph1)) + weight(2)*cos(angle(2, ph2))
+ + weight(3)*cos(angle(3, ph3)) + weight(4)*cos(angle(4, ph4))
+ + weight(5)*cos(angle(5, ph5)) + weight(6)*cos(angle(6, ph6))
+ + weight(7)*cos(angle(7, ph7)) + weight(8)*cos(angle(8, ph8))
+ + weight(9)*cos(angle(9, ph9)) + weight(10)*cos(angle(10, ph10))
+ + weight(11)*cos(angle(11, ph11)) + weight(12)*cos(angle(12, ph12))
+ + weight(13)*cos(angle(13, ph13)) + weight(14)*cos(angle(14, ph14))
+ + weight(15)*cos(angle(15, ph15)) + weight(16)*cos(angle(16, ph16))
benvq  envq  0     v = weight(1)*sin(angle(1, ph1)) + weight(2)*sin(angle(2, ph2))
+ + weight(3)*sin(angle(3, ph3)) + weight(4)*sin(angle(4, ph4))
+ + weight(5)*sin(angle(5, ph5)) + weight(6)*sin(angle(6, ph6))
+ + weight(7)*sin(angle(7, ph7)) + weight(8)*sin(angle(8, ph8))
+ + weight(9)*sin(angle(9, ph9)) + weight(10)*sin(angle(10, ph10))
+ + weight(11)*sin(angle(11, ph11)) + weight(12)*sin(angle(12, ph12))
+ + weight(13)*sin(angle(13, ph13)) + weight(14)*sin(angle(14, ph14))
+ + weight(15)*sin(angle(15, ph15)) + weight(16)*sin(angle(16, ph16))
bpenv  penv  0     v = v(envi)*v(envi) + v(envq)*v(envq)

* open-circuit peak that makes prf available from 50 ohm, ramped as rf_drive.inc
.param vpk={sqrt(8*50*prf)}
brf    rfs   0     v = {vpk}*min(1, max(0, (time-{ton})/{tramp}))
+                      *(v(envi)*sin(6.283185307*{frf}*time) + v(envq)*cos(6.283185307*{frf}*time))
rrf    rfs   rfin  50

* KLU factors the matrix in a third of the time of the default solver
.option klu

.control
set num_threads=1
save v(xdut.xcore.det) v(vref) v(penv)

* cases: dark, cw, two, eight, sixteen
compose case_tones   values 1 1 2 8 16
compose case_spacing values 0 0 200e6 50e6 25e6
compose case_phases  values 0 0 0 0 1
compose case_power   values 0 3.1623e-6 3.1623e-6 3.1623e-6 3.1623e-6

* readings kept over the loop
let before   = vector(5)
let early    = vector(5)
let late     = vector(5)
let peak     = vector(5)
let mean     = vector(5)
let moment   = vector(5)

let index = 0
while index < 5
  let now = case_tones[index]
  alterparam tones = $&now
  let now = case_spacing[index]
  alterparam spacing = $&now
  let now = case_phases[index]
  alterparam phaseset = $&now
  let now = case_power[index]
  alterparam prf = $&now
  reset

  * Gear damps the 41 GHz swing at this step and reads the shift 2 to 3%
  * low, by an amount that moves with the swing, which would bias the
  * multi-tone cases against CW. The trapezoidal rule reads within 0.2% of
  * gear at reltol 1e-5. Reset restores the deck's options, so the method
  * is set after it.
  option method=trap
  tran 1p 100n 0 1.2p

  let signal = v(xdut.xcore.det) - v(vref)
  let power2 = v(penv)*v(penv)
  meas tran read_before avg signal  from=1n  to=3n
  meas tran read_early  avg signal  from=20n to=60n
  meas tran read_late   avg signal  from=60n to=100n
  meas tran env_peak    max v(penv) from=60n to=100n
  meas tran env_mean    avg v(penv) from=60n to=100n
  meas tran env_moment  avg power2  from=60n to=100n
  let before[index] = read_before
  let early[index]  = read_early
  let late[index]   = read_late
  let peak[index]   = env_peak
  let mean[index]   = env_mean
  let moment[index] = env_moment
  destroy all
  let index = index + 1
end

* shift over each window, less the dark run's
let dark_uv = 1e6*(late[0] - before[0])
echo dark_drift_uv = $&dark_uv
let cw_late = (before[1] - late[1]) - (before[0] - late[0])

let index = 1
foreach name cw two eight sixteen
  let shift_late  = (before[index] - late[index])  - (before[0] - late[0])
  let shift_early = (before[index] - early[index]) - (before[0] - early[0])
  let vpw         = shift_late/3.1623e-6
  let error_pct   = 100*(shift_late/cw_late - 1)
  let creep_pct   = 100*(shift_late - shift_early)/shift_late
  let crest_db    = 10*log10(peak[index]/mean[index])
  let ratio       = moment[index]/(mean[index]*mean[index])
  let mean_pct    = 100*(mean[index] - 1)
  echo {$name}_vpw = $&vpw
  echo {$name}_error_pct = $&error_pct
  echo {$name}_creep_pct = $&creep_pct
  echo {$name}_crest_db = $&crest_db
  echo {$name}_power_ratio = $&ratio
  echo {$name}_power_mean_pct = $&mean_pct
  let index = index + 1
end
.endc

.end
