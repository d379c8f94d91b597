=====================================================
sapdet, temperature-compensated 41 GHz power detector
=====================================================

1. Description
==============

sapdet measures the power of a 41 GHz signal and presents it as a DC voltage
for the chip's ADC. It is hard IP on IHP SG13G2 for a 5G millimetre-wave
front end and runs from the chip's 1.2 V logic supply. A diode-connected
sg13_lv NMOS held at 6 uA rectifies the signal, which reaches it through a
24 fF tap from a node matched to 50 ohm. Its bias arrives through a 5 kohm
feed, so that the wiring outside the detector block does not load the
41 GHz node. A second diode-connected NMOS at
70 uA (the PTC diode) loads that node with a resistance n V_T/I that rises
with temperature, so the detector's falling sensitivity is offset by a
larger node swing when hot. A gain-of-10 amplifier reads the detector against
a dark replica of eight detector units, and the output is taken as
vout - vref, which falls with power. Two static pins select an offset mode
and a gain mode, so that a tester without a 41 GHz source can check the
readout at wafer sort, and the tester reads the outputs through two access
pins of 100 kohm.

Every figure in this datasheet is an ngspice simulation on the kit's models
or a result of the kit's stock OpenROAD flow. A channel figure marked
*schematic* comes from a run in which every drawn analog block (detector,
PTC network, bias bank, op-amp, feedback string, test mux and supply block)
was simulated
from its extracted layout, with the input lines, the mode decoder's cells
and the estimated wiring between the blocks from their schematics. The
sign-off marks such a run schematic, because the lines and the decoder have
no layout of their own here and the core is not drawn whole. A figure
marked *extracted* comes from a block's own configuration, in which that
block alone is extracted. A
figure marked *model* comes from the Python model of section 7. The run that
made each figure is named beside it. Nothing here has been measured on
silicon.

2. Block diagram
================

The channel is built from the blocks drawn below. The input lines stay
outside the core and are lumped here as inductors with the series loss of a
Q of 20.

::

   sapdet_lines         sapdet_ptc / sapdet_detector            sapdet_testmux      sapdet_opamp
                                                                                    sapdet_feedback
   rfin -[series L]-+- rfn -[tap 24 fF]-+- detrf -[5 k]- det -[15 kohm]-[normal gate]-+
                    |                   |                                            |
                 [stub]            detector NMOS      tin -[gate]-[divider, 0.1]-[gain gate]-+
                    |               (6 uA)                                           |        |
                    +-[cmim]-+ ptcn     |             vref -[offset gate]------------+        |
                             |          foot -[1.65 kohm || 1 pF]- vss               +-> (+)  |
               PTC NMOS -----+-[PTC line]- ptcr -[1 pF]                                 amp --+-- vout -[100 k]- tout
               (70 uA)                  |                              fb ----> (-)           |
                                        |                               |                     |
   replica, 8 units, each behind 5 k, on foot --- vref --[R1]--- fb ---[R2]-------------------+
                                                   +-[100 k]- tref
   sapdet_bias: PMOS mirror bank from iref     sapdet_mode: tm0, tm1 (pulled down) -> gate enables
   sapdet_supply: 38 pF from vdd to vss (26 pF behind 8 ohm), 11 pF from pbias to vdd, and vddq
                  (100 kohm, 2 pF) for sapdet_mode and the gates and wells of sapdet_testmux

3. Pins
=======

The pins of the channel are given in the following table.

+--------+-----------+--------------------------------------------------------------+
| Pin    | Direction | Description                                                  |
+========+===========+==============================================================+
| rfin   | input     | 41 GHz input from the coupler, 50 ohm, on chip (no pad)      |
+--------+-----------+--------------------------------------------------------------+
| vout   | output    | vref + 10 (detector - replica), falls with power. The chip's |
|        |           | ADC alone, at most 2 pF and no DC load                       |
+--------+-----------+--------------------------------------------------------------+
| vref   | output    | replica voltage, the reference for vout. The ADC alone, at   |
|        |           | most 2 pF and no DC load                                     |
+--------+-----------+--------------------------------------------------------------+
| tout   | output    | tester's access to vout through 100 kohm. At most 200 pF and |
|        |           | at least 100 Mohm to ground, open in mission mode            |
+--------+-----------+--------------------------------------------------------------+
| tref   | output    | tester's access to vref through 100 kohm, as tout            |
+--------+-----------+--------------------------------------------------------------+
| tin    | input     | tester's gain-test voltage, 0.30 to 0.50 V, open in mission  |
|        |           | mode                                                         |
+--------+-----------+--------------------------------------------------------------+
| iref   | input     | 10 uA sunk from the pin, within 3% (3 sigma) at 27 C and     |
|        |           | within 1% of its 27 C value from 0 to 100 C                  |
+--------+-----------+--------------------------------------------------------------+
| tm0,   | input     | static test-mode pins, 1.2 V CMOS, each pulled down by about |
| tm1    |           | 1 uA, so open pins select normal mode                        |
+--------+-----------+--------------------------------------------------------------+
| vdd    | supply    | 1.2 V (1.08 to 1.32 V), shared with the chip's logic         |
+--------+-----------+--------------------------------------------------------------+
| vss    | ground    |                                                              |
+--------+-----------+--------------------------------------------------------------+

Every figure in sections 5 and 8 was simulated with the ADC's sampling
capacitors of 2 pF on vout and on vref and no DC load, rfin driven from
50 ohm, iref from a current source with 10 Mohm and 1 pF across it, tin from
1 kohm, and tm0 and tm1 from 1 kohm with 100 ps edges. The loop's margin
was also simulated with 200 pF and 1 Gohm on tout and on tref, and the
tester procedure of section 8 with 200 pF and meters of 10 Mohm, 100 Mohm
and 1 Gohm. The open-pin rows of section
5 leave tm0 and tm1 with 20 fF of wiring and nothing else.

4. Modes
========

The modes decode as in the following table.

+-----+-----+---------+--------------------------------+-------------------------------+
| tm1 | tm0 | Mode    | Amplifier input                | Reading                       |
+=====+=====+=========+================================+===============================+
| 0   | 0   | normal  | detector through 15 kohm       | vout - vref = 10 (det - rep)  |
+-----+-----+---------+--------------------------------+-------------------------------+
| 0   | 1   | offset  | replica                        | vout - vref = 10 V_os         |
+-----+-----+---------+--------------------------------+-------------------------------+
| 1   | 0   | gain    | 0.1 tap of a divider between   | vout = tin                    |
|     |     |         | tin and the replica            |                               |
+-----+-----+---------+--------------------------------+-------------------------------+
| 1   | 1   | normal  | detector through 15 kohm       | as 00                         |
+-----+-----+---------+--------------------------------+-------------------------------+

In gain mode the output follows tin and not the replica, so the tester reads
the gain as the change of vout over 0.1 times the change of tin. Normal-mode
gain also carries the replica's movement under the feedback current, which
gain mode cannot see, and the test_gain row of section 5 holds the
difference.

