# =============================================================================
# test_tester_noise.py                wafer-sort windows against reading noise
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "models"))

import tester_noise
from tester_noise import checks, read_procedure, spice_number, tip_ratio, worst

FREQ = np.logspace(-3, 8, 111)
LEVEL = 1e-6


def white_spectra(scale=None):
    scale = scale or {}
    return {name: (FREQ, np.full_like(FREQ, LEVEL * scale.get(name, 1.0)))
            for name in tester_noise.SPECTRA}


def procedure():
    return read_procedure()


# -----------------------------------------------------------------------------
# Procedure file
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("300u", 3e-4), ("1meg", 1e6), ("0.30", 0.3),
                                         ("45m", 0.045), ("1e-3", 1e-3), ("100MEG", 1e8)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3x", "", "1..0", "m"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_procedure_file_holds_the_windows():
    values = procedure()
    for name in ("tin1", "tin2", "tin3", "taverage", "twait", "ttip", "rtip", "rbound",
                 "offset_window", "gain_nominal", "gain_window", "agree_window",
                 "ratio_floor", "dark_window"):
        assert name in values


def test_procedure_given_twice_or_unreadable_fails(tmp_path):
    path = tmp_path / "procedure.inc"
    path.write_text(".param twait = 300u\n.param twait = 400u\n")
    with pytest.raises(ValueError, match="twice"):
        read_procedure(path)
    path.write_text(".param twait 300u\n")
    with pytest.raises(ValueError, match="unreadable"):
        read_procedure(path)


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

def test_gain_noise_of_a_white_spectrum():
    # two 1 ms readings of white noise apart: sigma = density / sqrt(T)
    values = procedure()
    result = checks(white_spectra(), values, 0.4)
    step = 0.1 * (values["tin2"] - values["tin1"]) * values["gain_nominal"]
    expected = LEVEL / math.sqrt(values["taverage"]) / step
    assert result["gain_sigma_pct"] == pytest.approx(100 * expected, rel=0.01)
    # the bend weights 1, -2, 1: sqrt(6) times one reading's sigma
    one = LEVEL / math.sqrt(2 * values["taverage"])
    assert result["agree_sigma_pct"] == pytest.approx(100 * math.sqrt(6) * one / step, rel=0.01)


def test_meter_noise_follows_its_pin_and_level():
    values = procedure()
    quiet = checks(white_spectra(), values, 0.4)
    loud = checks(white_spectra({"gain_tref": 2.0}), values, 0.4)
    high = checks(white_spectra(), values, 0.8)
    assert loud["meter_ref_sigma_ppm"] == pytest.approx(2 * quiet["meter_ref_sigma_ppm"], rel=1e-6)
    assert loud["meter_out_sigma_ppm"] == pytest.approx(quiet["meter_out_sigma_ppm"], rel=1e-6)
    assert high["meter_ref_sigma_ppm"] == pytest.approx(0.5 * quiet["meter_ref_sigma_ppm"], rel=1e-6)


def test_tip_ratio_and_its_floor():
    assert tip_ratio(100e6, 100e3, 1e6) == pytest.approx(100.1 / 101.1, rel=1e-12)
    assert tip_ratio(90e6, 100e3, 1e6) < tip_ratio(100e6, 100e3, 1e6)
    values = procedure()
    result = checks(white_spectra(), values, 0.4)
    assert result["meter_low_ratio"] < values["ratio_floor"] < result["meter_bound_ratio"]


def test_a_floor_above_the_good_ratio_fails_most_good_meters():
    values = dict(procedure())
    values["ratio_floor"] = 0.9999
    result = checks(white_spectra(), values, 0.4)
    assert result["meter_out_rate_pct"] > 50
    assert result["meter_out_caught_pct"] == pytest.approx(100, abs=1e-6)


def test_uneven_tin_levels_fail():
    values = dict(procedure())
    values["tin3"] = values["tin3"] + 0.01
    with pytest.raises(ValueError, match="evenly"):
        checks(white_spectra(), values, 0.4)


def test_worst_picks_the_largest_in_either_order():
    assert worst({"a_rate_pct": 0.2, "b_rate_pct": 0.05}) == ("a_rate_pct", 0.2)
    assert worst({"b_rate_pct": 0.05, "a_rate_pct": 0.2}) == ("a_rate_pct", 0.2)
    with pytest.raises(ValueError):
        worst({})


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def write_folder(folder, skip=None):
    for name in tester_noise.SPECTRA:
        if name == skip:
            continue
        (folder / f"{name}.txt").write_text(
            "".join(f" {f:.10e}  {LEVEL:.10e}\n" for f in FREQ))
    (folder / "gain_levels.txt").write_text(" 1.2 0.40 0.47\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "models" / "tester_noise.py")],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder)}, timeout=120)


def test_folder_prints_the_largest_rate(tmp_path):
    write_folder(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    rates = [float(value) for name, value in figures.items() if name.endswith("_rate_pct")]
    assert float(figures["false_fail_pct"]) == pytest.approx(max(rates), rel=1e-5)


def test_missing_spectrum_fails(tmp_path):
    write_folder(tmp_path, skip="gain_tref")
    assert run(tmp_path).returncode != 0
