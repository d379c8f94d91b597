# sapdet

sapdet is a temperature-compensated 41 GHz RF power detector with a DC readout
amplifier and a production test mode, built as hard IP on IHP SG13G2 for a 5G
millimetre-wave front end. A diode-connected sg13_lv NMOS of two fingers held
at 6 uA detects the input behind a 24 fF tap, a second diode-connected NMOS
(the PTC diode) loads the RF node with a resistance nV_T/I that rises with
temperature, and a gain-of-10 two-stage Miller amplifier reads the detector
against a dark replica. Detector and replica stand on one common foot, and
each reaches its bias through a 5 kohm feed, so that the 41 GHz node stays
small and inside the detector block. Two static pins, pulled down when open,
select an offset mode and a gain mode so that a tester without a 41 GHz source
can check the readout at wafer sort, and the tester reads the outputs through
two access pins of 100 kohm.

Every analog leaf block (detector, PTC network, bias bank, op-amp, feedback
string, test mux, and the supply block with the core's decoupling) is drawn in
KLayout from the kit's PCells and simulated from its extracted layout. The input lines stay outside the core as lumped
inductors. The mode decoder has a self-checking Icarus bench and is placed and
routed by the kit's stock OpenROAD flow. A Python model in numpy and scipy
takes its parameters from block simulations at each corner and predicts the
power estimate's error over power and temperature.

The datasheet, doc/datasheet.rst, holds the pins, modes, every figure with the
run that made it, the error budget, the tester procedure and the layout. The
design review is doc/design_review.rst, and the design notes, with every
design failure and its fix, are doc/design_notes.rst.

## 1. Block diagram

```
 sapdet_lines           sapdet_ptc / sapdet_detector            sapdet_testmux      sapdet_opamp
                                                                                    sapdet_feedback
 rfin -[series L]-+- rfn -[tap cmim]-+- detrf -[5 k]- det -[15 kohm]-[normal gate]-+
                  |                  |                                            |
               [stub]           detector NMOS      tin -[gate]-[divider, 0.1]-[gain gate]-+
                  |              (6 uA)                                           |        |
                  +-[cmim]-+ ptcn    |             vref -[offset gate]------------+        |
                           |         foot -[1.65 kohm || 1 pF]- vss               +-> (+)  |
              PTC NMOS ----+-[PTC line]- ptcr -[1 pF]                                amp --+-- vout -[100 k]- tout
              (70 uA)                |                                fb ----> (-)         |
                                     |                                 |                   |
 replica, 8 units, each behind 5 k, on foot --- vref ---[R1]--- fb ---[R2]-----------------+
                                                 +-[100 k]- tref
 sapdet_bias: PMOS mirror bank from iref        sapdet_mode: tm0, tm1 (pulled down) -> gate enables
 sapdet_supply: 38 pF vdd to vss (26 pF of it behind 8 ohm), 11 pF pbias to vdd, vddq (100 kohm, 2 pF) for sapdet_mode and the mux
```

## 2. Results

The following table gives the binding rows of the specification from
`signoff run signoff/sapdet.toml` in `.ci/run` on b1ca5b8. Each figure is
the worst over the corners tt, ss_cold and ff_hot. The seven drawn analog blocks were
simulated from their extracted layouts, the input lines and the mode
decoder from their netlists, and the wiring between the blocks is
estimated, so the sign-off labels the channel's rows "met on the
schematic". The run ends in `SIGNOFF OPEN` and the channel is not signed
off, because the project's own dark_residue row is unmet (-386 uV at 3
sigma against 63 uV, recorded out of reach). The datasheet, section 5,
holds every row, the project's own rows among them (the tester's
false-fail rate reads 0.073% against 0.1%).

