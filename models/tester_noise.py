#!/usr/bin/env python3
# ==============================================================================
# tester_noise.py                      wafer-sort windows against reading noise
# ==============================================================================
# Run by the sign-off after each run of benches/tester_noise.sp, in its run
# folder, from the project's root.

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from reading_noise import Reading, difference, half_width, load_spectrum, outside, sigma

ROOT      = Path(__file__).resolve().parents[1]
PROCEDURE = ROOT / "benches" / "tester_procedure.inc"

# A single reading is judged against the die's value over the sort, so its
# flicker is taken from 0.1 Hz up.
BAND_FROM = 0.1

# access resistors, rppd of 100 kohm within 20%, and the tip resistors' 0.1%
ACCESS     = 100e3
ACCESS_TOL = 0.2
TIP_TOL    = 1e-3

# ------------------------------------------------------------------------------
# Good die's edge in each window
# ------------------------------------------------------------------------------
# Offset: the offset row's mean and 3 sigma, 1.71 mV input-referred (sign-off
# run of 1b1c624), at the output.
OFFSET_EDGE = 10 * 1.71e-3

# Gain: the test gain's largest distance from 9.94 at sort, 27 C and 1.2 V
# (gain bench at tt, sort_fast and sort_slow, 9.9334 to 9.9418), the meter
# at its bound taking 100 kohm/100 Mohm, and the feedback string's and the
# divider's mismatch at their rows' 3 sigma limits (1.5% and 0.5%), added
# in quadrature.
GAIN_PROCESS   = 0.001
STRING_3SIGMA  = 0.015
DIVIDER_3SIGMA = 0.005

# Agreement: the high pair's gain over the low pair's, largest at sort
# (gain bench, bend_pct, 0.045%).
AGREE_EDGE = 0.0005

# dark reading over 300 samples at tt, input-referred (offset bench, 2257aed)
DARK_MEAN  = -0.05e-3
DARK_SIGMA = 3.49e-3

SPECTRA = ("offset_access", "gain_tout", "gain_tref", "dark_access", "dark_adc")

NUMBER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with its scale suffix, such as 300u or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_procedure(path=PROCEDURE):
    """Every .param of the procedure's file, each name once."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().lstrip().startswith(".param"):
            continue
        match = NUMBER.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        values[name] = spice_number(value)
    return values


def read_spectra(folder):
    return {name: load_spectrum(Path(folder) / f"{name}.txt") for name in SPECTRA}


def read_reference(folder):
    """vref in gain mode from the deck's operating point."""
    values = Path(folder, "gain_levels.txt").read_text().split()
    numbers = [float(value) for value in values]
    if len(numbers) < 2:
        raise ValueError("gain_levels.txt holds too few values")
    return numbers[-1]


# ------------------------------------------------------------------------------
# Readings and windows
# ------------------------------------------------------------------------------

def tip_ratio(meter, access, tip):
    """Reading behind the tip resistor over the bypassed reading."""
    return (meter + access) / (meter + access + tip)


def one_sided_below(margin, deviation):
    """Probability that a normal noise falls more than margin below zero."""
    return 0.5 * math.erfc(margin / (deviation * math.sqrt(2)))


def checks(spectra, procedure, reference):
    """Noise of each reading that the procedure compares, and the rate at
    which that noise takes a good die at the edge of its window outside.
    The reference is vref in gain mode, on which the meter check of tref
    reads."""
    if not reference > 0:
        raise ValueError("vref must be positive")
    average = procedure["taverage"]
    spacing = procedure["twait"] + average
    gain_step = 0.1 * (procedure["tin2"] - procedure["tin1"])
    if abs(procedure["tin3"] - 2 * procedure["tin2"] + procedure["tin1"]) > 1e-9:
        raise ValueError("the tin levels must be evenly spaced")
    nominal = procedure["gain_nominal"]
    result = {}

    # offset mode, one reading
    offset = sigma(*spectra["offset_access"], [Reading(1, 0, average)], BAND_FROM)
    result["offset_sigma_uv"] = 1e6 * offset
    result["offset_rate_pct"] = 100 * outside(OFFSET_EDGE, procedure["offset_window"], offset)

    # gain mode, each pair and the two pairs' difference, relative
    tout = spectra["gain_tout"]
    pair = sigma(*tout, difference(average, spacing)) / (gain_step * nominal)
    bend = sigma(*tout, [Reading(1, 0, average), Reading(-2, spacing, average),
                         Reading(1, 2 * spacing, average)]) / (gain_step * nominal)
    edge = (GAIN_PROCESS + ACCESS / procedure["rbound"]
            + math.hypot(STRING_3SIGMA, DIVIDER_3SIGMA))
    result["gain_sigma_pct"] = 100 * pair
    result["gain_edge_pct"] = 100 * edge
    result["gain_rate_pct"] = 100 * outside(edge, procedure["gain_window"], pair)
    result["agree_sigma_pct"] = 100 * bend
    result["agree_rate_pct"] = 100 * outside(AGREE_EDGE, procedure["agree_window"], bend)

    # meter check on each pin, behind the tip resistors after the top level
    lag = average + procedure["ttip"]
    good = tip_ratio(procedure["rbound"], ACCESS * (1 - ACCESS_TOL),
                     procedure["rtip"] * (1 + TIP_TOL))
    low = tip_ratio(0.9 * procedure["rbound"], ACCESS * (1 + ACCESS_TOL),
                    procedure["rtip"] * (1 - TIP_TOL))
    levels = {"out": procedure["tin3"], "ref": reference}
    for pin, spectrum in (("out", "gain_tout"), ("ref", "gain_tref")):
        level = levels[pin]
        noise = good * sigma(*spectra[spectrum], difference(average, lag)) / level
        result[f"meter_{pin}_sigma_ppm"] = 1e6 * noise
        result[f"meter_{pin}_rate_pct"] = 100 * one_sided_below(good - procedure["ratio_floor"], noise)
        result[f"meter_{pin}_caught_pct"] = 100 * (1 - one_sided_below(procedure["ratio_floor"] - low,
                                                                        noise))
    result["meter_bound_ratio"] = good
    result["meter_low_ratio"] = low

    # normal mode, the dark window and the stored reading at the ADC
    dark = sigma(*spectra["dark_access"], [Reading(1, 0, average)], BAND_FROM)
    spread = 10 * DARK_SIGMA
    centre = 10 * DARK_MEAN
    window = procedure["dark_window"]
    result["dark_sigma_uv"] = 1e6 * dark
    result["dark_reject_pct"] = 100 * outside(centre, window, math.hypot(spread, dark))
    result["dark_noise_reject_pct"] = result["dark_reject_pct"] - 100 * outside(centre, window, spread)
    result["stored_sigma_uv"] = 1e6 * sigma(*spectra["dark_adc"], [Reading(1, 0, average)], BAND_FROM)
    return result


def worst(rates):
    """Name and value of the largest rate."""
    if not rates:
        raise ValueError("no rates")
    name = max(rates, key=lambda key: rates[key])
    return name, rates[name]


def main(folder):
    procedure = read_procedure()
    result = checks(read_spectra(folder), procedure, read_reference(folder))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    rates = {name: value for name, value in result.items()
             if name.endswith("_rate_pct")}
    name, value = worst(rates)
    print(f"false_fail_pct = {value:.6g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
