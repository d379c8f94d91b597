=====================
sapdet design notes
=====================

These notes record where the channel departs from its plan, and every design
failure met while it was built, each with its cause and fix. All figures are
ngspice simulations on the kit's models. A figure that names a sign-off run
comes from ``signoff run signoff/sapdet.toml`` in ``.ci/run`` on a fresh
clone of that commit, and one that names a bench from ``signoff sim
signoff/sapdet.toml BENCH`` on that commit. Since 05f0299 the detector, PTC
network, test mux and op-amp are simulated from their extracted layouts, and
the bias bank, feedback string, lines and mode decoder from their
schematics. Figures marked *fixture* come from detector-side and
amplifier-side decks that were run while the first cut was sized, and
figures marked *scratch copy* from a copy of the project with one change or
extra measures. Neither is kept in the repository.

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
| detector                | one device at  | two 1.6u/0.5u    | Halves the mismatch area against the        |
|                         | a few uA       | fingers at 6 uA  | replica for the output window (2.15).       |
+-------------------------+----------------+------------------+---------------------------------------------+
| replica current         | 24 uA          | 48 uA (eight     | Follows the detector. Supply power is       |
|                         |                | two-finger units)| 215 uW at tt against 250 uW (power bench).  |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector tap k          | 0.35 to 0.5    | about 0.55       | 24 fF against the two-finger detector       |
|                         |                | (24 fF), higher  | restores the responsivity that the larger   |
|                         |                | behind the feed  | detector took (2.15). The feed took the     |
|                         |                |                  | outer wiring off the node (2.34).           |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector and replica    | on vss, or a   | common foot,     | The pedestal would have added nine times    |
| common mode             | pedestal under | 1.65 kohm rppd   | its drift to the output. The foot lifts     |
|                         | R1             | and 1 pF cmim    | detector and replica alike (2.15).          |
+-------------------------+----------------+------------------+---------------------------------------------+
| input pair              | large W/L      | 240u/1u          | 40 mV less V_SG than 120u/2u on the same    |
|                         |                |                  | area, for headroom over the foot (2.15).    |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector swing          | at most 20 mV  | about 27 mV peak | Follows from k. The model must carry the    |
| at -25 dBm              |                |                  | detector's ln I0 term, not its square law.  |
+-------------------------+----------------+------------------+---------------------------------------------+
| R1                      | near 350 kohm  | 268 kohm         | One rhigh unit's value, possible because    |
|                         |                | (3 x 3 rhigh     | the replica runs at 48 uA. Sets the         |
|                         |                | units)           | string's time constant for settling (2.16). |
|                         |                |                  | Nine units' area for matching (2.42).       |
+-------------------------+----------------+------------------+---------------------------------------------+
| bypass across R1 : R2   | 9 : 1          | 6 : 1 of 0.12 pF | The op-amp's input and the string add about |
|                         |                | units            | 0.35 pF at fb (2.16).                       |
+-------------------------+----------------+------------------+---------------------------------------------+
| Miller network          | not set        | 0.86 pF, 31 kohm | Gain mode's 90 kohm source at inp costs     |
|                         |                |                  | phase (2.17).                               |
+-------------------------+----------------+------------------+---------------------------------------------+
| gain-mode tin pairs     | 0.20/0.23 V    | 0.30/0.33 V      | Keeps vout = tin above the output knee at   |
| (low pair)              |                |                  | ff_hot (design review, DR-19).              |
+-------------------------+----------------+------------------+---------------------------------------------+
| drift budget at 100 C   | within 8%      | about -12%       | See 2.2 and the README, section 2.          |
+-------------------------+----------------+------------------+---------------------------------------------+
| model's diode laws      | F(x) and       | each device's    | Both diodes sit in moderate inversion, and  |
|                         | n V_T ln I0(x) | swept curve over | the exponential forms were 8% short at      |
|                         |                | one RF cycle,    | -25 dBm (2.26). On an exponential curve the |
|                         |                | and a 41 GHz     | cycle average gives F(x) and ln I0.         |
|                         |                | rectification    |                                             |
|                         |                | ratio            |                                             |
+-------------------------+----------------+------------------+---------------------------------------------+
| model comparison        | detector-side  | offset-mode      | The output settles in about 1 us. The       |
|                         | transient      | transient, then  | channel's own DC map turns the settled      |
|                         |                | the channel's DC | detector shift into the output, as the      |
|                         |                | map to the output| design review asked (DR-8).                 |
+-------------------------+----------------+------------------+---------------------------------------------+
| detector's 41 GHz node  | the detector's | inner node detrf | The drawn bias bank's output put 28 fF on   |
|                         | drain, on det  | behind a 5 kohm  | det, and the inter-block wiring would add   |
|                         |                | feed, and the    | more (2.34).                                |
|                         |                | same feed in     |                                             |
|                         |                | each replica     |                                             |
|                         |                | unit             |                                             |
+-------------------------+----------------+------------------+---------------------------------------------+
| tester access           | vout and vref  | tout and tref,   | The tester's probe took the loop's margin   |
|                         | read by the    | 100 kohm from    | (2.32).                                     |
|                         | tester         | vout and vref    |                                             |
+-------------------------+----------------+------------------+---------------------------------------------+
| mode pins               | driven by the  | weak pull-downs, | An open pin floated near mid-rail (2.33).   |
|                         | chip's logic   | open pins select |                                             |
|                         |                | normal mode      |                                             |
+-------------------------+----------------+------------------+---------------------------------------------+
| model module            | model/sapdet.py| models/          | The bench, readers and records sit beside   |
|                         |                | sapdet_model.py  | the equations in one folder.                |
+-------------------------+----------------+------------------+---------------------------------------------+
| core supply             | vdd straight   | sapdet_supply:   | The chip's logic on the shared supply moved |
|                         | to every block | 38 pF of         | the output by 5.4 mV, through the mode      |
|                         |                | decoupling,      | decoder's outputs and the mirror and        |
|                         |                | 11 pF on pbias,  | op-amp sources (2.46).                      |
|                         |                | vddq for decoder |                                             |
|                         |                | and mux          |                                             |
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
fingers recover part of it. What remains was about -10% at 100 C on the
detector fixture. No further trim of inversion level, PTC width, PTC current
(40 to 80 uA) or tap ratio gained more than 1% (fixture, tt). The extracted
detector simulates finger by finger with more gate capacitance, and the
drift bench reads about -12% at tt (2.20). The specification's 15% holds at
every corner (README, section 2).

2.3 Longer detectors lose rectification
---------------------------------------
A 5u/4u detector gave 518 V/W and -14.6% drift, 2u/1u gave -12.7%, and
1.6u/0.5u gave -11% on the fixture. The short channel was kept. Mismatch
area is gained by a second finger at the same current density instead
(2.15), which keeps the inversion level and the channel's transit time.

2.4 Op-amp systematic offset
----------------------------
Node x sat about 90 mV below the load mirror's diode, and with the mirror's
gds of about 3 uS the systematic offset was 1.1 to 1.7 mV. The output NMOS
was first resized to 48u/1u, for the mirror's Vgs at six times its current,
which held x near the diode at 27 C. The darkdrift bench run in offset mode
(scratch copy) then showed the amplifier's own offset moving by about
-150 uV from 27 to 100 C on every sample, since the short output device and
the 4 um mirror drift apart. The output NMOS now has the mirror's L (w=120u
l=4u ng=12), which cut that shift to a mean of -26 uV.

2.5 Feedback factor not flat
----------------------------
With a 9 : 1 bypass on the first string (18 and 2 units) the closed-loop gain
peaked 14% near 300 kHz. The substrate capacitance spread along R2 lifted
1/beta to 11.2 near 200 kHz, which no end-to-end bypass can cancel. The
units became w=0.5u l=90u, a quarter of the area for the same resistance.
The string now has half the units (2.16), which halves that distributed
capacitance again.

2.6 Closed-loop gain below 10
-----------------------------
The loop gain is about 40 dB, because the kit's NMOS reach only 30 to 40 of
gm/gds at these currents. Normal gain is 9.91 at tt and 9.81 at ff_hot (gain
bench, b8bfcfd). Test mode reads through the same loop, so the test gain row
does not see the loop's own error, only R_REP/R1 and the divider. A cascode
would restore it and is left for a later revision.

2.7 Detector node settles slowly in normal mode
------------------------------------------------
In normal mode the detector node is tied through 15 kohm to the amplifier's
input, and its reading settles only as the readout loop does. In offset mode,
with the detector's gate open, the detector-to-replica shift reads its
settled value from 20 ns on (rf deck at tt, scratch copy of the first cut),
since neither load draws DC. The drift, noise and power-sweep benches and the
detector's own block bench therefore read the detector in offset mode at 20
to 25 ns. The rf bench stays in normal mode and reads the output at 190 to
200 ns. With the loop of 2.17 the step bench shows the readout 12 to 18% short
of its change 200 ns after a step (step bench, b8bfcfd), so the rf bench's
output reading is early and understates the settled output. It prints the
share still to settle over its last 50 ns (out_creep_pct).

2.8 ngspice measurement traps
-----------------------------
A differential vector ``v(a,b)`` is not available to ``.meas`` in this
ngspice, so the rf and disturb benches measure ``par('v(a)-v(b)')``. Vectors
made with ``let`` after an analysis belong to that analysis's plot and vanish
with the next one, so the gain and noise benches keep their readings in the
constant plot. A complex vector copied into the constant plot could not be
read back after the next analysis, so the loop bench takes both injections
from two copies of the channel in one analysis. ``if $mode eq 'normal'``
compares vectors, not strings, so the loop bench counts its modes by number.
A ``save`` of a few nodes left .noise with no data, so the noise bench saves
everything. In ``echo``, a variable followed by letters is read as another
name, so the power sweep names its figures with the variable at the end.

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
   of 4714c95). The spread (111 uV sigma at 100 C) comes from the detector,
   the replica and their mirrors.
3. Mirrors for the detector and the replica of 64 times the area (w=16u
   l=8u a unit), on a scratch copy and not kept: -324 to +284 uV. The spread
   barely moves, so the detector's and replica's own mismatch dominates.
4. Two-finger detector and replica units (2.15), extracted detector:
   -330 to +209 uV (darkdrift bench, b8bfcfd). The sample set changed with
   the netlist (2.19), so part of the difference from attempt 2 is the draw.

The row is still missed after four recorded attempts and stays in
signoff/pending. In weak inversion the detector's current-factor mismatch
gives nV_T ln(ratio), which grows with absolute temperature, and a detector
of the area that would hold 63 uV (about 20 times today's) loses the
rectification of 2.3. A loop that reads the dark offset at temperature, or
the on-chip offset store with readings at two temperatures, would remove it.
The model carries the residue as an error term (datasheet, section 7), and
each attempt has its record in records/dark_residue, which the row lists as
out of reach.

2.11 Mode decoder pins unknown to Yosys
---------------------------------------
``check -assert`` reported outputs with no driver because Yosys did not know
the kit cells' pin directions. The script reads the Liberty with
``read_liberty -lib`` before synthesis.

2.12 Whole-channel transient too long
-------------------------------------
The first rf bench ran 250 ns with a control block that repeated the netlist's
transient, and was stopped after 18 minutes of CPU at tt. The transient now
runs once, for 200 ns. On the schematic it took 448 s of CPU at tt. The
extracted detector and PTC diode are simulated finger by finger with the RF
model, which slows every 41 GHz bench. The rf bench now takes 1560 s of CPU
at tt, 1551 s at ss_cold and 1531 s at ff_hot (sign-off run of b8bfcfd), so
its time-out was raised from 20 to 45 minutes. The plan's 6 minutes at
ss_cold is not met. Merged fingers and a plain replica later brought it to
about a third (2.38).

2.13 Output floor with dark mismatch at ff_hot
----------------------------------------------
The dark detector-to-replica offset moves the dark output by ten times as
much. On d825c91 the offset bench at ff_hot gave a dark vout of 0.172 to
0.340 V, 37 mV sigma about 0.25 V, so a 3 sigma die sat near 0.14 V dark and
near 0.12 V at -25 dBm, below the output NMOS's saturation voltage plus
50 mV (about 0.20 V). The project's output_floor row holds the dark output at
ff_hot, mean less 3 sigma, to 0.23 V (0.15 V saturation, 50 mV margin, 30 mV
fall at -25 dBm). It read 0.139 V. The fix is in 2.15, and the row now reads
0.265 V.

2.14 Netlist writer read a truncated file as positional ports
-------------------------------------------------------------
A mapped netlist cut off inside an instance was reported as a cell with
positional connections, because the parser did not check for the end of the
file inside an instance. It now stops with the file and line, and a test case
(tests/cases/mode_netlist/truncated.v) holds it.

2.15 Output window closed by a common foot
------------------------------------------
The window is set at both ends by the dark spread (ten times the
detector-to-replica mismatch) and by the replica's -1.5 mV/K: a die 3 sigma
low at ff_hot must keep the output above 0.23 V, and a die 3 sigma high at
ss_cold must keep the input pair's tail out of its knee (0.1 V, found by a DC
sweep of the tail device at ss, 0 C, scratch deck). The plan's pedestal under
R1 was not used, because it shifts vout - vref in offset mode by nine times
its drop and would break the offset reading.

