* ==============================================================================
* probed.inc                           channel with the detector node brought out
* ==============================================================================
* Same wiring as sapdet and sapdet_core, with det as a port, so that a bench
* can inject a current at the detector. Keep it equal to cells/sapdet_core.sp,
* estimated wire loads included.

.subckt sapdet_probed rfin det vout vref tout tref tin iref tm0 tm1 vdd vss
xlines rfin rfn ptcn ptcr vss                 sapdet_lines
xbias  iref det vref ptcr vdd vss             sapdet_bias
xptc   rfn ptcn ptcr vss                      sapdet_ptc
xdet   rfn det vref vss                       sapdet_detector
xsup   vdd vddq iref vss                      sapdet_supply
xmode  tm0 tm1 sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b vddq vss
+      sapdet_mode
xmux   det vref tin inp sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b
+      tm0 tm1 vddq vss sapdet_testmux
xamp   inp fb vout iref vdd vss               sapdet_opamp
xfb    vout fb vref tout tref vss             sapdet_feedback
cwrfn  rfn    vss    3f
cwptcn ptcn   vss    2f
cwptcr ptcr   vss    3f
cwdet  det    vss    6f
.ends sapdet_probed

* Same wiring with the amplifier's output brought out apart from vout, so
* that a bench can break the readout loop there.
.subckt sapdet_opened rfin amp vout vref tout tref tin iref tm0 tm1 vdd vss
xlines rfin rfn ptcn ptcr vss                 sapdet_lines
xbias  iref det vref ptcr vdd vss             sapdet_bias
xptc   rfn ptcn ptcr vss                      sapdet_ptc
xdet   rfn det vref vss                       sapdet_detector
xsup   vdd vddq iref vss                      sapdet_supply
xmode  tm0 tm1 sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b vddq vss
+      sapdet_mode
xmux   det vref tin inp sel_det sel_det_b sel_rep sel_rep_b sel_tap sel_tap_b
+      tm0 tm1 vddq vss sapdet_testmux
xamp   inp fb amp iref vdd vss                sapdet_opamp
xfb    vout fb vref tout tref vss             sapdet_feedback
cwrfn  rfn    vss    3f
cwptcn ptcn   vss    2f
cwptcr ptcr   vss    3f
cwdet  det    vss    6f
.ends sapdet_opened