5. Electrical characteristics
=============================

The characteristics below come from the sign-off run of commit b1ca5b8
(``signoff run signoff/sapdet.toml`` in ``.ci/run``), at the corners tt
(tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff,
1.32 V, 100 C, bcs passives), unless a row names another run. The figure is
the worst over the corners, with its corner. A row marked 30 samples is
judged on 30 fixed-seed mismatch samples. The source "blocks extracted" means the seven
drawn analog blocks simulated from their extracted layouts, the input
lines and the mode decoder from their netlists, and the wiring between the
blocks estimated (section 9). The sign-off labels these rows "met on the
schematic", because two of its listed cells have no layout. A run that
names an earlier commit was made before the op-amp's pair gate risers were
narrowed to 0.3 um on b1ca5b8 (design notes 2.56) and has not been
repeated. That change lowers the extracted inn to inp capacitance from
11.7 to 9.8 fF and moves no row of the sign-off run by its last quoted
digit except the channel output (14084 and 12172 V/W on 4c2469d) and the
open pins' dark output (-0.02 uV on 4c2469d). Every row of the
specification is given in the following table.

+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| Parameter                | Limit             | Figure                     | Corner  | Source    | Bench     |
+==========================+===================+============================+=========+===========+===========+
| responsivity, 41 GHz,    | >= 400 V/W        | 1439 V/W (1672 at tt, 1770 | ff_hot  | blocks    | rf        |
| -25 dBm, detector to     |                   | at ss_cold), 200 ns after  |         | extracted |           |
| replica                  |                   | the RF starts              |         |           |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| responsivity drift from  | within 15%        | 12.4%                      | ss_cold | blocks    | drift     |
| 27 C, 0 to 100 C         |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| input reflection, 40.5   | <= -8 dB          | -17.1 dB                   | ff_hot  | blocks    | s11       |
| to 42.5 GHz              |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| amplifier offset before  | within 4.5 mV     | -1.59 mV (mean and 3       | tt      | blocks    | offset    |
| trim, input-referred     |                   | sigma, 30 samples)         |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| supply rejection at 100  | >= 30 dB          | 54.8 dB                    | tt      | blocks    | psrr      |
| kHz                      |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| test-mode gain against   | <= 2%             | 1.00%                      | ff_hot  | blocks    | gain      |
| normal-mode gain         |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| supply power, reference  | <= 250 uW at tt   | 215 uW                     | tt      | blocks    | power     |
| included                 |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| channel output over      | >= 3800 V/W       | 14087 V/W, 200 ns after    | tt      | blocks    | rf        |
| power, -25 dBm, at tt    |                   | the RF starts              |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| channel output over      | >= 3800 V/W       | 12177 V/W, 200 ns after    | ff_hot  | blocks    | rf        |
| power, -25 dBm           |                   | the RF starts              |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| phase margin of the      | >= 60 deg         | 64.6 deg (gain mode, ADC   | ff_hot  | blocks    | loop      |
| readout loop             |                   | alone; 66.8 with the       |         | extracted |           |
|                          |                   | tester's probe)            |         |           |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| model against            | <= 10%            | 0.63%                      | ss_cold | model,    | model     |
| transistors, output at   |                   |                            |         | blocks    |           |
| -25 dBm                  |                   |                            |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| mode decoder bench and   | 0 failures        | 0 (RTL and mapped gates)   |         | RTL,      | logic     |
| reset test               |                   |                            |         | gates     |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| mode decoder slack, slow | >= 0 ns           | 0.118 ns (hold, fast       |         | routed    | flow      |
| and fast, 5% derate      |                   | corner)                    |         |           |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| mode decoder routing and | 0                 | 0                          |         | routed    | flow      |
| antenna violations       |                   |                            |         |           |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| NEP at 10 kHz, 27 C      | <= 150 pW/rtHz    | 98 pW/rtHz, an estimate    | tt      | blocks    | noise     |
| (stretch)                |                   | from .noise                |         | extracted |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+
| output disturbance from  | <= 1 mV           | 0.60 mV, the larger of the | ff_hot  | blocks    | disturb   |
| the chip's logic         |                   | settled shift and the peak |         | extracted |           |
| (stretch)                |                   | over 1.1 us, worst of      |         |           |           |
|                          |                   | clocks of 100, 200 and     |         |           |           |
|                          |                   | 400 MHz                    |         |           |           |
+--------------------------+-------------------+----------------------------+---------+-----------+-----------+

The project holds rows of its own, given in the following table.

+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| Parameter                | Limit             | Figure                     | Corner  | Source    | Bench       |
+==========================+===================+============================+=========+===========+=============+
| readout error 1 us after | within 1%         | +0.31%                     | tt      | blocks    | step        |
| a 100 nA step            |                   |                            |         | extracted |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| dark output, mean less 3 | >= 0.23 V         | 0.267 V (30 samples)       | ff_hot  | blocks    | offset      |
| sigma                    |                   |                            |         | extracted |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| input pair tail's        | >= 0.15 V         | 0.157 V (30 samples)       | ss_cold | blocks    | offset      |
| source-drain voltage,    |                   |                            |         | extracted |             |
| mean less 3 sigma        |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| dark offset moved from   | within 63 uV      | -386 uV (30 samples), not  | tt      | blocks    | darkdrift   |
| 27 C at 0 or 100 C,      |                   | met                        |         | extracted |             |
| input-referred           |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| model's drift from 27 C  | <= 15%            | 13.4%                      | ss_cold | model     | model       |
| at 0 and 100 C, -25 dBm  |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| input range: detector    | >= 15.5 mV at     | 16.9 mV at ff_hot, 31.4 at | each    | blocks    | range       |
| shift passed within 1%   | ff_hot, 18.4 at   | tt, 40.1 at ss_cold (30    |         | extracted |             |
| of the small-signal      | tt, 19.7 at       | samples)                   |         |           |             |
| gain, mean less 3 sigma  | ss_cold           |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| dark output with tm0 and | within 1 mV       | -0.03 uV                   | ff_hot  | blocks    | openpins    |
| tm1 open, against both   |                   |                            |         | extracted |             |
| driven low               |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| supply current with tm0  | within 1 uA       | 0.001 uA                   | ff_hot  | blocks    | openpins    |
| and tm1 open, against    |                   |                            |         | extracted |             |
| both driven low          |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+
| tester's false-fail rate | <= 0.1%           | 0.073% (meter check on     | ff_hot  | blocks    | tester_noise|
| of a good die at a       |                   | tout; 0.031% at tt)        |         | extracted |             |
| window's edge, largest   |                   |                            |         |           |             |
| step (section 8)         |                   |                            |         |           |             |
+--------------------------+-------------------+----------------------------+---------+-----------+-------------+

