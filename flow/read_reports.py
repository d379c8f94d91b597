#!/usr/bin/env python3
# =============================================================================
# read_reports.py                     slack and violations of the routed flow
# =============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path


class ReportError(Exception):
    pass


@dataclass
class Slack:
    corner: str
    setup: float
    hold: float

    @property
    def worst(self) -> float:
        return min(self.setup, self.hold)


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}") from None


def only_match(pattern: str, text: str, path: Path, what: str) -> re.Match:
    matches = list(re.finditer(pattern, text, re.MULTILINE))
    if not matches:
        raise ReportError(f"{path}: no {what}")
    if len(matches) > 1:
        raise ReportError(f"{path}: {len(matches)} lines of {what}, expected one")
    return matches[0]


def last_count(pattern: str, text: str, path: Path, what: str) -> int:
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise ReportError(f"{path}: no {what}")
    return int(matches[-1])


# -----------------------------------------------------------------------------
# slack at one corner
# -----------------------------------------------------------------------------

def read_slack(path: Path, corner: str) -> Slack:
    text = read_text(path, "timing report")

    named = only_match(r"^corner (\S+)\s*$", text, path, "corner name").group(1)
    if named != corner:
        raise ReportError(f"{path}: report of corner '{named}', expected '{corner}'")

    unit = only_match(r"^\s*time (\S+)\s*$", text, path, "time unit").group(1)
    if unit != "1ns":
        raise ReportError(f"{path}: times in {unit}, expected 1ns")

    # Unannotated drivers would be timed without wires, so they void the report.
    for kind in ("unannotated", "partially unannotated"):
        count = only_match(rf"^Found (\d+) {kind} drivers\.\s*$", text, path,
                           f"count of {kind} drivers").group(1)
        if int(count) != 0:
            raise ReportError(f"{path}: {count} {kind} drivers, parasitics incomplete")

    values = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        word = only_match(rf"^worst slack {kind} (\S+)\s*$", text, path,
                          f"worst {check} slack").group(1)
        try:
            value = float(word)
        except ValueError:
            raise ReportError(f"{path}: worst {check} slack '{word}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst {check} slack is {word}, no constrained path")
        values[check] = value

    return Slack(corner, values["setup"], values["hold"])


def worst_slack(slacks: list[Slack]) -> float:
    if not slacks:
        raise ReportError("no timing report given")
    return min(slack.worst for slack in slacks)


# -----------------------------------------------------------------------------
# routing violations
# -----------------------------------------------------------------------------
# An empty report is what a clean route leaves, so each count is checked
# against the last count in the route log.

def read_drc(report: Path, log: Path) -> int:
    text = read_text(report, "DRC report")
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif re.match(r"\s+bbox = \(.*\) on Layer \S+", line):
            boxes += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{report}:{number}: unexpected line '{line.strip()}'")
    if boxes != count:
        raise ReportError(f"{report}: {count} violations but {boxes} boxes")

    logged = last_count(r"Number of violations = (\d+)\.", read_text(log, "route log"),
                        log, "violation count of the detailed router")
    if logged != count:
        raise ReportError(f"{report}: {count} violations, the route log counts {logged}")
    return count


def read_antennas(report: Path, log: Path) -> int:
    text = read_text(report, "antenna report")
    count = sum(1 for line in text.splitlines() if line.startswith("Net "))

    logged = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                        read_text(log, "route log"), log, "antenna check")
    if logged != count:
        raise ReportError(f"{report}: {count} nets, the route log counts {logged}")
    return count


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def corner_report(word: str) -> tuple[str, Path]:
    corner, separator, path = word.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got '{word}'")
    return corner, Path(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="figures of the routed mode decoder")
    parser.add_argument("--slack", type=corner_report, action="append", required=True,
                        metavar="CORNER=PATH", help="timing report of one corner")
    parser.add_argument("--drc", type=Path, required=True, help="detailed route DRC report")
    parser.add_argument("--antennas", type=Path, required=True, help="antenna report")
    parser.add_argument("--route-log", type=Path, required=True, help="detailed route log")
    arguments = parser.parse_args(argv)

    corners = [corner for corner, _ in arguments.slack]
    if len(set(corners)) != len(corners):
        parser.error(f"a corner is given twice: {' '.join(corners)}")

    try:
        slack = worst_slack([read_slack(path, corner) for corner, path in arguments.slack])
        violations = (read_drc(arguments.drc, arguments.route_log)
                      + read_antennas(arguments.antennas, arguments.route_log))
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1

    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
