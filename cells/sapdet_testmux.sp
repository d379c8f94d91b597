* ==============================================================================
* sapdet_testmux.sp                    amplifier input mux and test divider
* ==============================================================================
* Every gate passes 0.2 to 0.5 V, where the PMOS has under 0.5 V of drive, so
* the NMOS side sets the on-resistance. PMOS bulks go to vdd, NMOS bulks to vss.

.subckt sapdet_testmux det rep tin inp sel_det sel_det_b sel_rep sel_rep_b
+ sel_tap sel_tap_b tm0 tm1 vdd vss

* ------------------------------------------------------------------------------
* detector isolation
* ------------------------------------------------------------------------------
* 15 kohm, 58 squares of rppd
xriso  det    dpath  vss        rppd         w=1u   l=58u

* ------------------------------------------------------------------------------
* input gates, no DC current
* ------------------------------------------------------------------------------
* Short channels keep the gate area small. Off leakage stays in the pA range
* because both sides of an open gate sit within tens of mV of each other.

* detector path, sized for a few kohm on in series with the 15 kohm
xndet  dpath  sel_det    inp  vss   sg13_lv_nmos w=2u   l=0.13u ng=1
xpdet  dpath  sel_det_b  inp  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1

* replica, offset mode
xnrep  rep    sel_rep    inp  vss   sg13_lv_nmos w=1u   l=0.13u ng=1
xprep  rep    sel_rep_b  inp  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* divider tap, gain mode
xntap  tap    sel_tap    inp  vss   sg13_lv_nmos w=1u   l=0.13u ng=1
xptap  tap    sel_tap_b  inp  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* tin gate, carries the divider current
* ------------------------------------------------------------------------------
* The NMOS gives about 0.5 kohm at ss, 0 C, 1.08 V and tin = 0.5 V, where it
* has only 0.58 V of gate drive. The PMOS adds little inside the tin range and
* keeps the gate conducting if tin is driven above 0.5 V.
xntin  tin    sel_tap    top  vss   sg13_lv_nmos w=40u  l=0.13u ng=8
xptin  tin    sel_tap_b  top  vdd   sg13_lv_pmos w=20u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* divider, k_T = 0.1
* ------------------------------------------------------------------------------
* Ten equal 100 kohm units drawn interleaved, nine from top to tap and one
* from tap to rep. Each unit is 390 um of w=1u folded into ten stripes, so it
* carries the PCell's stripe length and bends (same model resistance).
xdiv1  top    mid1   vss        rppd         w=1u   l=37.86u b=9
xdiv2  mid1   mid2   vss        rppd         w=1u   l=37.86u b=9
xdiv3  mid2   mid3   vss        rppd         w=1u   l=37.86u b=9
xdiv4  mid3   mid4   vss        rppd         w=1u   l=37.86u b=9
xdiv5  mid4   mid5   vss        rppd         w=1u   l=37.86u b=9
xdiv6  mid5   mid6   vss        rppd         w=1u   l=37.86u b=9
xdiv7  mid6   mid7   vss        rppd         w=1u   l=37.86u b=9
xdiv8  mid7   mid8   vss        rppd         w=1u   l=37.86u b=9
xdiv9  mid8   tap    vss        rppd         w=1u   l=37.86u b=9
xdiv0  tap    rep    vss        rppd         w=1u   l=37.86u b=9

* ------------------------------------------------------------------------------
* mode pin pull-downs
* ------------------------------------------------------------------------------
* An open tm0 or tm1 would float near mid-rail, where the detector and
* replica gates conduct together. Each long NMOS holds its pin low, so an
* open pin reads 0 and selects normal mode, and sinks about 1 uA when the
* pin is driven high.
xpd0   tm0    vdd        vss  vss   sg13_lv_nmos w=0.3u l=20u ng=1
xpd1   tm1    vdd        vss  vss   sg13_lv_nmos w=0.3u l=20u ng=1

.ends sapdet_testmux