The dark offset left after the 27 C reading is not met. Its best figure
after four recorded attempts was -330 uV at the 3 sigma end (sign-off run
of a1ed209), and it reads -386 uV here (mean -48 uV, sigma 113 uV), against
63 uV, which is 5% of the -25 dBm signal at the 400 V/W floor. Over 300
samples at tt its sigma reads 97 uV (schematic, a run of the darkdrift bench
alone, design notes 2.38). The detector's own mismatch against the replica
dominates. Section 7 carries it into the power estimate's error, and
section 7.1 shows how a dark reading in the receive slots removes it.

The readout's supply gain, the change of vout - vref for each volt of
ripple on vdd at the pins, is given in the following table (psrr bench,
sign-off run of 1b1c624, blocks extracted; the sign-off run of 4c2469d, with
the damped decoupling, reads the same within 0.05 dB from 1 MHz to 1 GHz).
The chip's supply ripple in each
band, times this gain, must stay below the output error that its loop can
accept.

+---------+---------+---------+---------+---------+---------+
| Corner  | 100 kHz | 1 MHz   | 10 MHz  | 100 MHz | 1 GHz   |
|         | (dB)    | (dB)    | (dB)    | (dB)    | (dB)    |
+=========+=========+=========+=========+=========+=========+
| tt      | -57.4   | -29.7   | -18.5   | -39.0   | -44.2   |
+---------+---------+---------+---------+---------+---------+
| ss_cold | -36.1   | -23.2   | -19.4   | -38.6   | -43.5   |
+---------+---------+---------+---------+---------+---------+
| ff_hot  | -57.6   | -29.2   | -19.8   | -39.6   | -44.8   |
+---------+---------+---------+---------+---------+---------+

Above the readout loop's 1.2 to 1.7 MHz crossing the loop no longer
corrects the output, and the gain peaks near 10 MHz. The supply block holds
the mirror gate to vdd there (without it the gain at 10 MHz read -9 dB at
tt). Under the disturb bench's buffer bank, clocked at 100, 200 and
400 MHz in turn, which leaves 0.09 to 0.14 V peak to peak on vdd with the
supply block's damped decoupling, vout - vref moved by at most 0.60 mV and
vout alone, against vss, by up to 1.58 mV (ff_hot, 400 MHz, disturb bench
in the sign-off run of 4c2469d). The settled shift grows with the clock,
to -0.30 mV at 400 MHz (ff_hot), and the peak is the spike at the bank's
first edges; design notes 2.52 give each clock.

The rf bench reads the output and the responsivity 190 to 200 ns after the
RF starts, before the readout has settled (12.1% of the output's change
still to go at tt, 17.6% at ff_hot). The rf_settled bench runs the same
channel for 1.5 us (``make rf-settled`` on f4b5754, a netlist from before
the supply block, which moved the mode decoder and the mux onto vddq and
holds the mirror gate; the assembled core reruns it), and its settled
figures are given in the following table.

+---------+---------------------+---------------------+---------------------+---------------------+
| Corner  | Output at 200 ns    | Output settled,     | Responsivity at     | Responsivity        |
|         | (V/W)               | 1.5 us (V/W)        | 200 ns (V/W)        | settled (V/W)       |
+=========+=====================+=====================+=====================+=====================+
| tt      | 14086               | 16529               | 1672                | 1661                |
+---------+---------------------+---------------------+---------------------+---------------------+
| ss_cold | 14271               | 17486               | 1770                | 1757                |
+---------+---------------------+---------------------+---------------------+---------------------+
| ff_hot  | 12176               | 14057               | 1439                | 1422                |
+---------+---------------------+---------------------+---------------------+---------------------+

The settled output moves by under 0.011% over the last 50 ns of the run.
It overshoots by 1.0% (tt) to 3.8% (ff_hot) near 500 ns. The responsivity
read at 200 ns in normal mode lies 0.7 to 1.2% above its settled value,
because det follows the readout's loop there (design notes 2.7), which the
floor of 400 V/W leaves far behind.

The input range is the largest detector shift that the output passes within
1% of its small-signal gain, read as the chord (range bench, a current drawn
from det into the foot). From the detector's transistor points (the power
points of section 7, ``make model-records`` on 4c2469d) it corresponds to
the available powers in the following table (range bench, sign-off run of
4c2469d, 30 samples).

+---------+-----------------+----------------+-----------------+----------------+-------------------+
| Corner  | Range, mean     | Input range,   | Range, mean     | Input range,   | Detector shift at |
|         | (mV)            | mean die       | less 3 sigma    | 3 sigma die    | -20 dBm (mV)      |
|         |                 | (dBm)          | (mV)            | (dBm)          |                   |
+=========+=================+================+=================+================+===================+
| tt      | 42.2            | -16.6          | 31.4            | -17.8          | 18.3              |
+---------+-----------------+----------------+-----------------+----------------+-------------------+
| ss_cold | 50.8            | -16.1          | 40.1            | -17.1          | 19.7              |
+---------+-----------------+----------------+-----------------+----------------+-------------------+
| ff_hot  | 28.1            | -17.6          | 16.9            | -19.6          | 15.5              |
+---------+-----------------+----------------+-----------------+----------------+-------------------+

Above its range the output leaves its 1% window and then clips near 0.05 V
(tt) to 0.09 V (ff_hot), so the chip must treat a reading past the range as
out of range and not as a power. Every die holds -20 dBm at every corner.

The dark reading itself, which the chip stores at wafer sort (section 8),
has a mean of +0.17 mV and a sigma of 2.78 mV input-referred at tt (offset
bench, 30 samples). The amplifier's own offset has a sigma of 0.56 mV. The
30 samples read the dark spread low. Over 300 samples at tt (blocks
extracted, a run of the offset bench alone on 2257aed) the dark reading's
mean is -0.05 mV and its sigma 3.49 mV, so vout - vref dark lies within
-105 to +104 mV at mean and 3 sigma.

Each drawn block is signed off on its own configuration, with zero DRC
errors, an LVS match and rows on short benches in which only the block is
extracted and its neighbours are simulated from their schematics, in the
same CI run. Each row judges what its block sets, with its limit carried
back from a row of the channel (design notes 2.41). The results are given in
the following table.