Three changes close it together, each measured on the offset bench
(30 samples) in scratch copies before they were adopted:

1. A second detector finger at the same current density, with the replica
   at eight two-finger units. The dark offset sigma fell from 3.8 to 2.6 mV
   on the same draws at ff_hot.
2. A common foot of rppd under both sources, bypassed by 1 pF. At 54 uA the
   foot sits near 0.1 V (rppd is 10% low at ff_hot and 10% high at
   ss_cold), and with body effect both devices rise by a little more. det - rep does not move, and RF does
   not move the foot because its current is held. rppd was chosen for its
   small drift, since a foot with a positive coefficient would help the hot
   end but a larger one cold is the wrong way for both ends.
3. The input pair at 240u/1u instead of 120u/2u, the same area, which
   lowers V_SG by about 40 mV and gives back the headroom that the foot takes
   at ss_cold.

The tap grew from 13.5 to 24 fF to restore the responsivity that the larger
detector takes. The foot's resistor was tuned to balance the two rows, and
they read 0.265 V (output_floor at ff_hot, 35 mV to spare) and 0.167 V
(input_headroom at ss_cold, 17 mV to spare) on the offset bench at b8bfcfd.

2.16 Readout string settled with a slow tenth
---------------------------------------------
On d825c91 a 100 nA step at the detector left the readout at 91.3% of its
change after 1 us. The string's capacitive ratio did not match its resistive
ratio by about 11%, and the pair's time constant (R1 || R2 against the
bypass, about 2 us) was slow. A bypass on every unit cannot work here,
because the 0.35 pF at fb would need each unit's capacitor to be about 45 pF.
With the replica at 48 uA, R1 could fall to one unit (268 kohm) within the
test gain budget, and the bypass units shrank to 0.12 pF, so the pair now
sits near 0.3 us. Its ratio of 6 : 1 was chosen from 5, 6 and 7 on the step
bench (scratch copies with the earlier Miller network), where 5 units gave
-1.87% and 7 units +1.04% at ss_cold after 1 us. At 1 us the error is now
-0.59% at ss_cold, 0.13% at tt and 0.07% at ff_hot (step bench, b8bfcfd).
The project's settling row holds 1% at every corner.

2.17 Gain mode loses phase through the pair's tail
--------------------------------------------------
The loop bench on the whole channel showed gain mode worst: 55.9 deg at
ff_hot with the first Miller network (0.73 pF, 3.6 kohm), against 61.4 in
normal and 65.1 in offset mode (scratch copy). In gain mode inp sits behind
the 90 kohm divider tap, and the pair's gate and bulk capacitance to the
tail couples the loop's signal onto inp. A larger Miller capacitor and
nulling resistor were swept on a scratch copy: 0.86 pF with 31 kohm (rppd
w=1u l=120u, a left-half-plane zero near 6 MHz) gives 66 deg in gain mode at
ff_hot with the readout still within 0.1% after 1 us there. The drawn
op-amp gives 65.1 deg at ff_hot (loop bench, b8bfcfd).

2.18 Operating point lost on one mismatch sample
------------------------------------------------
One of the 30 samples of the offset bench at ss_cold stopped with 'timestep
too small' after gmin stepping failed in the feedback string. Source stepping
found it (dark vout 0.509 V), and so did a 1e12 ohm shunt on every node,
which differed by 40 uV at vout. The sign-off options carry
``srcsteps=20``, which changes the solver's path and not the circuit.

With the feedback string of 2.42 the samples were drawn again, and sample
26 of the offset bench at ff_hot lost its operating point in the same way,
with NaN in the rhigh units' self-heating nodes, which gmin and source
stepping did not recover (50 source steps, 50 gmin steps and itl1=1000
failed as well). A 1 Tohm shunt on every node (``.option rshunt=1e12``)
finds it (dark vout 0.377 V), and on sample 1, which converges without
it, moves the offset by 2 uV at the input and the dark output by 20 uV. The
shunt is set in the offset bench alone, so no other bench changes.

2.19 A netlist change redraws every mismatch sample
---------------------------------------------------
Adding two instances (the foot's resistor and capacitor) with the detector's
sources still on vss moved the dark offset sigma at ff_hot from 2.6 to
3.8 mV on the same 30 seeds (offset bench, scratch copies), because each
seed's draws follow the order of the instances. Thirty samples estimate a
sigma only within about 13%, so the mismatch rows were given about 20 mV of
margin, and every figure is quoted with the netlist that drew it.

2.20 Input match lost on the drawn core
---------------------------------------
The lines had been tuned on the schematic with wire loads estimated at a few
femtofarads. With the drawn PTC network and test mux and the 24 fF tap,
S11 fell to -7.1 dB at ss_cold, and without any wire load the PTC network's
own bench gave -5.7 dB. The series line, stub and PTC line were swept on the
extracted core (scratch copies, s11 bench at three corners): 485 pH, 4 nH and
2.5 nH give -14.2 dB or better at every corner (s11 bench, b8bfcfd). The
drift bench read -12.1% at tt with these lines and -11.9% with the
alternative 470 pH, 6 nH and 3.5 nH, which matched 1 dB worse.

2.21 Gain bench hid the replica's share of the gain error
---------------------------------------------------------
The gain bench drew its 100 nA step from the detector node to vss and read
normal gain as the change of vout - vref over the change of det - vref. That
ratio is 10 for any R_REP, so the error that DR-2 guards was never measured,
and with the foot the step also lowered the foot's current, which RF never
does. The step now flows from det into the foot and normal gain is read over
det - foot. Test gain error rose to 0.73% at ff_hot (gain bench, b8bfcfd),
which is the replica's share of R_REP/R1, still within the 2% row.

2.22 Divider ratio read against a reference that sits on the tin level
----------------------------------------------------------------------
The test mux's first block row read the tap ratio as (inp - rep)/(tin - rep)
at each tin level. At ff_hot before the foot, rep sat at 0.248 V, 48 mV from
tin = 0.20 V, and leakage and the op-amp's gate current of 0.1 nA on the
90 kohm tap gave -0.63% against the 0.5% row. With the foot, rep at ss_cold
sits at the upper tin level, where that ratio divides by nearly zero. The row
now takes the ratio of the changes between tin = 0.20 and 0.50 V, as the
tester does, and reads -0.12% at ff_hot.

2.23 A block bench that stood in for its neighbours
---------------------------------------------------
The op-amp's first block bench broke its loop with the same double injection
as the loop bench but fed inp from the replica through a lone 15 kohm rppd,
which stood in for the test mux, and it read normal mode only. It was a
second copy of the loop reading that no test held. The op-amp's
configuration now runs the channel's own loop bench (all three modes, the
reading held by tests/test_loop_reading.py) with every other block from its
schematic. In the same reading the step bench was found to print its step
in volts under the name step_change_mv, and now prints millivolts.

2.24 Gear integration reads the detector's shift low
----------------------------------------------------
The model's first comparison ran the channel's 41 GHz transient with the
project's gear integration at a 1.2 ps step, about 20 points a period. Gear
damps the swing at that step, and the detector-to-replica shift read 2.0%
low at -25 dBm and 2.6% low at -35 dBm against the same run at reltol 1e-5
(scratch copies at tt: 3.245 against 3.310 mV, and 0.305 against
0.313 mV). Halving the step recovers only part of it (0.310 mV). The
trapezoidal rule at the same step and reltol 1e-4 reads 3.310 and 0.313 mV
in less CPU time, so the model bench's transients use it. The rf, drift and
block benches keep gear, which can only understate the responsivity rows
and cancels in the drift ratio.

2.25 Detector read against its foot creeps for 50 ns
----------------------------------------------------
The envelope's start draws charge through the detector into the common
foot, whose 1.9 kohm and 1 pF have a time constant of 1.9 ns. Read against
the foot, the detector's shift still crept from 3.155 to 3.209 mV between
20 and 60 ns (scratch copy at tt, 60 ns run), far slower than the foot's
own time constant, and the cause of the slow part was not traced. The replica
rides the same foot, and the shift read against vref stays within 0.5% of
its 60 ns value from 20 ns on. The model bench reads det - vref, as the
responsivity row does, and prints the share still moving over its last
5 ns (creep_pct).

The same windows on a dark run read a fall of -5.8 uV at tt (the dark
channel drifts up by that much in 30 ns), which is 2% of the shift at
-35 dBm and about 20% at -45 dBm. It was found because the power points of
the records fell by a constant 6 uV below the model at low power. The model
bench and the power points now subtract a dark run of the same deck, and the
bench prints it (dark_drift_uv).

2.26 Model short of the transistors at -25 dBm
----------------------------------------------
The plan's model carries the PTC diode's compression as F(x) and the
detector's fall as n V_T ln I0(x). Both devices sit in moderate inversion,
where I'/I'' of their own curves is 77 and 78 mV at tt against a
weak-inversion n V_T near 35 mV. Three cuts of the model were compared with the channel's
transient at tt (model bench, scratch copies):

1. F(x) and ln I0 with n V_T set to I'/I'' from a fitted curve: 960 V/W at
   -25 dBm and 951 V/W at -35 dBm, 8% below the transistors at -25 dBm. On
   an exponential law the fall compresses with swing, where a square law
   expands it.
2. The fall and the fundamental conductance averaged over the cycle on each
   device's own swept curve, which reduces to ln I0 and F(x) on an
   exponential law (tests/test_model.py): 981 and 953 V/W, 6.3% and 3.8%
   below the transistors.
3. The detector block alone, driven at 41 GHz through its tap on its held
   currents, falls 6 to 8% more than its DC curve predicts at the same swing
   (1.062 at tt, 1.057 at ss_cold, 1.078 at ff_hot), the same at 7.5 and
   26 mV of swing. The quasi-static curve cannot carry it, and the RF model's
   non-quasi-static channel is the likely cause, which was not separated
   further. The model takes this ratio from a 12 ns run of the detector block
   at each corner. The model then came within 0.6% of the transistors at
   -25 dBm and 4.7% at -35 dBm at every corner (model bench on the tree of
   2b75f00), and within 0.69% at -25 dBm and 0.57% at -35 dBm at every
   corner once the dark drift of 2.25 was taken off (sign-off run of
   a1ed209).

The model's swing at det is 0.8% above the transistors' fundamental there
(Fourier of the transient, scratch copy at tt), and the model leaves out the
harmonics.

The model's block runs hold each block's neighbours at the channel's
operating point (the bias bank's outputs on sources at the channel's
voltages, the detector and PTC diode swept by a source, the op-amp's loop
closed at DC only), because they measure one block's parameter each. The
comparison that the row judges is the whole channel with every block, from
the 41 GHz source to the output's DC map.

2.27 Stock power grid sets the decoder's die
--------------------------------------------
The flow stopped with PDN-0185 at 20% utilisation and at a 57 um core,
because the stock grid's TopMetal straps need 53.6 um of core in each
direction plus the ring's margin. The decoder is placed on a 94 um die with
a 59 um core (flow/config.mk), 4% of which its six cells and eight port
buffers use. A smaller die needs a grid script of the project's own.

2.28 Icarus reads an unknown bit in a concatenation
---------------------------------------------------
Icarus Verilog 13 returned 1 from ``$isunknown`` on a concatenation of
outputs that were all known, and the first logic bench counted false
failures. The bench gathers the outputs into one vector first.

2.29 ngspice traps in the model and tester benches
--------------------------------------------------
The model bench's first noise run looked for its spectrum in the plot
noise1, but ngspice numbers its noise plots on from the earlier analyses of
the deck (noise3 and noise4 there), and the run stopped. The bench now reads
the integral from the current plot and the spectrum with ``setplot
previous``. In the tester bench a ``>`` or ``<`` on a ``let`` line was taken
as a file redirection, and one early run wrote a file and gave wrong
settling times without an error, so the bench compares with ``gt``, ``ge``
and ``le``.

2.30 Attempts listed as text where the row wants records
--------------------------------------------------------
The dark residue's row first listed its four attempts in out_of_reach as
lines of text, which the sign-off run of 1600354 reported as missing files.
Each attempt is now a short record in records/dark_residue, and the run of
37573d9 prints the row as unmet and recorded as out of reach.

