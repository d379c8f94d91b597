sapdet supply block bench
* ==============================================================================
* sapdet_supply_block.sp               decoupling and quiet supply of the block
* ==============================================================================
* The block is fed from a 1 V tone on vdd, with the mode decoder and the
* mux on vddq in normal mode and the bias bank on pbias. The mux's signal
* pins sit at their dark levels, so its wells and gates load vddq as they
* do in the channel.

.param vdd=1.2 tinv=0.35

.include ../cells/sapdet_supply.sp
.include ../cells/sapdet_mode.sp
.include ../cells/sapdet_testmux.sp
.include ../cells/sapdet_bias.sp

* ------------------------------------------------------------------------------
* Supply, pins and neighbours
* ------------------------------------------------------------------------------

vsup   vdd   0     dc {vdd} ac 1
vsense vdd   vblk  0

vdet   det   0     0.45
vrep   rep   0     0.45
vtin   tins  0     {tinv}
rtin   tins  tin   1k
rtm0   tm0   0     1k
rtm1   tm1   0     1k
cinp   inp   0     0.3p

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

xsup   vblk  vddq  iref 0                     sapdet_supply
xbias  iref  det   rep   ptcr vdd 0           sapdet_bias
vptcr  ptcr  0     0.6
xmode  tm0 tm1 sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b vddq 0
+      sapdet_mode
xmux   det rep tin inp sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b
+      tm0 tm1 vddq 0 sapdet_testmux

.control
set num_threads=1
op
let drop = 1000*(v(vdd) - v(vddq))
let leak = 1e6*i(vsense)
echo quiet_drop_mv = $&drop
echo leakage_ua = $&leak

ac lin 1 100meg 100meg
let decoupling = imag(i(vsense))/(2*pi*100e6)*1e12
let rejection = -20*log10(mag(v(vddq)))
echo decoupling_pf = $&decoupling
echo quiet_rejection_db = $&rejection

* mirror gate against vdd, as the PMOS sources see it
ac lin 1 10meg 10meg
let lag = 20*log10(mag(1 - v(iref)))
echo gate_lag_db = $&lag

* supply node behind the disturb bench's 0.5 ohm and 1 nH, from the block's
* own admittance on the ideal supply
ac dec 100 100meg 10g
let feed = 0.5 + j(2*pi*real(frequency)*1e-9)
let node = mag(1/(i(vsense) + 1/feed))
meas ac feed_peak max node
echo feed_peak_ohm = $&feed_peak
.endc

.end
