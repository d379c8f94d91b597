# =============================================================================
# test_reading_noise.py               noise of averaged readings from a spectrum
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "models"))

from reading_noise import (Reading, difference, half_width, load_spectrum, outside, sigma,
                           variance)

FREQ = np.logspace(-6, 8, 141)


def white(level=1e-6):
    return FREQ, np.full_like(FREQ, level)


def flicker(at_one_hertz=1e-4):
    return FREQ, at_one_hertz / np.sqrt(FREQ)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("length", [50e-6, 1e-3])
def test_white_reading_is_the_density_over_twice_its_length(length):
    assert variance(*white(), [Reading(1, 0, length)]) == pytest.approx(1e-12 / (2 * length),
                                                                        rel=0.005)


def test_white_readings_apart_add_their_variances():
    assert variance(*white(), difference(1e-3, 3e-3)) == pytest.approx(1e-12 / 1e-3, rel=0.005)


def test_flicker_difference_of_adjacent_readings_is_four_ln2_k():
    # Allan variance of flicker: half the mean square difference is 2 ln2 K
    assert variance(*flicker(), difference(1e-3, 1e-3)) == pytest.approx(
        4 * math.log(2) * 1e-8, rel=0.01)


def test_flicker_difference_does_not_fall_with_averaging():
    short = sigma(*flicker(), difference(1e-4, 1e-4))
    long = sigma(*flicker(), difference(1e-2, 1e-2))
    assert long == pytest.approx(short, rel=0.02)


def test_weights_and_signs():
    single = variance(*white(), [Reading(1, 0, 1e-3)])
    twice = variance(*white(), [Reading(2, 0, 1e-3)])
    same = variance(*white(), [Reading(1, 0, 1e-3), Reading(1, 0, 1e-3)])
    cancelled = variance(*white(), [Reading(1, 0, 1e-3), Reading(-1, 0, 1e-3)])
    assert twice == pytest.approx(4 * single, rel=1e-6)
    assert same == pytest.approx(4 * single, rel=1e-3)
    assert cancelled < 1e-3 * single


def test_flicker_single_reading_grows_by_a_decade_from_its_band():
    # each decade of 1/f adds K ln 10
    wide = variance(*flicker(), [Reading(1, 0, 1e-3)], band_from=1e-4)
    narrow = variance(*flicker(), [Reading(1, 0, 1e-3)], band_from=1e-3)
    assert wide - narrow == pytest.approx(1e-8 * math.log(10), rel=0.01)


def test_outside_a_window():
    assert outside(0.0, 3.2905, 1.0) == pytest.approx(1e-3, rel=1e-3)
    assert outside(1.0, 2.0, 1.0) == pytest.approx(outside(-1.0, 2.0, 1.0), rel=1e-12)
    assert outside(1.0, 2.0, 1.0) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2))
                                                   + 0.5 * math.erfc(3 / math.sqrt(2)), rel=1e-9)
    assert half_width(0.0, 1.0, 1e-3) == pytest.approx(3.2905, rel=1e-4)
    assert half_width(2.0, 1.0, 1e-3) == pytest.approx(2.0 + 3.0902, rel=1e-3)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_spectrum_short_of_the_band_fails():
    freq, density = white()
    with pytest.raises(ValueError, match="ends at"):
        variance(freq[:100], density[:100], [Reading(1, 0, 1e-6)])
    with pytest.raises(ValueError, match="starts at"):
        variance(freq, density, [Reading(1, 0, 1e-3)], band_from=1e-9)


def test_readings_too_far_apart_for_one_grid_fail():
    with pytest.raises(ValueError, match="apart"):
        variance(*white(), difference(50e-6, 86400.0))


def test_garbled_spectra_fail(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e0  1.0e-6\n 1.0e1  nan\n")
    with pytest.raises(ValueError):
        load_spectrum(path)
    path.write_text(" 1.0e0  1.0e-6\n 1.0e1  oops\n")
    with pytest.raises(ValueError):
        load_spectrum(path)
    path.write_text(" 1.0e1  1.0e-6\n 1.0e0  1.0e-6\n")
    with pytest.raises(ValueError, match="rise"):
        load_spectrum(path)
    with pytest.raises(OSError):
        load_spectrum(tmp_path / "missing.txt")


def test_reading_needs_a_length():
    with pytest.raises(ValueError):
        Reading(1, 0, 0)
    with pytest.raises(ValueError):
        variance(*white(), [])
