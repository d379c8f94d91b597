#!/usr/bin/env python3
# ==============================================================================
# records.py                           model records over power and temperature
# ==============================================================================
# Reads the model bench's runs and the power points that make model-records
# leaves under build/records, and writes the curves and the error budget.

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import channel_from, detector_fall, load_figures
from power_points import POWERS_DBM as POINTS_DBM, label
from readings import read_figures
from sapdet_model import dbm_to_watt

TEMPS_C     = (0.0, 25.0, 50.0, 75.0, 100.0)
SWEEP_DBM   = np.arange(-45.0, -9.0, 1.0)
CALIBRATION = (-25.0, 27.0)
SAMPLES     = 10000
SEED        = 20261223

# usable range, a 3 sigma die within 1 dB
RANGE_TEMPS_C = (0.0, 27.0, 100.0)
RANGE_DBM     = np.arange(-50.0, -14.9, 0.25)
ERROR_DB      = 1.0
COVERAGE      = 99.73

# The receive slot's dark reading, taken once the output is back within
# 10 uV of dark at the input (dark_slot bench), and held to that bound. The
# residue moves only as the die's temperature does, so the loop averages the
# dark readings of 16 slots, each as long as a signal reading.
SLOT_RECOVERY_V = 10e-6
SLOT_READINGS   = 16


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def load_points(folder):
    """Transistor responsivity at each power from the power points' log."""
    text = (Path(folder) / "command.log").read_text()
    names = [f"responsivity_{label(p)}_vpw" for p in POINTS_DBM]
    figures = read_figures(text, names)
    return {p: figures[f"responsivity_{label(p)}_vpw"] for p in POINTS_DBM}


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def input_range_dbm(points, range_v):
    """Available power at which the detector's shift reaches the readout's
    range, from the transistor points' responsivity at each power, with log
    shift interpolated against dBm."""
    powers = sorted(points)
    shifts = np.array([points[p] * float(dbm_to_watt(p)) for p in powers])
    if len(powers) < 2 or np.any(np.diff(shifts) <= 0):
        raise ValueError("the points' shifts must rise with power")
    if not shifts[0] < range_v <= shifts[-1]:
        raise ValueError(f"a range of {1e3 * range_v:.3g} mV lies outside the points")
    return float(np.interp(np.log(range_v), np.log(shifts), powers))


def parse_ranges(pairs):
    """CORNER=NOMINAL/LOW in mV, as given on the command line."""
    ranges = {}
    for pair in pairs:
        try:
            corner, values = pair.split("=")
            nominal, low = (float(value) for value in values.split("/"))
        except ValueError:
            raise ValueError(f"not CORNER=NOMINAL/LOW: {pair!r}") from None
        if not 0 < low <= nominal:
            raise ValueError(f"the low range must be positive and at most the nominal: {pair!r}")
        ranges[corner] = (1e-3 * nominal, 1e-3 * low)
    return ranges


def power_record(channel, points):
    """Responsivity and the estimate's error against power at 27 C. Past
    the readout's input range the output is held at the window's edge, and
    the row says so."""
    rows = []
    for power in SWEEP_DBM:
        watts = float(dbm_to_watt(power))
        try:
            model = channel.responsivity(watts)
            error = 100 * channel.estimate_error(watts, calibration=(float(dbm_to_watt(CALIBRATION[0])),
                                                                     CALIBRATION[1]))
            inside = int(channel.in_range(watts))
        except ValueError as problem:
            print(f"records: {power:g} dBm: model failed: {problem}", file=sys.stderr)
            model, error, inside = float("nan"), float("nan"), ""
        rows.append((power, model, points.get(power, ""), error, inside))
    return rows


def temperature_record(channel, transistors):
    watts = float(dbm_to_watt(-25.0))
    rows = []
    for temp in sorted(set(TEMPS_C) | set(transistors)):
        model = channel.responsivity(watts, temp)
        error = 100 * channel.estimate_error(watts, temp, calibration=(watts, CALIBRATION[1]))
        rows.append((temp, model, transistors.get(temp, ""), error))
    return rows


def die_draws(channel, sigmas, rng):
    """One draw of every die's spreads for the Monte Carlo.

    Each die draws its dark residue at 100 C (input-referred, after the
    27 C reading), its normal-mode gain against the nominal gain that the
    chip divides by, its responsivity at 27 C against the stored one
    (process), and its reference current's error, which moves the
    responsivity by reference_slope times as much. Supply ripple enters at
    its stated amplitude with a random phase, and the output's noise over
    100 Hz to 10 kHz as a normal draw. The second noise draw is that of a
    dark reading taken in a receive slot over the same time.
    """
    draws = {
        "residue":    rng.normal(sigmas["residue_mean_v"], sigmas["residue_v"], SAMPLES),
        "gain":       rng.normal(0.0, sigmas["gain"], SAMPLES),
        "ripple":     sigmas["ripple_v"] * np.cos(rng.uniform(0, 2 * np.pi, SAMPLES)),
        "noise":      rng.normal(0.0, channel.noise_total, SAMPLES),
    }
    process = rng.normal(0.0, sigmas.get("process", 0.0), SAMPLES)
    reference = rng.normal(0.0, sigmas.get("reference", 0.0), SAMPLES)
    draws["factor"] = (1.0 + process) * (1.0 + sigmas.get("reference_slope", 0.0) * reference)
    draws["slot_noise"] = rng.normal(0.0, channel.noise_total, SAMPLES)
    return draws


