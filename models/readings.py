# ==============================================================================
# readings.py                          readers and fits of the model's runs
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from sapdet_model import Diode

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """Values of 'name = number' lines, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not np.isfinite(found[name]):
            raise ValueError(f"{name} is not finite: {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing from the run: " + ", ".join(missing))
    return found


def phasor(figures, name):
    """A complex value printed as name_re and name_im."""
    return complex(figures[name + "_re"], figures[name + "_im"])


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def diode_from_curve(voltages, currents, current, temp_c):
    """A diode at its held current from a swept I-V curve."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or voltages.size < 5:
        raise ValueError("an I-V curve needs five or more points")
    if np.any(currents <= 0):
        raise ValueError("the I-V curve must carry positive current")
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(currents) <= 0):
        raise ValueError("the I-V curve must rise with voltage")
    if not currents[0] <= current <= currents[-1]:
        raise ValueError("the held current lies outside the curve")
    bias = np.interp(np.log(current), np.log(currents), voltages)
    return Diode(current=current, offsets=tuple(voltages - bias),
                 log_current=tuple(np.log(currents / current)), temp_c=temp_c)


def rectification_ratio(diode, swing, fall, temp_c):
    """Fall seen at 41 GHz over the curve's quasi-static fall at that swing."""
    if not swing > 0 or not fall > 0:
        raise ValueError("the detector block's swing and fall must be positive")
    ratio = fall / diode.quasi_static_shift(swing, temp_c)
    if not 0.5 < ratio < 2.0:
        raise ValueError(f"rectification ratio {ratio:.3g} is outside 0.5 to 2")
    return ratio


def read_wrdata(path):
    """Sweep and value columns of an ngspice wrdata file of one vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(values) != 2 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected two finite columns")
        rows.append(values)
    if len(rows) < 5:
        raise ValueError(f"{path}: too few rows")
    sweep, value = np.array(rows).T
    return sweep, value


def interpolate_output(shifts, outputs, shift):
    """Output at a detector shift, from a quadratic through DC points."""
    shifts = np.asarray(shifts, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if shifts.size < 3 or shifts.shape != outputs.shape:
        raise ValueError("three or more points are needed")
    if not shifts.min() <= shift <= shifts.max():
        raise ValueError("the shift lies outside the points")
    return float(np.polyval(np.polyfit(shifts, outputs, 2), shift))


def input_range(detector, readout, limit=0.01):
    """Largest detector shift that the readout passes within limit of its
    small-signal gain, from a DC sweep that moves the detector down.

    detector and readout are the sweep's det - foot and vout - vref. The
    chord gain at each point is held against the gain of the first step,
    and the first crossing of the limit is interpolated.
    """
    detector = np.asarray(detector, dtype=float)
    readout = np.asarray(readout, dtype=float)
    if detector.shape != readout.shape or detector.size < 3:
        raise ValueError("a range sweep needs three or more points of both readings")
    if not np.all(np.isfinite(detector)) or not np.all(np.isfinite(readout)):
        raise ValueError("the range sweep holds a value that is not finite")
    shift = detector[0] - detector
    change = readout[0] - readout
    if np.any(np.diff(shift) <= 0):
        raise ValueError("the detector must fall at every step of the sweep")
    small = change[1] / shift[1]
    if not small > 0:
        raise ValueError("the readout must fall with the detector")
    error = np.abs(change[1:] / (small * shift[1:]) - 1.0)
    outside = np.flatnonzero(error > limit)
    if outside.size == 0:
        raise ValueError("the readout stays within the limit over the whole sweep")
    k = outside[0] + 1
    before = 0.0 if k == 1 else error[k - 2]
    fraction = (limit - before) / (error[k - 1] - before)
    return float(shift[k - 1] + fraction * (shift[k] - shift[k - 1]))


def agreement_pct(model, transistor):
    """Signed error of the model against the transistors, in percent."""
    if transistor == 0 or not np.isfinite(model) or not np.isfinite(transistor):
        raise ValueError("agreement needs a finite, non-zero transistor figure")
    return 100.0 * (model - transistor) / transistor
