#!/usr/bin/env python3
# ==============================================================================
# model_bench.py                       model parameters and agreement at a corner
# ==============================================================================
# Run by the sign-off as the command bench "model", from the project's root,
# with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_TEMP set.

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from reading_noise import load_spectrum
from readings import (agreement_pct, diode_from_curve, input_range, interpolate_output, phasor,
                      read_figures, read_wrdata, rectification_ratio)
from sapdet_model import Channel, Network, Readout, dbm_to_watt

ROOT = Path(__file__).resolve().parents[1]

POWERS_DBM     = (-25.0, -35.0)
INJECT         = (0.0, 0.3e-6, 0.6e-6, 0.9e-6)
RANGE_SWEEP    = (6e-6, 25e-9)
SWEEP_LOW      = 0.25
SWEEP_HIGH     = 0.4
SWEEP_STEP     = 0.005
RECTIFY_SOURCE = 0.01
NOISE_BAND     = (100.0, 10e3)
SPECTRUM_BAND  = (1e-10, 100e6)
SPECTRUM_FILE  = "output_noise.txt"
PROBES         = {"ptc": "xdut.ptcn", "det": "xdut.xcore.det", "detrf": "xdut.xcore.xdet.detrf",
                  "foot": "xdut.xcore.xdet.foot"}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def wiring(name):
    """A level above the leaf cells, with its includes of the leaf cells dropped."""
    lines = (ROOT / "cells" / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().lstrip().startswith(".include"))


def deck(title, body, channel=True):
    parts = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if channel:
        parts += [wiring("sapdet_core.sp"), wiring("sapdet.sp")]
    parts.append(body)
    parts.append(".end\n")
    return "\n".join(parts)


def pins(mode):
    tm1, tm0 = {"normal": (0, 0), "offset": (0, 1)}[mode]
    return (f".param tm0v={tm0} tm1v={tm1} tinv=0.35\n"
            f".include {ROOT / 'benches' / 'pins.inc'}\n")


def echo(name, expression):
    return f"let {name} = {expression}\necho {name} = $&{name}\n"


def echo_phasor(name, expression):
    return echo(name + "_re", f"real({expression})") + echo(name + "_im", f"imag({expression})")


def map_points():
    """Index of each injected current of the map in the range sweep."""
    points = []
    for current in INJECT:
        point = round(current / RANGE_SWEEP[1])
        if abs(point * RANGE_SWEEP[1] - current) > 1e-3 * RANGE_SWEEP[1] or current > RANGE_SWEEP[0]:
            raise ValueError(f"{current:g} A is no point of the range sweep")
        points.append(point)
    return points


