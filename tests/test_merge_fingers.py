# =============================================================================
# test_merge_fingers.py               tests of the finger merger
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
SCRIPT = ROOT / "tools" / "merge_fingers.py"

specification = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merger = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merger)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XxCcRr":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets, values)
    return found


def run(tmp_path, text, *options):
    source, output = tmp_path / "source.spice", tmp_path / "output.spice"
    source.write_text(text)
    status = merger.main([str(source), str(output), *options])
    return status, output


@pytest.fixture
def merged(tmp_path):
    status, output = run(tmp_path, (CASES / "amp.spice").read_text())
    assert status == 0
    return devices(output)


# known answer
def test_turned_fingers_join_their_copies(merged):
    nets, values = merged["X0"]
    assert nets == ["out", "bias", "vdd", "vdd", "sg13_lv_pmos"]
    assert values["m"] == "2"
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("0.38p", "0.68p", "2.38u", "4.68u")
    assert values["w"] == "2u" and "ng" not in values
    assert "X11" not in merged


def test_inner_fingers_written_on_the_first_side(merged):
    nets, values = merged["X1"]
    assert nets[0] == "out" and nets[2] == "vdd"
    assert values["m"] == "2"
    assert "X2" not in merged


def test_other_diffusion_stays_apart(merged):
    values = merged["X12"][1]
    assert "m" not in values and values["ad"] == "0.68p"


def test_unequal_widths_stay_apart(merged):
    assert "m" not in merged["X3"][1]
    assert merged["X5"][1]["m"] == "2"
    assert "X9" not in merged


def test_radio_fingers_become_copies(merged):
    nets, values = merged["X6"]
    assert nets == ["in", "in", "vss", "vss", "sg13_lv_nmos"]
    assert values["m"] == "2" and values["rfmode"] == "1"
    assert "X7" not in merged
    assert "m" not in merged["X10"][1]


def test_wiring_kept_and_dummy_dropped(merged):
    assert {"X8", "Cw0", "Cw1", "Rfloat0"} <= merged.keys()
    assert merged["Cw1"][0] == ["out", "vss", "2.5e-15"]
    assert "X4" not in merged
    assert sum(name.startswith("X") for name in merged) == 8


def test_first_finger_sets_the_side(tmp_path):
    lines = (CASES / "amp.spice").read_text().splitlines()
    status, output = run(tmp_path, "\n".join([*lines[:2], lines[12], *lines[2:12], *lines[13:]]) + "\n")
    assert status == 0
    nets, values = devices(output)["X11"]
    assert nets[0] == "vdd" and values["m"] == "2"
    assert (values["ad"], values["as"]) == ("0.68p", "0.38p")
    assert "X0" not in devices(output)


def test_kept_gates_stay_finger_by_finger(tmp_path):
    status, output = run(tmp_path, (CASES / "amp.spice").read_text(), "--keep", "in", "bias")
    assert status == 0
    found = devices(output)
    assert {"X3", "X5", "X6", "X7", "X9", "X10", "X0", "X1", "X2", "X11", "X12"} <= found.keys()
    assert not any("m" in values for _, values in found.values())
    assert "X4" not in found


def test_kept_gate_missing_fails(tmp_path):
    status, output = run(tmp_path, (CASES / "amp.spice").read_text(), "--keep", "in", "rep")
    assert status == 1 and not output.exists()


# broken input
def test_missing_file_fails(tmp_path):
    assert merger.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_foreign_netlist_fails(tmp_path):
    status, output = run(tmp_path, (CASES / "amp.spice").read_text().replace("extracted by Magic", "written by hand"))
    assert status == 1 and not output.exists()


def test_truncated_netlist_fails(tmp_path):
    status, output = run(tmp_path, "\n".join((CASES / "amp.spice").read_text().splitlines()[:5]) + "\n")
    assert status == 1 and not output.exists()


def test_garbled_width_fails(tmp_path):
    status, _ = run(tmp_path, (CASES / "amp.spice").read_text().replace("w=2u l=1u", "w=2x l=1u", 1))
    assert status == 1


def test_merged_netlist_refused(tmp_path):
    status, _ = run(tmp_path, (CASES / "amp.spice").read_text().replace("w=2u l=1u", "w=2u l=1u m=2", 1))
    assert status == 1
