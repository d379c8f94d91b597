=====================
sapdet design notes
=====================

These notes record where the channel departs from its plan, and every design
failure met while the first cut was built, each with its cause and fix. All
figures are schematic simulations in ngspice on the kit's models. A figure
that names a sign-off run comes from ``signoff run signoff/sapdet.toml`` in
``.ci/run`` on a fresh clone of that commit. Figures marked *fixture* come
from detector-side and amplifier-side decks that were run while the blocks
were sized, and figures marked *scratch copy* from a copy of the project with
one change or extra measures. Neither is kept in the repository.

1. Departures from the plan
===========================

The following table lists each value of the plan that simulation moved, with
the reason.

+-------------------------+----------------+------------------+---------------------------------------------+
| Quantity                | Plan           | Design           | Reason                                      |
+=========================+================+==================+=============================================+
| PTC diode inversion     | about 0.3      | about 2          | At 0.3 (W near 80 um) its 43 fF and 5.3 mS  |
| coefficient             |                | (w=20u l=0.13u   | of gate and channel loss at 41 GHz swamp    |
|                         |                | ng=16, 70 uA)    | the node. 15 fF now sets the L-section's    |
|                         |                |                  | shunt capacitance (fixture, tt).            |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector tap k          | 0.35 to 0.5    | 0.53 (13.5 fF)   | Trades responsivity (837 V/W at tt, run of  |
|                         |                |                  | 4714c95) against drift, which worsens as k  |
|                         |                |                  | rises (fixture).                            |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector size           | area for 3 mV  | w=1.6u l=0.5u    | Longer or larger detectors lose             |
|                         | dark offset    |                  | rectification in the non-quasi-static       |
|                         |                |                  | channel (5u/4u gave 518 V/W, fixture).      |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector swing          | at most 20 mV  | about 27 mV peak | Follows from k. The model must carry the    |
| at -25 dBm              |                |                  | detector's ln I0 term, not its square law.  |
+-------------------------+----------------+------------------+---------------------------------------------+
| R1                      | near 350 kohm  | 540 kohm         | rhigh falls at bcs and when hot, and R1     |
|                         |                | (2 rhigh units)  | came to 221 kohm at ff_hot, where R_REP/R1  |
|                         |                |                  | was 0.77% (fixture). Now 370 kohm there     |
|                         |                |                  | (rhigh alone at ff, 100 C, scratch deck).   |
+-------------------------+----------------+------------------+---------------------------------------------+
| bypass across R1 : R2   | 9 : 1          | 7 : 1            | The input pair and the string's substrate   |
|                         |                |                  | add about 1 pF at fb. With 9 : 1 the        |
|                         |                |                  | closed-loop gain peaked 14% near 300 kHz.   |
+-------------------------+----------------+------------------+---------------------------------------------+
| drift budget at 100 C   | within 8%      | -10.7% (drift    | See note 2.2.                               |
|                         |                | bench, tt)       |                                             |
+-------------------------+----------------+------------------+---------------------------------------------+

2. Design failures, causes and fixes
====================================

2.1 Reference current sunk the wrong way
----------------------------------------
The first detector fixture pushed 10 uA into pbias. The pin is a current
sunk by the chip's bias generator, so the source now draws it from the pin to
ground with its 10 Mohm and 1 pF, as in ``benches/pins.inc``.

2.2 PTC compensation weaker than the quasi-static estimate
----------------------------------------------------------
With ``rfmode=1`` the kit's MOS models switch on non-quasi-static channel
effects. Both diodes run above their transit frequency at 41 GHz, so the PTC
diode's RF conductance (2.16 mS) is well above its DC value nV_T/I (1.27 mS),
and the excess barely moves with temperature. The node swing rises only about
3% from 27 to 100 C against the 11% of the plan's equation. Short, narrow
fingers recover part of it. What remains is about -10% at 100 C on the
detector fixture and -10.7% at tt on the drift bench, which also applies the
reference current's 1% drift (section 2.9). The specification's 15% holds at
every corner (README, section 2). No further trim of inversion level, PTC
width, PTC current (40 to 80 uA) or tap ratio gained more than 1% (fixture,
tt).

