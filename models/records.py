#!/usr/bin/env python3
# ==============================================================================
# records.py                           model records over power and temperature
# ==============================================================================
# Reads the model bench's runs and the power points that make model-records
# leaves under build/records, and writes the curves and the error budget.

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_bench import channel_from, detector_fall, load_figures
from power_points import POWERS_DBM as POINTS_DBM, label
from reading_noise import Reading, check_spectrum, variance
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

# Readings of vout - vref, each a boxcar average. The dark reading is stored
# at wafer sort, and the mission reading comes AGE_S later. The kit's flicker
# model is taken as 1/f down to 1/AGE_S and below, far under any frequency
# that it was fitted at.
YEAR_S    = 365.25 * 86400.0
MISSION_S = 50e-6
STORED_S  = 1e-3
AGE_S     = YEAR_S
AGES_S    = {"day": 86400.0, "year": YEAR_S, "ten years": 10 * YEAR_S}

# The receive slot's dark reading, taken once the output is back within
# 10 uV of dark at the input (dark_slot bench), and held to that bound. The
# residue moves only as the die's temperature does, so the loop averages the
# dark readings of 16 slots, each as long as a signal reading. A 5G FR2 TDD
# pattern repeats every 0.5 to 2.5 ms. The slowest leaves the most flicker
# between the readings.
SLOT_RECOVERY_V = 10e-6
SLOT_READINGS   = 16
FRAME_S         = 2.5e-3
FRAMES_S        = (0.5e-3, 2.5e-3)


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
# Noise of the readings
# ------------------------------------------------------------------------------

def flicker_band(age_s):
    """Lower edge from which two readings age_s apart add as independent
    readings on 1/f noise."""
    return 1.0 / (2 * math.pi * math.exp(np.euler_gamma) * age_s)


def check_reach(spectrum):
    """A spectrum that reaches the slowest flicker that any combination of
    readings needs."""
    freq, density = check_spectrum(*spectrum)
    lowest = flicker_band(max(AGES_S.values()))
    if freq[0] > lowest:
        raise ValueError(f"the output noise starts at {freq[0]:g} Hz, above the {lowest:g} Hz needed")
    return freq, density


def reading_variance(spectrum, length_s, band_hz):
    """Variance of one reading of this length, from band_hz upwards."""
    return variance(*check_reach(spectrum), [Reading(1.0, 0.0, length_s)], band_hz)


def stored_variance(mission, sort, age_s=AGE_S):
    """Variance of the mission reading less the dark reading stored at wafer
    sort, age_s earlier, each from its own spectrum (V/rtHz at the output).
    Flicker slower than about 1/age_s moves both readings alike and
    cancels, and the two are independent above it. On 1/f noise the exact
    difference equals the sum of the two readings' variances taken from
    1/(2 pi e^gamma age_s), which is used here."""
    band = flicker_band(age_s)
    return reading_variance(mission, MISSION_S, band) + reading_variance(sort, STORED_S, band)


def slot_readings(frame_s=FRAME_S):
    """The mission reading less the mean of the dark readings of the
    receive slots before it, the latest one frame earlier."""
    dark = [Reading(-1.0 / SLOT_READINGS, -k * frame_s, MISSION_S)
            for k in range(1, SLOT_READINGS + 1)]
    return [Reading(1.0, 0.0, MISSION_S)] + dark


def slot_variance(spectrum, frame_s=FRAME_S):
    """Variance of the mission reading less the slots' mean dark reading."""
    return variance(*check_reach(spectrum), slot_readings(frame_s))


