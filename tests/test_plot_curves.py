# =============================================================================
# test_plot_curves.py                 readers of the datasheet curves
# =============================================================================

import importlib.util
import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "curves"
SCRIPT = ROOT / "tools" / "plot_curves.py"

specification = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)

S11 = ("frequency", "reflection")
STEP = ("time", "readout")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Small run folders
# -----------------------------------------------------------------------------

CELLS = """\
* sapdet_ptc, extracted by Magic
.subckt sapdet_ptc rfn ptcn ptcr vss
.ends sapdet_ptc

* sapdet_mode
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt sapdet_mode tm0 tm1 vdd vss
.ends sapdet_mode
"""

CONFIG = """\
[[spec]]
name   = "settling"
figure = "step.error_pct"
min    = -1
max    = 1
"""

LIMITS = """\
[[spec]]
name   = "s11"
figure = "s11.s11_db"
max    = -8

[[spec]]
name   = "responsivity"
figure = "rf.responsivity_vpw"
min    = 400
"""

# a first-order settle of -10 mV from -1 mV, tau 0.1 us, step at 200 ns
STEP_TIME, TAU, BEFORE, AFTER = 200e-9, 0.1e-6, -1e-3, -11e-3


def settle(time):
    rise = 1 - np.exp(-np.clip(time - STEP_TIME, 0, None) / TAU)
    return BEFORE + (AFTER - BEFORE) * rise


def step_run(folder, at1u=None):
    time = np.linspace(0, 1.3e-6, 1301)
    rows = "\n".join(f"{t:.10e} {v:.10e}" for t, v in zip(time, settle(time)))
    write(folder / "step_readout.dat", f" time readout\n{rows}\n")
    at1u = settle(1.2e-6) if at1u is None else at1u
    change = AFTER - BEFORE
    write(folder / "run.sp", "* run at tt, 1.2 V, 27 C\n"
          ".param istep=100n tstep=200n\n"
          "meas tran at1u   find readout at=1.2u\n")
    write(folder / "run.log", f"No. of Data Rows : 1301\n"
          f"start               =  {BEFORE:e} from=  1.5e-07 to=  2.0e-07\n"
          f"at1u                =  {at1u:e}\n"
          f"step_change_mv = {1000 * change:.6g}\n"
          f"start_error_pct = 0\n"
          f"error_pct = {100 * (at1u - AFTER) / change:.6g}\n")
    write(folder / "cells.spice", CELLS)
    return folder


# a dip at 41.8 GHz, worst in band -16.155 dB at 40.5 GHz
def s11_run(folder, printed=-16.155):
    band = np.linspace(40.5e9, 42.5e9, 5)
    wide = np.linspace(35e9, 48e9, 14)
    shape = lambda f: -17.0 + 0.5 * ((f - 41.8e9) / 1e9) ** 2
    for name, frequency in [("s11_band.dat", band), ("s11_wide.dat", wide)]:
        rows = "\n".join(f"{f:.10e} {r:.10e}" for f, r in zip(frequency, shape(frequency)))
        write(folder / name, f" frequency reflection\n{rows}\n")
    write(folder / "run.sp", "* run at tt, 1.2 V, 27 C\n")
    write(folder / "run.log", f"s11_mid_db          =  -16.5\ns11_db = {printed}\n")
    write(folder / "cells.spice", CELLS)
    return folder


