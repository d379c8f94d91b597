#!/usr/bin/env python3
# =============================================================================
# run_logic.py                        mode decoder bench on RTL and gates
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCH       = Path("tb/sapdet_mode_tb.sv")
TOP         = "sapdet_mode_tb"
RTL         = Path("rtl/sapdet_mode.sv")
GATES       = Path("build/sapdet_mode.v")
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CELL_FILES  = ("sg13g2_udp.v", "sg13g2_stdcell.v")

# every ordered pair of the four codes
TRANSITIONS = 12

SUMMARY = re.compile(r"sapdet_mode_tb: transitions (\d+) checks (\d+) failures (\d+)")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_summary(text, status):
    """Failure count of one run from its output and exit status."""
    lines = [line.strip() for line in text.splitlines()]
    summaries = [line for line in lines if line.startswith("sapdet_mode_tb:")]
    if not summaries:
        raise BenchError("no summary line")
    if len(summaries) > 1:
        raise BenchError(f"{len(summaries)} summary lines")

    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise BenchError(f"summary not read: {summaries[0]!r}")
    transitions, checks, failures = (int(group) for group in match.groups())

    if transitions != TRANSITIONS:
        raise BenchError(f"{transitions} of {TRANSITIONS} transitions entered")
    if checks == 0:
        raise BenchError("no check was made")

    # The bench stops with $fatal after a miss, so the status must agree.
    if failures == 0 and status != 0:
        raise BenchError(f"no failure counted but the run ended with status {status}")
    if failures != 0 and status == 0:
        raise BenchError(f"{failures} failures counted but the run ended with status 0")
    return failures


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(kit) / CELL_MODELS / name for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"cell model missing: {path}")
    return paths


def simulate(name, sources, workdir):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: source missing: {source}")

    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}.log"
    image.unlink(missing_ok=True)

    command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image),
               *(str(source) for source in sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stderr)
        raise BenchError(f"{name}: compile failed with status {compiled.returncode}")

    # -n turns $stop into $finish, so a stopped run cannot wait for input.
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    log.write_text(run.stdout + run.stderr)
    if run.returncode < 0:
        raise BenchError(f"{name}: vvp killed by signal {-run.returncode}")

    try:
        failures = read_summary(run.stdout, run.returncode)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    sys.stderr.write(f"{name}: {failures} failures, see {log}\n")
    return failures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Run the mode decoder bench on RTL and gates.")
    parser.add_argument("--rtl", type=Path, default=ROOT / RTL)
    parser.add_argument("--gates", type=Path, default=ROOT / GATES)
    parser.add_argument("--workdir", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    workdir = options.workdir
    if workdir is None:
        folder = os.environ.get("SIGNOFF_DIR")
        workdir = Path(folder) if folder else ROOT / "build" / "logic"

    try:
        workdir.mkdir(parents=True, exist_ok=True)
        bench = ROOT / BENCH
        total = simulate("rtl", [bench, options.rtl], workdir)
        total += simulate("gates", [bench, options.gates, *cell_models()], workdir)
    except (BenchError, OSError) as error:
        sys.stderr.write(f"run_logic: {error}\n")
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
