# sapdet

sapdet is a temperature-compensated 41 GHz RF power detector with a DC readout
amplifier and a production test mode, built as hard IP on IHP SG13G2 for a 5G
millimetre-wave front end. A diode-connected sg13_lv NMOS of two fingers held
at 6 uA detects the input, a second diode-connected NMOS (the PTC diode) loads
the RF node with a resistance nV_T/I that rises with temperature, and a
gain-of-10 two-stage Miller amplifier reads the detector against a dark
replica. Detector and replica stand on one common foot, which lifts both by
about 0.1 V so that the output stays in its window over mismatch. Two static
pins select an offset mode and a gain mode so that a tester without a 41 GHz
source can check the readout at wafer sort. The detector, PTC network, test
mux and op-amp are drawn in KLayout from the kit's PCells and simulated from
their extracted layouts. The bias bank, feedback string, lines and mode
decoder are simulated from their schematics. A Python model in numpy and
scipy takes its parameters from block simulations at each corner and
predicts the power estimate's error over power and temperature. The mode
decoder has a self-checking Icarus bench and is placed and routed by the
kit's stock OpenROAD flow. The datasheet, with the tester procedure at wafer
sort, is doc/datasheet.rst.

## 1. Block diagram

```
 sapdet_lines           sapdet_ptc / sapdet_detector          sapdet_testmux      sapdet_opamp
                                                                                  sapdet_feedback
 rfin -[series L]-+- rfn -[tap cmim]-+- det -[15 kohm]-[normal gate]-+
                  |                  |                               |
               [stub]           detector NMOS    tin -[gate]-[divider, 0.1]-[gain gate]-+
                  |              (6 uA)                              |        |
                  +-[cmim]-+ ptcn    |           vref -[offset gate]-+        |
                           |         foot -[1.9 kohm || 1 pF]- vss   +-> (+)  |
              PTC NMOS ----+-[PTC line]- ptcr -[1 pF]                   amp ---+--- vout
              (70 uA)                |                        fb ----> (-)     |
                                     |                         |              |
 replica, 8 detector units (48 uA) on foot --- vref ---[R1]--- fb ---[R2]-----+
 sapdet_bias: PMOS mirror bank from iref        sapdet_mode: tm0, tm1 -> gate enables
```

A picture of the four drawn blocks is in doc/layout.png (made by
`make layout-picture`).

## 2. Results

All figures below come from the sign-off run that `.ci/run` made on a fresh
clone of commit a1ed209, at the
corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot
(ff, 1.32 V, 100 C, bcs passives). The worst corner is named. In the column
Source, "extracted" means that the drawn detector, PTC network, test mux and
op-amp were simulated from their extracted layouts, with the bias bank,
feedback string, lines and mode decoder from their schematics (signoff
labels such mixed runs "schematic"). The results are given in the following
table.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| responsivity | >= 400 V/W | 877 V/W at ff_hot (1028 at tt, 1093 at ss_cold) | extracted | rf |
| responsivity_drift | within 15% | 12.3% at ss_cold (12.1% at tt, 11.8% at ff_hot) | extracted | drift |
| s11 | <= -8 dB | -14.2 dB at ff_hot | extracted | s11 |
| offset | within 4.5 mV, 3 sigma | -1.56 mV at tt, 30 samples | extracted, mismatch | offset |
| psrr | >= 30 dB | 56.0 dB at ss_cold | extracted | psrr |
| test_gain | <= 2% | 0.73% at ff_hot | extracted | gain |
| power | <= 250 uW at tt | 215 uW | extracted | power |
| function_typical | >= 3800 V/W at tt | 8563 V/W | extracted | rf |
| function | >= 3800 V/W | 7383 V/W at ff_hot | extracted | rf |
| stability | >= 60 deg | 65.1 deg at ff_hot, gain mode | extracted | loop |
| model_agreement | <= 10% | 0.69% at ss_cold, output at -25 dBm (0.57% at -35 dBm) | model against extracted | model |
| logic_bench | 0 failures | 0, on the RTL and on the mapped cells | RTL, gates | logic |
| logic_slack | >= 0 ns | 0.118 ns, hold at the fast corner (setup 2.61 ns at slow) | routed layout | flow |
| logic_violations | 0 | 0 | routed layout | flow |
| model_drift (project) | <= 15% | 13.3% at ss_cold | model | model |
| settling (project) | within 1% after 1 us | -0.59% at ss_cold | extracted | step |
| output_floor (project) | >= 0.23 V, mean less 3 sigma at ff_hot | 0.265 V, 30 samples | extracted, mismatch | offset |
| input_headroom (project) | >= 0.15 V, mean less 3 sigma at ss_cold | 0.167 V, 30 samples | extracted, mismatch | offset |
| dark_residue (project) | within 63 uV, 3 sigma | -330 uV at tt, 30 samples, missed | extracted, mismatch | darkdrift |
| nep (stretch) | <= 150 pW/rtHz | 143 pW/rtHz at tt, an estimate from .noise | extracted | noise |
| supply_disturbance (stretch) | <= 1 mV | 3.61 mV at ss_cold, missed | extracted | disturb |

Each drawn block also has a row of its own on a short bench, signed off with
zero DRC errors and an LVS match by its configuration. In these benches only
the block itself is extracted, and its neighbours are schematics. The results
are given in the following table.