2.3 Longer detectors lose rectification
---------------------------------------
A 5u/4u detector gave 518 V/W and -14.6% drift, 2u/1u gave -12.7%, and
1.6u/0.5u gives -11% on the fixture. The short detector was kept. Its area of
0.8 um2 makes the dark detector-to-replica offset 3.8 mV sigma (offset bench,
30 samples at tt, sign-off run of 4714c95), against the plan's 3 mV 3 sigma. The wafer-sort reading
removes it at 27 C, but section 2.10 shows what remains over temperature.

2.4 Op-amp systematic offset
----------------------------
Node x sat about 90 mV below the load mirror's diode, and with the mirror's
gds of about 3 uS the systematic offset was 1.1 to 1.7 mV. The output NMOS
was first resized to 48u/1u, for the mirror's Vgs at six times its current,
which held x near the diode at 27 C. The darkdrift bench run in offset mode
(scratch copy of the project) then showed the amplifier's own offset moving
by about -150 uV from 27 to 100 C on every sample, since the short output
device and the 4 um mirror drift apart. The output NMOS now has the mirror's
L (w=120u l=4u ng=12), which cut that shift to a mean of -26 uV. Its larger
gate lowered the phase margin to 55 deg at tt, so the Miller capacitor grew
from 0.49 to 0.73 pF (67.5, 69.3 and 66.6 deg at tt, ss_cold and ff_hot,
sign-off run of 4714c95). The loop now crosses over at 2.2 MHz (1.9 MHz at
ff_hot).

2.5 Feedback factor not flat
----------------------------
With a 9 : 1 bypass the closed-loop gain peaked 14% near 300 kHz on the
amplifier fixture, so the bypass was cut to 7 : 1. A loop-bench variant that
prints 1/beta = (vout - vref)/(fb - vref) then showed the cause. The substrate
capacitance spread along R2 (18 units of rhigh w=1u l=180u) lifts 1/beta to
11.2 near 200 kHz, and no end-to-end bypass can cancel a distributed load.
The units are now w=0.5u l=90u, a quarter of the area for the same
resistance. 1/beta is then 10.0 at DC, 9.9 at 300 kHz, 9.5 at 2 MHz and 8.9
above 100 MHz, and a 7.5 : 1 bypass gives a 4% bump at 300 kHz instead (tt,
loop-bench variant that prints 1/beta, scratch copy).

2.6 Closed-loop gain below 10
-----------------------------
The loop gain is about 40 dB (loop bench, 43.2 dB at tt and 37.8 dB at
ff_hot, sign-off run of 4714c95), because the kit's
NMOS reach only 30 to 40 of gm/gds at these currents. The closed-loop gain is
9.93 at tt and 9.87 at ff_hot (gain bench, sign-off run of 4714c95). Test mode reads through the same loop,
so the test gain row does not see it, and the output row has margin. A
cascode would restore it and is left for a later revision.

2.7 Detector node settles slowly in normal mode
------------------------------------------------
In normal mode the detector node is tied through 15 kohm to the amplifier's
input, and its reading settles only as the readout loop does. On a 250 ns
run of the rf deck at tt (scratch copy with extra measures), the
detector-to-replica shift read -1.75, -2.36, -2.60, -2.69, -2.66, -2.62 and
-2.61 mV at 20, 45, 70, 100, 150, 200 and 250 ns. In offset mode, with the
detector's gate open, the same shift reads -2.63 mV from 20 ns on, within
0.5% of the settled normal-mode value, since neither load draws DC. The drift,
noise and power-sweep benches therefore read the detector in offset mode at
20 to 25 ns. The rf bench stays in normal mode and reads at 190 to 200 ns,
where the detector is within 0.3% of its 250 ns value.

The output follows the feedback string. Its ratio of vout - vref to
fb - vref is 8.7 at 150 to 200 ns after the envelope starts (rf deck at tt,
scratch copy with extra measures, before and after the narrow units of 2.5),
and reaches the DC value of 10 only with the string's time constant
(R1 || R2 against the bypass, about 2 us). The rf bench's output reading is
therefore early and understates the settled output. Over the last 50 ns of
the run the output still moves by 12% (tt) to 20% (ff_hot) of its change,
after the larger Miller capacitor of 2.4 slowed the loop (sign-off run of
4714c95). A readout
that settles within its 1 MHz video bandwidth needs a string of lower
impedance, which DR-2 limits through R_REP/R1, or a flat capacitive divider
across the whole string. It is open.