2.31 Readout clipped inside the quoted range
--------------------------------------------
The model's output had no limit, and the records' transistor points are
detector shifts read in offset mode, so nothing showed the readout's own
range. A current drawn from det into the foot in normal mode gave a dark
vout of 0.461 V at tt on a121243, and the output clipped from about 49 mV
of detector shift on, while the datasheet quoted the estimate's error up to
-10 dBm (117.7 mV of shift). The range bench (benches/range.sp) now sweeps
that current to 6 uA and prints the largest shift that the output passes
within 1% of its small-signal gain, taken as the chord (the reading over
the small-signal gain times the shift), since that is the error of a power
estimate. Its rows hold the 3 sigma low die of 30 samples at each corner to
the detector's shift at -20 dBm there. The model bench runs the same sweep
on the channel and holds its output at the edge of that window
(sapdet_model.Readout.range_v). Both read the sweep with one function
(readings.input_range), which the range bench calls after each run through
models/read_range.py, so the reading is written once. The gain of 10 is kept.

2.32 Tester's meter on the loop
-------------------------------
The tester read vout and vref directly, so its probe card and meter loaded
the loop. At tt the margin fell to 39.7, 42.7 and 35.4 deg (normal, offset,
gain) with 20 pF on both pins and to 21.0, 22.6 and 18.5 deg with 100 pF,
and a 10 Mohm meter on vref drew 45 nA through the replica. The tester now
reads the access pins tout and tref, each 100 kohm of rppd (the test
divider's unit) from vout and vref inside the feedback block. Above about
8 kHz the loop sees 100 kohm in place of the probe's capacitance, and the
loop bench runs every mode again with 200 pF and 1 Gohm on each access pin.
The margin rose slightly with the probe on (the 100 kohm adds a little
damping), see the loop bench's probed figures. The reading then settles on
100 kohm and 200 pF (20 us), so the tester's waits grew to 300 and 400 us.

2.33 Open mode pins
-------------------
tm0 and tm1 drove only the decoder's cell inputs, and nothing set their
level, so an open pin floated near mid-rail with the normal and offset
gates partly on. Each pin now has a long NMOS pull-down (w=0.3u l=20u, gate
on vdd) in the test mux block, which sinks about 1 uA when the pin is
driven high. The openpins bench ramps the supply in 50 ns with both pins
open on one channel and driven low on a second. The open pins ride up to
0.32 to 0.45 V with the supply through the cells' gates and are pulled
down within about 40 ns once vdd is up. The channel then needs about 4 us
to settle after power-up (at ss_cold the reading 1.5 to 2 us after the
ramp was still 29 mV from its final value), so the bench runs 6 us and
reads over its last 500 ns, and again 1 us earlier to show the settling.

2.34 Bias bank's drawn output loaded the 41 GHz node
----------------------------------------------------
The detector's tap ratio makes the responsivity fall by about 4.4% for each
fF on det (drift bench at ff_hot on a121243 with 0, 3, 6 and 12 fF added:
869, 755, 658 and 507 V/W at 100 C), so the det wiring decides the margin.
The drawn bias bank alone put 28 fF of wiring on its idet output (17.5 fF
of it to the interleaved irep lane), and with it the input match fell from
-15.9 to -7.7 dB at tt (s11 bench, the bias bank extracted, the rest as on
a121243). A bank drawn with less coupling would still leave the wire from
the bank and the 15 kohm to the detector on the node. The detector block
now keeps its 41 GHz node detrf inside, and the port det reaches it through
a 5 kohm rppd feed (w=0.5u l=9.5u, 30 mV at 6 uA). Each replica unit has
the same feed, so the drops and their temperature coefficient (170 ppm/K)
cancel in det - rep, and the replica's impedance rises by 5/8 kohm, which
adds about 0.2% to the test gain's share (DR-18). The extracted detrf
carries 2.46 fF of wiring against 3.25 fF on the old det, and det's own
wiring no longer reaches the tap.

The feeds lift det and rep by 30 mV, and the input pair's tail then kept
only 0.137 V at ss_cold (input_headroom, 3 sigma of 30 samples, against
0.15 V, sign-off run of b9dbbe4). The foot was cut from 1.98 to 1.65 kohm
(w=2u l=12.5u), which gives 0.158 V of headroom at ss_cold, an output floor
of 0.256 V at ff_hot and 18.8 mV of input range at ff_hot (offset and range
benches on 318397e, 3 sigma of 30 samples). A foot of 1.33 kohm gave 0.179 V
of headroom but only 0.237 V of floor.

The same run showed the model 10 to 20% short of the transistors, because
the replica had been moved to the plain model (2.38). The replica's sources
ride the foot's 41 GHz ripple, and the detector block's rectification run
reads det - rep, so a quasi-static replica took its own rectification off
the detector's ratio (0.96 against 1.06 at tt). The replica units keep the
RF model, and the model came back within 0.7% at tt and 0.5% at ff_hot
(model bench, scratch copy).

The responsivity rose with it, from 1028 to about 1650 V/W at tt and from
877 to about 1400 V/W at ff_hot, and the drift moved from 12.3% to about
13% (drift bench, every block extracted, before the wire estimates of 2.35).
The tap of 24 fF was kept. A smaller tap would bring the responsivity back
and widen the range in dBm, but the higher responsivity lowers the NEP, and
the readout's range rows hold at every corner with it (2.31).

2.35 Wire loads between the blocks
----------------------------------
The core's schematic now carries estimated wire loads from the floorplan
planned for the assembled core, with the detector and PTC network on the
RF edge: 3 fF on rfn (30 um of TopMetal1 from the lines' port to the tap
and the coupling capacitor), 2 fF on ptcn and 3 fF on ptcr (20 um each),
and 6 fF on det (60 um of Metal2 from the bias bank and the 15 kohm to the
feed). The benches' copy of the core in benches/probed.inc carries the
same, which a test holds. With the lines as tuned on the drawn core, S11
stays below -8 dB at every corner for 0 to about 8.5 fF of rfn wiring
(-13.5, -18.7, -11.9, -8.5 and -6.4 dB at tt for 0, 3, 6, 9 and 12 fF,
s11 bench, every block extracted), so the assembled core must keep rfn
near the estimate or retune the lines. det wiring from 0 to 40 fF moves S11
by under 0.02 dB behind the feed, and the responsivity by 0.05% (1667 and
1668 V/W at tt with 6 and 40 fF, scratch copy of the drift bench at 27 C).
The same scratch runs with iref 3% high gave 1625 V/W, a slope of -0.84 of
responsivity over reference current, which the error budget uses.

2.36 Layout builds side by side
-------------------------------
Two KLayout processes that loaded the kit's SG13_dev library at the same
moment failed inside its via_stack module, and create_cell returned None.
The sign-off's fault builds run in copies of the project, so a lock inside
the project would not serialise them. mk/layout.mk runs every KLayout under
flock on /tmp/sapdet-klayout.lock, and the layout picture does the same.

2.37 Schematic faults on drawn blocks
-------------------------------------
Two planted circuit faults patched only a schematic (the feedback string's
bypass counts, the PTC mirror's units). Once those blocks were drawn, the
channel simulated their extracted layouts, so the slip never reached a
simulation, and a run of the string's fault alone showed the settling row
passing in the fault's copy. Each circuit fault now patches the schematic
and the layout script together, and its build remakes the block's merged
netlist, so the block's own LVS still matches and the extracted netlist
carries the slip. Joining the string's bypass column to out and ref the
wrong way round leaves six units across R2, which moves the feedback
factor's zero to about 1.7 us, and the readout was 37 to 62% short at 1 us
(settling, every corner, scratch runs of the fault alone). The PTC mirror
cannot be drawn with seven units, because the bank places its units two
fingers at a time, so the fault (ptc_units_dummied) draws 62 of the 70 units
as dummies with the remaining eight on the bank's centroid. The PTC current
falls from 72 to 8.3 uA, the model's responsivity at tt rises from 1687 to
2508 V/W and its drift from 13.3 to 18.3% (model_drift, 18.3 to 18.4% at
every corner).

2.38 Whole-channel transient spent its time on device evaluation
-----------------------------------------------------------------
Magic extracts one device per finger, so the rf bench simulated 214 MOS
instances on a121243: 166 from the four blocks then drawn and 48 from the
schematics of the mode decoder and the bias bank. Of these, 34 ran the
kit's RF model, whose non-quasi-static channel and gate and bulk networks
add internal nodes. The 1.2 ps step sets the number of time points, so the
CPU time follows the cost of one time point. Over the first 20 ns at tt
(scratch copy with ngspice's accounting) the transient took 33,188 time
points, a quarter of them rejected, and 90,194 iterations on 2269 equations,
and device evaluation took 77% of its 123 s. The rf bench took 1381 s of CPU
at tt, 1372 s at ss_cold and 1322 s at ff_hot (a121243, scratch runs).

Two changes brought it to about a third with the same readings on the
blocks of a121243. The replica units took the plain model, since the RF
flavour differs from the plain one only in its charges, non-quasi-static
nodes and gate and bulk resistances (one finger's drain current agrees
within 1 part in 1e9 from 0.3 to 0.6 V). That change was undone later,
because the replica rides the foot's 41 GHz ripple and the model's
rectification run reads it (2.34). The channel's configuration simulates each drawn
block from its own netlist in build/merged, which ``make`` writes from
``signoff extract`` on the block's configuration. tools/merge_fingers.py
writes parallel fingers of equal size and diffusion as m copies of one
finger and drops dummies whose four terminals share one net. Every
capacitor and resistor is kept, and signoff matches each netlist to its
schematic. The same 20 ns then took the same time points and iterations on
691 equations in 46 s, and the rf bench 491, 489 and 479 s at tt, ss_cold
and ff_hot on the blocks of a121243, with responsivity 0.09 to 0.14% lower
(all of it in the 1 to 3 ns dark reading) and output_vpw, out_creep_pct and
vout_min within 0.02%.

In the sign-off run that ``.ci/run`` made on a fresh clone of 318397e,
with the replica back on the RF model (2.34) and the bias bank and feedback
string drawn, extracted and merged, the rf bench took 1029, 951 and 948 s of
analysis time at tt, ss_cold and ff_hot, against 1374 to 1405 s in the CI
run of a121243 on the same 8 cores. That is 1.4 times as fast, short of the
factor of two that was the aim. The standalone sign-off run of b9dbbe4,
with a plain replica, took 625 and 633 s at ss_cold and ff_hot. The whole
``.ci/run`` took 1424 s.

The transient of 3ae0d56 was then profiled at tt (scratch copy of the rf
bench cut to 20 ns, with ngspice's accounting, and perf over its first
5 ns). This run and every run below simulate the channel as its sign-off
does, with the six drawn blocks extracted and merged and the input lines
and mode decoder from their netlists, which the sign-off labels schematic. The channel held 78 MOS instances on 1436 equations. Twenty of them
ran the RF model (the detector's two fingers, the replica's sixteen and the
PTC diode's two merged groups), and each added about 24 equations more
than the plain model. The 20 ns took 24,739 accepted and 8,232 rejected
time points and 88,762 iterations in 85 s, of which device evaluation took
53 s, the default sparse solver's factorisation 24 s and its solves 4 s.
perf gave the plain PSP model 43% of the samples, ngspice's own code 22%,
the maths library 14%, the RF (non-quasi-static) PSP model 13% and the
kit's resistor model 3%. Most of the plain model's share is the mode
decoder, whose six cells hold 32 of the 58 plain devices and are evaluated
at every iteration although they hold still in the rf bench.

Two changes that leave the circuit and its readings as they were took the
20 ns from 85 to 49 s. KLU (``.option klu``) in the rf bench, the drift
bench and the model bench's channel transients factors the matrix in 7 s
against 24 s, on the same time points within 0.05% and with readings equal
within 1 part in 1e4. Each replica unit's two fingers are now merged into
two copies of one finger, which the merger writes after turning the second
finger so that its drain and source diffusions match the first (the PSP
model is symmetric in drain and source). That takes eight RF instances and
387 equations off. The detector's two fingers stay apart. The eight units
still draw eight times, and each draw of threshold and mobility keeps the
spread of the unit's whole area (the kit divides its sigma by the square
root of m w l). Only the kit's draws of l and w (2 and 4 nm) are shared by
a unit's two fingers, which makes the replica's share of the dark offset
slightly pessimistic. A netlist change redraws every mismatch sample
(2.19), so the sign-off's 30 samples cannot show the merge's effect: the
darkdrift bench read -347 uV at 3 sigma (sigma 98 uV) on 45c06be against
-344 uV (91 uV) on 3ae0d56, and the offset bench's amplifier offset -1.46
against -1.01 mV, although the replica's fingers do not enter the
amplifier. Both benches were therefore run over 300 samples at tt on both
commits (``signoff sim ... offset darkdrift --corner tt --samples 300``,
scratch folders). The residue's sigma read 97.1 uV on 45c06be against
98.2 uV on 3ae0d56 (mean -51 against -59 uV), the amplifier offset's sigma
0.446 against 0.433 mV, and the dark detector-to-replica offset's sigma
3.49 against 3.19 mV. The standard error of a sigma from 300 samples is
about 4%, so only the dark offset's 9% rise may be the shared draws of l
and w, as expected in the pessimistic direction, and the residue does not
move. The 30-sample figures of 3ae0d56 were low draws. Every mismatch row
still holds at its corner in the sign-off run of 45c06be.

The full rf bench at tt then took 596 s of analysis time against 972 s on
3ae0d56 (scratch runs of the bench's own deck on the same machine, with
other runs beside it) and 628 s of wall time through ``signoff sim``, and
read exactly as before: responsivity 1672.16 V/W, output 13916.4 V/W,
out_creep_pct 12.07% and vout_min 0.427 V. The drift bench at tt read
12.39% in 201 s, and the model bench at tt took 82 s against 123 s with
the model's agreement at 0.683% in both.

In the ``.ci/run`` of a fresh clone of 45c06be on 8 cores the rf bench
took 612, 610 and 601 s of analysis time at tt, ss_cold and ff_hot, against
1374 to 1405 s on a121243 (2.25 times as fast) and 993 to 1048 s on
3ae0d56. It read 1672.16, 1769.84 and 1439.25 V/W of responsivity and
13916, 14096 and 12059 V/W of output, equal at the four figures that the
datasheet gave for 318397e (1672, 1770 and 1439 V/W; 13916 and 12059 V/W). The channel's sign-off took 616 s for its rows and 171 s for its
three faults, and the whole ``.ci/run`` 982 s of wall time.

A shorter largest step did not pay. With 1.0, 0.8, 0.7 and 0.6 ps in place
of 1.2 ps, the rejected time points fell from 8,216 to 1,033 over 20 ns,
but the accepted ones rose, and the 20 ns took 48.6, 48.5, 50.2 and 54.4 s
against 48.9 s. The responsivity read 0.1 to 0.9% higher with the finer
step, which is gear's damping of 2.24. The step stays at 1.2 ps, so the
rf bench measures what it did.

Merging into one device with ng was dropped, because the kit's fringe term
(cfrw = 2e-16/ng) took 2.7% off the input pair's gate capacitance and moved
output_vpw by -0.3 to +0.5%. The detector's fingers stay apart, because m
copies share the kit's draw of l and w for an instance and the detector's
own mismatch dominates the dark residue (2.10). An earlier merge of both
the detector's and the replica's fingers read the residue's sigma at
113.3 uV against 89.9 uV (30 samples each, on a redraw, so sampling spread
is part of the rise). The bias bank's units are merged all the same
(its mirrors share one gate net), so the mirrors' share of the dark offset
is drawn as one finger's, which is pessimistic.

2.39 Tester's meter on the access pins
--------------------------------------
The tester bench read tout and tref with 1 Gohm. With 10 Mohm, a common
voltmeter's input, the dark reading tout - tref lay 779 uV from vout - vref
at tt (78 uV at the input, more than the 63 uV of the dark_residue row),
and the gain read on tout fell from 9.933 to 9.835 (-0.99%, half of the
test-gain limit). Nothing in the procedure would have noticed. Almost all
of the dark error is the replica moving under the 40 nA that the meter
draws through tref, and the gain error is the 100 kohm against the meter
on tout. A buffer on each access pin was not chosen, because it would add
an amplifier with its own offset to every tester reading.

The dark reading that the loop subtracts is now taken by the chip's own ADC
on vout and vref with the probe card's relays open, which is the mission
reading of the same ADC, so the ADC's offset drops out of the loop as well.
The ADC reads once more with the relays closed just before, and the two
readings must agree within 100 uV, which flags a meter below about
86 Mohm. The meter's bound is 100 Mohm, where the gain reads 0.10% low.
The tester bench has a last phase in which the relays (voltage-controlled
switches of 1 ohm and 10 Tohm) open and the ADC reading is taken, and
``make tester`` runs it with meters of 10 Mohm, 100 Mohm and 1 Gohm at tt
and slow_cold (f4b5754). The stored reading was -0.9152 mV at tt and
-0.5051 mV at slow_cold with every meter. The two ADC readings lay 778,
79 and 7.8 uV apart at tt and 850, 86 and 8.5 uV apart at slow_cold, and
the gain on tout read 0.99%, 0.10% and 0.01% low at both corners. With
10 Mohm the stored reading settles within 0.1 mV 43 us after the relays
open (45 us at slow_cold), inside its 300 us wait. The two ADC readings'
comparison did not survive the readings' noise, and the meter check
through tip resistors of 2.50 replaced it.

2.40 Range over temperature and the dark receive slot
-----------------------------------------------------
The estimate's error against power was given at 27 C only, where the
stored dark reading removes the residue. The residue is fixed in volts, so
at 100 C a die 3 sigma out reads about -350 uV of false signal, about a
quarter of the shift at -30 dBm. models/records.py now runs the same
Monte Carlo as the error budget over power from -50 to -15 dBm in 0.25 dB
steps at 0, 27 and 100 C (die_errors, usable_range) and finds the span
about -25 dBm in which 99.73% of dies estimate within 1 dB (usable_span,
each end interpolated to the 1 dB crossing). The gain's sigma in the draws
is now 0.52%, the process spread's 0.35% and the feedback string's mismatch
of 0.384% (2.42) together. With the 27 C reading stored, the low end is
-34.0, -35.1 and -26.5 dBm at 0, 27 and 100 C (``make model-records`` on
f4b5754). The high end is the readout's input range.

A time-division duplexed front end turns its power amplifier off in every
receive slot, so the loop can read the dark output there and subtract that
in place of the stored reading. The model draws such a reading with the
recovery bound of 10 uV at the input, towards the signal, and its own
noise averaged over 16 slots. The low end is then -35.7, -34.6 and
-29.2 dBm, and at -25 dBm the sigma at 100 C falls from 2.3 to 1.4%. At
27 C it is slightly worse than the stored reading, because the slot's
reading adds noise where the stored one leaves no residue. At 100 C the
drift (0.6 dB) takes most of the 1 dB.

The dark_slot bench (benches/dark_slot.sp, records configuration) runs the
channel in normal mode with a 41 GHz burst of 40 ns at -25 dBm and at
0 dBm, after a dark run of the same deck that keeps the run's mismatch
draw, and prints the time from the burst's end until the output stays
within 10 uV at the input of the dark run's output at the same time (the
band at the output is 10 uV times the normal-mode gain, read in the same
deck from a 100 nA draw at the detector). The burst's envelope is a PWL
source, so its corners are breakpoints, and the source is exactly zero
after it. The largest step is 1 ns. In the burst the truncation-error
control keeps the step well under the rf bench's 1.2 ps. Against a run
capped at 1.2 ps throughout (800 ns, scratch runs at tt before the string
change of 2.42), the burst's end level agreed within 0.2% and the recovery
time after -25 dBm within 0.1% (485.3 against 484.7 ns). The dark run drifts by under 0.2 uV over the 6 us.
``make dark-slot`` on f74c5ee read the following recovery times: 459, 568
and 764 ns after -25 dBm at tt, ss_cold and ff_hot, and 2.13, 3.29 and
1.48 us after 0 dBm, which clips the output (412, 503 and 252 mV below
dark at the burst's end). 6 us after the burst every case lay within
0.14 uV of dark and moved by under 0.05 uV over its last 100 ns. On the
current netlist a 0.1 ns largest step read 459.3 and 2134.5 ns against
458.9 and 2134.5 ns at 1 ns (tt).

Runs of the same deck with a 300 ns hold read 1.03 us (-25 dBm) and
2.99 us (0 dBm) at tt, and 0.82 and 3.45 us at ss_cold (scratch runs on
f74c5ee). Under overload the amplifier's input falls 0.58 V, and the input
pair's common source, which is also its bulk, moves 0.48 V and couples onto
fb through the pair's gate capacitance. fb is left 43 mV (40 ns burst) to
75 mV (300 ns) above the string's division, and the output stays railed
until that drains with R2 and its bypass (245 ns at tt, 398 ns at
ss_cold). In range, the string's slow tenth leaves a 0.5% overshoot that
decays with the same time constant and sets the 1 us recovery. A clamp
holding inp within about 0.1 V below vref, or a shorter string time
constant (which R1's share of the test gain limits, 2.16), would shorten
it. Neither was evaluated. Bursts longer than 300 ns are run through a
stand-in in 2.53. A long burst at ff_hot was not run.

2.41 Block rows that judged their neighbours
--------------------------------------------
Three block rows did not judge what their block sets. The bias bank's row
read its two mirrors on one run without mismatch, identical units at equal
voltages, and read -2e-7% at every corner. The detector's row read its
responsivity at 20 to 25 ns with the lines and PTC network from schematics
and got 1198 V/W at tt against 1672 V/W on the channel. The PTC block's
S11 row read -8.38 dB at ff_hot, 0.38 dB from its limit, set mostly by
lines tuned for the extracted core around schematic neighbours.

Each row now holds what its block sets, with its limit carried back from
a row of the channel:

- Bias bank, mirror_ratio: the replica-to-detector current ratio against 8
  over 30 mismatch samples at tt, with both mirrors on the real detector
  block at the channel's drain voltages (0.472 V). A ratio error of 1%
  moves det - rep by 0.85 mV at tt (0.83 at ss_cold, 0.93 at ff_hot, the
  detector's I/gm and 0.31 mV from its 5 kohm feed, offset_per_pct_mv).
  The dark spread is 3.49 mV sigma (300 samples, 2.38), and the bank is
  given a quarter of its variance, 1.75 mV sigma or 5.2 mV at 3 sigma, so
  the ratio must stay within 6% at 3 sigma. It reads -2.8 to +3.2%
  (sigma 1.00%).
- Bias bank, ptc_ratio: the spread of the PTC current against seven times
  the reference, sigma over the same samples. Most of it is the reference
  diode's own mismatch, which moves every mirror as an iref error does and
  the responsivity by -0.84 times as much, so it is held to the iref pin's
  1% sigma. It reads 0.87% (mean +2.14%, the mirror's drain voltage against
  its reference diode, which the typical die's responsivity already holds).
  Its margin is about the sampling error of a sigma from 30 samples.
- Detector, detector_conversion: the detector's shift over the square of
  the 41 GHz peak at its own port rfn, the whole channel in offset mode for
  45 ns, with the peak taken by Fourier integration over the last 5 ns. The
  lines and PTC network bring 582 to 612 V2/W of that square per watt
  available (schematic neighbours), so the specification's 400 V/W needs
  0.69 /V. It reads 2.02, 2.22 and 1.64 /V at tt, ss_cold and ff_hot, and
  creeps by under 0.17% between 20 and 45 ns. KLU reads the same within
  4e-5 in 124 s against 203 s.
- PTC block, ptc_rise: the rise of the block's 41 GHz resistance at rfn
  from 27 to 100 C on its line and bias, with iref held at 10 uA. The
  node's power transfer can rise no faster than that resistance, and the
  drift bench's -12.39, -12.39 and -12.07% at 100 C keep 15% while the rise
  stays above 3.55, 3.95 and 3.36%, so the row holds 4%. It reads 6.73,
  7.14 and 6.93% at tt, ss_cold and ff_hot (663, 639 and 674 ohm at 27 C).
- Test mux and feedback string: each keeps its unsampled ratio row, which
  guards the drawn unit counts, and gains the same ratio over 30 mismatch
  samples at tt at 3 sigma. The divider holds 0.5% there and reads -0.33%.
  The feedback string missed, see 2.42.

The figures above are scratch runs of each block's configuration on the
working tree before 2b76c8d, with the named block extracted. The
sign-off run that the datasheet gives repeats them.

2.42 Feedback ratio wider than the tester's gain window
-------------------------------------------------------
The tester's gain window is 2% about 9.94, and the gain moves 1.04% over
process (gain bench, ff_hot against tt, sign-off run of 45c06be), so the
string's mismatch may take sqrt(2^2 - 1.04^2) = 1.7% at 3 sigma
(feedback_ratio_spread). R1 was a single rhigh unit, and its mismatch
dominated the ratio. Over 30 samples at tt the ratio error read 0.774%
sigma and 2.37% at 3 sigma, and the closed-loop gain 0.768% sigma, so about
1% of dies would have failed the gain screen on the string alone, and the
power estimate carried that gain spread. The unit's spread comes mostly
from its sheet resistance, about 0.8% for w=0.5u l=90u.

The attempts, each on 30 samples at tt with the block extracted (scratch
runs on the working tree after 2b76c8d), were the following.

1. The string as it was: 0.774% sigma, 2.37% at 3 sigma, missed.
2. R1 as two series pairs in parallel, interleaved with R2's nine units:
   0.655% sigma, 2.01% at 3 sigma, missed (0.494% sigma over 100
   samples, so the fixed seeds read high).
3. R1 as three runs of three units in parallel, in one row with R2 and a
   dummy at each end: 0.390% sigma, -1.19% at 3 sigma, met (0.343% sigma
   over 100 samples). The gain's sigma fell to 0.384%.

Wider units (w=1u l=180u, every unit, or R1 as 2 x 2 of them) were tried
on the schematic before attempt 3. They read 0.33 and 0.22% sigma, but
their capacitance to the substrate along R2 left the readout 4.2% and 4.5%
off at ss_cold 1 us after a step and took the gain-mode phase margin at
ff_hot to 60.6 and 60.1 deg, so they were not drawn. The value of R1 and
the ratio of 9 are unchanged. The block grew from 54.2 x 97.5 to
70.2 x 97.5 um (6844 um2). On the channel, extracted, the loop's margin
moved from 64.86 to 64.52 deg at ff_hot, the step's error from -0.449 to
-0.162% at ss_cold and from 0.191 to 0.312% at tt, test_gain stayed at
1.012% at ff_hot and PSRR at 55 dB (scratch runs before and after). The
planted fault feedback_bypass_swapped was regenerated for the new lines.

2.43 Output read before it settles
----------------------------------
The rf bench reads the output 190 to 200 ns after the envelope starts,
where it still has 12.1% (tt) and 17.6% (ff_hot) of its change to go
(out_creep_pct), because the readout settles within 1% only after about
1 us (2.7, step bench). Its output figures, 14086 and 12176 V/W in the
sign-off run of 2257aed, are the
output 200 ns after the RF starts, and the datasheet now names them so.
They understate the settled output, which is the safe side for the
specification's floor. The bench is unchanged, so the rows judge what they
did.

The settled output comes from rf_settled.sp, which runs the same channel
(rf_channel.inc, shared with rf.sp) for 1.5 us at the same 1.2 ps largest
step, outside the sign-off run (``make rf-settled``, about 75 minutes of
CPU a corner). On f4b5754 (blocks extracted) it read the following.

+---------+-----------------+-----------------+-----------------+-----------------+
| Corner  | Output, 200 ns  | Output, 1.5 us  | Responsivity,   | Responsivity,   |
|         | (V/W)           | (V/W)           | 200 ns (V/W)    | 1.5 us (V/W)    |
+=========+=================+=================+=================+=================+
| tt      | 14086           | 16529           | 1672            | 1661            |
+---------+-----------------+-----------------+-----------------+-----------------+
| ss_cold | 14271           | 17486           | 1770            | 1757            |
+---------+-----------------+-----------------+-----------------+-----------------+
| ff_hot  | 12176           | 14057           | 1439            | 1422            |
+---------+-----------------+-----------------+-----------------+-----------------+

The 200 ns figures equal the rf bench's. The output overshoots by 1.0% (tt)
to 3.8% (ff_hot) near 500 ns, is within 0.3% of its final value at 1 us,
and moves by under 0.011% over the last 50 ns. The detector-to-replica
shift read in normal mode at 200 ns lies 0.7 to 1.2% above its settled
value, because det follows the readout's loop in normal mode (2.7). The
responsivity row therefore reads slightly high, by far less than its
margin over 400 V/W. On 2b76c8d, with the feedback string of one R1 unit,
the same bench read 16526 and 14057 V/W settled at tt and ff_hot.

2.44 Labels, range limits and the dark window
---------------------------------------------
The datasheet's Source column said "schematic" for rows simulated with six
of the eight cells extracted, because the sign-off labels every row of a
configuration "met on the schematic" while any listed cell has no layout
(the lines and the mode decoder). The column now says "blocks extracted"
for those rows, which means the six drawn analog blocks from their
extracted layouts, the lines and the decoder from their netlists and the
wiring between the blocks estimated (datasheet section 9), and the status
column keeps the sign-off's own label.

The input_range rows' limits were the detector's shift at -20 dBm from the
power points of b9dbbe4. They are now taken from the power points of
``make model-records`` on f4b5754, 15.48, 18.34 and 19.67 mV at ff_hot, tt
and ss_cold, each rounded up to 0.1 mV, which gives the same 15.5, 18.4
and 19.7 mV.

The tester's dark window of +-125 mV passed dies to about 3.6 sigma, while
the statement that every die holds -20 dBm rested on the input_range rows'
3 sigma of 30 samples. The netlist change of 2.42 redrew the samples, and
the 30-sample sigma of the dark reading fell from 3.12 to 2.32 mV at tt, so
a window tied to 30 samples would move with every netlist. The window is
now +-100 mV, inside the mean and 3 sigma of the dark reading over 300
samples at tt (mean -0.05 mV, sigma 3.49 mV at the input, so -105 to
+104 mV at the output, offset bench on 2257aed). The range bench over the
same 300 seeds reads a mean less 3 sigma of 18.1, 32.5 and 41.2 mV at
ff_hot, tt and ss_cold (lowest die 16.8 mV at ff_hot), above the shifts at
-20 dBm, so a die inside the window holds -20 dBm at every corner.

2.45 Modulated input read through the envelope's bandwidth
-----------------------------------------------------------
Every figure had been for a CW tone, while the chip's signal is OFDM with
about 10 dB of crest factor. The crest bench (benches/crest.sp, records
configuration) drives the channel in offset mode at -25 dBm average with a
CW tone, a two-tone 200 MHz apart, eight tones 50 MHz apart in phase (9.0 dB
of crest) and sixteen tones 25 MHz apart with fixed phases (9.1 dB). Each
case runs 100 ns at the 1.2 ps step and reads det - vref over 60 to 100 ns,
whole envelope periods of every case, less a dark run of the same deck.
Every case creeps by under 0.05% between the 20 to 60 ns and 60 to 100 ns
windows. The deck integrates with the trapezoidal rule, set again after
every reset because reset restores the deck's gear. Gear read the
eight-tone 4.52% above CW at tt against 3.75% with trap, because its
damping (2.24) shrinks with swing and so favours the peaks.

The model's reading of a multi-tone (envelope_shift) averages the static
shift over the envelope's instantaneous power. It read the error against CW
1.8 to 8 times higher than the transistors at -25 dBm. A two-tone's error
falls from +1.88% at a 25 MHz beat to +0.14% at 200 MHz, close to two
poles of 0.73 ns (scratch runs at tt). Adding 4 pF at ptcr turned the
eight-tone's +3.75% into -1.77%, and 200 fF on det in place of 6 fF took it
to +1.64%, while CW stayed at 1699 V/W. The PTC diode's compression, which
raises the responsivity with power, acts only as fast as its bias node
(1.09 pF at ptcr) and the detector node follow the envelope, so the
quasi-static model is an upper bound for envelopes faster than about
50 MHz. At slow beats it would read low instead, because its responsivity
rises 2.5% from -35 to -25 dBm against the transistors' 3.5% (3.3). The
model was not given the envelope's bandwidth. The sixteen tones reach 9 dB
of crest only with a more peaked power spread than OFDM (a mean square
power of 3.15 against OFDM's 2 in units of the mean power squared).

2.46 Output disturbed by the chip's logic on the shared supply
---------------------------------------------------------------
The disturb bench shares the channel's vdd with 16 sg13g2_buf_8 toggling at
100 MHz, fed through 0.5 ohm and 1 nH. It used to stop at 300 ns, where its
highest point (4.62 mV at ss_cold, sign-off run of 2257aed) was still
rising. Run for 2 us on 3336daf (blocks extracted, scratch copy), the mean
of each 100 ns window settled within 15 uV from about 700 ns on, and the
readout read as follows.

+---------+---------------+---------------+---------------+
| Corner  | vdd, peak to  | Settled shift | Peak          |
|         | peak (V)      | (mV)          | excursion (mV)|
+=========+===============+===============+===============+
| tt      | 0.485         | +0.73         | 1.62          |
+---------+---------------+---------------+---------------+
| ss_cold | 0.286         | +4.84         | 5.36          |
+---------+---------------+---------------+---------------+
| ff_hot  | 0.677         | -0.09         | 1.82          |
+---------+---------------+---------------+---------------+

The bench now runs 1.2 us. It reads the settled shift as the mean of
vout - vref over the last ten clock periods against its quiet value, prints
the change from the ten periods before (creep_uv, under 5 uV at every
corner), and takes the larger of the settled shift and the peak excursion
after the bank starts. The supply network and the bank are unchanged.

The paths were found with a scratch deck in which every block's supply pin
was fed either from the shared vdd or from a clean source, and the bias
bank and the op-amp were split so that each output device and each stage
could be moved alone (schematics of those two, the rest extracted, 1.2 us,
ss_cold, on 3336daf). The following table gives the split.

+------------------------------------------+---------------+---------------+---------------+
| Case                                     | Settled shift | Peak (mV)     | Output ripple |
|                                          | (mV)          |               | (mV p-p)      |
+==========================================+===============+===============+===============+
| every block on the shared vdd            | 2.97          | 3.60          | 1.10          |
+------------------------------------------+---------------+---------------+---------------+
| every block on the clean supply          | 0.0002        | 0.002         | 0.003         |
+------------------------------------------+---------------+---------------+---------------+
| mode decoder alone on the shared vdd     | 2.68          | 2.72          | 0.11          |
+------------------------------------------+---------------+---------------+---------------+
| mux wells and pull-down gates alone      | -0.13         | 0.20          | 0.13          |
+------------------------------------------+---------------+---------------+---------------+
| bias bank alone                          | -0.24         | 8.87          | 13.4          |
+------------------------------------------+---------------+---------------+---------------+
| op-amp first stage alone                 | -0.48         | 3.40          | 1.44          |
+------------------------------------------+---------------+---------------+---------------+
| op-amp second stage alone                | 0.11          | 9.29          | 13.7          |
+------------------------------------------+---------------+---------------+---------------+
| all but the mode decoder                 | 0.01          | 0.76          | 1.15          |
+------------------------------------------+---------------+---------------+---------------+
| all but the decoder and the mux          | -0.04         | 0.77          | 1.22          |
+------------------------------------------+---------------+---------------+---------------+
| all, mirror gate held to vdd by 100 pF   | 8.08          | 9.65          | 2.90          |
+------------------------------------------+---------------+---------------+---------------+
| all, vss returned through 0.5 ohm, 1 nH  | 6.06          | 7.24          | 2.09          |
+------------------------------------------+---------------+---------------+---------------+

Two paths remain. The mode decoder's high outputs follow vdd, so the ripple
reaches the gates of the closed detector switch, whose on-resistance it
modulates most at ss_cold, where the switch has the least gate drive. That
path alone moved the settled output by 2.68 mV (0.45 mV at tt, 0.06 mV at
ff_hot). The bias bank and the op-amp each put over 10 mV of ripple on the
output alone but largely cancel, because the mirror gate follows vdd through
the reference diode. Together they leave 1.2 mV peak to peak at ss_cold and
2.5 and 3.6 mV at tt and ff_hot, where the supply ripple is larger. Holding
the mirror gate to vdd by 100 pF upset that cancellation and made both
paths worse. The replica and its foot, and the return through vss, carry
nothing in this bench, because vss is ideal there.

Every attempt below was simulated with the other drawn blocks extracted and
the new block from its schematic, on 3336daf and the working tree after it
(scratch runs of the disturb bench at the three corners). The last line is
the sign-off run of 1b1c624, with the new block extracted as well.

+-------------------------------------------+---------------+---------------+---------------+
| Attempt                                   | tt (mV)       | ss_cold (mV)  | ff_hot (mV)   |
+===========================================+===============+===============+===============+
| before, 2 us                              | 1.62          | 5.36          | 1.82          |
+-------------------------------------------+---------------+---------------+---------------+
| 1, quiet supply for decoder and mux       | 1.28          | 0.63          | 2.11          |
+-------------------------------------------+---------------+---------------+---------------+
| 2, with 40 pF of accumulation decoupling  | 0.49          | 0.40          | 0.47          |
+-------------------------------------------+---------------+---------------+---------------+
| 2, decoupling in inversion (DR-35)        | 0.48          | 0.45          | 0.52          |
+-------------------------------------------+---------------+---------------+---------------+
| 3, mirror gate held by 30 pF as well      | 0.64          | 0.65          | 0.77          |
+-------------------------------------------+---------------+---------------+---------------+
| 3, held by 10 pF                          | 0.50          | 0.51          | 0.60          |
+-------------------------------------------+---------------+---------------+---------------+
| 3, held by 11 pF in the block             | 0.50          | 0.51          | 0.61          |
+-------------------------------------------+---------------+---------------+---------------+
| design, block extracted (1b1c624)         | 0.52          | 0.51          | 0.63          |
+-------------------------------------------+---------------+---------------+---------------+

Attempt 1 feeds the mode decoder and the mux's wells, pull-down gates and
select gates from vddq, 100 kohm (rhigh) and 2 pF from vdd. Only leakage
flows there, 77 nA at ff_hot (7.7 mV of drop) and about 1 nA at ss_cold,
and vddq lies 39 to 47 dB below vdd at 100 MHz. It removed the settled
shift (-0.01 to -0.18 mV) but left the bias and op-amp ripple, so tt and
ff_hot still missed. No series element can go in the analog blocks'
supply, because the input pair's tail keeps only 7 mV above its limit at
ss_cold (input_headroom).

Attempt 2 adds 40 pF of decoupling from vdd to vss in the core. It cut the
shared supply's ripple about fivefold (0.09 to 0.13 V peak to peak) and met
the row at every corner. It was first PMOS in accumulation, gate on vdd and
well on vss. The design review (DR-35) found that it lost a fifth of its
value at 1.08 V, reached its charge only through the well and put a well on
vss beside the wells on vdd, so it is now PMOS in inversion, gate on vss and
well on vdd, in twelve rows of 13 fingers of 10u/2u. The block draws
1.54 uA at ff_hot and 0.05 uA at ss_cold (block bench, schematic), most of
it the decoupling's gate leakage.

Attempt 3 addresses the band below the bank's clock. An AC sweep of the
readout's supply gain (psrr bench, tt, scratch run with the decoupling)
read -29, -9 and -28 dB at 1, 10 and 100 MHz. pbias lagged vdd above 1 MHz against the 1 pF
on the iref pin, and the PMOS sources of the mirror and the op-amp then saw
the ripple. Holding pbias to vdd took the 10 MHz figure from -8 dB to
-17 dB with 10 pF and -22 dB with 30 pF (an AC copy of the path deck), but
raised the 100 MHz disturbance, so 11 pF
(four more rows of the decoupling's fingers, gate on pbias) was kept. Its
gate leakage, about 20 nA at ff, 100 C, is taken from the reference
current. The sign-off run of 1b1c624 gives the readout's supply gain in the
following table.

+---------+---------+---------+---------+---------+
| Corner  | 1 MHz   | 10 MHz  | 100 MHz | 1 GHz   |
+=========+=========+=========+=========+=========+
| tt      | -29.7   | -18.5   | -39.0   | -44.2   |
+---------+---------+---------+---------+---------+
| ss_cold | -23.2   | -19.4   | -38.6   | -43.5   |
+---------+---------+---------+---------+---------+
| ff_hot  | -29.2   | -19.8   | -39.6   | -44.8   |
+---------+---------+---------+---------+---------+

The three parts are one leaf block, sapdet_supply (cells/sapdet_supply.sp),
drawn at 71.5 x 96.7 um (6911 um2; 73.5 x 96.7 um and 7104 um2 with the
damping of 2.52) with the 2 pF MIM over the decoupling
rows and signed off in its own configuration (DRC 0, LVS match). Its rows
judge what it sets: at least 30 pF of decoupling at 100 MHz (37.9 pF at
ss_cold), vddq at least 30 dB below vdd at 100 MHz with the decoder and
the mux on it (38.8 dB at ff_hot), and the mirror gate's lag behind vdd at
10 MHz at most -18 dB with the bias bank and the iref pin's 1 pF (-21.5 dB
at ff_hot), all extracted. In the sign-off run of 1b1c624 the supply power
at tt reads 214.9 uW against 214.6 uW, PSRR 54.8 dB against 55.0 dB, the
phase margin 64.6 deg against 64.5 deg, and the test gain, settling, NEP
and open-pin rows are unchanged to the figures given. The new instances redrew the mismatch samples, which
moved the offset and the dark residue (2.44 describes the same effect).

The chip's own supply network was varied around the design (scratch runs
of the disturb bench on 1b1c624, blocks extracted). A chip decoupling of
2 nF and 0.1 ohm at the bank's supply took the row to 0.016 and 0.023 mV at
ss_cold and ff_hot. With 1 ohm of grid between the bank and the core it
read 0.27 and 0.34 mV, and with tm0 and tm1 driven low by sg13g2_buf_1
cells on the shared vdd 0.52 and 0.63 mV, the same as with quiet pins. With
vss also returned through 0.5 ohm and 1 nH it read 0.38, 0.42 and 0.45 mV
at tt, ss_cold and ff_hot. In the sign-off run of 1b1c624 the input pair's
tail dips from 0.168 to 0.125 V of source-drain voltage at ss_cold while
the supply rings, 25 mV above its 0.1 V knee, and vout alone moves by 0.96
to 1.22 mV against vss.

For the assembled core the block must sit beside the op-amp and the bias
bank, with its vdd and vss spines on the core's supply rails and its pbias
strap, on the right edge, joined to the bias bank's pbias lane. Its
7104 um2 add about a fifth to the drawn blocks' 37000 um2.

2.47 Loop bench lost its operating point in offset mode
-------------------------------------------------------
With the supply block in the channel, the loop bench's offset-mode case at
tt found no operating point (gmin and source stepping failed in the
feedback string's self-heating nodes), so the stability row had no value
in the working tree's first sign-off run. The bench now sets the same
1 Tohm node shunt as the offset bench (2257aed), and reads 64.6 deg at
ff_hot, as before.

2.48 Copies of the core's wiring without the new block
------------------------------------------------------
benches/probed.inc, the channel with det and the op-amp's output brought
out, still fed the mode decoder and the mux from vdd after the core gained
the supply block, so the gain, loop, step, range and noise benches would
have simulated the old wiring. tests/test_probed_wiring.py failed on it
before any sign-off run, and both copies now carry the block. The bias,
feedback and PTC block benches and the model's bias deck held the bias bank
without the hold on pbias. They carry the supply block since 8f8ad92. Their
rows read as before (3.22% and 0.87% for the bias bank, -0.0066% for the
feedback factor, 6.73% for the PTC rise), except that the new instances
redrew the feedback string's 30 samples (+0.85% at 3 sigma against
-1.19%, limit 1.7%), and the model's agreement reads 0.62% at ss_cold
against 0.64% (scratch runs of those configurations on 8f8ad92).

2.49 Decoupling rows too close for their implants
--------------------------------------------------
The first layout of the supply block put the two rows that share a gate bar
0.8 um apart, which left their pSD 0.2 um apart against the 0.31 um of
rule pSD.b. The gap is now 0.92 um. The same block's rows sit 0.5 um from
their ntap strips, which passes the kit's DRC but is closer than the bias
bank's 0.9 um.

2.50 Tester windows against the readings' noise
-----------------------------------------------
The tester bench was a noiseless transient, and the procedure named no
averaging time. In normal mode the output's noise at tt is 136 uV/rtHz at
1 Hz, 14.4 at 100 Hz and 1.6 at 10 kHz, almost all flicker (2.51), so two
ADC readings of vout - vref 300 us apart differed by 240 to 390 uV rms,
and the old step 5, which asked them to agree within 100 uV, failed a good
die most of the time. In gain mode the noise on tout made the two gains of
30 mV steps agree within 0.5% for only 70 to 98% of good dies, and each
gain carried 0.15 to 0.36% rms that the 2% window did not budget.

The procedure's levels, waits, averaging and windows now sit in one file,
benches/tester_procedure.inc, which the tester bench runs and the tester
noise bench judges. Every meter and ADC reading is a 1 ms average. The
tester noise bench (benches/tester_noise.sp, a row of the sign-off
configuration) runs .noise from 1 mHz to 100 MHz in offset mode (tout -
tref), gain mode (tout and tref) and normal mode (the access pins and the
ADC's vout - vref), each pin loaded with the card's 200 pF and a meter at
its 100 Mohm bound. models/tester_noise.py takes each spectrum through the
reading's boxcar and the spacing of the readings that the procedure
compares (models/reading_noise.py, which integrates a one-sided density
against the readings' weighted transfer), with the flicker of a single
reading counted from 0.1 Hz, against the die's value over the sort. Each
window is then set from a good die's deterministic edge plus that noise,
at a false-fail rate of at most 0.1% a step (row tester_false_fail; the
figures below are the bench's in the sign-off run of 4c2469d, blocks
extracted):

- Offset: the offset row's 3 sigma end, 1.71 mV input-referred, is 17.1 mV
  at the output against the 45 mV window. The reading's noise is about
  80 uV rms, and the rate is nil.
- Gain: three tin levels 0.30, 0.40 and 0.50 V, 100 mV apart in place of
  two pairs 30 mV apart, so that each gain divides the same noise by a
  step three times larger. Each gain must lie within 2% of 9.94. The edge
  of a good die is 0.1% of process at sort (gain bench at tt, sort_fast and
  sort_slow, 9.9334 to 9.9418), 0.1% for the meter at its bound, and the
  feedback string's and the divider's 3 sigma limits (1.5% and 0.5%) in
  quadrature, 1.78% in all, and the gain's noise is 0.053 to 0.057% rms.
- Agreement: the high step's gain over the low step's must agree within
  0.4%. A good die bends by at most 0.045% (gain bench, bend_pct), and the
  bend's noise is 0.087 to 0.093% rms.
- Dark window: unchanged at +-100 mV. The reading's 0.4 mV of noise adds
  0.0003% to the 0.42% of dies that the window rejects on mismatch.

The old step 5 compared two ADC readings to catch a meter below its
bound. Noise made it useless, so a meter check takes its place. A 1 Mohm
tip resistor sits at each access needle on the card, bypassed by a relay
in every other phase. At the top tin level in gain mode the meter reads
tout and tref through the tip resistors and then bypassed, and the
reading behind the tips over the bypassed one, (R + Ra)/(R + Ra + Rtip)
with Ra the 100 kohm access resistor, must be at least 0.98965 on both
pins. A good die with a meter at its bound reads at least 0.99010 (access
resistor 20% low, tip 0.1% high), and a meter 10% below the bound at most
0.98904 (access 20% high, tip 0.1% low). The ratio's noise, taken over
the 4 ms between the two readings, is 131 to 140 ppm, so a meter at the
bound fails at most 0.073% of the time (ff_hot), and a meter at 90 Mohm
is caught in more than 99.99% of readings. The tip resistors charge the
card's 200 pF through 1.1 Mohm (220 us), so the reading behind them waits
3 ms.

With the gain window's terms fixed, the feedback string's 3 sigma limit
was derived again: 2% less 0.1% of process, 0.1% of meter and 3.09 times
0.057% of noise leaves 1.62%, and the divider's 0.5% in quadrature leaves
1.54%, held to 1.5% (it was 1.7%, all that process left of the window).
The string reads +1.15% at 3 sigma (30 samples, feedback configuration
in CI on a fresh clone of 1866299; 2.48 gave +0.85% on 8f8ad92, before
the damping resistors' instances redrew the samples).

``make tester`` walks the new sequence (3.4, run on 188c4ed, whose netlist
and tester decks 4c2469d keeps). The 10 Mohm meter reads a
tip ratio of 0.9099 and the 90 Mohm one 0.9890, both caught, and the
100 Mohm and 1 Gohm meters 0.9901 and 0.9990, both passed, at tt and
slow_cold. The sequence takes 13.2 ms of waits and averages a die.

2.51 Noise of the stored and the slot readings
----------------------------------------------
models/records.py drew noise on the mission reading alone, as if the dark
reading stored at wafer sort were exact. It is one reading with the same
noise, frozen into every later estimate, and the flicker between it and a
reading a year later does not average down. The model bench's network deck
now writes the channel's output noise spectrum in normal mode from
1e-10 Hz to 100 MHz (output_noise.txt, one .noise run, which costs nothing
at low frequency), and models/records.py draws each reading with its own
noise through its averaging (models/reading_noise.py):

- the mission reading, a 50 us average;
- the stored reading, a 1 ms average at 27 C (the tester's averaging, 2.50),
  with the mission reading taken a year later. The kit's flicker is taken
  as 1/f down to the reciprocal of that interval, far below any frequency
  it was fitted at, and the difference of the two readings is drawn as one
  noise;
- the slot readings, 16 dark readings one frame apart (2.5 ms, the slowest
  5G TDD pattern, which leaves the most flicker), each as long as a mission
  reading, averaged and subtracted from the mission reading at the end of
  the last frame: one combination of 17 readings, whose variance is taken
  exactly.

At tt the stored difference is 1.07 mV rms at the output (108 uV at the
input) for a year apart, 0.94 mV for a day and 1.11 mV for ten years, and
the slot combination 0.42 mV (42 uV at the input), against 0.32 mV for the
old 100 Hz to 10 kHz draw (``make model-records`` on 4c2469d). With both readings drawn, the stored case loses its
usable range at 100 C (a 3 sigma die lies 1.04 dB off at -25 dBm) and its
low end at 27 C rises from -35.1 to -30.0 dBm. The slot case's low ends
are -34.9, -33.7 and -28.2 dBm at 0, 27 and 100 C. The datasheet's
section 7 gives the rest.

The output's noise at tt (normal mode, dark, scratch .noise run of the
model's network deck on the same netlist) comes from the devices in the
following table, as shares of the output's noise power.

+-----------------------------------------------+---------+---------+---------+
| Source                                        | 10 Hz   | 1 kHz   | 10 kHz  |
+===============================================+=========+=========+=========+
| output density (uV/rtHz)                      | 45.5    | 4.61    | 1.62    |
+-----------------------------------------------+---------+---------+---------+
| bias bank's PMOS feeding the detector (X17)   | 36.6%   | 35.8%   | 30.4%   |
+-----------------------------------------------+---------+---------+---------+
| detector's two signal fingers (X17, X34)      | 49.5%   | 48.3%   | 39.5%   |
+-----------------------------------------------+---------+---------+---------+
| replica's units and the rest of the detector  | 6.2%    | 6.1%    | 5.3%    |
+-----------------------------------------------+---------+---------+---------+
| bias bank's PMOS feeding the replica (X6)     | 4.6%    | 4.5%    | 3.8%    |
+-----------------------------------------------+---------+---------+---------+
| readout: op-amp, feedback string and mux      | 3.1%    | 5.3%    | 21.1%   |
+-----------------------------------------------+---------+---------+---------+
| flicker, all devices                          | 100%    | 97.4%   | 79.0%   |
+-----------------------------------------------+---------+---------+---------+

The flicker of the detector's signal fingers and of the bias PMOS
that feeds them sets the output's noise. The 1/f corner, where flicker
falls to half of the output's noise power, lies near 38 kHz (49% at 40 kHz,
32% at 80 kHz). The readout's own devices (the input pair X1 and X4 at
1.0% each, the feedback string's thermal noise from 1 kHz up) set far less
than half over 1 Hz to 10 kHz, so no attempt was made on them. Lowering
the detector side's flicker means larger detector and bias devices, which
the 41 GHz node's capacitance and the responsivity rows bound, and is not
part of this change.

2.52 Supply ring under faster clocks
------------------------------------
The disturb bench clocked its buffer bank at 100 MHz only. With the clock
period as a parameter, the blocks extracted and ff_hot, the row read
1.40 mV at 200 MHz and 4.02 mV at 400 MHz against 0.63 mV at 100 MHz
(3.13 mV at 400 MHz at ss_cold), because the 38 pF of decoupling rang
with the bench's 1 nH near 0.8 GHz at a Q of about 10 (DR-36), on the
second harmonic of a 400 MHz clock. The kit's MOS model has no channel
resistance to damp it.

By hand, with L = 1 nH and C = 38 pF, the ring sits at 0.82 GHz with a
characteristic impedance sqrt(L/C) of 5.1 ohm, and the supply's peak
impedance at the pins was about 50 ohm. Putting two of the three bars
(26 pF) behind a series resistance near sqrt(L/C) damps it while the
third (13 pF) still holds the supply at the logic's edges above 1 GHz.
The supply block now returns xdamp1 and xdamp2 to vss each through an
rppd resistor of w = 12 um and l = 0.5 um (16.7 ohm at tt, 8.3 ohm for
the pair; a short, wide body keeps the heads' share and the spread over
corners small). The block bench prints the peak of the supply's feed
impedance (feed_peak_ohm), and a row of the block's configuration holds it
to at most 15 ohm. The block is drawn at 73.5 x 96.7 um (7104 um2, from
6911) and signs off with DRC 0 and an LVS match: decoupling 37.4 pF
(ss_cold), vddq 38.8 dB below vdd (ff_hot), mirror gate's lag -21.5 dB
(ff_hot), and the feed's peak 11.3 ohm (ss_cold), all extracted.

Scratch runs of the disturb bench at ff_hot and 400 MHz on the damping's
first cuts read 1.19 mV with the feed's peak at 21.4 ohm and 0.60 mV at
11 ohm, so the row's 1 mV falls near 19 ohm, and the block's row keeps
15 ohm.

The disturb bench now runs the bank at 100, 200 and 400 MHz in turn, each
for 1.2 us, prints each clock's figure (disturb_mv_100, _200, _400, with
the settled shift, the peak and vout alone), and the row takes the worst.
In the sign-off run of 4c2469d (blocks extracted) it reads
as in the following table.

+---------+-------+-----------------+-----------------+----------------+----------------+
| Corner  | Clock | Settled shift   | Peak excursion, | Largest dip    | vout alone,    |
|         | (MHz) | (mV)            | first edge (mV) | after it (mV)  | peak (mV)      |
+=========+=======+=================+=================+================+================+
| tt      | 100   | -0.05           | 0.51            | 0.29           | 1.15           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| tt      | 200   | -0.11           | 0.51            | 0.35           | 1.20           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| tt      | 400   | -0.22           | 0.51            | 0.48           | 1.30           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ss_cold | 100   | -0.05           | 0.41            | 0.28           | 0.93           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ss_cold | 200   | -0.09           | 0.41            | 0.33           | 0.97           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ss_cold | 400   | -0.20           | 0.41            | 0.44           | 1.05           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ff_hot  | 100   | -0.07           | 0.60            | 0.33           | 1.37           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ff_hot  | 200   | -0.14           | 0.60            | 0.40           | 1.43           |
+---------+-------+-----------------+-----------------+----------------+----------------+
| ff_hot  | 400   | -0.30           | 0.60            | 0.58           | 1.58           |
+---------+-------+-----------------+-----------------+----------------+----------------+

The row reads 0.51, 0.44 and 0.60 mV at tt, ss_cold and ff_hot, against
its 1 mV. The highest excursion is the spike at the bank's first edges
(0.3 to 5.4 ns after it starts), the same at each clock. The
settled shift doubles with the clock, as the charge that the bank draws
does, and the largest dip after the first edge grows from 0.29 to 0.58 mV;
at ss_cold and 400 MHz the dip (0.44 mV) sets the figure. The supply's
ripple is 0.09 to 0.14 V peak to peak at every clock. The disturb bench
takes 600 to 650 s of analysis time a corner for its three clocks.

The change moved the channel's rows by little (sign-off run of 4c2469d
against that of 1b1c624): PSRR 54.79 against 54.8 dB,
supply power 214.87 uW, phase margin 64.56 deg, and the offset, output
floor, input headroom and input range redrawn by the new instances
(section 2.44 describes the same effect).

2.53 Wait after a burst as long as a transmit slot
--------------------------------------------------
The wait of 4 us after the last burst rested on bursts of 40 and 300 ns,
while a transmit slot lasts tens to hundreds of microseconds. A 41 GHz
transient of that length is out of reach (a 300 ns burst at 0 dBm ran for
more than 95 minutes of CPU), so benches/dark_slot_long.sp drives the
long bursts through a stand-in for the detector's rectified shift, which
the bench names as such: a current drawn from det into the common foot,
shaped by the burst's envelope, at the level that holds det - foot at the
shift of a 41 GHz burst run in the same deck (a search on the operating
point to 20 pA), plus a pull through the detector's own conductance at det
towards that level. The 41 GHz bursts are 300 ns at -25 dBm and 40 ns at
0 dBm, and the stand-in runs the same bursts to be held against them, then
bursts of 20, 100 and 500 us. Each run is read against a dark run of its
own length and step, as in the dark_slot bench, until the output stays
within 10 uV at the input. ``make dark-slot-long`` on 2bfa096 (blocks
extracted, 45 minutes of wall time for both corners side by side) read the
recovery times in the following table.

+----------------------------------+--------------+--------------+--------------+--------------+
| Burst                            | tt, -25 dBm  | tt, 0 dBm    | ss_cold,     | ss_cold,     |
|                                  | (ns)         | (ns)         | -25 dBm (ns) | 0 dBm (ns)   |
+==================================+==============+==============+==============+==============+
| 41 GHz, 300 ns (-25 dBm) or      | 1029         | 2135         | 819          | 3286         |
| 40 ns (0 dBm)                    |              |              |              |              |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, same burst             | 1030         | 2130         | 823          | 3279         |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, 40 ns                  | 461          | 2130         | 580          | 3279         |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, 300 ns                 | 1030         | 2978         | 823          | 3402         |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, 20 us                  | 1125         | 2817         | 989          | 3718         |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, 100 us                 | 1125         | 2817         | 989          | 3718         |
+----------------------------------+--------------+--------------+--------------+--------------+
| stand-in, 500 us                 | 1125         | 2817         | 989          | 3718         |
+----------------------------------+--------------+--------------+--------------+--------------+

The stand-in recovers as the 41 GHz burst does within 0.7% in all four
cross-checks, and its 40 ns bursts at -25 dBm (461 and 580 ns) lie within
2% of the dark_slot bench's 41 GHz bursts (459 and 570 ns, ``make
dark-slot`` on 4c2469d). Past 20 us nothing changes: the readout and the
feedback string have reached their held state, and the recovery reads the
same to 0.1 ns at 20, 100 and 500 us. The slowest case is a long 0 dBm
burst at ss_cold, 3.72 us, 0.32 us more than the stand-in's 300 ns burst
and 0.43 us more than the 41 GHz burst of 40 ns. 20 us after
every burst the output lies within 0.03 uV of dark at the output.

The wait is now 5 us, 1.28 us beyond the slowest case simulated. The
4 us wait would have held 0.28 us. Long bursts at ff_hot were not run; its
40 ns bursts recover in 765 ns (-25 dBm) and 1.47 us (0 dBm), and the
margin covers a rise like that of tt and ss_cold from 40 ns to 20 us (at
most 2.4 times at -25 dBm). The stand-in holds the 0 dBm level that a
40 ns burst reaches (det - foot at -623 mV at tt and -679 mV at ss_cold);
a longer 0 dBm burst at 41 GHz may hold det lower still, which the
stand-in does not show.

The bench's print of the stand-in runs' held shift failed in that run,
because its 1 ns window held too few of the stand-in runs' 10 ns steps
(ngspice printed "out of interval" and "goal equals what?" for those
runs, which the records' summary lists as errors). The recovery times do
not use it. The bench now reads the stand-in's shift at the hold's end
instead, and that change has not been run.

2.54 Operating points lost with the damped supply bars
------------------------------------------------------
The damped bars added two nodes, each a MOS gate returned to vss through
an rppd resistor, and three runs stopped at their start on the netlist of
188c4ed:

- The model's power points (the transient deck at reltol 1e-6 with the
  trapezoidal rule) stopped with "timestep too small" at the supply
  source's branch in the first step. The 13 pF direct bar sat straight
  across the ideal source. The deck now feeds the channel through 1 mohm
  of grid (rgrid). A 1 mohm series resistor in pins.inc, for every bench,
  was tried first and dropped, because sample 13 of the darkdrift bench
  then lost its operating point.
- The model's network deck solved its DC map at 0.3, 0.6 and 0.9 uA of
  injected current, each from nothing after a reset. At ss_cold the
  0.3 uA point found no operating point (gmin and source stepping failed,
  singular matrices at the mux's and the string's resistor nodes), the
  model bench gave no figure there, and the model_drift row and the fault
  that it guards failed in CI. The map's points now come from one DC
  sweep over the injected current, each point starting from the last, and
  ss_cold reads 13.44% (model_drift) and 0.62% (model_agreement), as on
  8f8ad92.
- The noise bench's transient in offset mode found no operating point at
  tt, so the NEP row had no value. The bench now sets the same 1 Tohm node
  shunt as the offset and loop benches (2.47). The shunt is a conductance
  in the matrix and adds no noise, and the readout gain and output density
  read as before (9.888 and 1.620 uV/rtHz); the NEP reads 98.2 pW/rtHz.

The map's sweep repeated the first points of the range sweep that follows
it, so since c16688c the map reads those points of the range sweep
(map_points, which fails on a current that is no point of it). The
model bench at ss_cold on c16688c reads 13.44% (model_drift) and 0.63%
(model_agreement, 0.624% before), the small change that solving from
the previous point of a finer sweep leaves.

2.55 Block limits from fixed budgets
------------------------------------
The bias bank's mirror_ratio limit, 6% at 3 sigma, had been derived from
the measured dark spread to which the bank itself contributes, so the
bank's row judged against a figure that it moved. The limit now comes from
the specification's offset limit: a ratio error moves det - rep as an
input-referred offset that the stored dark reading removes, as it removes
the amplifier's, and the bank may add no more than the amplifier is
allowed, 4.5 mV at 3 sigma. A 1% ratio error moves det - rep by 0.85 mV
at tt and 0.93 mV at ff_hot (offset_per_pct_mv, the detector's I/gm and
its 5 kohm feed), so the limit is 4.5/0.93 = 4.8%. The bank reads -2.8 to
+3.2% (30 samples), so the row holds.

The feedback string's limit (1.7 to 1.5%) is derived with the tester's
gain window in 2.50. The supply configuration's comment on the decoupling
still described PMOS in accumulation, which DR-35 replaced. It now says
that the inversion capacitance falls with the gate drive, so that the row
binds at ss_cold.

2.56 Pair's gate risers side by side
------------------------------------
In each column of the op-amp's input pair, the gate riser of row one and
that of row two run side by side between the inp and inn tracks, over
1.4 um where row one rises to inn and row two drops to inp (12 of the 26
columns). Rule M1.e of the kit asks 0.22 um of space beside a Metal1 line
wider than 0.3 um over a run of more than 1.0 um, and two 0.4 um risers
inside the 1 um gate would stand 0.2 um apart. Each riser is therefore
0.3 um wide and flush with its own gate edge, so the two stand 0.4 um
apart, and their 0.4 um via landings, at different heights, keep 0.35 um
from the other riser. The extracted inn to inp capacitance is 9.8 fF, and
the block's phase margin row reads 64.4 deg with the op-amp extracted and
its neighbours from their schematics (sign-off run of sapdet_opamp.toml
on b1ca5b8).

The sign-off's DRC does not report M1.e between two lines that are both
wide. The kit's deck checks the rule as the separation of Metal1 from its
own wide part (the layer opened by 0.15 um), which reports nothing for two
0.4 um lines 0.2 um apart over 1.4 um, in the sign-off and in the kit's
run_drc.py in deep and flat modes alike. The seven blocks built on b1ca5b8
were therefore read with a KLayout space query of each metal's wide part
against itself and against the whole layer (Metal1 0.22 um beside lines
wider than 0.3 um, Metal2 to Metal5 0.24 um beside lines wider than
0.39 um, each over more than 1 um), which finds no violation. The query
was run outside CI and is not kept in the repository.

3. Records outside the sign-off run
===================================

3.1 Crossing corners
--------------------
``make crossings`` runs the short benches at four crossings of the
specification's ranges that the locked corners do not pair (configuration
records/sapdet_records.toml, never run by CI): slow and cold at typical
passives (ss, 1.08 V, 0 C), fast and hot at low supply (ff, 1.08 V, 100 C,
bcs), and passives against transistors (ss, 1.08 V, 0 C with bcs passives;
ff, 1.32 V, 100 C with wcs passives). Its rows carry the limits of the
sign-off configuration. The results on the circuits of b8bfcfd are given in
the following
table.

+------------------------+------------+-----------+--------------+----------------+----------------+
| Row                    | Limit      | slow_cold | fast_hot_low | ss, bcs        | ff, wcs        |
|                        |            |           |              | passives       | passives       |
+========================+============+===========+==============+================+================+
| s11 (dB)               | <= -8      | -15.9     | -14.2        | -16.3          | -14.8          |
+------------------------+------------+-----------+--------------+----------------+----------------+
| offset, 3 sigma (mV)   | +-4.5      | -1.52     | -1.65        | -1.52          | -1.68          |
+------------------------+------------+-----------+--------------+----------------+----------------+
| output_floor (V)       | >= 0.23    | 0.424     | 0.263        | 0.412          | 0.289          |
+------------------------+------------+-----------+--------------+----------------+----------------+
| input_headroom (V)     | >= 0.15    | 0.179     | 0.525        | 0.191          | 0.737          |
+------------------------+------------+-----------+--------------+----------------+----------------+
| psrr (dB)              | >= 30      | 58.4      | 55.8         | 57.7           | 55.3           |
+------------------------+------------+-----------+--------------+----------------+----------------+
| test_gain (%)          | <= 2       | 0.27      | 0.71         | 0.38           | 0.43           |
+------------------------+------------+-----------+--------------+----------------+----------------+
| stability (deg)        | >= 60      | 69.5      | 65.1         | 65.4           | 74.3           |
+------------------------+------------+-----------+--------------+----------------+----------------+
| settling (%)           | +-1        | 0.09      | 0.08         | 0.11           | 0.02           |
+------------------------+------------+-----------+--------------+----------------+----------------+
| drift_crossing (%)     | <= 15      | 12.2      | 12.1         | 12.2           | 11.6           |
+------------------------+------------+-----------+--------------+----------------+----------------+

Every row holds at every crossing, so no block needed mending and no
crossing was added as a row of the sign-off configuration. The mismatch rows
use 30 samples, and the offset and output rows give the lowest of mean and
3 sigma, or the larger magnitude for the offset.

3.2 Drift over mismatch
-----------------------
``make drift-seeds`` runs the drift bench over 30 mismatch samples at tt
(configuration records/sapdet_records.toml, on the circuits of b8bfcfd). The
worst drift, at 100 C on every sample, is given in the following table.

+--------------------------------+-----------------------+
| Quantity                       | 30 samples at tt      |
+================================+=======================+
| drift, range                   | 12.03 to 12.65 %      |
+--------------------------------+-----------------------+
| drift, sigma                   | 0.16 %                |
+--------------------------------+-----------------------+
| worst sample                   | 18, at 12.65 %        |
+--------------------------------+-----------------------+
| responsivity at 27 C, range    | 1014 to 1041 V/W      |
+--------------------------------+-----------------------+
| drift at 0 C, range            | +4.72 to +5.35 %      |
+--------------------------------+-----------------------+

Mismatch spreads the drift by little, because the detector and PTC diode set
the drift through their inversion level and the node's losses, which track
across the die. Every sample holds the specification's 15% with 2.3 points
to spare.

3.3 Model records
-----------------
``make model-records`` runs the model bench at tt and at the typical process
at 0 and 100 C, the power points (the model bench's transient at eight
powers, each with reltol scaled to its shift and less a dark run) at tt,
ss_cold and ff_hot, and then models/records.py, which writes
build/records/responsivity_power.csv, responsivity_temperature.csv,
error_power.csv, error_budget.csv, reading_noise.csv, input_range.csv and
usable_range.csv. Its simulations ran on 4c2469d in the working tree that
became that commit (about 11 minutes of wall time for both sets, with
other runs sharing the machine), and models/records.py on them with the spreads of that commit's
sign-off run. On 45c06be the whole target took 9 minutes of wall time
(51 minutes of CPU). On 318397e, before KLU, the power points' bench took
about 13 minutes a corner alone and passed its 30 minutes with three
corners and other runs sharing the machine, so it was given 90 minutes.
The records at tt are given in the following table.

+----------------------+--------+--------+--------+--------+--------+--------+--------+--------+
| Power (dBm)          | -45    | -40    | -35    | -30    | -25    | -20    | -15    | -10    |
+======================+========+========+========+========+========+========+========+========+
| model (V/W)          | 1643   | 1644   | 1647   | 1657   | 1688   | 1774   | 1843   | none   |
+----------------------+--------+--------+--------+--------+--------+--------+--------+--------+
| transistors (V/W)    | 1630   | 1633   | 1638   | 1654   | 1697   | 1833   | 1954   | 1667   |
+----------------------+--------+--------+--------+--------+--------+--------+--------+--------+

The model stops at -14 dBm, where the swing runs off the top of the swept
curves, and past -16.5 dBm it holds the output at the readout's range, so
its -15 dBm figure is a responsivity and not a reading. The transistor
points at ff_hot are 1411, 1455 and 1547 V/W at -45, -25 and -20 dBm.
Over temperature at -25 dBm, the model from the 27 C blocks gives 1790,
1688 and 1464 V/W at 0, 27 and 100 C against 1770, 1697 and 1498 V/W from
transistor runs there, so it reads the drift 1.6 points high at 100 C.
The model bench at the three temperatures agrees with its own transistors
within 0.87% at -25 dBm. Against the records of f4b5754 the transistor
points moved by at most 4 V/W and the model's figures not at all.

The input range in dBm of the datasheet (section 5) comes from the range
bench's mean and 3 sigma figures of the sign-off run of 4c2469d, set
against the transistor points' shift with log shift interpolated in dBm.
The Monte Carlo of the error budget (seed 20261223, 10000 dies) takes the
dark residue's mean and sigma from the darkdrift bench of that run (-48.3
and 112.7 uV, 30 samples), the normal-mode gain's and the 27 C
responsivity's spread over process from its gain and drift benches (0.35%
and 1.02% sigma), the feedback string's mismatch (0.38% sigma, added to
the gain's, 2.42), the reference current's 1% sigma with a responsivity
slope of -0.84 (2.35), and the readings' noise from each model run's
output spectrum (2.51). The model's NEP at 10 kHz is 97 pW/rtHz at tt
against the noise bench's 98. The results are in the datasheet, section 7.

3.4 Tester sequence
-------------------
``make tester`` first runs the gain bench at tt and at the sort's process
corners (sort_fast, ff at 1.2 V and 27 C with bcs passives; sort_slow, ss
at 1.2 V and 27 C with wcs passives), whose test gains, 9.9334 to 9.9418,
and bend, at most 0.045%, set the good die's edges of the gain windows
(2.50). It then walks the wafer-sort sequence of the datasheet (section 8)
in one dark transient of 13.2 ms at tt and slow_cold (benches/tester.sp,
records configuration), reading the access pins through the card's tip
resistors, bypass relays and 200 pF with meters of 10 Mohm, 90 Mohm,
100 Mohm and 1 Gohm, every reading a 1 ms average. On 188c4ed, whose
netlist and tester decks 4c2469d keeps, every reading settled within its
band before the end of its wait, the slowest against its wait behind the
tip resistors (1.82 ms with 10 Mohm against 3 ms) and at power-up (184 us
at slow_cold against 400 us). The meter check read 0.9099, 0.9890, 0.9901
and 0.9990 on both pins at both corners and caught the 10 and 90 Mohm
meters. The gains read 9.9345 and 9.9388 at tt with 1 Gohm. The bench
draws no mismatch, so the offset mode's reading on a nominal die is under
0.1 mV. With the sink on from the start of the ramp, the iref pin sits
below ground until the supply rises, because the bench has no ESD clamp
there. The bench is a noiseless transient; the tester noise bench of the
sign-off configuration gives each reading's noise (2.50).

3.5 Run times
-------------
``.ci/run`` on a fresh clone of 45c06be took 982 s of wall time on 8 cores,
inside its aim of 30 minutes (1424 s on 318397e). The packages, the build
and the tests took under a minute, the channel's sign-off 616 s for its
rows and 171 s for its three faults, and the six block configurations the
rest, each under two minutes (the detector's, with its 41 GHz row, the
longest). The rf bench, the longest run, took 601 to 612 s of analysis time a
corner (2.38).

The sign-off run of 2257aed, made in the working tree while the records of
this section (rf_settled, the tester, crest and dark-slot benches) shared
the machine, took 952 s for the channel's rows and 164 s for its faults,
and the rf bench 940 to 946 s of analysis time a corner against 601 to
612 s on an idle machine. The records outside the sign-off run take about
75 minutes of CPU a corner for ``make rf-settled``, 13 for ``make crest``
and 15 for ``make dark-slot``, none of them in ``.ci/run``.

The sign-off run of 1b1c624, made in the working tree, took 814 s for the
channel, its faults included (165 s). The disturb bench, now 1.2 us long,
took 211 to 230 s of analysis time a corner against about 100 s for the
300 ns bench. ``.ci/run`` on a fresh clone of 53fd9d0 took 1060 s of wall
time, with the seven block configurations.

The sign-off run of 4c2469d, made in the working tree that became that
commit with ``-j 6`` while the records of 2.53 took two more cores, took
1109 s for the channel's rows and 220 s for its faults (22 minutes of wall
time). The disturb bench, with its three clocks, took 598 to 639 s a
corner, the rf bench 706 to 727 s of analysis time, and the tester noise
bench 3 to 5 s. ``.ci/run`` on a fresh clone of 188c4ed took 1597 s of wall
time and failed, because the model bench lost its operating point at
ss_cold and the noise bench at tt (2.54). ``make dark-slot`` on 4c2469d
took 20 minutes of wall time for its three corners side by side, and ``make
dark-slot-long`` on 2bfa096 45 minutes for its two. ``.ci/run`` on a fresh
clone of 1866299 took 1634 s of wall time and passed, with the channel's
sign-off open on dark_residue alone (1094 s for its rows and 212 s for its
faults). ``.ci/run`` on a fresh clone of b1ca5b8 took 1196 s of wall time
and passed, with the channel's sign-off open on dark_residue alone (793 s
for its rows and 155 s for its faults).
