# ==============================================================================
# test_estimate_noise.py               noise of the readings in the estimate
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "models"))

from model_bench import (CURVES, POWERS_DBM, READINGS, SPECTRUM_FILE,  # noqa: E402
                         load_figures, network_names, transient_name)
from reading_noise import Reading, load_spectrum, variance  # noqa: E402
from records import (AGES_S, FRAME_S, MISSION_S, SLOT_READINGS, STORED_S,  # noqa: E402
                     YEAR_S, ReadingNoise, reading_noise, slot_readings, slot_variance,
                     stored_variance)

FREQ    = np.logspace(-10, 8, 181)
WHITE   = 1e-6
FLICKER = 2e-8

# A boxcar over a one-sided 1/f density K/f, integrated from f_low, has the
# variance K (ln(1/(f_low T)) + OFFSET).
OFFSET = 1.5 - np.euler_gamma - math.log(2 * math.pi)


def white(density=WHITE):
    return FREQ, np.full(FREQ.size, density)


def flicker(power=FLICKER):
    return FREQ, np.sqrt(power / FREQ)


def flicker_combination(readings, power=FLICKER):
    """Variance of readings whose weights sum to zero on K/f noise, from
    the covariance -K ln|t| of the flicker between the readings. A reading
    with itself averages ln|u| over the triangle of its own window, which
    gives ln T - 3/2."""
    total = 0.0
    for first in readings:
        for second in readings:
            lag = abs(first.centre - second.centre)
            log = math.log(first.length) - 1.5 if lag == 0 else math.log(lag)
            total += first.weight * second.weight * log
    return -power * total


# ------------------------------------------------------------------------------
# White noise
# ------------------------------------------------------------------------------

def test_white_reading_is_density_squared_over_twice_its_length():
    for length in (MISSION_S, STORED_S):
        assert variance(*white(), [Reading(1.0, 0.0, length)]) == pytest.approx(
            WHITE**2 / (2 * length), rel=2e-3)


def test_slot_combination_on_white_noise_adds_a_sixteenth():
    expected = WHITE**2 / (2 * MISSION_S) * (1 + 1 / SLOT_READINGS)
    assert slot_variance(white()) == pytest.approx(expected, rel=2e-3)


def test_stored_difference_on_white_noise_adds_both_readings():
    expected = WHITE**2 / (2 * MISSION_S) + WHITE**2 / (2 * STORED_S)
    assert stored_variance(white(), white()) == pytest.approx(expected, rel=2e-3)


def test_stored_difference_takes_each_reading_from_its_own_spectrum():
    hot, sort = white(3 * WHITE), white(WHITE)
    assert stored_variance(hot, sort) == pytest.approx(
        (3 * WHITE)**2 / (2 * MISSION_S) + WHITE**2 / (2 * STORED_S), rel=2e-3)
    assert stored_variance(sort, hot) == pytest.approx(
        WHITE**2 / (2 * MISSION_S) + (3 * WHITE)**2 / (2 * STORED_S), rel=2e-3)


# ------------------------------------------------------------------------------
# Flicker
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("age", ["day", "year", "ten years"])
def test_stored_difference_on_flicker_is_the_exact_difference(age):
    readings = [Reading(1.0, AGES_S[age], MISSION_S), Reading(-1.0, 0.0, STORED_S)]
    expected = flicker_combination(readings)
    assert stored_variance(flicker(), flicker(), AGES_S[age]) == pytest.approx(expected, rel=0.01)


def test_stored_difference_grows_by_a_fixed_step_each_decade():
    step = stored_variance(flicker(), flicker(), 10 * YEAR_S) - stored_variance(
        flicker(), flicker(), YEAR_S)
    assert step == pytest.approx(2 * FLICKER * math.log(10), rel=0.01)


@pytest.mark.parametrize("frame", [0.5e-3, FRAME_S])
def test_slot_combination_on_flicker_cancels_the_common_drift(frame):
    readings = slot_readings(frame)
    assert sum(reading.weight for reading in readings) == pytest.approx(0.0, abs=1e-12)
    assert [reading.centre for reading in readings[:3]] == pytest.approx([0.0, -frame, -2 * frame])
    assert slot_variance(flicker(), frame) == pytest.approx(flicker_combination(readings),
                                                            rel=5e-3)


def test_slot_combination_grows_with_the_frame():
    assert slot_variance(flicker(), 2.5e-3) > 1.1 * slot_variance(flicker(), 0.5e-3)


# ------------------------------------------------------------------------------
# Noise against temperature
# ------------------------------------------------------------------------------

def test_reading_noise_is_interpolated_and_keeps_the_two_cases_apart():
    noise = ReadingNoise(temps_c=(0.0, 27.0, 100.0), stored_v=(1.0, 2.0, 4.0),
                         slot_v=(10.0, 20.0, 40.0))
    assert noise.at(13.5) == pytest.approx(1.5)
    assert noise.at(13.5, slot=True) == pytest.approx(15.0)
    assert noise.at(63.5) == pytest.approx(3.0)
    assert noise.at(100.0, slot=True) == pytest.approx(40.0)
    for temp in (-1.0, 101.0):
        with pytest.raises(ValueError):
            noise.at(temp)


