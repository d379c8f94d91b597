#!/usr/bin/env python3
# ==============================================================================
# crest.py                             reading against crest factor, model
# ==============================================================================
# Reads the crest bench's runs and the model bench's runs that make crest
# leaves under build/records/crest, and writes crest.csv.

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import channel_from, load_figures
from readings import agreement_pct, read_figures
from sapdet_model import dbm_to_watt, envelope_shift

POWERS_DBM  = (-35.0, -25.0, -20.0)
BENCH_DBM   = -25.0
SAMPLES     = 4096
CORNERS     = ("tt", "ss_cold", "ff_hot")

# bench figures against this script's own envelopes
CREST_TOLERANCE_DB = 0.02
RATIO_TOLERANCE    = 0.005
MEAN_TOLERANCE_PCT = 0.05
CREEP_LIMIT_PCT    = 0.5


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """Equal tones spaced by spacing (Hz) about 41 GHz, with phases in
    degrees, or all in phase when phases is None. The same cases, in the
    same order, are run by benches/crest.sp."""
    name:    str
    tones:   int
    spacing: float
    phases:  tuple = None


CASES = (
    Case("cw",      1,  0.0),
    Case("two",     2,  200e6),
    Case("eight",   8,  50e6),
    Case("sixteen", 16, 25e6, (135, 84, 341, 342, 277, 75, 60, 347,
                               356, 224, 243, 188, 85, 127, 317, 241)),
)

FIGURES = ("vpw", "error_pct", "creep_pct", "crest_db", "power_ratio", "power_mean_pct")


def envelope(case, samples=SAMPLES):
    """Instantaneous power over one envelope period, relative to its mean."""
    if case.tones < 1 or samples < 2:
        raise ValueError("an envelope needs a tone and two or more samples")
    phases = np.zeros(case.tones) if case.phases is None else np.radians(case.phases)
    if phases.size != case.tones:
        raise ValueError(f"{case.name}: {phases.size} phases for {case.tones} tones")
    offsets = np.arange(case.tones) - (case.tones - 1) / 2
    cycle = np.arange(samples) / samples
    field = np.exp(1j * (2 * np.pi * np.outer(cycle, offsets) + phases)).sum(axis=1)
    return np.abs(field) ** 2 / case.tones


def crest_db(power):
    """Peak over mean of the instantaneous power, dB."""
    power = np.asarray(power, dtype=float)
    if power.size < 2 or not np.all(np.isfinite(power)) or np.any(power < 0) or not power.mean() > 0:
        raise ValueError("a crest factor needs two or more finite, non-negative samples")
    return float(10 * np.log10(power.max() / power.mean()))


def power_ratio(power):
    """<P^2>/<P>^2, which sets a square-plus-quartic detector's error."""
    power = np.asarray(power, dtype=float)
    crest_db(power)
    return float(np.mean(power ** 2) / np.mean(power) ** 2)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_error_pct(channel, case, power_dbm, temp_c=None):
    """The quasi-static model's responsivity for the case against CW at the
    same average power, in percent."""
    watts = float(dbm_to_watt(power_dbm))
    cw = channel.detector_shift(watts, temp_c)
    return 100.0 * (envelope_shift(channel, watts * envelope(case), temp_c) / cw - 1.0)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def run_temperature(path):
    """The temperature that signoff set in a run's deck or header."""
    found = TEMPERATURE.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .temp line, found {len(found)}")
    return float(found[0])


def read_bench(folder):
    """Each case's figures from a crest bench run, checked against the
    envelope that this script models."""
    text = (Path(folder) / "run.log").read_text()
    names = [f"{case.name}_{figure}" for case in CASES for figure in FIGURES]
    figures = read_figures(text, names + ["dark_drift_uv"])
    bench = {case.name: {figure: figures[f"{case.name}_{figure}"] for figure in FIGURES}
             for case in CASES}
    for case in CASES:
        reading, power = bench[case.name], envelope(case)
        if abs(reading["crest_db"] - crest_db(power)) > CREST_TOLERANCE_DB:
            raise ValueError(f"{case.name}: the bench's crest {reading['crest_db']:.3f} dB is not "
                             f"the modelled {crest_db(power):.3f} dB")
        if abs(reading["power_ratio"] / power_ratio(power) - 1) > RATIO_TOLERANCE:
            raise ValueError(f"{case.name}: the bench's power ratio {reading['power_ratio']:.4g} "
                             f"is not the modelled {power_ratio(power):.4g}")
        if abs(reading["power_mean_pct"]) > MEAN_TOLERANCE_PCT:
            raise ValueError(f"{case.name}: the bench's mean power is off by "
                             f"{reading['power_mean_pct']:.3g}%")
        if abs(reading["creep_pct"]) > CREEP_LIMIT_PCT:
            raise ValueError(f"{case.name}: the reading still moves by {reading['creep_pct']:.3g}% "
                             "between its two windows")
    bench["dark_drift_uv"] = figures["dark_drift_uv"]
    return bench


