sapdet disturb bench
* ==============================================================================
* disturb.sp                           output under a toggling buffer bank
* ==============================================================================
* The channel and 16 sg13g2_buf_8 share a supply that is fed through 0.5 ohm
* and 1 nH. The bank toggles at 100 MHz from 100 ns on. The output's shift
* has settled within a few uV by 800 ns, so it is read as the mean over the
* last ten clock periods, and the ten before show that it has stopped
* moving. The row takes the larger of that shift and the highest excursion
* from the quiet output at any instant after the bank starts.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35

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
vclk   clks  0     pulse(0 {vdd} 100n 100p 100p 4.9n 10n)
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

.option method=gear reltol=1e-4
.tran 20p 1.2u

.meas tran quiet     avg par('v(vout)-v(vref)') from=60n  to=100n
.meas tran before    avg par('v(vout)-v(vref)') from=1.0u to=1.1u
.meas tran settled   avg par('v(vout)-v(vref)') from=1.1u to=1.2u
.meas tran high      max par('v(vout)-v(vref)') from=100n to=1.2u
.meas tran low       min par('v(vout)-v(vref)') from=100n to=1.2u
.meas tran ripple    pp  par('v(vout)-v(vref)') from=1.1u to=1.2u
.meas tran supply_pp pp  v(vdd)                 from=100n to=1.2u
.meas tran quiet_pp  pp  v(xdut.xcore.vddq)     from=1.1u to=1.2u
.meas tran out_quiet avg v(vout)                from=60n  to=100n
.meas tran out_high  max v(vout)                from=100n to=1.2u
.meas tran out_low   min v(vout)                from=100n to=1.2u
.meas tran tail_quiet avg par('v(vdd)-v(xdut.xcore.xamp.tail)') from=60n to=100n
.meas tran tail_low  min par('v(vdd)-v(xdut.xcore.xamp.tail)') from=100n to=1.2u
.meas tran quiet_drop avg par('v(vdd)-v(xdut.xcore.vddq)') from=60n to=100n

.meas tran shift_mv   param='1000*(settled-quiet)'
.meas tran creep_uv   param='1e6*(settled-before)'
.meas tran peak_mv    param='1000*max(high-quiet, quiet-low)'
.meas tran ripple_mv  param='1000*ripple'
.meas tran vout_peak_mv param='1000*max(out_high-out_quiet, out_quiet-out_low)'
.meas tran disturb_mv param='max(abs(shift_mv), peak_mv)'

.end