2.8 ngspice measurement traps
-----------------------------
A differential vector ``v(a,b)`` is not available to ``.meas`` in this
ngspice, so the rf and disturb benches measure ``par('v(a)-v(b)')``. Vectors
made with ``let`` after an analysis belong to that analysis's plot and vanish
with the next one, so the gain and noise benches keep their readings in the
constant plot. A ``save`` of a few nodes left .noise with no data, so the
noise bench saves everything. .noise also needs an input source with an AC
value, and takes the detector's injection source. In ``echo``, a variable
followed by letters (``$below\dbm``) is read as another name, so the power
sweep names its figures with the variable at the end.

2.9 Reference current drift over temperature
--------------------------------------------
The responsivity follows 1/I_PTC, and I_PTC is mirrored from iref. A
bias generator that is proportional to absolute temperature would cancel the
compensation (about -20% at 100 C). The iref pin must therefore be held
within 1% of its 27 C value from 0 to 100 C, and the drift bench applies that
1% in the direction that lowers the hot responsivity.

2.10 Dark offset left after the 27 C reading
--------------------------------------------
The loop subtracts one dark reading taken at 27 C. The mismatch of the
detector and replica mirrors gives an offset of nV_T ln(ratio), which grows
with absolute temperature, and the detector's small area adds its own part.
The darkdrift bench reads the dark offset at 0, 27 and 100 C on the same
mismatch sample, against the project's row of 63 uV (5% of the -25 dBm
signal at 400 V/W). The attempts so far are recorded below.

1. First cut (sign-off run of 8b892e4): 3 sigma -477 to +199 uV at tt, with
   a mean near -140 uV at 100 C.
2. Output NMOS of the amplifier given the mirror's L (section 2.4), which
   removes the amplifier's systematic drift: -346 to +322 uV (sign-off run
   of 4714c95). The mean is now near zero and the spread (111 uV sigma at 100 C)
   comes from the detector, the replica and their mirrors.

3. Mirrors for the detector and the replica of 64 times the area (w=16u
   l=8u a unit), on a scratch copy and not kept: -324 to +284 uV. The spread
   barely moves, so the detector's and replica's own mismatch dominates. In
   weak inversion their current-factor mismatch gives nV_T ln(ratio), which
   also grows with absolute temperature.

The row is still missed after three recorded attempts and stays in
signoff/pending. Reaching it needs a detector of larger area, which section
2.3 rules out as the detector is drawn today, or a loop that reads the dark
offset at temperature.

2.11 Mode decoder pins unknown to Yosys
---------------------------------------
``check -assert`` reported outputs with no driver because Yosys did not know
the kit cells' pin directions. The script reads the Liberty with
``read_liberty -lib`` before synthesis.

2.12 Whole-channel transient too long
-------------------------------------
The first rf bench ran 250 ns with a control block that repeated the netlist's
transient, and was stopped after 18 minutes of CPU at tt. The transient now
runs once, for 200 ns, in 448 s of CPU at tt and 463 s at ss_cold (sign-off
run of 4714c95). That is still above the plan's 6 minutes at ss_cold.

2.13 Output floor with dark mismatch at ff_hot
----------------------------------------------
The dark detector-to-replica offset (3.8 mV sigma) moves the dark output by
ten times as much. The offset bench run at ff_hot with 30 samples
(``signoff sim signoff/sapdet.toml offset --corner ff_hot --samples 30``)
gives a dark vout of 0.172 to 0.340 V, 37 mV sigma about 0.25 V. A 3 sigma
die then sits near 0.14 V dark and near 0.12 V at -25 dBm, below the output
NMOS's saturation voltage plus 50 mV (about 0.20 V), where the loop gain
collapses. The plan's fallback, R1 returned to a pedestal below vref, or a
detector of less mismatch would fix it. The project's output_floor row holds
the dark output at ff_hot, mean less 3 sigma, to 0.23 V (0.15 V saturation,
50 mV margin, 30 mV fall at -25 dBm). It reads 0.139 V, is missed, and is
listed in signoff/pending.

2.14 Netlist writer read a truncated file as positional ports
-------------------------------------------------------------
A mapped netlist cut off inside an instance was reported as a cell with
positional connections, because the parser did not check for the end of the
file inside an instance. It now stops with the file and line, and a test case
(tests/cases/mode_netlist/truncated.v) holds it.
