# ==============================================================================
# test_crest.py                        tests of the crest reading and model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "models"))

from crest import (CASES, FIGURES, Case, crest_db, envelope, model_error_pct,  # noqa: E402
                   power_ratio, read_bench, run_temperature, worst)
from sapdet_model import dbm_to_watt, envelope_shift  # noqa: E402


class Law:
    """A detector whose static shift is linear plus quadratic in power."""

    def __init__(self, linear, quadratic=0.0):
        self.linear, self.quadratic = linear, quadratic

    def detector_shift(self, power_w, temp_c=None):
        return self.linear * power_w + self.quadratic * power_w ** 2


# ------------------------------------------------------------------------------
# Envelopes
# ------------------------------------------------------------------------------

def test_two_tone_crest_is_3_01_db():
    power = envelope(Case("two", 2, 200e6))
    assert crest_db(power) == pytest.approx(3.0103, abs=1e-3)
    assert power_ratio(power) == pytest.approx(1.5, rel=1e-6)
    assert power.mean() == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("tones", [2, 4, 8, 16])
def test_equal_phase_tones_crest_is_10_log_n(tones):
    power = envelope(Case("equal", tones, 50e6))
    assert crest_db(power) == pytest.approx(10 * np.log10(tones), abs=1e-3)
    assert power_ratio(power) == pytest.approx((2 * tones ** 2 + 1) / (3 * tones), rel=1e-6)


def test_sixteen_tone_set_has_its_stated_crest():
    power = envelope(CASES[-1])
    assert crest_db(power) == pytest.approx(9.104, abs=2e-3)
    assert power_ratio(power) == pytest.approx(3.149, abs=2e-3)


def test_phases_must_match_tones():
    with pytest.raises(ValueError):
        envelope(Case("short", 4, 50e6, (0, 90, 180)))


@pytest.mark.parametrize("power", [[], [1.0], [1.0, -0.1], [1.0, np.nan], [0.0, 0.0]])
def test_crest_refuses_bad_envelopes(power):
    with pytest.raises(ValueError):
        crest_db(power)


# ------------------------------------------------------------------------------
# Quasi-static model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_square_law_reads_as_cw(case):
    assert model_error_pct(Law(1700.0), case, -25.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", CASES[1:], ids=lambda case: case.name)
@pytest.mark.parametrize("quadratic", [2e7, -2e7])
def test_quadratic_term_scales_with_power_ratio(case, quadratic):
    linear, watts = 1700.0, float(dbm_to_watt(-25.0))
    expected = 100 * quadratic * watts * (power_ratio(envelope(case)) - 1) / (linear + quadratic * watts)
    assert model_error_pct(Law(linear, quadratic), case, -25.0) == pytest.approx(expected, rel=1e-4)


def test_envelope_shift_of_known_envelope():
    shift = envelope_shift(Law(1000.0, 1e6), [0.0, 2e-3])
    assert shift == pytest.approx((1000.0 * 2e-3 + 1e6 * 4e-6) / 2, rel=1e-6)


@pytest.mark.parametrize("power", [[], [1e-3], [1e-3, -1e-4], [1e-3, np.inf], [0.0, 0.0],
                                   [[1e-3, 1e-3]]])
def test_envelope_shift_refuses_bad_envelopes(power):
    with pytest.raises(ValueError):
        envelope_shift(Law(1700.0), power)


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------

def test_worst_takes_largest_magnitude_in_either_order():
    assert worst({"tt": 1.0, "ff_hot": -3.0}) == ("ff_hot", -3.0)
    assert worst({"ff_hot": -3.0, "tt": 1.0}) == ("ff_hot", -3.0)
    assert worst({"tt": 2.0, "ss_cold": -1.0}) == ("tt", 2.0)
    assert worst({"ss_cold": -1.0, "tt": 2.0}) == ("tt", 2.0)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst({})


# ------------------------------------------------------------------------------
# Bench reader
# ------------------------------------------------------------------------------

def bench_log(folder, change=None, drop=None):
    figures = {"dark_drift_uv": -9.0}
    for index, case in enumerate(CASES):
        power = envelope(case)
        figures.update({f"{case.name}_vpw": 1700.0 + 10 * index,
                        f"{case.name}_error_pct": 0.6 * index,
                        f"{case.name}_creep_pct": 0.1,
                        f"{case.name}_crest_db": crest_db(power),
                        f"{case.name}_power_ratio": power_ratio(power),
                        f"{case.name}_power_mean_pct": 0.001})
    figures.update(change or {})
    lines = ["Circuit: sapdet reading against crest factor"]
    lines += [f"{name} = {value}" for name, value in figures.items() if name != drop]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_bench_reader_reads_each_case(tmp_path):
    bench = read_bench(bench_log(tmp_path))
    assert set(FIGURES) <= set(bench["eight"])
    assert bench["eight"]["vpw"] == 1720.0
    assert bench["sixteen"]["error_pct"] == pytest.approx(1.8)
    assert bench["dark_drift_uv"] == -9.0


@pytest.mark.parametrize("change, drop", [
    (None, "two_vpw"),
    ({"eight_error_pct": "nan"}, None),
    ({"sixteen_vpw": "1.7e3x"}, None),
    ({"eight_crest_db": 3.01}, None),
    ({"two_power_ratio": 1.6}, None),
    ({"sixteen_power_mean_pct": 0.2}, None),
    ({"two_creep_pct": -0.8}, None),
])
def test_bench_reader_refuses_missing_or_garbled(tmp_path, change, drop):
    with pytest.raises(ValueError):
        read_bench(bench_log(tmp_path, change, drop))


def test_bench_reader_needs_its_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_bench(tmp_path)


def test_run_temperature(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    assert run_temperature(tmp_path / "header.spice") == 27.0
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(ValueError):
        run_temperature(tmp_path / "header.spice")