def die_errors(channel, draws, power_w, temp_c, slot=False):
    """Relative error of every die's estimate at one power and temperature.

    With the dark reading stored at 27 C, the residue grows in proportion
    to the step from 27 C, as a current-ratio error's n V_T ln(ratio) does.
    With a dark reading in each receive slot the residue drops out, and
    the slot's reading leaves its recovery bound, towards the signal, and
    its own noise.
    """
    calibration = (float(dbm_to_watt(CALIBRATION[0])), CALIBRATION[1])
    if slot:
        offset = SLOT_RECOVERY_V
        noise = draws["noise"] + draws["slot_noise"] / np.sqrt(SLOT_READINGS)
    else:
        offset = (temp_c - CALIBRATION[1]) / (100.0 - CALIBRATION[1]) * draws["residue"]
        noise = draws["noise"]
    errors = channel.estimate_error(power_w, temp_c, calibration=calibration, offset_v=offset,
                                    gain_error=draws["gain"], ripple_v=draws["ripple"],
                                    noise_v=noise)
    return (1.0 + errors) * draws["factor"] - 1.0


def budget(channel, sigmas, rng):
    """Monte Carlo of the power estimate's error at -25 dBm over 0 to 100 C,
    with the 27 C dark reading and then with a dark reading in each
    receive slot."""
    watts = float(dbm_to_watt(-25.0))
    draws = die_draws(channel, sigmas, rng)
    rows = []
    for temp in TEMPS_C:
        drift = channel.estimate_error(watts, temp, calibration=(watts, CALIBRATION[1]))
        row = [temp, 100 * drift]
        for slot in (False, True):
            errors = die_errors(channel, draws, watts, temp, slot)
            row += [100 * errors.mean(), 100 * errors.std(),
                    100 * np.percentile(np.abs(errors), COVERAGE)]
        rows.append(tuple(row))
    return rows


