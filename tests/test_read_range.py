# =============================================================================
# test_read_range.py                  range bench's reading of its sweeps
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "models" / "read_range.py"


def write_sweeps(folder, clip, points=241):
    current = np.linspace(0.0, 6e-6, points)
    shift = np.linspace(0.0, 0.06, points)
    columns = {"range_detector.txt": 0.3 - shift,
               "range_readout.txt": 0.02 - 10 * np.minimum(shift, clip)}
    for name, values in columns.items():
        (folder / name).write_text("".join(f" {c:.8e}  {v:.8e}\n" for c, v in zip(current, values)))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder)}, timeout=60)


# known answers: the chord gain is c/s past a clip at c, 1% low at c/0.99

@pytest.mark.parametrize("clip", [0.02, 0.035])
def test_range_of_a_known_clip(tmp_path, clip):
    write_sweeps(tmp_path, clip)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["range_mv"]) == pytest.approx(1000 * clip / 0.99, rel=0.005)
    assert float(figures["small_signal_gain"]) == pytest.approx(10.0, rel=1e-6)


# an output that never leaves the window, a missing sweep and a garbled one fail

def test_no_crossing_fails(tmp_path):
    write_sweeps(tmp_path, 1.0)
    assert run(tmp_path).returncode != 0


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, 0.02)
    (tmp_path / "range_readout.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, 0.02)
    (tmp_path / "range_detector.txt").write_text("not a number\n")
    assert run(tmp_path).returncode != 0