@dataclass(frozen=True)
class ReadingNoise:
    """Output noise (V rms) of the estimate's readings at the model runs'
    temperatures: the mission reading less the stored dark reading, and
    the mission reading less the slots' mean. Between the runs the noise
    is interpolated in temperature."""
    temps_c:  tuple
    stored_v: tuple
    slot_v:   tuple

    def __post_init__(self):
        temps = np.asarray(self.temps_c, dtype=float)
        if temps.size < 2 or np.any(np.diff(temps) <= 0):
            raise ValueError("the noise needs two or more rising temperatures")
        for values in (self.stored_v, self.slot_v):
            values = np.asarray(values, dtype=float)
            if values.shape != temps.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError("the noise needs one finite, non-negative value a temperature")

    def at(self, temp_c, slot=False):
        if not self.temps_c[0] <= temp_c <= self.temps_c[-1]:
            raise ValueError(f"{temp_c:g} C lies outside the runs' {self.temps_c[0]:g} to "
                             f"{self.temps_c[-1]:g} C")
        return float(np.interp(temp_c, self.temps_c, self.slot_v if slot else self.stored_v))


def reading_noise(spectra, sort_c=CALIBRATION[1]):
    """The readings' noise from each run's output spectrum, keyed by its
    temperature. The stored reading is taken at the sort temperature."""
    temps = sorted(spectra)
    sort = spectra[sort_c]
    return ReadingNoise(
        temps_c=tuple(temps),
        stored_v=tuple(math.sqrt(stored_variance(spectra[t], sort)) for t in temps),
        slot_v=tuple(math.sqrt(slot_variance(spectra[t])) for t in temps))


def noise_record(spectra, gains, sort_c=CALIBRATION[1]):
    """Each reading's noise at each run, at the output and at the input."""
    sort = spectra[sort_c]
    rows = []
    for temp in sorted(spectra):
        spectrum = spectra[temp]
        readings = [("mission", "from a year", reading_variance(spectrum, MISSION_S, flicker_band(AGE_S))),
                    ("stored", "from a year", reading_variance(sort, STORED_S, flicker_band(AGE_S)))]
        readings += [("stored difference", f"{name} apart", stored_variance(spectrum, sort, age))
                     for name, age in AGES_S.items()]
        readings += [("slot combination", f"{1e3 * frame:g} ms frame", slot_variance(spectrum, frame))
                     for frame in FRAMES_S]
        for reading, span, value in readings:
            output = 1e6 * math.sqrt(value)
            rows.append((temp, reading, span, output, output / gains[temp]))
    return rows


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


def die_draws(sigmas, rng):
    """One draw of every die's spreads for the Monte Carlo.

    Each die draws its dark residue at 100 C (input-referred, after the
    27 C reading), its normal-mode gain against the nominal gain that the
    chip divides by, its responsivity at 27 C against the stored one
    (process), and its reference current's error, which moves the
    responsivity by reference_slope times as much. Supply ripple enters at
    its stated amplitude with a random phase. The noise of the mission
    reading less its dark reading is drawn in units of its sigma, once for
    the stored reading and once for the slots' mean.
    """
    draws = {
        "residue":      rng.normal(sigmas["residue_mean_v"], sigmas["residue_v"], SAMPLES),
        "gain":         rng.normal(0.0, sigmas["gain"], SAMPLES),
        "ripple":       sigmas["ripple_v"] * np.cos(rng.uniform(0, 2 * np.pi, SAMPLES)),
        "stored_noise": rng.normal(0.0, 1.0, SAMPLES),
    }
    process = rng.normal(0.0, sigmas.get("process", 0.0), SAMPLES)
    reference = rng.normal(0.0, sigmas.get("reference", 0.0), SAMPLES)
    draws["factor"] = (1.0 + process) * (1.0 + sigmas.get("reference_slope", 0.0) * reference)
    draws["slot_noise"] = rng.normal(0.0, 1.0, SAMPLES)
    return draws


