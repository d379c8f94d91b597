======================
sapdet design review
======================

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it by hand and reported eight findings (DR-1 to
DR-8). A second reading of the plan gave two more cases (DR-9 and DR-10). The
table below gives, for each, the failing case, its severity, the fix, and the
run that covers it. Figures are schematic simulations; each names its bench
(``signoff sim signoff/sapdet.toml BENCH``, or the sign-off run of
``signoff/sapdet.toml``) and its corner.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - PTC diode compressed at -25 dBm (x of 1.6 to 2.3), so a small-signal
       model errs by 20 to 38%.
     - high
     - The node equation carries F(x), and the model must solve it.
     - The model and its bench are not built yet (listed as pending). The
       responsivity against power at tt was recorded with
       ``make sweep-power`` on the circuits of 4714c95 (schematic, detector
       read in offset mode at 20 to 25 ns): 748, 786, 803, 834 and 931 V/W
       at -40, -35, -30, -25 and -20 dBm. The rise with power is the PTC
       diode's compression.
   * - DR-2
     - Gain mode cannot see the replica's movement under the feedback current
       (R_REP/R1 of 3.7% gave 3.6% error).
     - high
     - R1 of 536 kohm (337 kohm at ff_hot) against N = 8 replica units.
       Normal gain is taken with the replica free.
     - gain bench, normal gain from a 100 nA step at the detector: test gain
       error 0.19% at tt, worst 0.20% at ss_cold (sign-off run of
       4714c95).
   * - DR-3
     - Offset mode misses the detector-to-replica mismatch.
     - high
     - The tester also reads vout - vref dark in normal mode. The detector
       could not be given the area for 3 mV 3 sigma (design notes 2.3).
     - offset bench, 30 samples at tt: dark offset sigma 3.79 mV (3 sigma
       11.4 mV input-referred), printed beside the offset row (sign-off run of
       4714c95). The 3 mV target is not met.
   * - DR-4
     - Output floor at ff, 100 C with -25 dBm.
     - high
     - Detector centred at 0.336 V at tt (0.248 V at ff_hot, 0.40 V at
       ss_cold).
     - rf bench prints vout_min, the output NMOS's V_DS: 0.315 V at tt,
       0.379 V at ss_cold, 0.227 V at ff_hot (sign-off run of 4714c95). The
       dark mismatch run at ff_hot outside CI (offset bench, 30 samples)
       gives dark vout down to 0.172 V, 37 mV sigma, so a 3 sigma die leaves
       saturation at -25 dBm. The output_floor row of the project's
       configuration holds it (0.139 V against 0.23 V); open and listed
       (design notes 2.13).
   * - DR-5
     - Distributed capacitance of R2 eats phase margin.
     - high
     - R1 and R2 in narrow rhigh units with cmim bypass (7 : 1, design notes
       1 and 2.5).
     - loop bench, kit rhigh models with R2 in 18 sections: 67.5 deg at tt,
       69.3 at ss_cold, 66.6 at ff_hot (sign-off run of 4714c95).
   * - DR-6
     - Divider source and tin gate use up the test-gain budget.
     - medium
     - 1 Mohm divider of ten rppd units, tin gate about 0.5 kohm at ss_cold,
       tin = 0.5 V.
     - gain bench with tin pairs 0.20/0.23 V and 0.47/0.50 V through 1 kohm:
       worst 0.20% at ss_cold (sign-off run of 4714c95).
   * - DR-7
     - Drift budget did not add up for a PTC diode in deep weak inversion.
     - medium
     - PTC diode sized for its capacitance to set the shunt C (inversion
       coefficient about 2, design notes 1).
     - drift bench: 10.7% at tt, worst 10.9% at ss_cold (sign-off run of
       4714c95). An
       I_PTC sweep at tt on the detector fixture (not kept): 40, 60, 80 uA gave
       1043, 895, 792 V/W and -11.0, -10.3, -9.7% at 100 C.
   * - DR-8
     - CI time spent several times over by long RF runs.
     - medium
     - Only the rf bench runs the whole channel for long (150 ns); the other
       benches read the detector at 45 ns or use DC and AC analyses. The fault
       is aimed at the loop bench.
     - rf bench: 448 s of CPU at tt and 463 s at ss_cold, above the plan's
       6 minutes, and 469 s of wall time for the whole CI run (sign-off run of
       4714c95). The target is not met.
   * - DR-9
     - Responsivity follows 1/I_PTC, and iref had no temperature limit. A
       generator proportional to absolute temperature loses about 20% at
       100 C while every row passes.
     - high
     - iref must stay within 1% of its 27 C value from 0 to 100 C (datasheet
       pin table). The drift bench applies that 1%, low when cold and high
       when hot.
     - drift bench, as above.
   * - DR-10
     - One dark reading at 27 C leaves an offset that grows with absolute
       temperature (a current-ratio error gives nV_T ln(ratio)).
     - high
     - Not fixed. The residue is held to 63 uV by a row of the project's own
       configuration (dark_residue).
     - darkdrift bench, 30 samples at tt: 3 sigma -346 to +322 uV (sign-off
       run of 4714c95). Three attempts are recorded (design notes 2.10). Open, and listed in signoff/pending.