+-----------------+--------------------------+--------------+--------------------+-----------+
| Block           | Row                      | Limit        | Figure             | Area      |
+=================+==========================+==============+====================+===========+
| sapdet_detector | shift over the square of | >= 0.69 /V   | 1.64 /V at ff_hot  | 2861 um2  |
|                 | the 41 GHz peak at rfn,  |              |                    |           |
|                 | -25 dBm                  |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_ptc      | rise of the 41 GHz       | >= 4%        | 6.73% at tt        | 1303 um2  |
|                 | resistance at rfn, 27 to |              |                    |           |
|                 | 100 C                    |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_bias     | replica to detector      | within 4.8%  | +3.22% (30         | 1215 um2  |
|                 | current ratio against 8, |              | samples, tt)       |           |
|                 | mean and 3 sigma         |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_bias     | PTC current against 7    | <= 1%        | 0.87% (30 samples, |           |
|                 | times the reference,     |              | tt)                |           |
|                 | sigma                    |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_feedback | feedback factor against  | within 0.5%  | -0.0066% at ff_hot | 6844 um2  |
|                 | 0.1                      |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_feedback | ratio's spread, mean and | within 1.5%  | +1.15% (30         |           |
|                 | 3 sigma                  |              | samples, tt)       |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_testmux  | divider ratio            | within 0.5%  | -0.12% at ff_hot   | 9722 um2  |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_opamp    | phase margin on the      | >= 60 deg    | 64.4 deg at ff_hot | 6247 um2  |
|                 | channel's loop bench     |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_supply   | decoupling from vdd to   | >= 30 pF     | 37.4 pF at ss_cold | 7104 um2  |
|                 | vss at 100 MHz           |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_supply   | vddq below vdd at        | >= 30 dB     | 38.8 dB at ff_hot  |           |
|                 | 100 MHz, decoder and mux |              |                    |           |
|                 | on vddq                  |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_supply   | mirror gate's lag behind | <= -18 dB    | -21.5 dB at ff_hot |           |
|                 | vdd at 10 MHz            |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+
| sapdet_supply   | peak impedance of the    | <= 15 ohm    | 11.3 ohm at        |           |
|                 | supply's 0.5 ohm, 1 nH   |              | ss_cold            |           |
|                 | feed with the block      |              |                    |           |
+-----------------+--------------------------+--------------+--------------------+-----------+

The feedback string's row reads near zero by construction, since its ratio
comes from identical units at equal voltages. It guards the drawn unit
counts and wiring, which LVS also checks, rather than a margin. The PTC
ratio's row holds its spread only, because the typical die's ratio (+2.1%
at tt, from the mirror's drain voltage against its reference diode) is part
of the responsivity that the chip divides by.

6. Typical curves
=================

The curves below are made by ``make curves`` (tools/plot_curves.py) from
named runs at tt, and each names its run and commit in its caption.
The responsivity curves take the model's line and the transistors' points
from ``make model-records`` (section 7). The transistor points are the
detector-to-replica fall in a 30 ns transient of the whole channel in offset
mode, less a dark run of the same deck, with the drawn blocks extracted
and the lines and decoder schematic.

.. figure:: responsivity_power.png

   Responsivity against available power at 41 GHz, tt. The model holds the
   transistors within 1% from -45 to -25 dBm and within 3.3% at -20 dBm.
   The rise above -30 dBm is the PTC diode's compression, which lets the
   node swing further. The model stops at -14 dBm, where the swing runs off
   the top of the swept curves, and the readout's range ends near
   -16.6 dBm (section 5).

.. figure:: responsivity_temperature.png

   Responsivity at -25 dBm against temperature, tt. The line is the model
   with its parameters from the blocks at 27 C, the points are transistor
   runs at 0, 27 and 100 C.

.. figure:: s11.png

   Input reflection from a 50 ohm port, tt (s11 bench).

.. figure:: step.png

   Readout after a 100 nA step drawn from the detector node into the foot,
   tt (step bench). The step moves the detector by 1.36 mV, against 5.4 mV
   at -25 dBm. The band is 1% of the settled change.

7. Error budget of the power estimate
=====================================

The chip estimates the input power from the readout as::

    P = -(y - y_dark) / (G gamma_cal)

where y is vout - vref, y_dark the dark reading stored at wafer sort
(section 8), G the nominal readout gain and gamma_cal the typical
responsivity at -25 dBm and 27 C. Both are design values, because the
tester has no 41 GHz source. The amplifier's offset is part of y_dark and
so drops out, and what it and the detector's mismatch move with
temperature is the dark residue.

The model (models/sapdet_model.py) solves the 41 GHz node with both diodes
on their own swept curves, takes the detector's fall over one RF cycle
under its held current, and applies the readout gain with its finite loop
gain, the residue, the supply ripple through the measured supply gain and
the noise of each reading from the channel's output spectrum (a .noise run
in normal mode from 1e-10 Hz to 100 MHz). The output is held at the edge
of the readout's input range, which the model bench reads from a DC sweep
of the channel. Every parameter comes from block simulations at the corner
(model bench) except one ratio that is fitted: the detector block alone is
driven at 41 GHz for 12 ns, and its fall over the fall that its own DC
curve predicts at the same swing (1.06 to 1.08) scales the detector's
fall. The channel's output at -25 and -35 dBm is then predicted, and the
model agrees with the transistors within 0.63% at -25 dBm at every corner
(sign-off run of b1ca5b8), and within 0.87% at 0 and 100 C at tt (``make
model-records`` on 4c2469d). Its noise-equivalent power at 10 kHz is
97 pW/rtHz at tt, against the noise bench's estimate of 98 pW/rtHz.

The following table gives the estimate's error against power at 27 C with
the single calibration at -25 dBm (model, tt, ``make model-records`` on
4c2469d). It ends at the readout's input range at tt (-16.6 dBm on a mean
die).

+---------------------+-------+-------+-------+-------+-------+-------+-------+-------+
| Power (dBm)         | -45   | -40   | -35   | -30   | -25   | -20   | -18   | -17   |
+=====================+=======+=======+=======+=======+=======+=======+=======+=======+
| error (%)           | -2.7  | -2.6  | -2.4  | -1.8  | 0     | +5.1  | +7.9  | +9.0  |
+---------------------+-------+-------+-------+-------+-------+-------+-------+-------+

The error against temperature at -25 dBm comes from a seeded Monte Carlo of
10000 dies on the model (seed 20261223, ``make model-records`` on
4c2469d, with the spreads of its sign-off run). Each die draws the
following.

- Its dark residue, taken as its value at 100 C and scaled in proportion to
  the step from 27 C, from the darkdrift bench's spread (mean -48 uV, sigma
  113 uV input-referred, 30 samples).
- Its normal-mode gain against the nominal gain, with a sigma of 0.52%. Of
  this, 0.35% takes the gain bench's normal gain at ff_hot (1.04% below
  tt) as 3 sigma over process, and 0.38% is the feedback string's
  mismatch (its block row over 30 samples).
  The test gain's difference from the normal gain is systematic and is not
  drawn.
- Its responsivity at 27 C over process, with a sigma of 1.02%, which takes
  the drift bench's 27 C responsivity at ff_hot (3.07% below tt) as
  3 sigma.
- Its reference current's error, with a sigma of 1% (the pin's 3%), which
  moves the responsivity by -0.84 times as much (scratch runs of the drift
  bench at tt with iref 3% high).
- Supply ripple of 10 mV at 100 kHz with a random phase.
- The noise of the stored dark reading (a 1 ms average at sort, 27 C) and
  of the mission reading (a 50 us average) taken a year later, drawn as
  one difference whose flicker counts from one over a year. At tt it is
  1.07 mV rms at the output (108 uV at the input), 0.94 mV for a reading a
  day after sort and 1.11 mV for one ten years after, and 1.14 mV at
  100 C. A 50 us reading alone carries 0.78 mV, against 0.32 mV over
  100 Hz to 10 kHz, because the output's noise is flicker up to its 1/f
  corner near 38 kHz (design notes 2.51).