def network_deck():
    """The channel dark in normal mode: operating point, 41 GHz network,
    output noise and its spectrum, supply gain, the readout's DC map of
    detector shift to output, and the sweep that gives the readout's input
    range."""
    device = {"ptc": f"v({PROBES['ptc']})",
              "det": f"v({PROBES['detrf']})-v({PROBES['foot']})"}
    body = pins("normal") + f"""
vrf    rfs   0     dc 0 ac 0
rrf    rfs   rfin  50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet
iptc   0     {PROBES['ptc']}  dc 0 ac 0
idet   {PROBES['foot']} {PROBES['detrf']}  dc 0 ac 0
iread  {PROBES['det']} {PROBES['foot']}  dc 0

.control
set num_threads=1
op
""" + echo("op_det", f"v({PROBES['det']})") + echo("op_foot", f"v({PROBES['foot']})") \
        + echo("op_ptc", f"v({PROBES['ptc']})") + echo("op_ptcr", "v(xdut.ptcr)") \
        + echo("op_vref", "v(vref)") + echo("op_vout", "v(vout)")
    body += "alter @vrf[acmag]=1\nac lin 1 41g 41g\n"
    body += echo_phasor("source_ptc", device["ptc"]) + echo_phasor("source_det", device["det"])
    body += "alter @vrf[acmag]=0\nalter @iptc[acmag]=1\nac lin 1 41g 41g\n"
    body += echo_phasor("z_ptc_ptc", device["ptc"]) + echo_phasor("z_det_ptc", device["det"])
    body += "alter @iptc[acmag]=0\nalter @idet[acmag]=1\nac lin 1 41g 41g\n"
    body += echo_phasor("z_ptc_det", device["ptc"]) + echo_phasor("z_det_det", device["det"])
    # noise leaves its integral as the current plot and its spectrum just before
    body += f"noise v(vout,vref) idet dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
    body += echo("noise_total", "onoise_total") + "setplot previous\n"
    body += "let points = length(onoise_spectrum)\n" + echo("noise_density", "onoise_spectrum[points-1]")
    # The readings' spectrum reaches down past a decade below the slowest
    # flicker that a stored dark reading sees (1/ten years). .noise is an
    # AC solution, so frequencies that low cost nothing.
    body += f"noise v(vout,vref) idet dec 10 {SPECTRUM_BAND[0]:g} {SPECTRUM_BAND[1]:g}\n"
    body += f"setplot previous\nwrdata {SPECTRUM_FILE} onoise_spectrum\n"
    body += "alter @idet[acmag]=0\nalter @vsup[acmag]=1\nac lin 1 100k 100k\n"
    body += echo("supply_gain", "mag(v(vout)-v(vref))")
    body += "alter @vsup[acmag]=0\n"
    # The map's points are points of the range sweep, each solved from the
    # last. Solved from nothing at 0.3 uA, ss_cold found no operating point
    # on the netlist with the supply block's damped bars.
    body += f"dc iread 0 {RANGE_SWEEP[0]:g} {RANGE_SWEEP[1]:g}\n"
    for index, point in enumerate(map_points()):
        body += echo(f"map_shift{index}", f"v({PROBES['det']})[{point}]-v({PROBES['foot']})[{point}]")
        body += echo(f"map_output{index}", f"v(vout)[{point}]-v(vref)[{point}]")
    body += f"let range_detector = v({PROBES['det']})-v({PROBES['foot']})\n"
    body += "let range_readout = v(vout)-v(vref)\n"
    body += "wrdata range_detector.txt range_detector\nwrdata range_readout.txt range_readout\n"
    body += ".endc\n"
    return deck("sapdet model network", body)


def bias_bank(op):
    """The bias bank on the reference, its outputs held at the channel's voltages."""
    return f"""
iiref  iref  0     10u
rref   iref  0     10meg
vsup   vdd   0     {{vdd}}
vdet   det   0     {op['op_det']}
vrep   rep   0     {op['op_vref']}
vptcr  ptcr  0     {op['op_ptcr']}
xbias  iref det rep ptcr vdd 0 sapdet_bias
xsup   vdd vddq iref 0       sapdet_supply
"""


def bias_deck(op):
    """The bias bank alone."""
    body = bias_bank(op) + """
.control
set num_threads=1
op
""" + echo("bias_det", "i(vdet)") + echo("bias_rep", "i(vrep)") + echo("bias_ptc", "i(vptcr)") \
        + ".endc\n"
    return deck("sapdet model bias", body, channel=False)


def device_deck(op, bias):
    """Detector and PTC blocks swept about their operating points, the
    detector's foot held where the channel puts it, and a second detector
    block on its held currents with the replica's current stepped by 2%.
    The detector's curve is written against its inner node detrf, behind
    the 5 kohm feed, because that is where the 41 GHz swing acts."""
    body = f"""
.param repstep=0
rrfn   rfn   0     1g
vdet   det   0     {op['op_det']}
irep   0     rep   dc {bias['bias_rep']}
vfoot  xd.foot 0   {op['op_foot']}
xd     rfn det rep 0     sapdet_detector

rrfn2  rfn2  0     1g
idet2  0     det2  dc {bias['bias_det']}
irep2  0     rep2  dc {{{bias['bias_rep']}*(1+repstep)}}
xr     rfn2 det2 rep2 0  sapdet_detector

rptcin ptcrf 0     1g
rptcr  ptcr  0     1g
vptc   ptcn  0     {op['op_ptc']}
xp     ptcrf ptcn ptcr 0  sapdet_ptc

.control
set num_threads=1
dc vdet {op['op_det'] - SWEEP_LOW} {op['op_det'] + SWEEP_HIGH} {SWEEP_STEP}
let inner = v(xd.detrf)
setscale inner
wrdata detector_curve.txt -i(vdet)
dc vptc {op['op_ptc'] - SWEEP_LOW} {op['op_ptc'] + SWEEP_HIGH} {SWEEP_STEP}
wrdata ptc_curve.txt -i(vptc)
"""
    for index, step in enumerate((0.0, 0.02)):
        body += f"alterparam repstep={step}\nreset\nop\n"
        body += echo(f"rep_v{index}", "v(rep2)-v(xr.foot)") + echo(f"foot_v{index}", "v(xr.foot)")
    body += ".endc\n"
    return deck("sapdet model devices", body, channel=False)


