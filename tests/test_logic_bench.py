# =============================================================================
# test_logic_bench.py                 reading of the mode decoder bench
# =============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SCRIPT = ROOT / "tb" / "run_logic.py"
MAPPED = ROOT / "tests" / "cases" / "mode_netlist" / "mode_mapped.v"

specification = importlib.util.spec_from_file_location("run_logic", SCRIPT)
runner = importlib.util.module_from_spec(specification)
specification.loader.exec_module(runner)


def summary(name):
    return (CASES / name).read_text()


def run(tmp_path, *options, env=None):
    command = [sys.executable, str(SCRIPT), "--workdir", str(tmp_path / "work"),
               "--gates", str(MAPPED), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env=env if env is not None else os.environ.copy())


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures")]
    assert len(lines) == 1, result.stdout
    name, value = lines[0].split("=")
    assert name.strip() == "failures"
    return int(value)


def no_figure(result):
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# -----------------------------------------------------------------------------
# Known summaries
# -----------------------------------------------------------------------------

def test_clean_summary_reads_zero():
    assert runner.read_summary(summary("summary_clean.log"), 0) == 0


def test_three_failures_read_as_three():
    assert runner.read_summary(summary("summary_three.log"), 1) == 3


@pytest.mark.parametrize("name", [
    "summary_missing.log",
    "summary_garbled.log",
    "summary_truncated.log",
    "summary_twice.log",
    "summary_short.log",
])
def test_bad_summary_fails(name):
    with pytest.raises(runner.BenchError):
        runner.read_summary(summary(name), 1)
    with pytest.raises(runner.BenchError):
        runner.read_summary(summary(name), 0)


def test_empty_output_fails():
    with pytest.raises(runner.BenchError):
        runner.read_summary("", 0)


# The bench stops with $fatal on a miss, so a status that disagrees is a crash.
def test_status_must_agree_with_count():
    with pytest.raises(runner.BenchError):
        runner.read_summary(summary("summary_clean.log"), 1)
    with pytest.raises(runner.BenchError):
        runner.read_summary(summary("summary_three.log"), 0)


# -----------------------------------------------------------------------------
# Decoders through the real bench
# -----------------------------------------------------------------------------

def test_real_decoder_passes(tmp_path):
    assert figure(run(tmp_path)) == 0


def test_swapped_codes_fail(tmp_path):
    assert figure(run(tmp_path, "--rtl", str(CASES / "mode_swapped.sv"))) > 0


def test_unknown_after_reset_fails(tmp_path):
    result = run(tmp_path, "--rtl", str(CASES / "mode_latched.sv"))
    assert figure(result) > 0
    assert "unknown output after reset" in (tmp_path / "work" / "rtl.log").read_text()


def test_total_adds_both_runs(tmp_path):
    result = run(tmp_path, "--rtl", str(CASES / "mode_swapped.sv"),
                 "--gates", str(CASES / "mode_gates_swapped.v"))
    logs = tmp_path / "work"
    rtl = runner.read_summary((logs / "rtl.log").read_text(), 1)
    gates = runner.read_summary((logs / "gates.log").read_text(), 1)
    assert rtl > 0 and gates > 0 and rtl != gates
    assert figure(result) == rtl + gates


def test_signoff_folder_is_used(tmp_path):
    env = os.environ.copy()
    env["SIGNOFF_DIR"] = str(tmp_path / "signoff")
    command = [sys.executable, str(SCRIPT), "--gates", str(MAPPED)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    assert figure(result) == 0
    assert (tmp_path / "signoff" / "rtl.log").is_file()
    assert (tmp_path / "signoff" / "gates.log").is_file()


# -----------------------------------------------------------------------------
# Runs that cannot be read
# -----------------------------------------------------------------------------

def test_compile_error_gives_no_figure(tmp_path):
    no_figure(run(tmp_path, "--rtl", str(CASES / "mode_broken.sv")))


def test_missing_source_gives_no_figure(tmp_path):
    no_figure(run(tmp_path, "--rtl", str(CASES / "nonexistent.sv")))


def test_missing_simulator_gives_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = os.environ.copy()
    env["PATH"] = str(empty)
    no_figure(run(tmp_path, env=env))


def test_missing_kit_gives_no_figure(tmp_path):
    env = os.environ.copy()
    env.pop("PDK_ROOT", None)
    no_figure(run(tmp_path, env=env))