| Row | Limit | Worst figure | Corner | Status | Run |
|---|---|---|---|---|---|
| responsivity, 41 GHz, -25 dBm, 200 ns after the RF starts | >= 400 V/W | 1439 V/W | ff_hot | met on the schematic | rf, b1ca5b8 |
| responsivity drift, 0 to 100 C | <= 15% | 12.4% | ss_cold | met on the schematic | drift, b1ca5b8 |
| input reflection, 40.5 to 42.5 GHz | <= -8 dB | -17.1 dB | ff_hot | met on the schematic | s11, b1ca5b8 |
| amplifier offset, mean and 3 sigma | within 4.5 mV | -1.59 mV (30 samples) | tt | met on the schematic | offset, b1ca5b8 |
| supply rejection at 100 kHz | >= 30 dB | 54.8 dB | tt | met on the schematic | psrr, b1ca5b8 |
| test-mode gain against normal gain | <= 2% | 1.00% | ff_hot | met on the schematic | gain, b1ca5b8 |
| supply power | <= 250 uW | 215 uW | tt | met on the schematic | power, b1ca5b8 |
| channel output over power, tt, 200 ns after the RF starts | >= 3800 V/W | 14087 V/W | tt | met on the schematic | rf, b1ca5b8 |
| channel output over power, 200 ns after the RF starts | >= 3800 V/W | 12177 V/W | ff_hot | met on the schematic | rf, b1ca5b8 |
| phase margin of the readout loop | >= 60 deg | 64.6 deg | ff_hot | met on the schematic | loop, b1ca5b8 |
| model against transistors | <= 10% | 0.63% | ss_cold | met on the schematic | model, b1ca5b8 |
| mode decoder bench failures | 0 | 0 | | met | logic, b1ca5b8 |
| mode decoder slack | >= 0 ns | 0.118 ns | | met | flow, b1ca5b8 |
| mode decoder violations | 0 | 0 | | met | flow, b1ca5b8 |
| NEP at 10 kHz (stretch) | <= 150 pW/rtHz | 98 pW/rtHz, from .noise | tt | met on the schematic | noise, b1ca5b8 |
| output disturbance from the chip's logic, settled or peak, worst of 100, 200 and 400 MHz clocks (stretch) | <= 1 mV | 0.60 mV | ff_hot | met on the schematic | disturb, b1ca5b8 |

## 3. Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off: only
a run whose last line is `SIGNOFF PASS` is signed off. The run of
signoff/sapdet.toml ends in `SIGNOFF OPEN` while a row stands in
`signoff/pending`, and the channel is then not signed off. Each drawn block is
signed off on its own configuration (signoff/sapdet_BLOCK.toml: DRC, LVS and
one row). The project also needs ngspice 45 with the kit's OSDI models,
KLayout 0.30 with the kit's SG13_dev PCells, Yosys with `read_slang`, Icarus
Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2
platform, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, flock and Python 3.11
with pytest, numpy, scipy and matplotlib (`requirements.txt`).

On a fresh machine with these tools, two commands do the work, and each
first installs the Python packages of requirements.txt with pip (`make
setup`):

```
make rf      # main job: the rf bench at tt, prints responsivity and output
make test    # builds the mode decoder netlist and the layouts, and runs the tests
```

`bash .ci/run` installs make, builds everything from source, runs
`make test`, runs `signoff run` whole on every configuration in signoff/, and
prints `signoff/pending` and its own wall time. Records outside the sign-off
run are make targets on records/sapdet_records.toml: `make crossings` (short
benches at the crossing corners), `make drift-seeds` (drift over 30 mismatch
samples), `make model-records` (the model over power and temperature, its
error budget and the transistor points it is drawn against, at tt, ss_cold
and ff_hot), `make tester` (the wafer-sort sequence in one transient, with
four meters), `make rf-settled` (the rf bench's channel for 1.5 us),
`make dark-slot` (the output's recovery after a 41 GHz burst), `make
dark-slot-long` (the same after bursts of up to 500 us, through a stand-in
held against a 41 GHz burst), `make crest`
(the reading of multi-tone inputs against CW, transistors and model) and
`make sweep-power` (the detector's responsivity from -40 to -20 dBm at tt,
read in offset mode over 25 ns). `make curves` draws the datasheet's curves
and `make layout-picture` the layout picture. Their results are in the design
notes, section 3, and in the datasheet.

## 4. Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per leaf block, the core and the top |
| layout/ | the KLayout script that draws the seven analog leaf blocks into build/gds |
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