def rectification_deck(bias):
    """The detector block alone on its held currents, driven at 41 GHz
    through its tap from 1 ohm: the swing at det from an AC run, then the
    detector-to-replica fall from a short transient."""
    body = f"""
vsrc   rfs   0     dc 0 ac 1 sin(0 {RECTIFY_SOURCE} 41g 2n)
rsrc   rfs   rfn   1
idet   0     det   dc {bias['bias_det']}
irep   0     rep   dc {bias['bias_rep']}
xd     rfn det rep 0     sapdet_detector

.control
set num_threads=1
ac lin 1 41g 41g
""" + echo("block_swing", "mag(v(xd.detrf)-v(xd.foot))") + f"""
option method=trap
save v(det) v(rep)
tran 1p 12n 0 1.2p
let fall = v(det)-v(rep)
meas tran dark avg fall from=0.5n to=1.5n
meas tran early avg fall from=6n to=9n
meas tran late avg fall from=9n to=12n
""" + echo("block_fall", "dark-late") + echo("block_creep", "early-late") + ".endc\n"
    return deck("sapdet model rectification", body, channel=False)


def readout_deck(op):
    """The op-amp on its bias bank and string, its loop closed at DC only,
    and the string alone at 0.3 V."""
    body = bias_bank(op) + f"""
vinp   inp   0     {op['op_det']}
xamp   inp inn out iref vdd 0  sapdet_opamp
xfb    out fb rep tout tref 0  sapdet_feedback
cout   out   0     2p
lloop  fb    inn   1g
cloop  inn   drive 1
vdrive drive 0     dc 0 ac 1

vtop   top   0     {op['op_vref'] + 0.3}
xalone top tap rep topen ropen 0 sapdet_feedback

.control
set num_threads=1
op
""" + echo("string_feedback", f"(v(tap)-{op['op_vref']})/0.3") + echo("string_current", "-i(vtop)") \
        + "ac lin 1 1 1\n" + echo("open_loop", "mag(v(out))/mag(v(inn))") + ".endc\n"
    return deck("sapdet model readout", body, channel=False)


def transient_deck(power_dbm, reltol=None):
    """The channel at 41 GHz in offset mode, where the detector node is free
    of the amplifier's input and settles within 20 ns. The shift is read
    against the replica, which rides the common foot with the detector while
    the foot creeps for some 50 ns after the envelope's start. With
    power_dbm None the source stays dark, and the run gives the baseline
    that the dark channel drifts by over the same windows."""
    power = 0.0 if power_dbm is None else float(dbm_to_watt(power_dbm))
    shift = f"v({PROBES['det']})-v(vref)"
    body = pins("offset") + f"""
.param frf=41g prf={power} ton=2n tramp=2n
.include {ROOT / 'benches' / 'rf_drive.inc'}
* The core's decoupling sits behind 1 mohm of grid. Straight across the
* ideal source, the trapezoidal rule at reltol 1e-6 could not settle the
* source's current at the first time step.
rgrid  vdd   vcore 1m
xdut   rfin vout vref tout tref tin iref tm0 tm1 vcore 0   sapdet
.option klu

.control
set num_threads=1
* Gear damps the 41 GHz swing at this step and reads the shift 2 to 3% low.
* The trapezoidal rule comes within 0.2% of gear at reltol 1e-5, in less time.
option method=trap{f" reltol={reltol:g}" if reltol else ""}
save v({PROBES['det']}) v(vref)
tran 1p 30n 0 1.2p
let shift = {shift}
meas tran dark avg shift from=0.5n to=1.5n
meas tran early avg shift from=20n to=25n
meas tran late avg shift from=25n to=30n
""" + echo("tran_shift", "dark-late") + echo("tran_creep", "early-late") + ".endc\n"
    name = "dark" if power_dbm is None else f"{power_dbm:g} dBm"
    return deck(f"sapdet model transient {name}", body)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text, names):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise RuntimeError(f"{name}: {line.strip()}")
    return read_figures(output, names)


