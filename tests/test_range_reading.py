# =============================================================================
# test_range_reading.py               range bench's reading on a known clip
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "range" / "known_clip.sp"
START = "* ---- range reading ----"
END = "* ---- end of range reading ----"


def reading(path):
    """Lines of the range bench between its reading markers."""
    lines = path.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == START]
    ends = [i for i, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"no range reading in {path}")
    return "\n".join(lines[starts[0] + 1:ends[0]])


def simulate(tmp_path, text, clip):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = tmp_path / "clip.sp"
    deck.write_text(CASE.read_text().replace("READING", text).replace("CLIP", f"{clip:g}"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    found = re.findall(r"^range_mv = (\S+)", result.stdout, re.M)
    return [float(value) for value in found]


# known answers: the chord gain is c/s past a clip at c, 1% low at c/0.99

@pytest.mark.parametrize("clip", [0.02, 0.035])
def test_range_of_a_known_clip(tmp_path, clip):
    found = simulate(tmp_path, reading(ROOT / "benches" / "range.sp"), clip)
    assert len(found) == 1
    assert found[0] == pytest.approx(1000 * clip / 0.99, rel=0.005)


# an output that never leaves the window prints no range, so the row fails

def test_no_crossing_prints_no_range(tmp_path):
    assert simulate(tmp_path, reading(ROOT / "benches" / "range.sp"), 1.0) == []


# a bench without its markers is refused

def test_missing_reading_fails(tmp_path):
    empty = tmp_path / "range.sp"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        reading(empty)
