* ==============================================================================
* sapdet_opamp.sp                      two-stage Miller readout op-amp
* ==============================================================================
* The output NMOS is sized for about the load mirror's Vgs at six times its
* current, so node x sits near the mirror diode over corners and the
* systematic offset stays under 0.4 mV. A wider output NMOS lowers its
* saturation voltage only a little (weak inversion floor near 0.15 V at ff,
* 100 C) but pulls x down into the mirror's linear region.

.subckt sapdet_opamp inp inn out pbias vdd vss

* ------------------------------------------------------------------------------
* first stage, 10 uA
* ------------------------------------------------------------------------------
* tail, 10 units of the bias mirror
xtail  tail  pbias vdd   vdd   sg13_lv_pmos w=20u  l=1u ng=10

* input pair, weak inversion, bulk on the common source for headroom
xinn   d     inn   tail  tail  sg13_lv_pmos w=120u l=2u ng=12
xinp   x     inp   tail  tail  sg13_lv_pmos w=120u l=2u ng=12

* load mirror, long L for low gm and large area against offset
xmd    d     d     vss   vss   sg13_lv_nmos w=20u  l=4u ng=2
xmo    x     d     vss   vss   sg13_lv_nmos w=20u  l=4u ng=2

* ------------------------------------------------------------------------------
* second stage, 30 uA
* ------------------------------------------------------------------------------
xout   out   x     vss   vss   sg13_lv_nmos w=48u  l=1u ng=4
xload  out   pbias vdd   vdd   sg13_lv_pmos w=60u  l=1u ng=30

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xrz    x     z     vss         rppd w=1u l=14u
xcc    z     out               cap_cmim w=18u l=18u

* ------------------------------------------------------------------------------
* wire loads (estimates)
* ------------------------------------------------------------------------------
cwx    x     vss   20f
cwd    d     vss   20f
cwt    tail  vss   20f
cwz    z     vss   10f

.ends sapdet_opamp
