# =============================================================================
# test_probed_wiring.py               bench copy of the core wiring
# =============================================================================

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instances(path, subckt):
    """Instance and capacitor lines of one subcircuit, continuations joined,
    spacing folded."""
    text = path.read_text().replace("\n+", " ")
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower()[0] in "xc":
            body.append(" ".join(words))
    if not body:
        raise ValueError(f"no instances of {subckt} in {path}")
    return sorted(body)


def expected():
    core = instances(ROOT / "cells" / "sapdet_core.sp", "sapdet_core")
    lines = [line for line in instances(ROOT / "cells" / "sapdet.sp", "sapdet")
             if line.endswith("sapdet_lines")]
    return sorted(core + lines)


# same wiring as the channel

def test_probed_equals_core():
    assert instances(ROOT / "benches" / "probed.inc", "sapdet_probed") == expected()


# loop-break copy, the amplifier's output rejoined to vout

def rejoined(path):
    lines = []
    for line in instances(path, "sapdet_opened"):
        if line.endswith("sapdet_opamp"):
            words = line.split()
            assert words[3] == "amp", line
            words[3] = "vout"
            line = " ".join(words)
        lines.append(line)
    return sorted(lines)


def test_opened_equals_core():
    assert rejoined(ROOT / "benches" / "probed.inc") == expected()


def test_opened_break_elsewhere_differs(tmp_path):
    copy = tmp_path / "probed.inc"
    text = (ROOT / "benches" / "probed.inc").read_text()
    opened = text.index(".subckt sapdet_opened")
    line = "xfb    vout fb vref tout tref vss             sapdet_feedback"
    assert text.count(line, opened) == 1
    copy.write_text(text[:opened] + text[opened:].replace(line, line.replace("vout", "amp ")))
    assert rejoined(copy) != expected()


def test_missing_wire_load_differs(tmp_path):
    copy = tmp_path / "probed.inc"
    text = (ROOT / "benches" / "probed.inc").read_text()
    assert "cwdet  det    vss    6f\n" in text
    copy.write_text(text.replace("cwdet  det    vss    6f\n", "", 1))
    assert instances(copy, "sapdet_probed") != expected()


# a changed node is seen

def test_changed_node_differs(tmp_path):
    copy = tmp_path / "probed.inc"
    text = (ROOT / "benches" / "probed.inc").read_text()
    copy.write_text(text.replace("xfb    vout fb vref tout", "xfb    vout fb det tout"))
    assert instances(copy, "sapdet_probed") != expected()


# missing subcircuit fails

def test_missing_subckt_fails(tmp_path):
    empty = tmp_path / "empty.inc"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        instances(empty, "sapdet_probed")