| Block | Row | Limit | Figure | Area |
|---|---|---|---|---|
| sapdet_detector | detector_responsivity | >= 400 V/W | 591 V/W at ff_hot (727 at tt) | 2139 um2 |
| sapdet_ptc | ptc_s11 | <= -8 dB | -10.3 dB at ff_hot | 1303 um2 |
| sapdet_testmux | mux_ratio | within 0.5% | -0.12% at ff_hot | 9722 um2 |
| sapdet_opamp | amp_phase_margin | >= 60 deg | 64.9 deg at ff_hot, the loop bench | 6247 um2 |

The detector's and PTC network's own benches read lower than the channel,
because the lines are tuned against the capacitance of the whole drawn core,
which the schematic neighbours lack (design notes 2.20).

The sign-off runs plant four faults in copies of the project, and each is
caught, as given in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| feedback_bypass_swapped | bypass counts of the feedback string swapped (circuit) | settling, -59.6% at ss_cold |
| ptc_mirror_units | PTC mirror entered with 7 units instead of 70 (circuit); the model's PTC current moves from 72 to 7.3 uA and its responsivity from 1041 to 1617 V/W at tt | model_drift, 18.6% at ss_cold |
| foot_cap_unstrapped | the foot's bypass capacitor left unconnected in the detector's layout | LVS of sapdet_detector |
| mode_codes_swapped | replica and tap codes swapped in the decoder's RTL | logic_bench, 48 failures |

The rf bench reads the output 190 to 200 ns after the envelope starts, and
the readout settles to within 1% only after about 1 us (settling row), so the
function rows understate the settled output. The bench prints the share still
to settle over its last 50 ns: 12.0% at tt, 11.2% at ss_cold and 16.7% at
ff_hot. The lowest vout at -25 dBm is 0.338 V at ff_hot.

## 3. Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. Today the run of
signoff/sapdet.toml ends in `SIGNOFF OPEN`, because the dark_residue row,
listed in `signoff/pending` with its best figure and its four recorded
attempts, is not met, so the channel is not signed off. The four drawn blocks are signed off on their own configurations
(signoff/sapdet_BLOCK.toml, DRC, LVS and one row each). It also needs ngspice
45 with the kit's OSDI models, KLayout 0.30 with the kit's SG13_dev PCells,
Yosys with `read_slang`, Icarus Verilog 13, OpenROAD-flow-scripts under
`$FLOW_HOME` with its ihp-sg13g2 platform, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3.11 with pytest, numpy, scipy and
matplotlib (`requirements.txt`).

On a fresh machine, two commands do the work:

```
make rf      # main job: the rf bench at tt, prints responsivity and output
make test    # builds the mode decoder netlist and the layouts, and runs the tests
```

`bash .ci/run` installs the packages, builds everything from source, runs
`make test`, runs `signoff run` whole on every configuration in signoff/, and
prints `signoff/pending`. Records outside the sign-off run are make targets on
records/sapdet_records.toml: `make crossings` (short benches at the crossing
corners), `make drift-seeds` (drift over 30 mismatch samples),
`make model-records` (the model over power and temperature, its error budget
and the transistor points it is drawn against), `make tester` (the wafer-sort
sequence in one transient) and `make sweep-power` (the whole channel's rf
bench over power at tt). `make curves` draws the datasheet's curves. Their
results are in the design notes, section 3, and in doc/datasheet.rst.

## 4. Pins

The top-level pins are given in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 41 GHz input from the coupler, 50 ohm |
| vout | output | vref + 10 (detector - replica), falls with power |
| vref | output | replica voltage, the reference for vout |
| tin | input | tester's gain-test voltage, 0.3 to 0.5 V, open in mission mode |
| iref | input | 10 uA sunk from the pin, within 1% of its 27 C value from 0 to 100 C |
| tm0, tm1 | input | static test-mode pins, 1.2 V CMOS |
| vdd | supply | 1.2 V (1.08 to 1.32 V), shared with the chip's logic |
| vss | ground | |

The modes decode as follows: tm1 tm0 = 00 and 11 select the detector (normal),
01 ties the amplifier input to the replica (offset, vout - vref = 10 V_os), and
10 feeds the amplifier from a 0.1 tap of a divider between tin and the replica
(gain, vout = tin). The tester reads the gain from tin pairs 0.30/0.33 V and
0.47/0.50 V.

## 5. Run times

On 8 cores, `.ci/run` on a fresh clone of commit a1ed209 took 2396 s of wall
time, most of it the three rf runs in parallel, so the aim of 30 minutes is
not met. The rf bench took 1848 s of
analysis time at tt, 1857 s at ss_cold and 1762 s at ff_hot, well above the
6 minutes that the plan allows at ss_cold, because the extracted detector
and PTC diode are simulated finger by finger in the RF model (448 s at tt on
the schematics of 4714c95). The bench's time-out is 45 minutes. The model
bench took about 4.5 minutes of wall time a corner, with two ngspice runs at
once, and the mode decoder's flow about 45 s.

## 6. Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per leaf block, the core and the top |
| layout/ | the KLayout script that draws the four core blocks into build/gds |
| rtl/ | mode decoder in SystemVerilog and its Yosys script |
| tb/ | self-checking Icarus bench of the mode decoder and its runner |
| flow/ | the stock OpenROAD flow's configuration for the mode decoder, its runner and report readers |
| models/ | the Python model, its bench, its records and its readers |
| tools/ | netlist writer for the mapped mode decoder, layout picture, datasheet curves |
| benches/ | ngspice benches of the sign-off rows, the blocks' own benches, the power sweep |
| signoff/ | sign-off configurations, locked limits, pending list |
| records/ | configuration of the records outside the sign-off run |
| tests/ | tests of the writers, readers, model and bench wiring copies, planted faults |
| doc/ | datasheet, design review, design notes, layout picture and curves |
