* ==============================================================================
* sapdet_detector.sp                   square-law detector and dark replica
* ==============================================================================

.subckt sapdet_detector rfn det rep vss

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

* tap, 13.5 fF, k near 0.53 against the detector, wire and 15 kohm feed
xtap   rfn    det      cap_cmim     w=3u   l=3u

* 0.34 V at 3 uA. The short channel is kept on purpose, because a longer
* detector loses rectification and adds loss to its non-quasi-static channel.
xdet   det    det  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1

* ------------------------------------------------------------------------------
* Replica, eight detector units at 24 uA
* ------------------------------------------------------------------------------

* separate instances so that each unit draws its own mismatch
xrep1  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep2  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep3  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep4  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep5  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep6  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep7  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1
xrep8  rep    rep  vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1 rfmode=1

* tap of each unit returned to vss, same bias-point capacitance as the detector
xtap1  rep    vss      cap_cmim     w=3u   l=3u
xtap2  rep    vss      cap_cmim     w=3u   l=3u
xtap3  rep    vss      cap_cmim     w=3u   l=3u
xtap4  rep    vss      cap_cmim     w=3u   l=3u
xtap5  rep    vss      cap_cmim     w=3u   l=3u
xtap6  rep    vss      cap_cmim     w=3u   l=3u
xtap7  rep    vss      cap_cmim     w=3u   l=3u
xtap8  rep    vss      cap_cmim     w=3u   l=3u

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------

cwdet  det    vss      2f

.ends sapdet_detector
