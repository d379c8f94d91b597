sapdet dark slot bench with slot-long bursts
* ==============================================================================
* dark_slot_long.sp                    output recovery after slot-long bursts
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 inject=0

* ------------------------------------------------------------------------------
* Bursts and runs
* ------------------------------------------------------------------------------
* A 41 GHz burst sets the stand-in's level at each power: 300 ns at
* -25 dBm, and 40 ns at 0 dBm, as in the dark_slot bench, because a 0 dBm
* burst of 300 ns at 41 GHz ran for more than 95 minutes of CPU. The
* stand-in then runs the same bursts, to be held against them, and the
* slot-long bursts listed in the control section. Both follow the same
* envelope, whose corners are breakpoints.

.param frf    = 41g
.param prf    = 0
.param ton    = 4n
.param tramp  = 2n
.param thold  = 300n
.param tafter = 20u

* Largest step. The 41 GHz runs keep the dark_slot bench's 1 ns. Without
* the 41 GHz source the truncation-error control sets the step at every
* edge, and 10 ns only bounds it in the hold and the late tail.
.param tmax   = 1n
.param tlong  = 10n

* band, referred to the detector, and the reading windows
.param band   = 10u
.param tavg   = 1n
.param ttail  = 100n

.param toff   = {ton+tramp+thold}
.param tend   = {toff+tramp}
.param tstop  = {tend+tafter}

.csparam ton   = {ton}
.csparam toff  = {toff}
.csparam tend  = {tend}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}
.csparam tlong = {tlong}
.csparam band  = {band}
.csparam tavg  = {tavg}
.csparam ttail = {ttail}

.include ../cells/sapdet.sp
.include pins.inc

* ------------------------------------------------------------------------------
* 41 GHz source of 50 ohm
* ------------------------------------------------------------------------------

.param vpk={sqrt(8*50*prf)}

venv   envelope 0  pwl(0 0 {ton} 0 {ton+tramp} 1 {toff} 1 {tend} 0)
brf    rfs   0     v = {vpk}*v(envelope)*sin(6.283185307*{frf}*time)
rrf    rfs   rfin  50

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* ------------------------------------------------------------------------------
* Stand-in for the detector's rectified shift
* ------------------------------------------------------------------------------
* A current drawn from det into the common foot stands in for the
* detector's rectification in the long bursts, which at 41 GHz would take
* days. At rest it is the draw that holds det - foot at the shift held in
* the 41 GHz burst, found by a search. On top it pulls det towards that
* level through the detector's own conductance at det (the gain reading's),
* so that it reaches the level about as fast as the rectifier does. It
* only ever draws, and follows the envelope. Above about 6.3 uA (tt) the
* draw outruns the detector's bias and takes det below its foot, as the
* 0 dBm burst does.

.param burst=0 draw=0 pull=0 rest=0 level=0

vshape shape 0     pwl(0 0 {ton} 0 {ton+tramp} {burst} {toff} {burst} {tend} 0)
bstand xdut.xcore.det xdut.xcore.xdet.foot
+      i = v(shape)*max(0, {draw} + {pull}*(v(xdut.xcore.det, xdut.xcore.xdet.foot)
+          - {rest} - {level}))

* gain reading and level search, a static draw on the same nodes
iinj   xdut.xcore.det xdut.xcore.xdet.foot {inject}

.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* readings kept in the constant plot, which outlives each analysis
let detector = vector(2)
let readout = vector(2)

* ------------------------------------------------------------------------------
* Normal-mode gain and the detector's conductance
* ------------------------------------------------------------------------------