def configuration(tmp_path):
    write(tmp_path / "limits.toml", LIMITS)
    return write(tmp_path / "config.toml",
                 f'include = "{tmp_path / "limits.toml"}"\n\n' + CONFIG)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def known_curves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("known")
    result = subprocess.run(["ngspice", "-b", str(CASES / "known_curves.sp")],
                            capture_output=True, text=True, cwd=folder, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return folder


def test_reflection_of_known_load(known_curves):
    data = curves.read_wrdata(known_curves / "reflection.dat", S11)
    frequency = data["frequency"]
    load = 150 / (1 + 2j * math.pi * frequency * 150 * 20e-15)
    expected = 20 * np.log10(np.abs((load - 50) / (load + 50)))
    assert frequency[0] == pytest.approx(35e9) and frequency[-1] == pytest.approx(48e9)
    assert len(frequency) == 27
    assert data["reflection"] == pytest.approx(expected, abs=1e-4)


def test_charge_of_known_rc(known_curves):
    data = curves.read_wrdata(known_curves / "charge.dat", STEP)
    assert data["time"][-1] == pytest.approx(3e-6)
    at_tau = np.interp(1e-6, data["time"], data["readout"])
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert data["readout"] == pytest.approx(1 - np.exp(-data["time"] / 1e-6), abs=2e-3)


def test_sweep_of_power_case():
    sweep = curves.read_sweep(CASES / "responsivity_power.csv", curves.POWER_COLUMNS)
    assert list(sweep.x) == [-40, -35, -30, -25, -20, -15, -10]
    assert sweep.model[3] == 731.6
    assert sweep.transistor[0] == 738.5
    assert math.isnan(sweep.transistor[1])


def test_sweep_columns_read_by_name(tmp_path):
    path = write(tmp_path / "swapped.csv",
                 "model_vpw,transistor_vpw,temp_c\n700,690,100\n760,,0\n")
    sweep = curves.read_sweep(path, curves.TEMPERATURE_COLUMNS)
    assert list(sweep.x) == [0, 100]
    assert list(sweep.model) == [760, 700]
    assert math.isnan(sweep.transistor[0]) and sweep.transistor[1] == 690


@pytest.mark.parametrize("values, worst", [
    ([-9.0, -12.0, -14.0, -13.0], (40.5e9, -9.0)),
    ([-14.0, -13.0, -12.0, -9.0], (42e9, -9.0)),
])
def test_worst_reflection_in_both_orders(values, worst):
    band = {"frequency": np.linspace(40.5e9, 42e9, 4), "reflection": np.array(values)}
    assert curves.s11_worst(band) == worst


def test_step_levels_from_printed_figures(tmp_path):
    run = curves.read_run(step_run(tmp_path))
    levels = curves.step_levels(run)
    assert levels["change"] == pytest.approx(AFTER - BEFORE, rel=1e-5)
    assert levels["before"] == pytest.approx(BEFORE, rel=1e-5)
    assert levels["after"] == pytest.approx(AFTER, rel=1e-5)
    assert curves.deck_parameter(run, "tstep") == pytest.approx(200e-9)
    assert curves.deck_parameter(run, "istep") == pytest.approx(100e-9)
    assert curves.deck_measure_time(run, "at1u") == pytest.approx(1.2e-6)


def test_run_names_its_corner_and_netlists(tmp_path):
    run = curves.read_run(step_run(tmp_path))
    assert (run.corner, run.conditions) == ("tt", "1.2 V, 27 C")
    assert run.extracted == ["sapdet_ptc"]
    assert run.schematic == ["sapdet_mode"]


def test_limits_through_include(tmp_path):
    config = configuration(tmp_path)
    assert curves.read_limit(config, "step.error_pct") == (-1, 1)
    assert curves.read_limit(config, "s11.s11_db") == (None, -8)
    assert curves.read_limit(config, "rf.responsivity_vpw") == (400, None)


@pytest.mark.parametrize("text, value", [
    ("200n", 200e-9), ("1.2u", 1.2e-6), ("40.5g", 40.5e9), ("2meg", 2e6), ("-3", -3.0)])
def test_spice_numbers(text, value):
    assert curves.spice_number(text) == pytest.approx(value)


def test_plots_from_runs(tmp_path):
    out = tmp_path / "doc"
    code = curves.main([
        "--s11", str(s11_run(tmp_path / "s11")), "--step", str(step_run(tmp_path / "step")),
        "--power-csv", str(CASES / "responsivity_power.csv"),
        "--temperature-csv", str(CASES / "responsivity_temperature.csv"),
        "--config", str(configuration(tmp_path)), "--label", "case", "--out", str(out)])
    assert code == 0
    names = ["s11.png", "step.png", "responsivity_power.png", "responsivity_temperature.png"]
    for name in names:
        assert png_size(out / name) == (640, 400)
        assert (out / name).stat().st_size < 100_000


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    " reflection frequency\n4.05e10 -16\n4.25e10 -15\n",
    " frequency reflection\n4.05e10 -16\n",
    " frequency reflection\n4.05e10 -16\n4.25e10\n",
    " frequency reflection\n4.05e10 -16\n4.25e10 -1x5\n",
    " frequency reflection\n4.25e10 -16\n4.05e10 -15\n",
    " frequency reflection\n4.05e10 -16\n4.25e10 nan\n",
    " frequency reflection imaginary\n4.05e10 -16 0\n4.25e10 -15 0\n",
])
def test_bad_data_file(tmp_path, text):
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(write(tmp_path / "bad.dat", text), S11)


def test_missing_data_file(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_wrdata(tmp_path / "none.dat", S11)


@pytest.mark.parametrize("text", [
    "",
    "# header to follow\n",
    "power_dbm,model_vpw,transistor_vpw\n",
    "temp_c,model_vpw,transistor_vpw\n0,700,690\n",
    "power_dbm,model_vpw\n-25,700\n",
    "power_dbm,model_vpw,transistor_vpw\n-25,,690\n",
    "power_dbm,model_vpw,transistor_vpw\n-25,7OO,690\n",
    "power_dbm,model_vpw,transistor_vpw\n-25,700\n",
    "power_dbm,model_vpw,transistor_vpw\n-25,700,690\n-25,710,\n",
    "power_dbm,model_vpw,transistor_vpw\n-25,inf,690\n",
])
def test_bad_sweep(tmp_path, text):
    with pytest.raises(curves.CurveError):
        curves.read_sweep(write(tmp_path / "bad.csv", text), curves.POWER_COLUMNS)


def test_missing_sweep(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_sweep(tmp_path / "none.csv", curves.POWER_COLUMNS)


def test_figure_printed_twice():
    with pytest.raises(curves.CurveError):
        curves.read_figures("error_pct = 0.1\nerror_pct = 0.2\n")


def test_garbled_figure(tmp_path):
    folder = step_run(tmp_path)
    log = (folder / "run.log").read_text().replace("error_pct = ", "error_pct = x")
    write(folder / "run.log", log)
    with pytest.raises(curves.CurveError):
        curves.step_levels(curves.read_run(folder))


def test_run_without_log(tmp_path):
    folder = step_run(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(curves.CurveError):
        curves.read_run(folder)


def test_no_plot_from_disagreeing_runs(tmp_path):
    out = tmp_path / "doc"
    arguments = ["--config", str(configuration(tmp_path)), "--out", str(out)]
    assert curves.main(["--s11", str(s11_run(tmp_path / "s11", printed=-12.0))] + arguments) == 1
    assert curves.main(["--step", str(step_run(tmp_path / "step", at1u=-10e-3))] + arguments) == 1
    assert curves.main(["--s11", str(s11_run(tmp_path / "s11b")),
                        "--power-csv", str(tmp_path / "none.csv")] + arguments) == 1
    assert not out.exists()