def error_db(errors):
    """Magnitude of each relative error in dB. An estimate of zero or below
    is infinitely wrong."""
    ratio = 1.0 + np.asarray(errors, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(ratio > 0, np.abs(10.0 * np.log10(np.where(ratio > 0, ratio, 1.0))), np.inf)


def usable_span(powers_dbm, bound_db, limit_db, anchor_dbm=CALIBRATION[0]):
    """Span of power about the anchor in which the bound stays within the
    limit, with each end interpolated to where the bound crosses it. An end
    that the sweep does not reach is returned as the sweep's own end."""
    powers = np.asarray(powers_dbm, dtype=float)
    bound = np.asarray(bound_db, dtype=float)
    if powers.shape != bound.shape or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise ValueError("powers must rise and match the bounds one for one")
    if np.any(np.isnan(bound)):
        raise ValueError("a bound is not a number")
    if not powers[0] <= anchor_dbm <= powers[-1]:
        raise ValueError("the anchor lies outside the sweep")
    anchor = int(np.argmin(np.abs(powers - anchor_dbm)))
    if bound[anchor] > limit_db:
        raise ValueError(f"the bound at {powers[anchor]:g} dBm already exceeds {limit_db:g} dB")

    def edge(step):
        index = anchor
        while 0 <= index + step < powers.size and bound[index + step] <= limit_db:
            index += step
        if not 0 <= index + step < powers.size:
            return powers[index]
        inside, outside = bound[index], bound[index + step]
        if not np.isfinite(outside):
            return powers[index]
        fraction = (limit_db - inside) / (outside - inside)
        return powers[index] + fraction * (powers[index + step] - powers[index])

    return float(edge(-1)), float(edge(+1))


def usable_range(channel, sigmas, rng):
    """Span of power in which 99.73% of dies estimate within 1 dB, at each
    temperature, with the 27 C dark reading and with a dark reading in
    each receive slot."""
    draws = die_draws(channel, sigmas, rng)
    rows = []
    for slot in (False, True):
        for temp in RANGE_TEMPS_C:
            bound = []
            for power in RANGE_DBM:
                errors = die_errors(channel, draws, float(dbm_to_watt(power)), temp, slot)
                bound.append(np.percentile(error_db(errors), COVERAGE, method="higher"))
            low, high = usable_span(RANGE_DBM, bound, ERROR_DB)
            at = {p: b for p, b in zip(RANGE_DBM, bound)}
            rows.append(("slot" if slot else "stored", temp, low, high, at[-35.0], at[-30.0],
                         at[-25.0], at[-20.0]))
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="model bench runs, one folder a corner")
    parser.add_argument("--points", required=True,
                        help="power points' folder with one run folder a corner, tt among them")
    parser.add_argument("--range-mv", action="append", required=True,
                        help="CORNER=NOMINAL/LOW, the range bench's nominal and 3 sigma low figures")
    parser.add_argument("--out", required=True)
    parser.add_argument("--residue-mean-uv", type=float, required=True, help="dark residue, mean")
    parser.add_argument("--residue-uv", type=float, required=True, help="dark residue, 1 sigma")
    parser.add_argument("--gain-pct", type=float, required=True,
                        help="normal-mode gain against its nominal value, 1 sigma")
    parser.add_argument("--process-pct", type=float, required=True,
                        help="responsivity at 27 C over process, 1 sigma")
    parser.add_argument("--reference-pct", type=float, required=True,
                        help="reference current's tolerance, 1 sigma")
    parser.add_argument("--reference-slope", type=float, required=True,
                        help="relative responsivity change over relative reference change")
    parser.add_argument("--ripple-mv", type=float, required=True, help="supply ripple amplitude")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = {"tt": 27.0, "typical_cold": 0.0, "typical_hot": 100.0}
    channels = {name: channel_from(load_figures(Path(arguments.model) / name), temp)
                for name, temp in runs.items()}
    typical = channels["tt"]
    transistors = {temp: detector_fall(load_figures(Path(arguments.model) / name), -25.0)
                   / float(dbm_to_watt(-25.0)) for name, temp in runs.items()}

    ranges = parse_ranges(arguments.range_mv)
    range_rows = []
    for corner, (nominal, low) in ranges.items():
        points = load_points(Path(arguments.points) / corner)
        range_rows.append((corner, 1e3 * nominal, 1e3 * low, input_range_dbm(points, nominal),
                           input_range_dbm(points, low), 1e3 * points[-20.0] * float(dbm_to_watt(-20.0))))
    write_csv(out / "input_range.csv", ["corner", "range_mv", "range_low_mv", "range_dbm",
                                        "range_low_dbm", "shift_m20_mv"], range_rows)

    power_rows = power_record(typical, load_points(Path(arguments.points) / "tt"))
    # The model stops where the swing runs off the top of a device's swept
    # curve (printed above). The curve's file holds the powers it reached.
    write_csv(out / "responsivity_power.csv", ["power_dbm", "model_vpw", "transistor_vpw"],
              [row[:3] for row in power_rows if np.isfinite(row[1])])
    write_csv(out / "error_power.csv", ["power_dbm", "error_pct", "in_range"],
              [(row[0], row[3], row[4]) for row in power_rows])
    temperature_rows = temperature_record(typical, transistors)
    write_csv(out / "responsivity_temperature.csv", ["temp_c", "model_vpw", "transistor_vpw"],
              [row[:3] for row in temperature_rows])
    write_csv(out / "error_temperature.csv", ["temp_c", "error_pct"],
              [(row[0], row[3]) for row in temperature_rows])

    sigmas = {"residue_mean_v": 1e-6 * arguments.residue_mean_uv,
              "residue_v": 1e-6 * arguments.residue_uv, "gain": 1e-2 * arguments.gain_pct,
              "ripple_v": 1e-3 * arguments.ripple_mv, "process": 1e-2 * arguments.process_pct,
              "reference": 1e-2 * arguments.reference_pct,
              "reference_slope": arguments.reference_slope}
    budget_rows = budget(typical, sigmas, np.random.default_rng(SEED))
    write_csv(out / "error_budget.csv",
              ["temp_c", "drift_pct", "mean_pct", "sigma_pct", "bound_9973_pct", "slot_mean_pct",
               "slot_sigma_pct", "slot_bound_9973_pct"], budget_rows)
    usable_rows = usable_range(typical, sigmas, np.random.default_rng(SEED))
    write_csv(out / "usable_range.csv",
              ["dark_reading", "temp_c", "low_dbm", "high_dbm", "bound_m35_db", "bound_m30_db",
               "bound_m25_db", "bound_m20_db"], usable_rows)

    for name, rows in (("power", power_rows), ("temperature", temperature_rows),
                       ("budget", budget_rows), ("input range", range_rows),
                       ("usable range, 1 dB", usable_rows)):
        print(f"# {name}")
        for row in rows:
            print("  ".join(f"{v:9.4g}" if isinstance(v, float) else f"{v!s:>9}" for v in row))


if __name__ == "__main__":
    main()