def die_errors(channel, draws, noise, power_w, temp_c, slot=False):
    """Relative error of every die's estimate at one power and temperature.

    With the dark reading stored at 27 C, the residue grows in proportion
    to the step from 27 C, as a current-ratio error's n V_T ln(ratio) does.
    With a dark reading in each receive slot the residue drops out, and
    the slot's reading leaves its recovery bound, towards the signal.
    """
    calibration = (float(dbm_to_watt(CALIBRATION[0])), CALIBRATION[1])
    if slot:
        offset = SLOT_RECOVERY_V
        noise_v = noise.at(temp_c, slot=True) * draws["slot_noise"]
    else:
        offset = (temp_c - CALIBRATION[1]) / (100.0 - CALIBRATION[1]) * draws["residue"]
        noise_v = noise.at(temp_c) * draws["stored_noise"]
    errors = channel.estimate_error(power_w, temp_c, calibration=calibration, offset_v=offset,
                                    gain_error=draws["gain"], ripple_v=draws["ripple"],
                                    noise_v=noise_v)
    return (1.0 + errors) * draws["factor"] - 1.0


def budget(channel, sigmas, noise, rng):
    """Monte Carlo of the power estimate's error at -25 dBm over 0 to 100 C,
    with the 27 C dark reading and then with a dark reading in each
    receive slot."""
    watts = float(dbm_to_watt(-25.0))
    draws = die_draws(sigmas, rng)
    rows = []
    for temp in TEMPS_C:
        drift = channel.estimate_error(watts, temp, calibration=(watts, CALIBRATION[1]))
        row = [temp, 100 * drift]
        for slot in (False, True):
            errors = die_errors(channel, draws, noise, watts, temp, slot)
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


def usable_range(channel, sigmas, noise, rng):
    """Span of power in which 99.73% of dies estimate within 1 dB, at each
    temperature, with the 27 C dark reading and with a dark reading in
    each receive slot. Where the dies miss 1 dB at -25 dBm already, there
    is no span, and its ends are written as none."""
    draws = die_draws(sigmas, rng)
    rows = []
    for slot in (False, True):
        for temp in RANGE_TEMPS_C:
            bound = []
            for power in RANGE_DBM:
                errors = die_errors(channel, draws, noise, float(dbm_to_watt(power)), temp, slot)
                bound.append(np.percentile(error_db(errors), COVERAGE, method="higher"))
            at = {p: b for p, b in zip(RANGE_DBM, bound)}
            if at[CALIBRATION[0]] > ERROR_DB:
                low = high = "none"
            else:
                low, high = usable_span(RANGE_DBM, bound, ERROR_DB)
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
    figures = {temp: load_figures(Path(arguments.model) / name) for name, temp in runs.items()}
    channels = {temp: channel_from(figures[temp], temp) for temp in figures}
    typical = channels[CALIBRATION[1]]
    transistors = {temp: detector_fall(figures[temp], -25.0) / float(dbm_to_watt(-25.0))
                   for temp in figures}
    spectra = {temp: figures[temp]["output_noise"] for temp in figures}
    noise = reading_noise(spectra)
    noise_rows = noise_record(spectra, {temp: channels[temp].readout.gain() for temp in channels})
    write_csv(out / "reading_noise.csv", ["temp_c", "reading", "span", "output_uv", "input_uv"],
              noise_rows)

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
    budget_rows = budget(typical, sigmas, noise, np.random.default_rng(SEED))
    write_csv(out / "error_budget.csv",
              ["temp_c", "drift_pct", "mean_pct", "sigma_pct", "bound_9973_pct", "slot_mean_pct",
               "slot_sigma_pct", "slot_bound_9973_pct"], budget_rows)
    usable_rows = usable_range(typical, sigmas, noise, np.random.default_rng(SEED))
    write_csv(out / "usable_range.csv",
              ["dark_reading", "temp_c", "low_dbm", "high_dbm", "bound_m35_db", "bound_m30_db",
               "bound_m25_db", "bound_m20_db"], usable_rows)

    for name, rows in (("power", power_rows), ("temperature", temperature_rows),
                       ("reading noise, uV", noise_rows),
                       ("budget", budget_rows), ("input range", range_rows),
                       ("usable range, 1 dB", usable_rows)):
        print(f"# {name}")
        for row in rows:
            print("  ".join(f"{v:9.4g}" if isinstance(v, float) else f"{v!s:>9}" for v in row))


if __name__ == "__main__":
    main()
