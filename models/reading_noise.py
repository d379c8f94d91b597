# ==============================================================================
# reading_noise.py                     noise of averaged readings from a spectrum
# ==============================================================================

import math

import numpy as np

# Linear grid step against the longest lag or reading, and the highest
# frequency against the shortest reading. Above it the response is taken at
# its mean over each period.
STEPS_PER_LAG   = 20
REACH           = 200
POINTS_A_DECADE = 200
LARGEST_GRID    = 20_000_000


class Reading:
    """One reading: a weight, its window's centre in seconds and its
    averaging time (a boxcar)."""

    def __init__(self, weight, centre, length):
        if not length > 0:
            raise ValueError(f"averaging time must be positive, not {length!r}")
        self.weight = float(weight)
        self.centre = float(centre)
        self.length = float(length)


def load_spectrum(path):
    """Frequency and noise density (V/rtHz) from a two-column wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ValueError(f"{path}: not a two-column spectrum ({problem})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and two rows at least")
    return check_spectrum(data[:, 0], data[:, 1])


def check_spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.ndim != 1 or freq.size < 2:
        raise ValueError("frequency and density must be matching vectors")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum holds a value that is not a number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(density <= 0):
        raise ValueError("noise densities must be positive")
    return freq, density


def _power(freq, density, grid):
    """One-sided power density on the grid, interpolated log against log."""
    return np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(density)))


def _response(grid, readings):
    """Squared magnitude of the combined readings' response."""
    total = np.zeros(grid.shape, dtype=complex)
    for reading in readings:
        total += (reading.weight * np.sinc(grid * reading.length)
                  * np.exp(-2j * np.pi * grid * reading.centre))
    return np.abs(total) ** 2


def variance(freq, density, readings, band_from=None):
    """Variance (V^2) of the weighted sum of boxcar readings of a stationary
    noise with the given one-sided density, integrated from band_from (the
    spectrum's first frequency when not given) upwards.

    The spectrum must reach both ends of the band that the readings need.
    """
    freq, density = check_spectrum(freq, density)
    readings = list(readings)
    if not readings:
        raise ValueError("no readings")
    low = freq[0] if band_from is None else float(band_from)
    if low < freq[0]:
        raise ValueError(f"the spectrum starts at {freq[0]:g} Hz, above the band's {low:g} Hz")

    centres = [reading.centre for reading in readings]
    longest = max(max(centres) - min(centres), max(r.length for r in readings))
    step = 1.0 / (STEPS_PER_LAG * longest)
    top = REACH / min(r.length for r in readings)
    if top > freq[-1]:
        raise ValueError(f"the spectrum ends at {freq[-1]:g} Hz, below the {top:g} Hz needed")

    if (top - low) / step > LARGEST_GRID:
        raise ValueError("the readings lie too far apart against their length for one grid; "
                         "take readings that far apart as independent above 1/interval")

    # logarithmic grid below the first linear step, linear above it
    pieces = []
    if low < step:
        decades = math.log10(step / low)
        count = max(2, int(math.ceil(decades * POINTS_A_DECADE)) + 1)
        pieces.append(np.logspace(math.log10(low), math.log10(step), count))
        start = step
    else:
        start = low
    if top > start:
        pieces.append(np.arange(start, top + step, step))
    grid = np.unique(np.concatenate(pieces))
    integral = np.trapezoid(_power(freq, density, grid) * _response(grid, readings), grid)

    # Above the grid every sine is taken at its mean. A pair of readings
    # keeps a term only where their edges coincide.
    end = grid[-1]
    if end < freq[-1]:
        tail = np.logspace(math.log10(end), math.log10(freq[-1]), 400)
        coefficient = sum(first.weight * second.weight * _edge_term(first, second)
                          for first in readings for second in readings)
        integral += coefficient / np.pi ** 2 * np.trapezoid(_power(freq, density, tail) / tail ** 2, tail)
    return float(integral)


def _edge_term(first, second):
    """Mean of sin(a) sin(b) cos(c) over frequency, a and b the two
    readings' half phases and c their lag's, over the lengths' product."""
    lag = 2 * (first.centre - second.centre)
    tolerance = 1e-9 * max(first.length, second.length)
    terms = 0.0
    for sign, spread in ((1, first.length - second.length), (-1, first.length + second.length)):
        for shifted in (spread - lag, spread + lag):
            if abs(shifted) < tolerance:
                terms += sign
    return 0.25 * terms / (first.length * second.length)
    return float(integral)


def sigma(freq, density, readings, band_from=None):
    return math.sqrt(variance(freq, density, readings, band_from))


def difference(length, spacing):
    """Two readings of equal length, the later less the earlier, whose
    windows start spacing apart."""
    return [Reading(-1.0, 0.0, length), Reading(1.0, spacing, length)]


def outside(offset, half_width, deviation):
    """Probability that a reading of a normal noise with the given deviation
    about a value offset from a window's centre falls outside a window of the
    given half width."""
    if not half_width > 0 or not deviation > 0:
        raise ValueError("half width and deviation must be positive")
    high = (half_width - offset) / deviation
    low = (half_width + offset) / deviation
    return 0.5 * (math.erfc(high / math.sqrt(2)) + math.erfc(low / math.sqrt(2)))


def half_width(offset, deviation, rate):
    """Smallest half width about the centre for which a reading offset from
    the centre falls outside with at most the given rate."""
    if not 0 < rate < 1:
        raise ValueError("the rate must lie between 0 and 1")
    low, high = abs(offset), abs(offset) + 20 * deviation
    for _ in range(200):
        middle = 0.5 * (low + high)
        if outside(offset, middle, deviation) > rate:
            low = middle
        else:
            high = middle
    return high
