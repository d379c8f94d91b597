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

All figures below come from one sign-off run of `signoff/sapdet.toml` on the
schematic netlists (no layout is extracted yet), at the corners tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 100 C,
bcs passives). The worst corner is named. The table is the state of the run
that this README was last written from (section 5).

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| responsivity | >= 400 V/W | 704 V/W at ff_hot (841 at tt) | schematic | rf bench, sign-off run |
| responsivity_drift | <= 15% | 13.1% at ff_hot | schematic | drift bench, sign-off run |
| s11 | <= -8 dB | -17.7 dB at ff_hot | schematic | s11 bench, sign-off run |
| offset | within +/-4.5 mV, 3 sigma | 1.87 mV at tt, 30 samples | schematic mismatch | offset bench, sign-off run |
| psrr | >= 30 dB | 56.0 dB at ss_cold | schematic | psrr bench, sign-off run |
| test_gain | <= 2% | 0.25% at ss_cold | schematic | gain bench, sign-off run |
| power | <= 250 uW at tt | 182 uW | schematic | power bench, sign-off run |
| function_typical | >= 3800 V/W at tt | 7403 V/W | schematic | rf bench, sign-off run |
| function | >= 3800 V/W | 6110 V/W at ff_hot | schematic | rf bench, sign-off run |
| stability | >= 60 deg | 69.9 deg at tt | schematic | loop bench, sign-off run |
| model_agreement | <= 10% | not built | model | pending |
| logic_bench | 0 failures | not built | RTL | pending |
| logic_slack | >= 0 ns | not built | routed netlist | pending |
| logic_violations | 0 | not built | routed netlist | pending |
| dark_residue (project) | within +/-63 uV, 3 sigma | -478 uV at tt, 30 samples (missed) | schematic mismatch | darkdrift bench, sign-off run |
| nep (stretch) | <= 150 pW/rtHz | 270 pW/rtHz at tt (missed), an estimate from .noise | schematic | noise bench, sign-off run |
| supply_disturbance (stretch) | <= 1 mV | 2.34 mV at ff_hot (missed) | schematic | disturb bench, sign-off run |

The output rows (function, function_typical) are read 150 ns after the
envelope starts, before the readout has settled, so they understate the
settled output. The responsivity rows read the detector at the same time.

## 3. Tools and set-up

The project needs the machine's `signoff` command, which is its sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends
in `SIGNOFF FAIL`, because the rows listed in `signoff/pending` are not met or
not built yet. It also needs ngspice 45 with the kit's OSDI models, Yosys with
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

The sign-off run of the whole configuration took 380 s of wall time for its
specification check on 8 cores. The rf bench took 319 s of CPU at tt. The CI
wall time is recorded in doc/design_notes.rst once a whole run of `.ci/run`
on a fresh clone has been made.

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
