* ==============================================================================
* sapdet_supply.sp                     core decoupling and quiet logic supply
* ==============================================================================

.subckt sapdet_supply vdd vddq pbias vss

* ------------------------------------------------------------------------------
* core decoupling, 37 to 40 pF in three bars
* ------------------------------------------------------------------------------
* PMOS in inversion, gate on vss and well on vdd like every other PMOS of
* the core. Accumulation with the well on vss leaked less but lost a fifth
* of its value at 1.08 V and reached its charge only through the well.
* Each bar holds 52 fingers of 10u/2u in two rows on each side of its gate
* strap. The leakage is about 1.4 uA at ff, 100 C.
*
* Undamped, the three bars rang with the chip's 1 nH feed near 0.8 GHz at a
* Q of about 10, on the second harmonic of a 400 MHz logic clock. The kit's
* MOS model has no channel resistance to damp the ring, so two bars reach
* vss through rppd.

* direct bar, 13 pF that hold the supply at the logic's edges above 1 GHz
xdec   vdd    vss    vdd  vdd  sg13_lv_pmos w=520u l=2u ng=52

* damped bars, 26 pF behind 8.3 ohm in all, which puts the supply's peak
* impedance at its lowest with the direct bar beside them
xdamp1 vdd    damp1  vdd  vdd  sg13_lv_pmos w=520u l=2u ng=52
xdamp2 vdd    damp2  vdd  vdd  sg13_lv_pmos w=520u l=2u ng=52

* 16.7 ohm each at tt, 10.8 ohm of body and 5.8 ohm of heads. A short, wide
* body keeps the heads' share and the spread over corners small.
xrd1   damp1  vss    vss       rppd         w=12u l=0.5u
xrd2   damp2  vss    vss       rppd         w=12u l=0.5u

* ------------------------------------------------------------------------------
* mirror gate held to vdd, 11 pF
* ------------------------------------------------------------------------------
* Against the 1 pF on the iref pin, the reference diode alone let pbias lag
* vdd above 1 MHz, and the readout's supply gain rose to -9 dB at 10 MHz
* (tt). Four rows of the decoupling's fingers bring it to -18 dB. More
* capacitance helps that band further but raises the ripple that the
* chip's logic leaves at the output, and its gate leakage is taken from the
* reference current (about 20 nA at ff, 100 C).
xhold  vdd    pbias  vdd  vdd  sg13_lv_pmos w=520u l=2u ng=52

* ------------------------------------------------------------------------------
* quiet supply for the mode decoder and the mux
* ------------------------------------------------------------------------------
* 100 kohm and 2 pF, a 0.8 MHz corner. Only leakage flows, so the drop
* stays in the mV range, and vddq settles within 1 us of power-up. The MIM
* capacitor leaks nothing and sits over the decoupling rows.
xrq    vdd    vddq   vss       rhigh        w=0.5u l=33u
xcq    vddq   vss              cap_cmim     w=36.5u l=36.5u

.ends sapdet_supply