The results are given in the following table.

+------------------+----------------+-----------+-----------+-------------------+
| Temperature (C)  | Drift alone    | Mean      | Sigma     | 99.73% of dies    |
|                  | (%)            | (%)       | (%)       | within (%)        |
+==================+================+===========+===========+===================+
| 0                | +6.0           | +5.6      | 2.6       | 12.9              |
+------------------+----------------+-----------+-----------+-------------------+
| 25               | +0.4           | +0.3      | 2.5       | 7.6               |
+------------------+----------------+-----------+-----------+-------------------+
| 50               | -4.6           | -4.4      | 2.6       | 11.7              |
+------------------+----------------+-----------+-----------+-------------------+
| 75               | -9.1           | -8.6      | 2.8       | 16.4              |
+------------------+----------------+-----------+-----------+-------------------+
| 100              | -13.3          | -12.4     | 3.3       | 21.3              |
+------------------+----------------+-----------+-----------+-------------------+

At 100 C each source alone contributes as in the following table (the same
Monte Carlo with one source drawn at a time, a scratch run of the model on
the records of 4c2469d).

+-------------------------------+--------------------------------+--------------------------+
| Source                        | Size                           | Error of the estimate    |
+===============================+================================+==========================+
| responsivity drift            | model at tt, -25 dBm           | -13.3%                   |
+-------------------------------+--------------------------------+--------------------------+
| dark residue                  | -48 uV mean, 113 uV sigma      | +0.9% mean, 2.1% sigma   |
+-------------------------------+--------------------------------+--------------------------+
| readout gain                  | 0.52% sigma                    | 0.45% sigma              |
+-------------------------------+--------------------------------+--------------------------+
| responsivity over process     | 1.02% sigma at 27 C            | 0.88% sigma              |
+-------------------------------+--------------------------------+--------------------------+
| reference current             | 1% sigma, slope -0.84          | 0.73% sigma              |
+-------------------------------+--------------------------------+--------------------------+
| supply ripple                 | 10 mV at 100 kHz, supply gain  | 0.02% sigma              |
|                               | of the channel 0.0013          |                          |
+-------------------------------+--------------------------------+--------------------------+
| noise of the stored and the   | 1.14 mV rms at the output      | 2.2% sigma               |
| mission reading, a year apart |                                |                          |
+-------------------------------+--------------------------------+--------------------------+

The drift dominates. It meets the specification's 15%, and the model
predicts it within 1.6 points of the transistors (13.3% against 11.7% at
100 C, section 6), so a correction by temperature from the model would
leave mainly the residue, the readings' noise and the process spread. The
residue is the unmet dark_residue row of section 5. The readings' noise
is the output's flicker, set by the detector's signal fingers and the bias
PMOS feeding them (design notes 2.51). A mission reading longer than
50 us lowers only its own white share.

7.1 Usable range over temperature
---------------------------------

The residue and the readings' noise are fixed in volts, so their share of
the estimate grows as the power falls, and the error table against power
above holds at 27 C only. The same Monte Carlo was run over power from
-50 to -15 dBm at 0, 27 and 100 C, with every die's draws as above. The
usable range is the span about -25 dBm in which 99.73% of dies (a 3 sigma
die) estimate the power within 1 dB. Its high end is set by the readout's
input range, which a 3 sigma die reaches at -17.8 dBm at tt, -17.1 dBm at
ss_cold and -19.6 dBm at ff_hot (section 5), below the model's own 1 dB
point near -15.1 dBm. The low ends are given in the following table
(model, ``make model-records`` on 4c2469d, with the spreads of its sign-off
run).

+-------------+----------------------------+-----------------------------+----------------------------+
| Temperature | Low end with the dark      | Low end with a dark reading | 99.73% bound at -25 dBm,   |
| (C)         | reading stored at 27 C     | in the receive slots        | stored and slots (dB)      |
|             | (dBm)                      | (dBm)                       |                            |
+=============+============================+=============================+============================+
| 0           | -30.5                      | -34.9                       | 0.53 and 0.43              |
+-------------+----------------------------+-----------------------------+----------------------------+
| 27          | -30.0                      | -33.7                       | 0.33 and 0.22              |
+-------------+----------------------------+-----------------------------+----------------------------+
| 100         | none                       | -28.2                       | 1.04 and 0.85              |
+-------------+----------------------------+-----------------------------+----------------------------+

With the dark reading stored at sort, the noise of that reading and of the
mission reading a year later sets the low end at 27 C, and at 100 C the
drift of -13.3% (0.6 dB), the residue and that noise leave no power at
which a 3 sigma die stays within 1 dB: it errs by 1.04 dB at -25 dBm.
Before the stored reading's own noise was drawn, the low end at 27 C read
-35.1 dBm (``make model-records`` on f4b5754).

A 5G millimetre-wave front end is time-division duplexed, so the power
amplifier is off in every receive slot and the detector is dark there. The
loop removes the residue at temperature by reading the output in the
receive slots and subtracting that dark reading in place of the stored
one. The output must first recover from the last burst. The dark_slot bench
runs the channel in normal mode with a 41 GHz burst of 40 ns (2 ns ramps)
at -25 dBm and at 0 dBm, far past the input range, and reads the output
against a dark run of the same deck until it stays within 10 uV at the
input (``make dark-slot`` on 4c2469d, blocks extracted). After a -25 dBm burst the output
is back within that band 459 ns (tt), 570 ns (ss_cold) and 765 ns
(ff_hot) after the burst ends. After a 0 dBm burst, which clips the
output, it takes 2.14, 3.29 and 1.47 us. Longer bursts recover more
slowly, because the feedback string's slow tenth (design notes 2.40)
drains what the burst leaves on fb. Bursts as long as a transmit slot were
run through a stand-in for the detector's rectified shift, held against
41 GHz bursts in the same deck within 0.7% of their recovery (``make
dark-slot-long`` on 2bfa096, tt and ss_cold, design notes 2.53). After
bursts of 20 to 500 us the output recovers in 1.13 us (tt) and 0.99 us
(ss_cold) from -25 dBm, and in 2.82 and 3.72 us from 0 dBm, the same at
every length from 20 us on. The loop should start its dark reading no
earlier than 5 us after the last burst and average it over the rest of
the slot. That wait holds 1.28 us of margin over the slowest case
simulated. Long bursts at ff_hot were not run, and its 40 ns bursts
recover faster than ss_cold's at 0 dBm and within 0.8 us at -25 dBm.
The model draws the slots' reading with the recovery bound of 10 uV at the
input, towards the signal, and with its own noise: the dark readings of 16
slots one 2.5 ms frame apart, each as long as a mission reading, averaged
and subtracted from a mission reading at the end of the last frame (0.42 mV
rms at the output at tt, 0.47 mV at 100 C). The residue moves only as the
die's temperature does, so the average costs nothing in tracking. The
error at -25 dBm with the slots' reading is given in the following table,
next to the stored reading's (same Monte Carlo).