def channel_from(figures, temp_c):
    """The model's channel from its block simulations."""
    network, bias, devices, readout = (figures[k] for k in ("network", "bias", "devices", "readout"))

    detector = diode_from_curve(*figures["detector_curve"], bias["bias_det"], temp_c)
    block = figures["rectification"]
    detector = replace(detector, rectification=rectification_ratio(
        detector, block["block_swing"] * RECTIFY_SOURCE, block["block_fall"], temp_c))
    ptc = diode_from_curve(*figures["ptc_curve"], bias["bias_ptc"], temp_c)

    swing = np.array([phasor(network, "source_ptc"), phasor(network, "source_det")])
    impedance = np.array([[phasor(network, "z_ptc_ptc"), phasor(network, "z_ptc_det")],
                          [phasor(network, "z_det_ptc"), phasor(network, "z_det_det")]])

    rep_step = 0.02 * bias["bias_rep"]
    r_replica = (devices["rep_v1"] - devices["rep_v0"]) / rep_step
    r_foot = (devices["foot_v1"] - devices["foot_v0"]) / rep_step
    window = input_range(figures["range_detector"][1], figures["range_readout"][1])
    amplifier = Readout(open_loop=readout["open_loop"], feedback=readout["string_feedback"],
                        r_string=0.3 / readout["string_current"], r_replica=r_replica,
                        r_foot=r_foot, range_v=window)
    return Channel(network=Network(swing=swing, impedance=impedance), ptc=ptc, detector=detector,
                   readout=amplifier, supply_gain=network["supply_gain"],
                   noise_density=network["noise_density"], noise_total=network["noise_total"],
                   temp_c=temp_c)


def detector_fall(figures, power_dbm):
    """The transient's detector-to-replica fall, less the dark run's drift."""
    return figures[f"tran{power_dbm:g}"]["tran_shift"] - figures["dark"]["tran_shift"]


def transistor_output(figures, power_dbm):
    """The transistors' output change: the channel's DC output at the
    detector shift that the 41 GHz transient settles to."""
    network = figures["network"]
    shifts = [network[f"map_shift{i}"] - network["map_shift0"] for i in range(len(INJECT))]
    outputs = [network[f"map_output{i}"] - network["map_output0"] for i in range(len(INJECT))]
    shift = detector_fall(figures, power_dbm)
    return interpolate_output(np.negative(shifts), outputs, shift)


def network_names():
    names = ["op_det", "op_foot", "op_ptc", "op_ptcr", "op_vref", "op_vout", "supply_gain",
             "noise_density", "noise_total"]
    for name in ("source_ptc", "source_det", "z_ptc_ptc", "z_det_ptc", "z_ptc_det", "z_det_det"):
        names += [name + "_re", name + "_im"]
    for index in range(len(INJECT)):
        names += [f"map_shift{index}", f"map_output{index}"]
    return names


READINGS = {
    "bias":          ["bias_det", "bias_rep", "bias_ptc"],
    "devices":       ["rep_v0", "rep_v1", "foot_v0", "foot_v1"],
    "readout":       ["string_feedback", "string_current", "open_loop"],
    "rectification": ["block_swing", "block_fall", "block_creep"],
    "dark":          ["tran_shift", "tran_creep"],
}
CURVES = ("detector_curve", "ptc_curve", "range_detector", "range_readout")