@pytest.mark.parametrize("temps, stored, slot", [
    ((27.0, 0.0), (1.0, 1.0), (1.0, 1.0)),
    ((27.0,), (1.0,), (1.0,)),
    ((0.0, 27.0), (1.0, np.nan), (1.0, 1.0)),
    ((0.0, 27.0), (1.0, 1.0), (-1.0, 1.0)),
    ((0.0, 27.0), (1.0, 1.0, 1.0), (1.0, 1.0)),
])
def test_bad_reading_noise_fails(temps, stored, slot):
    with pytest.raises(ValueError):
        ReadingNoise(temps_c=temps, stored_v=stored, slot_v=slot)


def test_stored_reading_is_taken_at_the_sort_temperature():
    spectra = {0.0: white(2 * WHITE), 27.0: white(WHITE), 100.0: white(4 * WHITE)}
    noise = reading_noise(spectra)
    for temp, scale in ((0.0, 2), (27.0, 1), (100.0, 4)):
        stored = (scale * WHITE)**2 / (2 * MISSION_S) + WHITE**2 / (2 * STORED_S)
        slot = (scale * WHITE)**2 / (2 * MISSION_S) * (1 + 1 / SLOT_READINGS)
        assert noise.at(temp) == pytest.approx(math.sqrt(stored), rel=2e-3)
        assert noise.at(temp, slot=True) == pytest.approx(math.sqrt(slot), rel=2e-3)


# ------------------------------------------------------------------------------
# Spectrum files
# ------------------------------------------------------------------------------

def write_spectrum(path, freq=FREQ, density=None):
    density = np.sqrt(FLICKER / freq) if density is None else density
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(freq, density)))


def test_spectrum_file_is_read_as_written(tmp_path):
    write_spectrum(tmp_path / SPECTRUM_FILE)
    freq, density = load_spectrum(tmp_path / SPECTRUM_FILE)
    assert freq[0] == pytest.approx(1e-10) and freq[-1] == pytest.approx(1e8)
    assert density[100] == pytest.approx(math.sqrt(FLICKER), rel=1e-9)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "",
    " 1.0e-10  1.0e-3\n",
    " 1.0e-10  1.0e-3\n 1.0e-9  volts\n",
    " 1.0e-10  1.0e-3\n 1.0e-9  nan\n",
    " 1.0e-10  1.0e-3  0\n 1.0e-9  1.0e-3  0\n",
    " 1.0e-9  1.0e-3\n 1.0e-10  1.0e-3\n",
    " 1.0e-10  1.0e-3\n 1.0e-9  0\n",
])
def test_a_garbled_spectrum_fails(tmp_path, text):
    (tmp_path / SPECTRUM_FILE).write_text(text)
    with pytest.raises(ValueError):
        load_spectrum(tmp_path / SPECTRUM_FILE)


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        load_spectrum(tmp_path / SPECTRUM_FILE)


def short_of(low, high):
    freq = np.logspace(math.log10(low), math.log10(high), 50)
    return freq, np.sqrt(FLICKER / freq)


def test_a_spectrum_that_starts_too_high_fails():
    short = short_of(1e-9, 1e8)
    with pytest.raises(ValueError):
        slot_variance(short)
    with pytest.raises(ValueError):
        stored_variance(short, flicker())
    with pytest.raises(ValueError):
        stored_variance(flicker(), short)


def test_a_spectrum_that_stops_below_the_mission_reading_fails():
    # 200 over the 50 us reading is 4 MHz, while the 1 ms stored reading
    # needs only 200 kHz
    short = short_of(1e-10, 1e6)
    with pytest.raises(ValueError):
        slot_variance(short)
    with pytest.raises(ValueError):
        stored_variance(short, flicker())
    assert stored_variance(flicker(), short) == pytest.approx(
        stored_variance(flicker(), flicker()), rel=1e-3)


def model_run(folder):
    """A run folder of the model bench with every figure at 1."""
    folder.mkdir()
    (folder / "network.log").write_text("".join(f"{name} = 1\n" for name in network_names()))
    for name, names in READINGS.items():
        (folder / f"{name}.log").write_text("".join(f"{n} = 1\n" for n in names))
    for power in POWERS_DBM:
        (folder / f"{transient_name(power)}.log").write_text(
            "".join(f"{n} = 1\n" for n in READINGS["dark"]))
    for name in CURVES:
        (folder / f"{name}.txt").write_text("".join(f"{i} {i + 1}\n" for i in range(6)))
    write_spectrum(folder / SPECTRUM_FILE)
    return folder


def test_model_run_carries_its_spectrum(tmp_path):
    figures = load_figures(model_run(tmp_path / "tt"))
    freq, density = figures["output_noise"]
    assert freq.size == FREQ.size and density[0] == pytest.approx(math.sqrt(FLICKER / 1e-10))


def test_model_run_without_a_good_spectrum_fails(tmp_path):
    folder = model_run(tmp_path / "tt")
    (folder / SPECTRUM_FILE).write_text(" 1.0e-10  1.0e-3\n 1.0e-9  nan\n")
    with pytest.raises(ValueError):
        load_figures(folder)
    (folder / SPECTRUM_FILE).unlink()
    with pytest.raises(OSError):
        load_figures(folder)