+------------------+----------------+---------------------------+---------------------------+
| Temperature (C)  | Drift alone    | Stored reading: mean,     | Slot reading: mean,       |
|                  | (%)            | sigma, 99.73% within (%)  | sigma, 99.73% within (%)  |
+==================+================+===========================+===========================+
| 0                | +6.0           | +5.6, 2.6, 12.9           | +5.8, 1.7, 10.5           |
+------------------+----------------+---------------------------+---------------------------+
| 25               | +0.4           | +0.3, 2.5, 7.6            | +0.2, 1.6, 4.8            |
+------------------+----------------+---------------------------+---------------------------+
| 50               | -4.6           | -4.4, 2.6, 11.7           | -4.8, 1.6, 9.2            |
+------------------+----------------+---------------------------+---------------------------+
| 75               | -9.1           | -8.6, 2.8, 16.4           | -9.4, 1.6, 13.7           |
+------------------+----------------+---------------------------+---------------------------+
| 100              | -13.3          | -12.4, 3.3, 21.3          | -13.5, 1.5, 17.8          |
+------------------+----------------+---------------------------+---------------------------+

With the slots' reading the residue leaves the budget and the readings'
noise falls by more than half, because the readings lie milliseconds apart
and not a year, and the spread at 100 C falls from 3.3 to 1.5%. The drift
is untouched.

7.2 Modulated input
-------------------

The responsivity of section 5 and gamma_cal are for a CW tone. A modulated
input reads high, because the responsivity rises with power and weights the
envelope's peaks more, by an amount set by the envelope's spread and by its
bandwidth against the detector's. The following table gives the reading at
-25 dBm average against a CW tone of the same power (crest bench, offset
mode, whole envelope periods, every case settled within 0.05%, ``make
crest`` on f4b5754, blocks extracted, a netlist from before the supply
block; the assembled core reruns it). The power ratio is the mean of the
square of the instantaneous power over the square of its mean, 2 for OFDM.

+----------------------------------+-------+-------+---------+---------+---------+
| Input                            | Crest | Power | tt (%)  | ss_cold | ff_hot  |
|                                  | (dB)  | ratio |         | (%)     | (%)     |
+==================================+=======+=======+=========+=========+=========+
| two tones, 200 MHz apart         | 3.0   | 1.50  | +0.14   | +0.22   | +0.06   |
+----------------------------------+-------+-------+---------+---------+---------+
| eight tones, 50 MHz apart, in    | 9.0   | 5.38  | +3.75   | +4.25   | +3.34   |
| phase                            |       |       |         |         |         |
+----------------------------------+-------+-------+---------+---------+---------+
| sixteen tones, 25 MHz apart,     | 9.1   | 3.15  | +1.80   | +2.06   | +1.61   |
| fixed phases                     |       |       |         |         |         |
+----------------------------------+-------+-------+---------+---------+---------+

The model's reading averages the static shift over the envelope's
instantaneous power. It reads the same cases at +1.27, +6.95 and +3.38% at
tt and -25 dBm, at +0.14, +1.22 and +0.60% at -35 dBm, and the two tones at
+1.88% at -20 dBm, where the other envelopes' peaks run past its swept
curves (model, ``make crest`` on f4b5754). It overstates the transistors
by 1.0 to 3.5 points at -25 dBm, because the PTC diode's compression
follows the envelope only as fast as its bias node does (two poles near
0.73 ns, design notes 2.45), so it is an upper bound for envelopes faster
than about 50 MHz. The loop's calibration assumes a CW tone. For an OFDM
channel some hundreds of MHz wide, the reading is expected between the
two-tone and the sixteen-tone figures, higher for narrower channels, and
the chip must correct for the signal it sends if that error matters.

8. Tester procedure at wafer sort
=================================

The tester has no 41 GHz source, so rfin stays dark (its 50 ohm source off)
throughout. It drives tm0, tm1 and tin, sinks iref, and reads tout and tref,
the access pins of 100 kohm, with a DC voltmeter of at least 100 Mohm. On
the probe card each access needle carries a tip resistor of 1 Mohm (0.1%)
bypassed by a relay, then the card's probe and cabling of at most 200 pF,
then the meter behind its own relay. The tester also reads the chip's own
ADC on vout and vref through the chip's test access. The dark reading that
the loop subtracts is taken by that ADC with the meter's relays open, so it
is the mission reading of the same ADC and does not depend on the meter.
Every meter and ADC reading is an average over 1 ms taken at the end of its
step, and the levels, waits and windows are those of
benches/tester_procedure.inc.

The steps below were walked in one transient by the tester bench
(``make tester``, records configuration, on 188c4ed, whose netlist and
tester decks 4c2469d keeps unchanged, every analog block extracted, at tt
and at slow_cold, which is ss, 1.08 V, 0 C), with 200 pF on each access
pin and meters of 10 Mohm, 90 Mohm, 100 Mohm and 1 Gohm, and the settling
times are that bench's. The readings settle on the access pins' 100 kohm
and 200 pF (20 us), and each wait is at least 1.6 times the slowest
settling seen.

1. Power-up. Ramp vdd to its level with iref sinking 10 uA, tm0 = tm1 = 0
   and tin at 0.30 V, tip resistors bypassed and the meter connected. Wait
   400 us after the start of a 10 us ramp, then read tout - tref. The
   reading is within 0.1 mV of its dark value 180 to 184 us after the ramp
   starts.
2. Offset mode. Set tm0 = 1. Wait 300 us, then read tout - tref. The
   offset is V_os = (tout - tref)/10 and must lie within +-4.5 mV, the
   specification's offset limit. A nominal die reads -0.09 mV of offset
   (tt) and -0.05 mV (slow_cold), and a die at the limit moves by 45 mV,
   which settles within 0.1 mV in about 120 us (six time constants of
   20 us).
