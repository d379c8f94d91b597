# =============================================================================
# test_probed_wiring.py               bench copy of the core wiring
# =============================================================================

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instances(path, subckt):
    """Instance lines of one subcircuit, continuations joined, spacing folded."""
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
        elif inside and words[0].lower().startswith("x"):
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
    copy.write_text(text.replace("xfb    vout fb vref tout tref vss             sapdet_feedback\n.ends sapdet_opened",
                                 "xfb    amp fb vref tout tref vss              sapdet_feedback\n.ends sapdet_opened"))
    assert rejoined(copy) != expected()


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
