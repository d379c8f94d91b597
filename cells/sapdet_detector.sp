* ==============================================================================
* sapdet_detector.sp                   square-law detector and dark replica
* ==============================================================================
* Detector and replica stand on one foot, a resistor bypassed to vss, which
* lifts both by the same 0.1 V. det - rep is unchanged, and the lift keeps
* the dark output of a 3 sigma die above the output stage's floor at ff_hot.
*
* The 41 GHz node detrf stays inside the block. The bias current reaches it
* through a 5 kohm feed, so the mirror's drain, the 15 kohm and their wiring
* on det (28 fF in the drawn bias bank alone) do not load the tap. Each
* replica unit has the same feed, so the 30 mV drops and their drift with
* temperature cancel in det - rep.

.subckt sapdet_detector rfn det rep vss

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* tap, 24 fF, k near 0.55 against the two-finger detector and its feed
xtap   rfn    detrf    cap_cmim     w=4u   l=4u

* two fingers of 1.6u/0.5u at 6 uA. The short channel keeps rectification,
* and the second finger halves the mismatch area against the replica.
xdet   detrf  detrf foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1

* feed, 5 kohm, narrow and short so that little of its 1 fF sits on detrf
xfeed  det    detrf vss     rppd         w=0.5u l=9.5u

* ------------------------------------------------------------------------------
* Replica, eight detector units at 48 uA
* ------------------------------------------------------------------------------

* Separate instances so that each unit draws its own mismatch. The units
* keep the RF model, because their sources ride the foot's 41 GHz ripple.
xrep1  rep1   rep1 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep2  rep2   rep2 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep3  rep3   rep3 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep4  rep4   rep4 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep5  rep5   rep5 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep6  rep6   rep6 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep7  rep7   rep7 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1
xrep8  rep8   rep8 foot vss sg13_lv_nmos w=3.2u l=0.5u ng=2 rfmode=1

* tap of each unit returned to vss, same bias-point capacitance as the detector
xtap1  rep1   vss      cap_cmim     w=4u   l=4u
xtap2  rep2   vss      cap_cmim     w=4u   l=4u
xtap3  rep3   vss      cap_cmim     w=4u   l=4u
xtap4  rep4   vss      cap_cmim     w=4u   l=4u
xtap5  rep5   vss      cap_cmim     w=4u   l=4u
xtap6  rep6   vss      cap_cmim     w=4u   l=4u
xtap7  rep7   vss      cap_cmim     w=4u   l=4u
xtap8  rep8   vss      cap_cmim     w=4u   l=4u

* feed of each unit, as the detector's
xfeed1 rep    rep1 vss     rppd         w=0.5u l=9.5u
xfeed2 rep    rep2 vss     rppd         w=0.5u l=9.5u
xfeed3 rep    rep3 vss     rppd         w=0.5u l=9.5u
xfeed4 rep    rep4 vss     rppd         w=0.5u l=9.5u
xfeed5 rep    rep5 vss     rppd         w=0.5u l=9.5u
xfeed6 rep    rep6 vss     rppd         w=0.5u l=9.5u
xfeed7 rep    rep7 vss     rppd         w=0.5u l=9.5u
xfeed8 rep    rep8 vss     rppd         w=0.5u l=9.5u

* ------------------------------------------------------------------------------
* Foot
* ------------------------------------------------------------------------------

* 1.65 kohm at 54 uA, 89 mV at tt. With the feeds' 30 mV on top it splits
* the window between the input pair's headroom at ss_cold and the output's
* floor at ff_hot. rppd drifts little with temperature, so the lift does
* not cancel the replica's own -1.5 mV/K.
xrfoot foot   vss  vss      rppd         w=2u   l=12.5u

* 1 pF, 4 ohm at 41 GHz, so the detector's source stays grounded for RF
xcfoot foot   vss           cap_cmim     w=26u  l=26u

.ends sapdet_detector