3. Gain mode. Set tm0 = 0 and tm1 = 1, with tin at 0.30 V. Read tout at tin
   = 0.30, 0.40 and 0.50 V, waiting 300 us after each tin edge (a 1 us
   edge through the tester's 1 kohm), and read tref at 0.50 V. The gains
   are G1 = (tout(0.40) - tout(0.30))/(0.1 x 0.1) and G2 = (tout(0.50) -
   tout(0.40))/(0.1 x 0.1). Each must lie within 2% of 9.94, and G2/G1
   within 0.4% of 1. The nominal die reads 9.9345 and 9.9388 (tt), and
   9.9414 and 9.9451 (slow_cold), with 1 Gohm. The first reading settles
   in 148 to 155 us after the mode edge, and each tin step within 0.1% in
   139 us from the start of its edge.
4. Meter check. At tin = 0.50 V in gain mode, open the tip resistors'
   bypass relays, wait 3 ms, then read tout and tref again. Each reading
   over its bypassed reading of step 3 must be at least 0.98965. The ratio
   is (R + 100 kohm)/(R + 100 kohm + 1 Mohm) for a meter of R, 0.99010 at
   the 100 Mohm bound and 0.98904 at 90 Mohm with the tolerances of the
   access and tip resistors against the check. The reading behind the tips
   settles within 1e-5 of its level in 1.0 to 1.8 ms.
5. Dark window. Close the bypass relays and set tm1 = 0. Wait 300 us, then
   read tout - tref. It settles within 0.1 mV in 113 to 116 us (131 us
   with 10 Mohm), and repeats the power-up reading within 0.01 uV. It
   holds the detector's mismatch against the replica, which offset mode
   cannot see, and must lie within +-100 mV. The window lies inside the
   mean and 3 sigma of the dark reading over 300 mismatch samples at tt
   (-105 to +104 mV, offset bench on 2257aed). Over the same 300 samples
   the input range's mean less 3 sigma is 18.1 mV at ff_hot, 32.5 mV at
   tt and 41.2 mV at ss_cold (range bench on 2257aed), above the
   detector's shift at -20 dBm at each corner, so every die inside the
   window holds -20 dBm at every corner. The window rejects about 0.42% of
   dies, whose detector or replica lies far from its design.
6. Stored dark reading. With the mode unchanged, open the meter's relays,
   wait 300 us, and let the ADC read vout - vref. The chip stores it, and
   the loop subtracts it from every later reading. It was -0.9154 mV (tt)
   and -0.5054 mV (slow_cold) with every meter, and with 10 Mohm it
   settles within 0.1 mV 43 us (tt) and 45 us (slow_cold) after the
   relays open.

Each reading carries the output's noise, which is mostly flicker (design
notes 2.50 and 2.51). The tester noise bench computes each reading's noise,
and that of each difference that a step takes, from .noise spectra of the
channel in the step's mode with the card's 200 pF and a meter at its bound,
through the 1 ms average and the readings' spacing, and sets it against a
good die at the edge of each window (sign-off run of 4c2469d, blocks
extracted). The windows and their false-fail rates are given in the
following table; the specification's project row holds the largest to
0.1%.

+----------------------+----------------+------------------------+----------------+-------------------+
| Step and reading     | Window         | Good die's edge        | Noise, rms     | False-fail rate,  |
|                      |                |                        | (tt to ff_hot) | worst corner      |
+======================+================+========================+================+===================+
| 2, tout - tref       | +-45 mV        | 17.1 mV (offset row's  | 75 to 82 uV    | nil               |
|                      |                | 3 sigma, 1.71 mV)      |                |                   |
+----------------------+----------------+------------------------+----------------+-------------------+
| 3, G1 and G2         | within 2% of   | 1.78%: process at sort | 0.053 to       | 0.006% (ff_hot)   |
|                      | 9.94           | 0.1%, meter 0.1%,      | 0.057%         |                   |
|                      |                | string 1.5% and        |                |                   |
|                      |                | divider 0.5% at        |                |                   |
|                      |                | 3 sigma                |                |                   |
+----------------------+----------------+------------------------+----------------+-------------------+
| 3, G2/G1             | within 0.4%    | 0.045% (bend at sort)  | 0.087 to       | 0.008% (ff_hot)   |
|                      |                |                        | 0.093%         |                   |
+----------------------+----------------+------------------------+----------------+-------------------+
| 4, tout behind tips  | >= 0.98965     | 0.99010 (100 Mohm)     | 131 to 140 ppm | 0.073% (ff_hot)   |
+----------------------+----------------+------------------------+----------------+-------------------+
| 4, tref behind tips  | >= 0.98965     | 0.99010 (100 Mohm)     | 77 to 103 ppm  | 0.0007% (ff_hot)  |
+----------------------+----------------+------------------------+----------------+-------------------+
| 5, tout - tref       | +-100 mV       | dies spread by         | 415 to 445 uV  | adds 0.0003% to   |
|                      |                | mismatch (34.9 mV      |                | the 0.42%         |
|                      |                | sigma at the output)   |                | rejected          |
+----------------------+----------------+------------------------+----------------+-------------------+
| 6, ADC vout - vref   | none (stored)  |                        | 415 to 445 uV  |                   |
+----------------------+----------------+------------------------+----------------+-------------------+

A meter of 90 Mohm, 10% below the bound, fails the check in more than
99.999% of readings on tout and in all on tref, and one of 10 Mohm reads a
ratio of 0.91. The stored reading's noise, 42 to 45 uV at the input, stays
in every later estimate with the stored dark reading, and section 7 draws
it.

The meter's resistance moves the readings as in the following table
(tester bench, ``make tester`` on 188c4ed, nominal die). The dark reading's
error is tout - tref against the stored reading at the output.

+----------------+------------------------+---------------------+----------------------+----------------------+
| Meter          | Step 4's ratio, tout   | Dark reading on the | Gain read on tout    | Offset reading on    |
|                | and tref (both         | access pins, error  | against the ADC's    | the access pins,     |
|                | corners)               | (uV at the output)  | gain on vout (%)     | error (uV)           |
+================+========================+=====================+======================+======================+
| 10 Mohm        | 0.9099, caught         | 779 (tt), 847       | -0.99                | 9.3 (tt), 5.2        |
|                |                        | (slow_cold)         |                      | (slow_cold)          |
+----------------+------------------------+---------------------+----------------------+----------------------+
| 90 Mohm        | 0.9890, caught         | 88 (tt), 96         | -0.11                | 1.0 (tt), 0.6        |
|                |                        | (slow_cold)         |                      | (slow_cold)          |
+----------------+------------------------+---------------------+----------------------+----------------------+
| 100 Mohm       | 0.9901, passed         | 79 (tt), 86         | -0.10                | 0.9 (tt), 0.5        |
|                |                        | (slow_cold)         |                      | (slow_cold)          |
+----------------+------------------------+---------------------+----------------------+----------------------+
| 1 Gohm         | 0.9990, passed         | 8.0 (tt), 8.6       | -0.01                | 0.1 (tt), 0.1        |
|                |                        | (slow_cold)         |                      | (slow_cold)          |
+----------------+------------------------+---------------------+----------------------+----------------------+

Almost all of the dark reading's error is the replica moving under the
current that the meter draws through tref (40 nA at 10 Mohm). The gain's
error is the divider of 100 kohm against the meter on tout, -100 kohm/R.
At the 100 Mohm bound the gain reads 0.1% low, which the gain window
budgets. The ADC can read the gain on vout in place of the meter.

The waits and averages add up to 13.2 ms a die: 1.4 ms for power-up,
1.3 ms for each of the offset, the three gain levels, the dark window and
the stored reading, and 4 ms for the meter check. The sequence takes nine
DC readings on the meter (power-up, offset, three gain levels and tref, the two
behind the tips, and the dark window) and one on the ADC.

