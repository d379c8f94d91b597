======================
sapdet design review
======================

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it by hand and reported eight findings (DR-1 to
DR-8). A second reading of the plan gave two more cases (DR-9 and DR-10). The
first working channel was then read and run at a design review, which gave
three findings (DR-11 to DR-13). Their fixes changed the architecture (a
common foot under the detector and replica), so the changed plan was given,
with the specification and nothing else, to one reviewer who had no part in
it. That review, by hand calculation, gave six findings (DR-14 to DR-19).
The channel as specified (a121243) was then reviewed once more with decks
that are not part of the project, and the review gave five findings
(DR-20 to DR-24). Their fixes add two access pins and pull-downs on the
mode pins and keep the detector's 41 GHz node inside its block. The
blocks, modes and signal path are unchanged. A review of 3ae0d56 with decks
outside the project gave seven findings (DR-25 to DR-27 and DR-29 to
DR-32), on the tester's meter, the range over temperature and modulation,
block rows that could not miss, readings taken before settling, labels,
and the set-up of the make targets. Applying the block rows' fix to the
feedback string gave one more (DR-28). Their fixes change the tester
procedure and the feedback string's R1, and add records outside the
sign-off run. The blocks, modes and signal path are unchanged, so no new
review of the plan was needed.

The supply disturbance row gave one finding of its own (DR-33), whose fix
adds a leaf block, the core's decoupling and a quiet supply for the mode
decoder and the mux. That change of the plan was given, with the
specification and nothing else, to one reviewer who had no part in it,
while the block's first cut was being drawn. The review, by hand
calculation, gave five findings (DR-34 to DR-38). Their fixes turned the
decoupling into PMOS in inversion and added the hold on the mirror gate
before the block was drawn again, and added prints and recorded variants to
the disturb bench.

A review of 86d1121 with decks outside the project gave six findings
(DR-39 to DR-44): the tester's windows against the readings' noise, the
stored dark reading's noise in the model, the disturbance at faster logic
clocks, the recovery after bursts as long as a transmit slot, records that
ran on an older netlist, and a block limit derived from a figure that the
block moves. Their fixes change the tester procedure (three tin levels, a
meter check through tip resistors, 1 ms readings) and damp the supply
block's decoupling with two resistors inside the block. The blocks' roles,
the modes and the signal path are unchanged, so no new review of the plan
was needed.

