sapdet dark slot bench
* ==============================================================================
* dark_slot.sp                         output recovery after a 41 GHz burst
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 inject=0

* ------------------------------------------------------------------------------
* Burst and run
* ------------------------------------------------------------------------------
* The envelope ramps up, holds and ramps down. The burst ends when the ramp
* down reaches zero, from which the source is exactly zero.

.param frf    = 41g
.param prf    = 0
.param ton    = 4n
.param tramp  = 2n
.param thold  = 40n
.param tstop  = 6u

* Largest step. In the burst the truncation-error control keeps the step
* well under the rf bench's 1.2 ps at both powers, so this cap binds only
* before the burst and once the lines have rung down after it.
.param tmax   = 1n

* band, referred to the detector, and the reading windows
.param band   = 10u
.param tavg   = 1n
.param ttail  = 100n

.param toff   = {ton+tramp+thold}
.param tend   = {toff+tramp}

.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam toff  = {toff}
.csparam tend  = {tend}
.csparam band  = {band}
.csparam tavg  = {tavg}
.csparam ttail = {ttail}

.include ../cells/sapdet.sp
.include pins.inc

* ------------------------------------------------------------------------------
* 41 GHz source of 50 ohm
* ------------------------------------------------------------------------------
* The envelope is a PWL source, so its corners are breakpoints.

.param vpk={sqrt(8*50*prf)}

venv   envelope 0  pwl(0 0 {ton} 0 {ton+tramp} 1 {toff} 1 {tend} 0)
brf    rfs   0     v = {vpk}*v(envelope)*sin(6.283185307*{frf}*time)
rrf    rfs   rfin  50

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* gain reading, a small current from the detector node into the common foot
iinj   xdut.xcore.det xdut.xcore.xdet.foot {inject}

.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* readings kept in the constant plot, which outlives each analysis
let detector = vector(2)
let readout = vector(2)
let heldfrom = tend - tavg
let holdfrom = toff - tavg
let tailfrom = tstop - ttail
let earlyfrom = tstop - 2*ttail

* ------------------------------------------------------------------------------
* Normal-mode gain
* ------------------------------------------------------------------------------
* As in the gain bench, from a 100 nA draw at the detector

op
let detector[0] = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
let readout[0] = v(vout) - v(vref)
alterparam inject=100n
reset
op
let detector[1] = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
let readout[1] = v(vout) - v(vref)
let gain = (readout[1] - readout[0])/(detector[1] - detector[0])
let bound = band*abs(gain)
let band_uv = 1e6*bound
set limit = $&bound
echo normal_gain = $&gain
echo band_out_uv = $&band_uv

* ------------------------------------------------------------------------------
* Dark run
* ------------------------------------------------------------------------------
* The print step of 1 ns sets only the grid of the written waveforms,
* because the largest step is always given.

alterparam inject=0
alterparam prf=0
reset
save vout vref
tran 1n $&tstop 0 $&tmax
let output = v(vout) - v(vref)
set darkplot = $curplot
meas tran dark_held avg output from=$&heldfrom to=$&tend
meas tran dark_tail avg output from=$&tailfrom to=$&tstop
let dark_mv = 1000*dark_held
let dark_drift_uv = 1e6*(dark_tail - dark_held)
let points = length(time)
echo dark_mv = $&dark_mv
echo dark_drift_uv = $&dark_drift_uv
echo time_points_dark = $&points

* ------------------------------------------------------------------------------
* Bursts at -25 and 0 dBm
* ------------------------------------------------------------------------------
* Comparisons are written as gt, ge and le, because the control language
* takes > and < as file redirection.

foreach level 1 2
  if $level eq 1
    set tag = m25
    let watts = 1e-3*10^(-25/10)
  else
    set tag = 0
    let watts = 1e-3
  end
  alterparam prf = $&watts
  reset
  save vout vref xdut.xcore.det xdut.xcore.inp xdut.xcore.fb xdut.xcore.xamp.x
+       xdut.xcore.xamp.tail xdut.xcore.xdet.foot
  tran 1n $&tstop 0 $&tmax

  * deviation from the dark run at the same time
  let dark = interpolate({$darkplot}.output)
  let deviation = v(vout) - v(vref) - dark
  let sample = vector(length(time))
  let limit = $limit
  let after = time ge tend

  * at the burst's end, its largest after it, and the last two windows
  meas tran held  avg deviation from=$&heldfrom  to=$&tend
  meas tran tail  avg deviation from=$&tailfrom  to=$&tstop
  meas tran early avg deviation from=$&earlyfrom to=$&tailfrom
  let size = abs(deviation)*after
  let top = vecmax((size ge vecmax(size))*sample)

  * input's lowest point, against its dark level
  let input = v(xdut.xcore.inp)
  let input_dark = input[0]
  meas tran input_low min input from=0 to=$&tstop

  * detector's shift against its foot, over the hold's last 1 ns
  let shift = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
  let shift = shift - shift[0]
  meas tran shift_held avg shift from=$&holdfrom to=$&toff

  * last exit from the band after the burst, interpolated
  let outside = (abs(deviation) gt limit)*after
  let k = vecmax(outside*sample)
  let last = length(time) - 1

  let held_mv = 1000*held
  let peak_mv = 1000*deviation[top]
  let input_drop_mv = 1000*(input_low - input_dark)
  let shift_mv = 1000*shift_held
  let tail_uv = 1e6*tail
  let creep_uv = 1e6*(tail - early)
  let points = length(time)
  echo burst_dev_mv_$tag = $&held_mv
  echo peak_dev_mv_$tag = $&peak_mv
  echo input_drop_mv_$tag = $&input_drop_mv
  echo shift_mv_$tag = $&shift_mv
  if k ge last
    echo settled_$tag = 0
  else
    let recovery = 0
    if vecmax(outside) gt 0
      let above = abs(deviation[k]) - limit
      let fraction = above/(abs(deviation[k]) - abs(deviation[k + 1]))
      let recovery = time[k] + fraction*(time[k + 1] - time[k]) - tend
    end
    let recovery_ns = 1e9*recovery
    echo settled_$tag = 1
    echo recovery_ns_$tag = $&recovery_ns
  end
  echo end_dev_uv_$tag = $&tail_uv
  echo end_creep_uv_$tag = $&creep_uv
  echo time_points_$tag = $&points

  * waveforms on the 1 ns grid, for inspection
  let output = v(vout)
  let fb = v(xdut.xcore.fb)
  let x = v(xdut.xcore.xamp.x)
  let common = v(xdut.xcore.xamp.tail)
  linearize deviation output input fb x common shift
  set wr_singlescale
  set wr_vecnames
  wrdata dark_slot_{$tag}.dat deviation output input fb x common shift
end
.endc

.end