op
let detector[0] = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
let readout[0] = v(vout) - v(vref)
let dark_shift = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
set shift_dark = $&dark_shift
alterparam inject=100n
reset
op
let detector[1] = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot)
let readout[1] = v(vout) - v(vref)
let gain = (readout[1] - readout[0])/(detector[1] - detector[0])
let bound = band*abs(gain)
let band_uv = 1e6*bound
let conductance = 100n/(detector[0] - detector[1])
let conductance_us = 1e6*conductance
set limit = $&bound
echo normal_gain = $&gain
echo band_out_uv = $&band_uv
echo det_conductance_us = $&conductance_us
alterparam inject=0
alterparam rest = $shift_dark
alterparam pull = $&conductance

* ------------------------------------------------------------------------------
* Bursts at -25 and 0 dBm, 41 GHz first
* ------------------------------------------------------------------------------
* Each burst is read against a dark run of its own length and step. The
* shift's rise (to 90% of its held value) and fall (to 10%) are read from
* the envelope's first and last corner. Comparisons are written as gt, ge
* and le, because the control language takes > and < as file redirection. Burst
* lengths are in ns, which name the figures.

foreach source 1 2
  if $source eq 1
    set kind = rf
    set holds = ( 40 300 )
    set step = $&tmax
  else
    set kind = stand
    set holds = ( 40 300 20000 100000 500000 )
    set step = $&tlong
  end

  foreach hold $holds
    * dark run
    alterparam thold = {$hold}n
    alterparam prf=0
    alterparam burst=0
    reset
    save vout vref
    tran $step $&tstop 0 $step
    let output = v(vout) - v(vref)
    set darkplot = $curplot
    let heldfrom = tend - tavg
    let tailfrom = tstop - ttail
    meas tran dark_held avg output from=$&heldfrom to=$&tend
    meas tran dark_tail avg output from=$&tailfrom to=$&tstop
    let dark_drift_uv = 1e6*(dark_tail - dark_held)
    echo dark_drift_uv_{$kind}_{$hold}ns = $&dark_drift_uv

    foreach level 1 2
      * the 41 GHz source runs -25 dBm for 300 ns and 0 dBm for 40 ns
      let wanted = 1
      if $source eq 1
        if $hold eq 40
          if $level eq 1
            let wanted = 0
          end
        else
          if $level eq 2
            let wanted = 0
          end
        end
      end
      if wanted gt 0
        if $level eq 1
          set tag = m25
          let watts = 1e-3*10^(-25/10)
        else
          set tag = 0
          let watts = 1e-3
        end
        if $source eq 1
          alterparam prf = $&watts
        else
          alterparam burst=1
          if $level eq 1
            alterparam draw = $draw_low
            alterparam level = $level_low
          else
            alterparam draw = $draw_high
            alterparam level = $level_high
          end
        end
        reset
        save vout vref xdut.xcore.det xdut.xcore.xdet.foot xdut.xcore.inp
  +           xdut.xcore.fb xdut.xcore.xamp.x xdut.xcore.xamp.tail
        tran $step $&tstop 0 $step

        * deviation from the dark run at the same time
        let dark = interpolate({$darkplot}.output)
        let deviation = v(vout) - v(vref) - dark
        let sample = vector(length(time))
        let limit = $limit
        let after = time ge tend
        let heldfrom = tend - tavg
        let holdfrom = toff - tavg
        let tailfrom = tstop - ttail
        let earlyfrom = tstop - 2*ttail

        * at the burst's end, its largest after it, and the last two windows
        meas tran held  avg deviation from=$&heldfrom  to=$&tend
        meas tran tail  avg deviation from=$&tailfrom  to=$&tstop
        meas tran early avg deviation from=$&earlyfrom to=$&tailfrom
        let size = abs(deviation)*after
        let top = vecmax((size ge vecmax(size))*sample)

        * detector's shift at the hold's end, its rise and fall. The 41 GHz
        * runs average it over the last 1 ns, as the dark_slot bench does. A
        * stand-in run's 10 ns steps leave too few points in that window, so
        * it is read at the hold's end.
        let shift = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot) - $shift_dark
        if $source eq 1
          meas tran shift_held avg shift from=$&holdfrom to=$&toff
        else
          meas tran shift_held find shift at=$&toff
        end
        let rising = 0.9*shift_held
        let falling = 0.1*shift_held
        meas tran risen when shift=$&rising td=$&ton cross=1
        meas tran fallen when shift=$&falling td=$&toff cross=1

        * input's lowest point, fb at the burst's end, and the pair's
        * common source at its lowest, each against its dark level
        let input = v(xdut.xcore.inp)
        let input = input - input[0]
        let fb = v(xdut.xcore.fb)
        let fb = fb - fb[0]
        let common = v(xdut.xcore.xamp.tail)
        let common = common - common[0]
        meas tran input_low min input from=0 to=$&tstop
        meas tran fb_end avg fb from=$&heldfrom to=$&tend
        meas tran common_low min common from=0 to=$&tstop

        * last exit from the band after the burst, interpolated
        let outside = (abs(deviation) gt limit)*after
        let k = vecmax(outside*sample)
        let last = length(time) - 1

        let held_mv = 1000*held
        let peak_mv = 1000*deviation[top]
        let shift_mv = 1000*shift_held
        let rise_ns = 1e9*(risen - ton)
        let fall_ns = 1e9*(fallen - toff)
        let input_mv = 1000*input_low
        let fb_mv = 1000*fb_end
        let common_mv = 1000*common_low
        let tail_uv = 1e6*tail
        let creep_uv = 1e6*(tail - early)
        let points = length(time)
        set name = {$kind}_{$tag}_{$hold}ns
        echo burst_dev_mv_$name = $&held_mv
        echo peak_dev_mv_$name = $&peak_mv
        echo shift_mv_$name = $&shift_mv
        echo shift_rise_ns_$name = $&rise_ns
        echo shift_fall_ns_$name = $&fall_ns
        echo input_drop_mv_$name = $&input_mv
        echo fb_end_mv_$name = $&fb_mv
        echo common_drop_mv_$name = $&common_mv
        if k ge last
          echo settled_$name = 0
        else
          let recovery = 0
          if vecmax(outside) gt 0
            let above = abs(deviation[k]) - limit
            let fraction = above/(abs(deviation[k]) - abs(deviation[k + 1]))
            let recovery = time[k] + fraction*(time[k + 1] - time[k]) - tend
          end
          let recovery_ns = 1e9*recovery
          echo settled_$name = 1
          echo recovery_ns_$name = $&recovery_ns
        end
        echo end_dev_uv_$name = $&tail_uv
        echo end_creep_uv_$name = $&creep_uv
        echo time_points_$name = $&points

        * waveforms on the 1 ns grid, for inspection
        set goal = $&shift_held
        let output = v(vout)
        let x = v(xdut.xcore.xamp.x)
        linearize deviation output input fb x common shift
        set wr_singlescale
        set wr_vecnames
        wrdata dark_slot_long_{$kind}_{$tag}_{$hold}ns.dat deviation output input fb x
  +            common shift

        * stand-in's level at rest from the 41 GHz shift, halving the
        * bracket 30 times to 20 pA
        if $source eq 1
          alterparam prf=0
          set low = 0
          set high = 20e-6
          repeat 30
            let middle = ($low + $high)/2
            set middle = $&middle
            alterparam inject = $middle
            reset
            op
            let shift = v(xdut.xcore.det) - v(xdut.xcore.xdet.foot) - $shift_dark
            if shift gt $goal
              set low = $middle
            else
              set high = $middle
            end
          end
          alterparam inject=0
          let level_mv = 1000*shift
          let draw_ua = 1e6*$middle
          echo stand_level_mv_$tag = $&level_mv
          echo stand_draw_ua_$tag = $&draw_ua
          if $level eq 1
            set draw_low = $middle
            set level_low = $goal
          else
            set draw_high = $middle
            set level_high = $goal
          end
        end
      end
    end
  end
end
.endc

.end