def worst(values):
    """The entry of largest magnitude, as (key, value)."""
    if not values:
        raise ValueError("no values to pick a worst from")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def corner_rows(corner, channel, temp_c, bench):
    rows = []
    for case in CASES:
        power = envelope(case)
        for power_dbm in POWERS_DBM:
            peak_dbm = power_dbm + crest_db(power)
            try:
                model = model_error_pct(channel, case, power_dbm, temp_c)
            except ValueError as problem:
                if power_dbm == BENCH_DBM:
                    raise
                print(f"crest: {corner} {case.name} at {power_dbm:g} dBm (peak {peak_dbm:.1f} dBm): "
                      f"model stops: {problem}", file=sys.stderr)
                model = float("nan")
            row = {"corner": corner, "case": case.name, "tones": case.tones,
                   "crest_db": crest_db(power), "power_ratio": power_ratio(power),
                   "power_dbm": power_dbm, "model_error_pct": model,
                   "transistor_error_pct": "", "difference_pts": "", "model_vpw": "",
                   "transistor_vpw": "", "agreement_pct": "", "transistor_creep_pct": ""}
            if power_dbm == BENCH_DBM:
                watts = float(dbm_to_watt(power_dbm))
                model_vpw = envelope_shift(channel, watts * power, temp_c) / watts
                reading = bench[case.name]
                row.update(transistor_error_pct=reading["error_pct"],
                           difference_pts=model - reading["error_pct"],
                           model_vpw=model_vpw, transistor_vpw=reading["vpw"],
                           agreement_pct=agreement_pct(model_vpw, reading["vpw"]),
                           transistor_creep_pct=reading["creep_pct"])
            rows.append(row)
    return rows


def write_csv(path, rows, sources):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by models/crest.py, do not edit\n")
        handle.write(f"# from {sources}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: f"{round(v, 9):.6g}" if isinstance(v, float) else v
                             for k, v in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", required=True, help="crest bench runs, one folder a corner")
    parser.add_argument("--model", required=True, help="model bench runs, one folder a corner")
    parser.add_argument("--corner", action="append", help="corners to read (tt, ss_cold, ff_hot)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    rows = []
    for corner in arguments.corner or CORNERS:
        bench_folder = Path(arguments.bench) / corner
        model_folder = Path(arguments.model) / corner
        temp_c = run_temperature(model_folder / "header.spice")
        if run_temperature(bench_folder / "run.sp") != temp_c:
            raise ValueError(f"{corner}: the crest bench and the model bench ran at different temperatures")
        channel = channel_from(load_figures(model_folder), temp_c)
        bench = read_bench(bench_folder)
        print(f"# {corner}, {temp_c:g} C, dark drift {bench['dark_drift_uv']:.3g} uV")
        rows += corner_rows(corner, channel, temp_c, bench)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "crest.csv", rows, f"{arguments.bench} and {arguments.model}")

    columns = ("corner", "case", "crest_db", "power_ratio", "power_dbm", "model_error_pct",
               "transistor_error_pct", "difference_pts", "agreement_pct", "transistor_creep_pct")
    widths = [max(len(c), 8) for c in columns]
    print("  ".join(f"{c:>{w}}" for c, w in zip(columns, widths)))
    for row in rows:
        print("  ".join(f"{round(row[c], 9):{w}.4g}" if isinstance(row[c], float) else f"{row[c]!s:>{w}}"
                        for c, w in zip(columns, widths)))

    print(f"# worst over the corners at {BENCH_DBM:g} dBm")
    for case in CASES[1:]:
        picked = [row for row in rows if row["case"] == case.name and row["power_dbm"] == BENCH_DBM]
        corner, transistor = worst({row["corner"]: row["transistor_error_pct"] for row in picked})
        model_corner, model = worst({row["corner"]: row["model_error_pct"] for row in picked})
        print(f"{case.name}: transistors {transistor:+.2f}% at {corner}, "
              f"model {model:+.2f}% at {model_corner}")


if __name__ == "__main__":
    main()