def transient_name(power_dbm):
    return f"transient{abs(power_dbm):g}"


def load_figures(folder):
    """The figures of a finished run of the bench, read back from its logs."""
    folder = Path(folder)
    figures = {"network": read_figures((folder / "network.log").read_text(), network_names())}
    for name, names in READINGS.items():
        figures[name] = read_figures((folder / f"{name}.log").read_text(), names)
    for name in CURVES:
        figures[name] = read_wrdata(folder / f"{name}.txt")
    figures["output_noise"] = load_spectrum(folder / SPECTRUM_FILE)
    for power in POWERS_DBM:
        figures[f"tran{power:g}"] = read_figures(
            (folder / f"{transient_name(power)}.log").read_text(), READINGS["dark"])
    return figures


def simulate_all(folder):
    """Every run of the bench, the transients beside the short ones."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        transients = {p: pool.submit(simulate, folder, transient_name(p), transient_deck(p),
                                     READINGS["dark"]) for p in POWERS_DBM}
        dark = pool.submit(simulate, folder, "dark", transient_deck(None), READINGS["dark"])
        figures = {"network": simulate(folder, "network", network_deck(), network_names())}
        figures["bias"] = simulate(folder, "bias", bias_deck(figures["network"]), READINGS["bias"])
        figures["devices"] = simulate(folder, "devices",
                                      device_deck(figures["network"], figures["bias"]),
                                      READINGS["devices"])
        for name in CURVES:
            figures[name] = read_wrdata(folder / f"{name}.txt")
        figures["output_noise"] = load_spectrum(folder / SPECTRUM_FILE)
        figures["readout"] = simulate(folder, "readout", readout_deck(figures["network"]),
                                      READINGS["readout"])
        figures["rectification"] = simulate(folder, "rectification",
                                            rectification_deck(figures["bias"]),
                                            READINGS["rectification"])
        for power, future in transients.items():
            figures[f"tran{power:g}"] = future.result()
        figures["dark"] = dark.result()
    return figures


def evaluate(figures, temp_c):
    """The model against the transistors, as the bench prints it."""
    channel = channel_from(figures, temp_c)
    results = {}
    for power in POWERS_DBM:
        model = channel.output(float(dbm_to_watt(power)))
        transistor = transistor_output(figures, power)
        results[power] = (model, transistor, agreement_pct(model, transistor))

    model25, transistor25, error25 = results[-25.0]
    model35, transistor35, error35 = results[-35.0]
    power25 = float(dbm_to_watt(-25.0))
    return {
        "agree_pct":          abs(error25),
        "error_pct":          error25,
        "agree35_pct":        abs(error35),
        "error35_pct":        error35,
        "output_mv":          1e3 * model25,
        "transistor_mv":      1e3 * transistor25,
        "output35_mv":        1e3 * model35,
        "transistor35_mv":    1e3 * transistor35,
        "responsivity_vpw":   channel.responsivity(power25),
        "drift_pct":          channel.drift_pct(power25),
        "gain":               channel.readout.gain(),
        "range_mv":           1e3 * channel.readout.range_v,
        "nep_pw":             1e12 * channel.nep(power25),
        "ptc_current_ua":     1e6 * channel.ptc.current,
        "ptc_slope_mv":       1e3 * channel.ptc.slope(temp_c),
        "detector_slope_mv":  1e3 * channel.detector.slope(temp_c),
        "rectification":      channel.detector.rectification,
        "creep_pct":          100 * (figures["tran-25"]["tran_creep"] - figures["dark"]["tran_creep"])
                              / detector_fall(figures, -25.0),
        "dark_drift_uv":      1e6 * figures["dark"]["tran_shift"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    figures = simulate_all(folder)
    (folder / "model.json").write_text(json.dumps(figures, indent=1, sort_keys=True,
                                                  default=lambda array: np.asarray(array).tolist()))
    for name, value in evaluate(figures, temp_c).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
