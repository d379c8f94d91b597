sapdet disturb bench
* ==============================================================================
* disturb.sp                           output under a toggling buffer bank
* ==============================================================================
* The channel and 16 sg13g2_buf_8 share a supply that is fed through 0.5 ohm
* and 1 nH. The bank toggles at 100 MHz from 100 ns on.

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
.tran 20p 300n

.meas tran quiet    avg par('v(vout)-v(vref)') from=60n  to=100n
.meas tran high     max par('v(vout)-v(vref)') from=100n to=300n
.meas tran low      min par('v(vout)-v(vref)') from=100n to=300n
.meas tran supply_pp pp v(vdd)       from=100n to=300n
.meas tran disturb_mv param='1000*max(high-quiet, quiet-low)'

.end
