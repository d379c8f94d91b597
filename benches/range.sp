sapdet range bench
* ==============================================================================
* range.sp                             readout input range in normal mode
* ==============================================================================
* A current drawn from the detector node into the common foot moves the
* detector as RF does, with the foot's current held. The chord gain of the
* readout against its small-signal gain gives the largest detector shift
* that the output passes within 1%.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 inject=0

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc

rrf    rfin  0     50
xdut   rfin det vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_probed

iinj   det   xdut.xdet.foot 0

.control
set num_threads=1

* 25 nA steps, about 0.2 mV of detector shift each, to past the output's floor
dc iinj 0 6u 25n
let detector = v(det) - v(xdut.xdet.foot)
let readout = v(vout) - v(vref)
let dark_vout = v(vout)[0]

* ---- range reading ----
let shift = detector[0] - detector
let change = readout[0] - readout
let points = length(shift)
let small_gain = change[1]/shift[1]
let limit = 0.01
let range = -1
let index = 1
while index < points
  let error = abs(change[index]/(small_gain*shift[index]) - 1)
  if error > limit
    let before = abs(change[index-1]/(small_gain*shift[index-1]) - 1)
    if index = 1
      let before = 0
    end
    let fraction = (limit - before)/(error - before)
    let range = shift[index-1] + fraction*(shift[index] - shift[index-1])
    break
  end
  let index = index + 1
end
let range_mv = 1000*range
let gain_small = small_gain
if range > 0
  echo range_mv = $&range_mv
end
echo small_signal_gain = $&gain_small
* ---- end of range reading ----

let floor_index = index
let vout_at_range = v(vout)[floor_index]
echo dark_vout_v = $&dark_vout
echo vout_at_range_v = $&vout_at_range
.endc

.end
