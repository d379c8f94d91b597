sapdet disturb bench
* ==============================================================================
* disturb.sp                           output under a toggling buffer bank
* ==============================================================================
* The channel and 16 sg13g2_buf_8 share a supply that is fed through 0.5 ohm
* and 1 nH. The bank toggles from 100 ns on, at 100, 200 and 400 MHz in turn,
* because the harmonics of the faster clocks fall on the supply's resonance.
* The output's shift has settled within a few uV by 800 ns, so it is read as
* the mean over the last ten clock periods, and the ten before show that it
* has stopped moving. Each clock takes the larger of that shift and the
* highest excursion from the quiet output at any instant after the bank
* starts, and the row takes the worst clock.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35 period=10n

.include ../cells/sapdet.sp

* supply through the shared series R-L
vsup   vfeed 0     {vdd}
rfeed  vfeed vmid  0.5
lfeed  vmid  vdd   1n

iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p
rtm0   tm0   0     1k
rtm1   tm1   0     1k
vtin   tins  0     {tinv}
rtin   tins  tin   1k
cout   vout  0     2p
cvref  vref  0     2p

rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* buffer bank, each driving 100 fF of wire and gates
vclk   clks  0     pulse(0 {vdd} 100n 100p 100p {period/2-100p} {period})
rclk   clks  clk   1k
xb1    n1  clk vdd 0 sg13g2_buf_8
xb2    n2  clk vdd 0 sg13g2_buf_8
xb3    n3  clk vdd 0 sg13g2_buf_8
xb4    n4  clk vdd 0 sg13g2_buf_8
xb5    n5  clk vdd 0 sg13g2_buf_8
xb6    n6  clk vdd 0 sg13g2_buf_8
xb7    n7  clk vdd 0 sg13g2_buf_8
xb8    n8  clk vdd 0 sg13g2_buf_8
xb9    n9  clk vdd 0 sg13g2_buf_8
xb10   n10 clk vdd 0 sg13g2_buf_8
xb11   n11 clk vdd 0 sg13g2_buf_8
xb12   n12 clk vdd 0 sg13g2_buf_8
xb13   n13 clk vdd 0 sg13g2_buf_8
xb14   n14 clk vdd 0 sg13g2_buf_8
xb15   n15 clk vdd 0 sg13g2_buf_8
xb16   n16 clk vdd 0 sg13g2_buf_8
c1     n1  0 100f
c2     n2  0 100f
c3     n3  0 100f
c4     n4  0 100f
c5     n5  0 100f
c6     n6  0 100f
c7     n7  0 100f
c8     n8  0 100f
c9     n9  0 100f
c10    n10 0 100f
c11    n11 0 100f
c12    n12 0 100f
c13    n13 0 100f
c14    n14 0 100f
c15    n15 0 100f
c16    n16 0 100f

* KLU reads within 1 uV of the default solver here in seven eighths of the time
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vout) v(vref) v(vdd) v(xdut.xcore.vddq) v(xdut.xcore.xamp.tail)

compose clock_hz values 100e6 200e6 400e6

* readings kept over the clocks
let shift      = vector(3)
let creep      = vector(3)
let peak       = vector(3)
let ripple     = vector(3)
let vout_peak  = vector(3)
let supply     = vector(3)
let quiet_ring = vector(3)
let tail       = vector(3)
let drop       = vector(3)

let index = 0
while index < 3
  let now = 1/clock_hz[index]
  alterparam period = $&now
  reset
  tran 20p 1.2u

  * windows of ten clock periods at the end
  let last  = 1.2e-6 - 10*now
  let first = 1.2e-6 - 20*now
  let readout = v(vout) - v(vref)
  let headroom = v(vdd) - v(xdut.xcore.xamp.tail)
  let quiet_gap = v(vdd) - v(xdut.xcore.vddq)
  meas tran quiet      avg readout                from=60n      to=100n
  meas tran before     avg readout                from=$&first  to=$&last
  meas tran settled    avg readout                from=$&last   to=1.2u
  meas tran high       max readout                from=100n     to=1.2u
  meas tran low        min readout                from=100n     to=1.2u
  meas tran swing      pp  readout                from=$&last   to=1.2u
  meas tran supply_pp  pp  v(vdd)                 from=100n     to=1.2u
  meas tran quiet_pp   pp  v(xdut.xcore.vddq)     from=$&last   to=1.2u
  meas tran out_quiet  avg v(vout)                from=60n      to=100n
  meas tran out_high   max v(vout)                from=100n     to=1.2u
  meas tran out_low    min v(vout)                from=100n     to=1.2u
  meas tran tail_low   min headroom               from=100n     to=1.2u
  meas tran quiet_drop avg quiet_gap              from=60n      to=100n

  let shift[index]      = 1000*(settled - quiet)
  let creep[index]      = 1e6*(settled - before)
  let peak[index]       = 1000*(high - quiet)
  if quiet - low > high - quiet
    let peak[index]     = 1000*(quiet - low)
  end
  let ripple[index]     = 1000*swing
  let vout_peak[index]  = 1000*(out_high - out_quiet)
  if out_quiet - out_low > out_high - out_quiet
    let vout_peak[index] = 1000*(out_quiet - out_low)
  end
  let supply[index]     = supply_pp
  let quiet_ring[index] = quiet_pp
  let tail[index]       = tail_low
  let drop[index]       = quiet_drop
  destroy all
  let index = index + 1
end

* each clock, then the worst
let worst = 0
let lowest = tail[0]
let index = 0
foreach mhz 100 200 400
  let disturb = peak[index]
  if abs(shift[index]) > disturb
    let disturb = abs(shift[index])
  end
  if disturb > worst
    let worst = disturb
  end
  if tail[index] < lowest
    let lowest = tail[index]
  end
  let value = shift[index]
  echo shift_mv_$mhz = $&value
  let value = creep[index]
  echo creep_uv_$mhz = $&value
  let value = peak[index]
  echo peak_mv_$mhz = $&value
  let value = ripple[index]
  echo ripple_mv_$mhz = $&value
  let value = vout_peak[index]
  echo vout_peak_mv_$mhz = $&value
  let value = supply[index]
  echo supply_pp_$mhz = $&value
  let value = quiet_ring[index]
  echo quiet_pp_$mhz = $&value
  let value = tail[index]
  echo tail_low_$mhz = $&value
  echo disturb_mv_$mhz = $&disturb
  let index = index + 1
end
* quiet drop, read before the bank starts
let value = drop[0]
echo quiet_drop = $&value
echo tail_low = $&lowest
echo disturb_mv = $&worst
.endc

.end