The table below gives, for each finding, the failing case, its severity, the
fix, and the run that covers it. Unless a row says otherwise, the figures of
DR-1 to DR-19 come from the sign-off run that ``.ci/run`` made on a fresh
clone of commit a1ed209 (the drawn detector, PTC network, test mux and
op-amp simulated from their extracted layouts, the rest from schematics),
those of DR-20 to DR-24 from the sign-off run of 318397e (every analog leaf
block extracted), and those of DR-25 on from the runs that each row names,
and the corner is named. The datasheet gives the figures
of the later run for every row.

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
     - model bench at -25 and -35 dBm at every corner: model_agreement
       0.69% at ss_cold (0.57% at -35 dBm). The model averages each
       diode's own curve over the cycle, which gives F(x) and ln I0 on an
       exponential curve (design notes 2.26). ``make model-records`` on the
       drawn core at tt: transistors 1004, 1011, 1048, 1140 and 1177 V/W at
       -45, -35, -25, -20 and -10 dBm, the model within 0.7% up to -25 dBm
       and 5.5% up to -10 dBm (design notes 3.3).
   * - DR-2
     - Gain mode cannot see the replica's movement under the feedback current
       (R_REP/R1 of 3.7% gave 3.6% error).
     - high
     - Replica of eight two-finger units at 48 uA against R1 of one rhigh
       unit. Normal gain is taken with the replica free, from a step returned
       into the common foot (DR-15).
     - gain bench: test gain error 0.73% at ff_hot, 0.35% at tt, 0.21% at
       ss_cold. The plan's 0.5% share for R_REP/R1 is exceeded at ff_hot
       (DR-18).
   * - DR-3
     - Offset mode misses the detector-to-replica mismatch.
     - high
     - The tester also reads vout - vref dark in normal mode. The detector
       is two 1.6u/0.5u fingers (design notes 2.3 and 2.15).
     - offset bench, 30 samples at tt: dark offset sigma 3.1 mV
       input-referred (3 sigma 9.3 mV), printed beside the offset row. The
       plan's 3 mV 3 sigma is not met.
   * - DR-4
     - Output floor at ff, 100 C with -25 dBm.
     - high
     - Common foot under detector and replica (DR-11).
     - output_floor row, see DR-11.
   * - DR-5
     - Distributed capacitance of R2 eats phase margin.
     - high
     - R1 of one and R2 of nine narrow rhigh units, bypassed 1 : 6 by
       0.12 pF units (design notes 2.16).
     - loop bench on the whole channel (DR-13): 65.1 deg at ff_hot, 72.4 at
       tt and ss_cold.
   * - DR-6
     - Divider source and tin gate use up the test-gain budget.
     - medium
     - 1 Mohm divider of ten rppd units, tin gate about 0.5 kohm at ss_cold.
     - gain bench with tin pairs 0.30/0.33 V and 0.47/0.50 V through 1 kohm
       (DR-19), worst 0.73% at ff_hot. The test mux's own row (mux_ratio,
       signoff/sapdet_testmux.toml) holds the drawn divider's ratio within
       0.5%: -0.10% at tt, -0.09% at ss_cold, -0.12% at ff_hot (``signoff run
       signoff/sapdet_testmux.toml``, extracted).
   * - DR-7
     - Drift budget did not add up for a PTC diode in deep weak inversion.
     - medium
     - PTC diode sized for its capacitance to set the shunt C (inversion
       coefficient about 2, design notes 1).
     - drift bench: 12.3% at ss_cold, 12.1% at tt, 11.8% at ff_hot against
       15%, so the plan's 8% is not met (design notes 2.2). Over 30 mismatch
       samples at tt, 12.0 to 12.6% (design notes 3.2). An I_PTC sweep at tt
       on the detector fixture of the first cut (not kept): 40, 60, 80 uA
       gave 1043, 895, 792 V/W and -11.0, -10.3, -9.7% at 100 C.
   * - DR-8
     - CI time spent several times over by long RF runs.
     - medium
     - Only the rf bench runs the whole channel for long (200 ns). The faults
       are aimed at the step, model and logic benches and at LVS.
     - rf bench: 1848 s of analysis time at tt, 1857 s at ss_cold and
       1762 s at ff_hot on the first extracted leaves, above the plan's 6
       minutes, and 2396 s of wall time for the whole CI run. The plan's
       CPU target is not met. On 318397e, with every analog block extracted
       and equal fingers merged, the rf bench took 1029, 951 and 948 s. On
       45c06be, with KLU in the channel transients and each replica unit's
       two fingers merged, it took 612, 610 and 601 s of analysis time at
       tt, ss_cold and ff_hot with its readings unchanged, and the whole
       ``.ci/run`` on a fresh clone 982 s (design notes 2.38 and 3.5).
   * - DR-9
     - Responsivity follows 1/I_PTC, and iref had no temperature limit. A
       generator proportional to absolute temperature loses about 20% at
       100 C while every row passes.
     - high
     - iref must stay within 1% of its 27 C value from 0 to 100 C (README pin
       table). The drift bench applies that 1%, low when cold and high when
       hot.
     - drift bench, as DR-7.
   * - DR-10
     - One dark reading at 27 C leaves an offset that grows with absolute
       temperature (a current-ratio error gives nV_T ln(ratio)).
     - high
     - Not fixed. The residue is held to 63 uV by a row of the project's own
       configuration (dark_residue).
     - darkdrift bench, 30 samples at tt: 3 sigma -330 to +209 uV. Four
       attempts are recorded (design notes 2.10). Open, and listed in
       signoff/pending.
   * - DR-11
     - Dark output window at ff_hot: on d825c91 the dark output of a die
       3 sigma low was 0.139 V, so it saturated the output stage at -25 dBm.
     - high
     - Detector and replica stand on one foot (1.9 kohm rppd, 1.65 kohm
       since the feeds of DR-24, bypassed by
       1 pF), which lifts both by about 0.1 V. The detector has two fingers
       and the replica eight two-finger units, which lowers the dark
       mismatch. The input pair is 240u/1u, which gives back 40 mV of input
       headroom (design notes 2.15).
     - offset bench, 30 samples: output_floor 0.265 V at ff_hot (limit
       0.23 V), and the new row input_headroom 0.167 V at ss_cold (limit
       0.15 V, the tail's knee of 0.1 V plus 50 mV).
   * - DR-12
     - Readout settling: a 100 nA step at the detector left vout - vref at
       91.3% of its change after 1 us, from the string's pole-zero pair
       near 2 us.
     - high
     - R1 of one unit and R2 of nine, with 0.12 pF bypass units in the ratio
       1 : 6, so the pair sits near 0.3 us (design notes 2.16).
     - step bench, new row settling at every corner (limit 1%): -0.59% at
       ss_cold, 0.13% at tt, 0.07% at ff_hot. The feedback_bypass_swapped
       fault is caught by this row.
   * - DR-13
     - Stability shown on stand-ins for the replica, detector path and
       mirror outputs.
     - medium
     - The loop bench breaks the loop at the op-amp output of the whole
       channel (wiring copy held equal to the core by a test) by Middlebrook's
       double injection, in normal, offset and gain modes. Gain mode, with
       the 90 kohm divider tap at inp, was worst at 55.9 deg (ff_hot), so
       the Miller network became 0.86 pF with a 31 kohm nulling resistor
       (design notes 2.17).
     - loop bench, worst mode: 65.1 deg at ff_hot (gain mode), 72.4 deg at
       tt and ss_cold.
   * - DR-14
     - The foot's 0.1 V cannot hold a 3 sigma low die at 0.23 V at ff_hot
       if the detector's mismatch is as large as a hand estimate from
       Pelgrom's law gives (3 sigma 7.5 to 9 mV with the amplifier offset).
     - high
     - None beyond DR-11. The kit's mismatch model gives 3.0 mV sigma at
       ff_hot (30 samples), inside that estimate, and the window holds.
     - output_floor, as DR-11. A 30 mV fall at -25 dBm is budgeted in the
       0.23 V floor.
   * - DR-15
     - The gain bench drew its 100 nA step from the detector node to vss,
       which lowers the foot's current, something RF never does. The bench
       then read normal gain against vref, which hides R_REP/R1.
     - high
     - The step is drawn from the detector node into the foot, so the foot
       keeps its current, and normal gain is read against det - foot. The
       step and noise benches do the same.
     - gain bench, as DR-2. R_REP/R1 now shows: normal gain 9.81 against
       test gain 9.88 at ff_hot.
   * - DR-16
     - Input headroom at ss_cold about 25 mV worse than the plan states,
       because the gate follows the foot by n and a 3 sigma high detector
       adds 8 mV.
     - medium
     - None beyond DR-11. The row measures it on the transistors.
     - input_headroom: 0.167 V at ss_cold, 3 sigma of 30 samples.
   * - DR-17
     - The string's pole-zero match depends on about 0.35 pF at fb that
       tracks neither rhigh nor cmim. With rhigh high, cold, and cmim low,
       a hand estimate gives 1.2% at 1 us.
     - medium
     - The faster string that the review proposed (no bypass across R1,
       0.05 to 0.07 pF across R2) was tried and was worse: -1.38% at
       ss_cold with 7u units, because the lower feedback factor at high
       frequency slows the loop (scratch copy with the drawn op-amp, step bench). The
       1 : 6 string stays.
     - step bench at the locked corners (DR-12) and at the passive crossings
       (design notes, section 3).
   * - DR-18
     - R_REP/R1 exceeds the plan's 0.5% share, because the replica units
       sit in moderate inversion and R1 falls to about 170 kohm at ff_hot.
     - low
     - None. The specification's 2% holds with room.
     - gain bench: 0.73% at ff_hot against 2%. On 318397e the replica's
       feeds (DR-24) add 5/8 kohm to its impedance, and the error is 1.01%
       at ff_hot.
   * - DR-19
     - The low tin pair (0.20/0.23 V) puts vout = tin + 10 V_os near the
       output NMOS's knee at ff_hot on a die with a low offset.
     - low
     - The low pair is 0.30/0.33 V (README pin table, tin 0.3 to 0.5 V).
     - gain bench with 0.30/0.33 V and 0.47/0.50 V.
   * - DR-20
     - The readout clips inside the range that the datasheet quoted. A DC
       sweep of a current from det into the foot in normal mode gave at tt
       a dark vout of 0.461 V, 0.136 V at 32.8 mV of detector shift and
       about 5 mV (clipped) from 49 mV on, and at ff_hot 0.066 V at
       30.7 mV, where the datasheet gave the estimate's error up to
       -10 dBm (117.7 mV). The model had no limit.
     - high
     - The range bench prints the largest detector shift that the output
       passes within 1% of its small-signal gain. Rows of the project's
       configuration hold the 3 sigma low die of 30 samples at each corner
       to the detector's shift at -20 dBm there. The model holds its
       output at the edge of the window that its own sweep reads, and the
       datasheet states the input range in dBm at every corner and cuts
       its error table there (design notes 2.31). The gain of 10 is kept.
     - range bench, new rows input_range (ff_hot), input_range_tt and
       input_range_ss_cold, 3 sigma of 30 samples against the detector's
       shift at -20 dBm there: 17.8 mV against 15.5, 32.3 against 18.4
       and 41.0 against 19.7 mV. Model bench prints range_mv (44.9 mV at
       tt). Range in dBm: datasheet section 5 (``make model-records``).
   * - DR-21
     - The tester's load takes the loop's margin. With more capacitance on
       vout and vref the loop bench gave at tt 39.7, 42.7 and 35.4 deg
       (normal, offset, gain) at 20 pF and 21.0, 22.6 and 18.5 deg at
       100 pF, and a 10 Mohm meter on vref drew about 45 nA through the
       replica, which moved the stored dark reading by about 0.4 mV.
     - high
     - Access pins tout and tref, each 100 kohm of rppd from vout and vref
       inside the feedback block. The pin table allows at most 200 pF and
       at least 1 Gohm on each, and nothing but the ADC's 2 pF on vout and
       vref. The loop bench runs every mode with and without the probe,
       and the tester bench reads the access pins with that load (design
       notes 2.32).
     - loop bench, every mode with the ADC alone and with the probe:
       64.9 deg at ff_hot (gain mode, ADC alone), 67.1 deg with the probe.
       Tester bench (``make tester`` on 318397e) on the access pins: the
       slowest settling is 184 us within its 400 us wait.
   * - DR-22
     - Open test pins. tm0 and tm1 drive only cell inputs, so an open pin
       floats near mid-rail, where the normal and offset gates are partly
       on together and the cells draw crowbar current.
     - medium
     - A long NMOS pull-down on each pin in the test mux, so that an open
       pin selects normal mode (design notes 2.33).
     - openpins bench, new rows open_pins and open_pins_supply: the
       settled output moves by under 0.1 uV and the supply current by
       0.001 uA at every corner.
   * - DR-23
     - Statements that the runs did not support: the datasheet's error
       figures above the readout's range; its Monte Carlo without the
       responsivity's spread over process, iref's absolute tolerance, and
       with test_gain's systematic 0.73% taken as a 3 sigma spread; the
       model agreement described without what is fitted; the step
       caption's 100 nA called the -25 dBm shift (it is about 0.9 mV of
       detector shift against 3.25 mV); the tester's waits called twice
       the slowest settling, true only at 2 pF; a dark window of +-100 mV
       at the 3 sigma end of 30 samples; ``make sweep-power`` called the
       whole channel's rf bench; a 1.9 kohm and 1 pF foot called 50 ns.
     - medium
     - Each statement mended: the error table ends at the input range, the
       Monte Carlo draws the process spread, iref's tolerance and the
       normal-mode gain's spread over process, the datasheet says that the
       detector's 41 GHz rectification ratio is fitted on a block
       transient at the same corner and the rest predicted, the step
       caption gives the step's detector shift, the waits are given
       against the settling at the tester's load, the dark window is set
       from the input range, the README describes sweep_power.sp, and
       design notes 2.25 gives 1.9 ns.
     - datasheet sections 5 to 8, README and design notes 2.25, on the
       sign-off run of 318397e and ``make model-records`` and
       ``make tester`` on it.
   * - DR-24
     - No wire loads on det, rfn, ptcn and ptcr. The tap ratio makes the
       responsivity fall by about 4.4% for each fF on det, and the drawn
       bias bank alone then put 28 fF of wiring on det, which took the
       input match from -15.9 to -7.7 dB at tt.
     - high
     - The detector's 41 GHz node stays inside its block behind a 5 kohm
       feed, with the same feed in every replica unit. The core carries
       estimated wire loads from the planned floorplan (3 fF on rfn, 2 fF
       on ptcn, 3 fF on ptcr, 6 fF on det) until it is drawn whole
       (design notes 2.34 and 2.35).
     - s11 bench with the estimates: -17.1 dB at ff_hot. rf bench: 1439
       V/W at ff_hot. S11 stays below -8 dB for 0 to about 8.5 fF on rfn,
       and 0 to 40 fF on det moves the responsivity by 0.05% (design notes
       2.35, scratch runs).
   * - DR-25
     - A 10 Mohm meter on tout and tref put the dark reading tout - tref
       779 uV from the mission reading vout - vref at the output (78 uV at
       the input, above the dark_residue row's 63 uV), and the gain read on
       tout 0.99% low, and nothing in the procedure would notice.
     - high
     - The stored dark reading is taken by the chip's ADC on vout and vref
       with the probe card's relays open, the mission reading of the same
       ADC. The ADC reads once more with the relays closed, and the two
       must agree within 100 uV, which flags a meter below about 86 Mohm.
       The meter's bound is 100 Mohm (design notes 2.39).
     - tester bench with 10 Mohm, 100 Mohm and 1 Gohm meters at tt and
       slow_cold (``make tester`` on f4b5754): the stored reading equal to
       0.01 uV with every meter, the two ADC readings 778, 79 and 7.8 uV
       apart at tt, the gain on tout 0.99, 0.10 and 0.01% low. Datasheet
       section 8.
   * - DR-26
     - The error against power was given at 27 C only. With the residue's
       3 sigma of about -350 uV at 100 C a die 3 sigma out is off by about
       24% at -30 dBm, so the span that the tables suggested does not hold
       at 0 and 100 C, and nothing showed how the loop could remove the
       residue at temperature.
     - medium
     - The model's Monte Carlo runs over power at 0, 27 and 100 C with the
       residue drawn, and the datasheet gives the usable range of a 3 sigma
       die within 1 dB. The loop takes a dark reading in the receive slots
       of the time-division duplex, and a transistor bench shows how soon
       after a 41 GHz burst the output reads dark within 10 uV at the
       input (design notes 2.40).
     - ``make model-records`` on f4b5754: low end -34.0, -35.1 and -26.5 dBm
       at 0, 27 and 100 C with the stored reading, -35.7, -34.6 and
       -29.2 dBm with the slot's reading. dark_slot bench (``make
       dark-slot``): the output within 10 uV at the input of dark 459 to
       764 ns after a -25 dBm burst and 1.5 to 3.3 us after a 0 dBm burst
       at the three corners, on f74c5ee. Datasheet section 7.1.
   * - DR-27
     - Block rows that could not miss or that judged their neighbours: the
       bias bank's ratio at -2e-7% on one unsampled run, the PTC mirror's
       ratio judged by no row, the detector's row read unsettled with
       schematic neighbours (1198 V/W at tt against 1672 on the channel),
       and the PTC block's S11 0.38 dB from its limit for reasons outside
       the block.
     - medium
     - The bias bank's ratio over 30 mismatch samples at the channel's
       drain voltages, its limit from the dark offset's budget, and the PTC
       ratio's spread as a second row. The detector's shift over the square
       of the 41 GHz peak at its own port, read settled. The PTC block's
       rise of its 41 GHz resistance from 27 to 100 C, its limit from the
       drift row's margin. The test mux and the feedback string gain
       sampled rows of their ratios (design notes 2.41).
     - block configurations in the sign-off run of 2257aed:
       mirror_ratio +3.22% at 3 sigma against 6%, ptc_ratio 0.87%
       sigma against 1%, detector_conversion 1.64 /V at ff_hot against
       0.69 /V, ptc_rise 6.73% at tt against 4%, mux_ratio_spread -0.33%
       against 0.5%.
   * - DR-28
     - Sampled, the feedback string's ratio read 0.774% sigma and 2.37% at
       3 sigma, because R1 was one rhigh unit, so about 1% of dies would
       fail the tester's 2% gain window and the power estimate carried a
       gain spread that the error budget left out.
     - medium
     - R1 as three runs of three units in parallel, the same value, drawn
       in one row with R2 and end dummies. The error budget's gain spread
       now adds the string's mismatch (0.52% sigma in all) (design notes
       2.42).
     - feedback_ratio_spread -1.19% at 3 sigma (30 samples at tt, sign-off run of 2257aed) against 1.7%. Loop, step, test gain
       and PSRR rows met in the sign-off run of 2257aed.
   * - DR-29
     - The rf bench reads the output at 190 to 200 ns, where it still has
       12 to 18% of its change to go, and the datasheet gave those figures
       as the channel's output over power.
     - low
     - The datasheet names them the output 200 ns after the RF starts, and
       a records bench runs the same channel for 1.5 us for the settled
       output (design notes 2.43). The rows are unchanged.
     - rf_settled bench (``make rf-settled`` on f4b5754): output settled at 16529, 17486 and 14057 V/W at tt,
       ss_cold and ff_hot against 14086, 14271 and 12176 V/W at 200 ns,
       responsivity settled 0.7 to 1.2% below its 200 ns figure.
   * - DR-30
     - The Source column said "schematic" for rows simulated with six of
       eight cells extracted. The input_range limits came from power points
       of b9dbbe4. The dark window of +-125 mV passed dies to about 3.6
       sigma while "every die holds -20 dBm" rested on 3 sigma.
     - low
     - The column says "blocks extracted" and the text says what that
       means beside the sign-off's label. The limits are taken from the
       power points of f4b5754 (the same 15.5, 18.4 and 19.7 mV). The
       window is the 3 sigma spread of the dark reading over 300 samples,
       and the range is shown over the same 300 samples (design notes
       2.44).
     - datasheet sections 5 and 8, ``make model-records`` on f4b5754,
       offset and range benches over 300 samples (range over 300 samples: mean less 3 sigma 18.1, 32.5 and 41.2 mV at
       ff_hot, tt and ss_cold).
   * - DR-31
     - Every figure was for a CW tone, while the chip's signal is OFDM
       with about 10 dB of crest factor. An eight-tone of 9 dB crest read
       4.5% above CW at tt on gear integration.
     - medium
     - A crest-factor bench of the channel and the model's quasi-static
       reading of the same cases at -35, -25 and -20 dBm. The datasheet
       gives the error against crest factor, and the model is named an
       upper bound for envelopes faster than about 50 MHz (design notes
       2.45).
     - crest bench and model (``make crest`` on f4b5754): eight tones
       +3.75, +4.25 and +3.34% at tt, ss_cold and ff_hot, sixteen tones
       +1.80 to +2.06%, two tones +0.06 to +0.22%. Model +6.9% for eight
       tones at tt. Datasheet section 7.2.
   * - DR-32
     - ``make rf`` and ``make test`` relied on the Python packages being
       installed by hand.
     - low
     - Both depend on ``make setup``, which installs requirements.txt with
       pip, as .ci/run does through ``make test``.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - DR-33
     - The output moved by 4.62 mV at ss_cold under the toggling buffer
       bank (sign-off run of 2257aed), read at 300 ns while still rising.
       Run to 2 us it settled at +4.84 mV with a 5.36 mV peak (scratch
       copy of 3336daf). The mode decoder's high outputs carried the ripple
       to the detector switch's gates, and the bias bank and op-amp left
       1.2 to 3.6 mV of ripple at the output.
     - medium
     - The disturb bench reads the settled shift and the peak over 1.2 us.
       A new leaf block, sapdet_supply, feeds the decoder and the mux from
       vddq (100 kohm and 2 pF) and decouples the core's supply with 38 pF
       (design notes 2.46).
     - disturb bench, sign-off run of 1b1c624: 0.52, 0.51 and 0.63 mV at
       tt, ss_cold and ff_hot (blocks extracted), settled shift -0.21 to
       -0.28 mV, creep under 5 uV.
   * - DR-34
     - The 40 pF decouples the bench's supply only because it sits on the
       buffer bank's own node. A chip with 2 nF of its own decoupling gains
       little from it, while the bias and op-amp path still puts 2 to
       3 mV of ripple at the output at the bench's ripple, and the
       readout's supply gain over frequency was not stated.
     - medium
     - The psrr bench prints the readout's supply gain at 1, 10, 100 MHz
       and 1 GHz, and the datasheet gives it for the chip's budget. The
       sweep showed -9 dB at 10 MHz (tt), where pbias lagged vdd against
       the iref pin's 1 pF, so 11 pF now holds pbias to vdd (-18.5 to
       -19.8 dB at 10 MHz).
       Variants of the disturb bench with 2 nF at the bank, 1 ohm of grid
       and logic-driven mode pins are recorded (design notes 2.46).
     - psrr bench at every corner in the sign-off run of 1b1c624, and the
       supply block's gate_lag row (-21.5 dB at ff_hot, extracted).
   * - DR-35
     - PMOS in accumulation with its well on vss gave 32 pF of its 40 pF
       at 1.08 V, reached its charge only through the well's body, and
       put a large well on vss beside the core's wells on vdd.
     - medium
     - PMOS in inversion, gate on vss and well on vdd, in fingers of
       10u/2u. The block draws 1.54 uA at ff_hot against 0.13 uA.
     - supply block's decoupling row, 37.9 pF at ss_cold, extracted.
   * - DR-36
     - The decoupling resonates with the bench's 1 nH near 0.8 GHz with a
       Q of about 10 (an impedance near 50 ohm against 5 ohm for the bare
       inductor).
     - medium
     - Not changed. The bench's transient includes the ring, and the
       supply's peak-to-peak ripple still fell from 0.29 to 0.69 V to 0.09
       to 0.13 V, because the bank's edges put most of their energy above
       the resonance. In a chip, its own decoupling sets the resonance
       (0.02 mV with 2 nF at the bank). No damping resistor was
       tried, and the channel's series resistance of the inversion
       fingers, which would damp it, is not in the kit's model.
     - disturb bench and its recorded variants.
   * - DR-37
     - The supply dips while it rings, and at ss_cold the input pair's tail
       had only 7 mV above its headroom limit.
     - medium
     - The disturb bench prints the tail's lowest source-drain voltage.
       At ss_cold it dips from 0.168 to 0.125 V (sign-off run of
       1b1c624), above the 0.1 V knee, and the row holds.
     - disturb bench, tail_low.
   * - DR-38
     - The bench left vss ideal, drove the mode pins from quiet sources,
       and did not say whether it read vout or vout - vref.
     - low
     - The row reads vout - vref, and vout alone is printed (0.96 to
       1.22 mV of peak excursion). Variants with vss also returned through
       0.5 ohm and 1 nH and with the mode pins driven by sg13g2_buf_1
       cells on the shared vdd read 0.38 to 0.45 mV and 0.52 to 0.63 mV
       (scratch runs on 1b1c624, design notes 2.46).
     - disturb bench variants, recorded outside the sign-off run.
   * - DR-39
     - The tester's windows ignored the output's noise. A .noise run of the
       channel at tt (normal mode, dark, 200 pF and 1 Gohm on the access
       pins) gave 136 uV/rtHz at 1 Hz at the output, 14.4 at 100 Hz and
       1.6 at 10 kHz, mostly flicker. Step 5's two ADC readings 300 us
       apart differed by 240 to 390 uV rms against a 100 uV window, the two
       gains of 30 mV steps agreed within 0.5% for only 70 to 98% of good
       dies, each gain carried 0.15 to 0.36% rms that the 2% window did not
       budget, and no reading had an averaging time. The string's limit of
       1.7% left nothing of the window for the divider, the meter or noise.
     - high
     - Every reading is a 1 ms average (benches/tester_procedure.inc). The
       tester noise bench computes each reading's and each compared
       difference's noise from .noise spectra in offset, gain and normal
       mode through the averaging and spacing (models/tester_noise.py,
       models/reading_noise.py, with tests), and the row tester_false_fail
       holds the largest false-fail rate of a good die at its window's
       edge to 0.1% a step. Gain mode uses three tin levels 100 mV apart
       and an agreement window of 0.4%. Step 5 is replaced by a meter check
       through 1 Mohm tip resistors on the card (ratio floor 0.98965),
       which catches a 10 Mohm and a 90 Mohm meter. The string's limit is
       1.5% from every term of the window (design notes 2.50).
     - tester_noise bench in the sign-off run of 4c2469d: largest false-fail
       rate 0.031, 0.032 and 0.073% at tt, ss_cold and ff_hot (the meter
       check on tout), gain sigma 0.053 to 0.057%, agreement sigma 0.087
       to 0.093%, a 90 Mohm meter caught in 99.999% of readings.
       ``make tester`` on 188c4ed, whose netlist and tester decks 4c2469d
       keeps: tip ratios 0.9099 (10 Mohm) and 0.9890
       (90 Mohm) caught, 0.9901 (100 Mohm) and 0.9990 (1 Gohm) passed, at
       tt and slow_cold. feedback configuration in CI on 1866299:
       string +1.15% against 1.5%.
   * - DR-40
     - The model drew noise on the mission reading only. The stored dark
       reading carries 32 to 44 uV rms at the input, frozen into every
       later estimate, flicker does not average down over the slot
       readings, and the datasheet's 27 C low end of -35.1 dBm rested on
       it. The devices that set the output's noise were not named.
     - high
     - The model bench writes the output's spectrum from 1e-10 Hz to
       100 MHz, and models/records.py draws the difference of the stored
       1 ms reading and the mission reading a year later, and the exact
       combination of 16 slot readings one 2.5 ms frame apart, each with
       its flicker band from the interval between the readings. The design
       notes (2.51) name the devices at 10 Hz, 1 kHz and 10 kHz: the
       detector's signal fingers and the bias PMOS feeding them set 80 to
       86%, the readout 3.1 to 21.1%, and the 1/f corner lies near 38 kHz,
       so no attempt on the readout was needed.
     - ``make model-records`` on 4c2469d: stored difference 1.07 mV rms at the
       output at tt (108 uV at the input), slot combination 0.42 mV. The
       stored case's low end at 27 C is -30.0 dBm and it has no usable
       range at 100 C (1.04 dB at -25 dBm); the slot case's low ends are
       -34.9, -33.7 and -28.2 dBm at 0, 27 and 100 C (datasheet section 7).
   * - DR-41
     - The disturbance row held at a 100 MHz clock only. At ff_hot,
       blocks extracted, it read 1.40 mV at 200 MHz and 4.02 mV at
       400 MHz (3.13 mV at ss_cold), because the decoupling rang with the
       bench's 1 nH near 0.8 GHz at a Q of about 10 (DR-36 had left it
       undamped).
     - high
     - Two of the supply block's three bars (26 pF) return to vss through
       rppd resistors of 16.7 ohm each, which takes the feed's peak
       impedance from about 50 to 11 ohm. The block is drawn again
       (7104 um2) with a new row on the peak (at most 15 ohm). The disturb
       bench runs 100, 200 and 400 MHz and the row takes the worst, with
       each clock's figure and vout alone printed (design notes 2.52).
       Met at the first attempt.
     - disturb bench in the sign-off run of 4c2469d: 0.51, 0.44 and 0.60 mV at
       tt, ss_cold and ff_hot, worst of the three clocks (vout alone 0.93
       to 1.58 mV). supply configuration: feed peak 11.3 ohm at ss_cold,
       decoupling 37.4 pF, DRC 0, LVS match.
   * - DR-42
     - The 4 us wait after a burst rested on bursts of 40 and 300 ns,
       while a transmit slot lasts tens to hundreds of microseconds.
     - medium
     - benches/dark_slot_long.sp drives bursts of 20, 100 and 500 us
       through a named stand-in for the detector's rectified shift, set
       from and held against 41 GHz bursts in the same deck (300 ns at
       -25 dBm, 40 ns at 0 dBm), at tt and ss_cold. The slowest recovery is
       3.72 us (0 dBm, ss_cold), the same from 20 to 500 us, and the wait
       is now 5 us (design notes 2.53). Long bursts at ff_hot were not run.
     - ``make dark-slot-long`` on 2bfa096: stand-in against 41 GHz 1030
       against 1029 ns and 2130 against 2135 ns at tt, 823 against 819 ns
       and 3279 against 3286 ns at ss_cold. ``make dark-slot`` on 4c2469d:
       459, 570 and 765 ns after -25 dBm and 2.14, 3.29 and 1.47 us after
       0 dBm at tt, ss_cold and ff_hot (40 ns bursts).
   * - DR-43
     - The tester, dark-slot, crest, settled-rf and model records that the
       datasheet cited ran on f4b5754 and f74c5ee, before the supply block
       moved the mode decoder and the mux onto vddq and held the mirror
       gate.
     - medium
     - The dark-slot and model records are run again on 4c2469d and cited
       there, and the tester records on 188c4ed, whose netlist and tester
       decks 4c2469d keeps. The crest and rf_settled records stay on f4b5754, and
       the datasheet says so beside each of their tables; the assembled
       core reruns them.
     - ``make tester`` on 188c4ed, ``make dark-slot``, ``make
       dark-slot-long`` and ``make model-records`` on 4c2469d (design notes
       2.53, 3.3 and 3.4).
   * - DR-44
     - The bias bank's mirror_ratio limit (6% at 3 sigma) was derived from
       the measured dark spread to which the bank contributes, and the
       supply configuration's comment still described the decoupling in
       accumulation.
     - low
     - The limit comes from the specification's offset limit, 4.5 mV over
       0.93 mV per % at ff_hot, 4.8% (design notes 2.55), and the comment
       describes the bars in inversion.
     - bias configuration: -2.8 to +3.2% (30 samples) against 4.8%.
