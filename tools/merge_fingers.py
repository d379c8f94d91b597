#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py                    Magic's fingers as copies of one finger
# =============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
AREAS = ("as", "ad", "ps", "pd")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    scale = 1e6 if match[2] == "meg" else SUFFIXES.get(match[2], 1)
    return float(match[1]) * scale


def parse_device(line):
    words = line.split()
    name, values, rest = words[0], {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
        else:
            rest.append(word)
    if len(rest) != 5 or not MOS.fullmatch(rest[4]):
        return None
    return {"name": name, "nets": rest[:4], "model": rest[4], "values": values, "line": line}


def oriented(device, drain):
    """The finger turned so that its drain is on the given net."""
    if device["nets"][0] == drain:
        return device
    nets = [device["nets"][2], device["nets"][1], device["nets"][0], device["nets"][3]]
    values = dict(device["values"])
    for one, other in (("as", "ad"), ("ps", "pd")):
        if one in values or other in values:
            values[one], values[other] = device["values"].get(other, "0"), device["values"].get(one, "0")
    return device | {"nets": nets, "values": values}


def key_of(device):
    """Fingers with equal keys are parallel, up to the side of drain and source."""
    drain, gate, source, bulk = device["nets"]
    values = {key: value for key, value in device["values"].items() if key not in AREAS}
    return (device["model"], gate, bulk, frozenset((drain, source)), tuple(sorted(values.items())))


def copies(group):
    first = group[0]
    if len(group) == 1:
        return first["line"]

    values = dict(first["values"]) | {"m": str(len(group))}
    fields = " ".join(f"{key}={value}" for key, value in values.items())
    return f"{first['name']} {' '.join(first['nets'])} {first['model']} {fields}"


def merge(text, keep=()):
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected one flat .subckt")

    body = lines[starts[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise NetlistError("continuation lines are not read")

    # fingers grouped by nets, size and diffusion, other elements kept
    groups, order, kept, drains = defaultdict(list), [], [], {}
    for line in body:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        values = device["values"]
        if "w" not in values or "l" not in values or {"ng", "m"} & values.keys():
            raise NetlistError(f"expected one finger with its w and l: {line}")
        for key in ("w", "l", *AREAS):
            number(values.get(key, "0"))

        # A dummy with all four terminals on one net carries nothing.
        if len(set(device["nets"])) == 1:
            continue

        if device["nets"][1] in keep:
            kept.append(line)
            continue

        parallel = key_of(device)
        device = oriented(device, drains.setdefault(parallel, device["nets"][0]))
        key = (parallel, tuple(number(device["values"].get(name, "0")) for name in AREAS))
        if key not in groups:
            order.append(key)
        groups[key].append(device)

    gates = {parse_device(line)["nets"][1] for line in kept if line[:1] in "Xx" and parse_device(line)}
    if missing := set(keep) - gates:
        raise NetlistError(f"no finger has its gate on {', '.join(sorted(missing))}")

    devices = [copies(groups[key]) for key in order]
    return "\n".join([*lines[:starts[0] + 1], *devices, *kept, *lines[ends[0]:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Magic's parallel fingers as m copies of one finger.")
    parser.add_argument("source", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--keep", nargs="*", default=[], metavar="NET",
                        help="gate nets whose fingers stay apart, so that each draws its own mismatch")
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
        if not text.startswith("* ") or "extracted by Magic" not in text.splitlines()[0]:
            raise NetlistError(f"{args.source} was not written by signoff extract")
        result = merge(text, set(args.keep))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    cell = text.splitlines()[0][2:].split(",")[0]
    header = f"* {cell}, fingers of {args.source} merged by tools/merge_fingers.py\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + result.split("\n", 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
