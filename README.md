# sapdet

sapdet is a temperature-compensated 41 GHz RF power detector with a DC readout
amplifier and a production test mode, built as hard IP on IHP SG13G2 for a 5G
millimetre-wave front end. A diode-connected sg13_lv NMOS held at 3 uA detects
the input, a second diode-connected NMOS (the PTC diode) loads the RF node
with a resistance nV_T/I that rises with temperature, and a gain-of-10
two-stage Miller amplifier reads the detector against a dark replica. Two
static pins select an offset mode and a gain mode so that a tester without a
41 GHz source can check the readout at wafer sort. This is the first cut of
the channel, at transistor level in SPICE. Layout, the Python model and the
mode decoder's flow come later.

## 1. Block diagram

```
 sapdet_lines           sapdet_ptc / sapdet_detector          sapdet_testmux      sapdet_opamp
                                                                                  sapdet_feedback
 rfin -[series L]-+- rfn -[tap cmim]-+- det -[15 kohm]-[normal gate]-+
                  |                  |                               |
               [stub]           detector NMOS    tin -[gate]-[divider, 0.1]-[gain gate]-+
                  |              (3 uA)                              |        |
                  +-[cmim]-+ ptcn                vref -[offset gate]-+        |
                           |                                         +-> (+)  |
              PTC NMOS ----+-[PTC line]- ptcr -[1 pF]                   amp ---+--- vout
              (70 uA)                                         fb ----> (-)     |
                                                               |              |
 replica, 8 detector units (24 uA) --- vref ---[R1]--- fb ---[R2]------------+
 sapdet_bias: PMOS mirror bank from iref        sapdet_mode: tm0, tm1 -> gate enables
```

## 2. Results

All figures below come from the sign-off run that `.ci/run` made on a fresh
clone of commit 4714c95, on the schematic netlists (no layout is extracted
yet), at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives)
and ff_hot (ff, 1.32 V, 100 C, bcs passives). The worst corner is named.
The output_floor row was added after that run, and its figure comes from
`signoff sim signoff/sapdet.toml offset --corner ff_hot --samples 30` on the
same circuits. The results are given in the following table.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| responsivity | >= 400 V/W | 701 V/W at ff_hot (837 at tt, 915 at ss_cold) | schematic | rf |
| responsivity_drift | within 15% | 10.9% at ss_cold (10.7% at tt, 10.6% at ff_hot) | schematic | drift |
| s11 | <= -8 dB | -17.7 dB at ff_hot | schematic | s11 |
| offset | within 4.5 mV, 3 sigma | 1.82 mV at tt, 30 samples | schematic mismatch | offset |
| psrr | >= 30 dB | 55.8 dB at ss_cold | schematic | psrr |
| test_gain | <= 2% | 0.20% at ss_cold | schematic | gain |
| power | <= 250 uW at tt | 182 uW | schematic | power |
| function_typical | >= 3800 V/W at tt | 7365 V/W | schematic | rf |
| function | >= 3800 V/W | 5986 V/W at ff_hot | schematic | rf |
| stability | >= 60 deg | 66.6 deg at ff_hot (67.5 at tt) | schematic | loop |
| model_agreement | <= 10% | not built | model | (pending) |
| logic_bench | 0 failures | not built | RTL | (pending) |
| logic_slack | >= 0 ns | not built | routed netlist | (pending) |
| logic_violations | 0 | not built | routed netlist | (pending) |
| output_floor (project) | >= 0.23 V, mean less 3 sigma at ff_hot | 0.139 V, 30 samples, missed | schematic mismatch | offset |
| dark_residue (project) | within 63 uV, 3 sigma | -346 uV at tt, 30 samples, missed | schematic mismatch | darkdrift |
| nep (stretch) | <= 150 pW/rtHz | 244 pW/rtHz at tt, missed, an estimate from .noise | schematic | noise |
| supply_disturbance (stretch) | <= 1 mV | 2.47 mV at ff_hot, missed | schematic | disturb |

The rf bench reads the output 190 to 200 ns after the envelope starts. The
feedback string settles over about 2 us (design notes, section 2.7), so this
reading is early and understates the settled output (the output still moved
by 12 to 20% of its change over the last 50 ns). The lowest vout at -25 dBm
is 0.227 V at ff_hot, the detector sits at 0.25 to 0.40 V over the corners
(schematic, detector fixture run while sizing, not kept),
and the dark detector-to-replica offset is 3.8 mV sigma at tt (offset
bench, 30 samples), which the wafer-sort reading removes at 27 C.

## 3. Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends
in `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not met or
not built yet, so nothing is signed off. It also needs ngspice 45 with the kit's OSDI models, Yosys with
`read_slang`, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11
with pytest (`requirements.txt`).

On a fresh machine, two commands do the work:

```
make rf      # main job: the rf bench at tt, prints responsivity and output
make test    # builds the mode decoder netlist and runs the tests; .ci/run calls it
```

`bash .ci/run` installs the packages, builds everything from source, runs
`make test`, runs `signoff run signoff/sapdet.toml` whole, and prints
`signoff/pending`. `make sweep-power` records the responsivity against input
power at tt.

## 4. Pins

The top-level pins are given in the following table.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 41 GHz input from the coupler, 50 ohm |
| vout | output | vref + 10 (detector - replica), falls with power |
| vref | output | replica voltage, the reference for vout |
| tin | input | tester's gain-test voltage, 0.2 to 0.5 V, open in mission mode |
| iref | input | 10 uA sunk from the pin, within 1% of its 27 C value from 0 to 100 C |
| tm0, tm1 | input | static test-mode pins, 1.2 V CMOS |
| vdd | supply | 1.2 V (1.08 to 1.32 V), shared with the chip's logic |
| vss | ground | |

The modes decode as follows: tm1 tm0 = 00 and 11 select the detector (normal),
01 ties the amplifier input to the replica (offset, vout - vref = 10 V_os), and
10 feeds the amplifier from a 0.1 tap of a divider between tin and the replica
(gain, vout = tin).

## 5. Run times

On 8 cores, `.ci/run` on a fresh clone of commit 4714c95 took 469 s of wall
time, most of it the three rf runs in parallel. The rf bench takes 448 s of
CPU at tt, 463 s at ss_cold and 443 s at ff_hot, above the 6 minutes that the
plan allows at ss_cold.

## 6. Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per leaf block, the core and the top |
| rtl/ | mode decoder in SystemVerilog and its Yosys script |
| tools/ | netlist writer for the mapped mode decoder |
| benches/ | ngspice benches of the sign-off rows, and the power sweep |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tests of the netlist writer, planted faults |
| doc/ | design review and design notes |
