* ==============================================================================
* sapdet_core.sp                       drawn core of the detector channel
* ==============================================================================
* The lines stay outside the core. Benches include this file; the leaf
* blocks are listed cells of the sign-off configuration.

.include sapdet_bias.sp
.include sapdet_detector.sp
.include sapdet_ptc.sp
.include sapdet_testmux.sp
.include sapdet_mode.sp
.include sapdet_opamp.sp
.include sapdet_feedback.sp
.include sapdet_supply.sp

.subckt sapdet_core rfn ptcn ptcr vout vref tout tref tin iref tm0 tm1 vdd vss

* bias and detector side
xbias  iref det vref ptcr vdd vss             sapdet_bias
xptc   rfn ptcn ptcr vss                      sapdet_ptc
xdet   rfn det vref vss                       sapdet_detector

* decoupling, the mirror gate's hold, and the quiet supply that keeps the
* digital gates' ripple off the mux switches
xsup   vdd vddq iref vss                      sapdet_supply

* mode decode and input selection
xmode  tm0 tm1 sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b vddq vss
+      sapdet_mode
xmux   det vref tin inp sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b
+      tm0 tm1 vddq vss sapdet_testmux

* ------------------------------------------------------------------------------
* estimated wiring between the blocks
* ------------------------------------------------------------------------------
* From the floorplan planned for the assembled core, with the detector and
* PTC network on the core's RF edge. These go once the core is drawn and
* extracted whole.
* rfn, about 30 um of TopMetal1 from the lines' port to tap and coupling cap
cwrfn  rfn    vss    3f
* ptcn and ptcr, about 20 um each from the lines' ports into the PTC network
cwptcn ptcn   vss    2f
cwptcr ptcr   vss    3f
* det, about 60 um of Metal2 from the bias bank and the 15 kohm to the feed
cwdet  det    vss    6f

* readout amplifier, gain 10 returned to the replica
xamp   inp fb vout iref vdd vss               sapdet_opamp
xfb    vout fb vref tout tref vss             sapdet_feedback

.ends sapdet_core