A failing reading points at the blocks in the following table.

+-------------------------------+----------------------------------------------------------+
| Reading                       | Points at                                                |
+===============================+==========================================================+
| no settled output at power-up | supply or iref missing, or the bias bank                 |
+-------------------------------+----------------------------------------------------------+
| offset outside +-4.5 mV       | the op-amp's input pair or load mirror, or the offset    |
|                               | gate of the test mux                                     |
+-------------------------------+----------------------------------------------------------+
| both gains low or high        | the feedback string's ratio (R1, R2), the divider, the   |
|                               | tin gate, or the op-amp's loop gain                      |
+-------------------------------+----------------------------------------------------------+
| the two gains disagree        | the output stage near its knee at the low level, or a    |
|                               | divider unit out of ratio                                |
+-------------------------------+----------------------------------------------------------+
| gain mode equals offset mode  | the mode decoder or the gain gate                        |
+-------------------------------+----------------------------------------------------------+
| ratio behind the tips below   | the probe card (a meter below its bound, a leaking       |
| 0.98965                       | probe or relay, a wrong tip resistor), not the die       |
+-------------------------------+----------------------------------------------------------+
| dark reading outside its      | the detector or the replica (mismatch, a damaged unit,   |
| window                        | the foot), or the normal gate of the test mux            |
+-------------------------------+----------------------------------------------------------+

9. Layout and integration
=========================

Every analog leaf block is drawn in KLayout from the kit's PCells by
layout/sapdet_layout.py, each with zero DRC errors and an LVS match in its
own sign-off configuration. The sign-off's deck does not report the kit's
wide-line space (M1.e, 0.22 um beside Metal1 wider than 0.3 um over more
than 1 um) between two lines that are both wide, so the blocks were also
read with a KLayout space query for it, which finds none on b1ca5b8
(design notes 2.56). The mode decoder is placed and routed by the kit's
stock OpenROAD flow. The core has not been assembled yet, so its
outline and pin placement are not fixed, and the channel's benches carry
estimated wire loads between the blocks (3 fF on rfn, 2 fF on ptcn, 3 fF on
ptcr and 6 fF on det). The drawn blocks and their pins are given in the
following table (build/gds, made by ``make layout`` on b1ca5b8, and
the flow's results for the decoder). Positions are from each block's lower
left corner.

+-----------------+-----------------+----------------------------------------------------+
| Block           | Size (um)       | Pins                                               |
+=================+=================+====================================================+
| sapdet_detector | 65.1 x 44.0     | rfn on TopMetal1 (32.5, 35.2), det on Metal2 at    |
|                 |                 | the top centre (32.5, 43.8), rep on Metal3 at the  |
|                 |                 | top left (7.5, 42.5), vss on Metal1                |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_ptc      | 28.2 x 46.2     | rfn on TopMetal1 at the top left (6.6, 40.1),      |
|                 |                 | ptcr on TopMetal1 low (14.1, 14.1), ptcn on Metal5 |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_bias     | 72.6 x 16.7     | pbias, idet, irep and iptc on Metal3 at the right  |
|                 |                 | edge (69 to 72, 9 to 11), vdd and vss on Metal1    |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_opamp    | 89.1 x 70.1     | inp, inn on Metal2 at the left edge, pbias, vdd    |
|                 |                 | and vss on Metal1 at the left, out on Metal3 at    |
|                 |                 | the bottom (62.5, 2.9)                             |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_feedback | 70.2 x 97.5     | out and ref on Metal2 at the bottom (31.3, 3), fb  |
|                 |                 | on Metal2 at the top (31.3, 96.6), tout and tref   |
|                 |                 | on Metal1 at the left, vss on Metal1               |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_testmux  | 155.0 x 62.7    | select pins, tin, rep, inp, tm0, tm1 and vdd on    |
|                 |                 | Metal2 along the bottom, det on Metal1 at the      |
|                 |                 | bottom centre (74.5, 0.7)                          |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_mode     | 94 x 94 (die)   | routed by the stock flow; six cells and eight port |
|                 |                 | buffers on a 59 um core                            |
+-----------------+-----------------+----------------------------------------------------+
| sapdet_supply   | 73.5 x 96.7     | vss on Metal2 and vdd on Metal1, 3 um spines along |
|                 |                 | the left edge (x 0 to 3 and 3.5 to 6.5), vddq on   |
|                 |                 | Metal1 at the bottom (41.1, 0.3), pbias on Metal2  |
|                 |                 | at the right edge (73.0, 84.2)                     |
+-----------------+-----------------+----------------------------------------------------+

.. figure:: layout.png

   The drawn blocks side by side (``make layout-picture``).

When the core is assembled in one layout, the supply block is placed
beside the op-amp and the bias bank. Its vdd and vss spines join the core's
supply rails, its pbias strap joins the bias bank's pbias lane, and vddq
runs to the mode decoder and the test mux alone. The block's 7104 um2 add
about a fifth to the drawn blocks' 37000 um2 (the decoder counted at its
die), and its 2 pF MIM already sits over its decoupling rows.

The integrator must provide the following.

- iref: 10 uA sunk from the pin, within 3% (3 sigma) at 27 C and held within
  1% of its 27 C value from 0 to 100 C. The responsivity drift of section 5
  was simulated with that 1% applied, low when cold and high when hot, and
  the error budget of section 7 draws the 3%.
- The input lines: a series line of 485 pH, a shorted shunt stub of 4 nH at
  rfn, and a PTC line of 2.5 nH from ptcn to ptcr, each with the series loss
  of a Q of 20 at 41.5 GHz (sapdet_lines). They were tuned against the
  extracted blocks with the wire estimates above. S11 stays below -8 dB for
  0 to about 8.5 fF of wiring on rfn (design notes 2.35), so the core must
  keep rfn short or the lines must be retuned.
- Supply: vdd at 1.08 to 1.32 V. The core carries 38 pF of its own
  decoupling, 26 pF of it behind 8.3 ohm, which damps its ring with a
  1 nH feed near 0.8 GHz. With the chip's logic on the same supply through
  0.5 ohm and 1 nH, clocked at 100 to 400 MHz, vout - vref moved by at most
  0.60 mV and vout alone by up to 1.58 mV (disturb bench, sign-off run of
  4c2469d, blocks extracted). Clocks outside 100 to 400 MHz were not
  simulated. The chip's supply ripple times the supply gain of section 5
  sets the output's error in each band, which is largest near 10 MHz.
- The ADC's input on vout and vref must draw no DC current and load each pin
  with at most 2 pF. The tester's probe goes on tout and tref only. At
  wafer sort the ADC takes the stored dark reading (section 8), so the
  chip's test access must reach its readings.
- tin is left open in mission mode. tm0 and tm1 may be left open, which
  selects normal mode, or tied low (or both high) by the chip's logic.
- After power-up the output needs about 5 us to settle (openpins bench).
