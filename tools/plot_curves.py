#!/usr/bin/env python3
# =============================================================================
# plot_curves.py                      datasheet curves from bench runs
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

CONFIG = Path("signoff/sapdet.toml")
SIZE   = (6.4, 4.0)
DPI    = 100

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

POWER_COLUMNS       = ("power_dbm", "model_vpw", "transistor_vpw")
TEMPERATURE_COLUMNS = ("temp_c", "model_vpw", "transistor_vpw")


class CurveError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    conditions: str
    extracted: list[str]
    schematic: list[str]
    figures: dict[str, str]
    deck: str


@dataclass
class Sweep:
    x: np.ndarray
    model: np.ndarray
    transistor: np.ndarray


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def spice_number(text: str) -> float:
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?",
                         text.strip().lower())
    if not match:
        raise CurveError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_text(path: Path, what: str) -> str:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {what} {path}: {error.strerror}") from None
    if not text.strip():
        raise CurveError(f"{what} {path} is empty")
    return text


def read_wrdata(path: Path, columns: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in read_text(path, "data file").splitlines() if line.strip()]
    header = tuple(lines[0])
    if header != columns:
        raise CurveError(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: a value is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise CurveError(f"{path}: {columns[0]} does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_sweep(path: Path, columns: tuple[str, ...]) -> Sweep:
    """Model CSV: optional '#' lines, a header, then rows. Transistor cells may be empty."""
    lines = [line for line in read_text(path, "CSV file").splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CurveError(f"{path}: no header")
    reader = csv.reader(lines)
    header = tuple(field.strip() for field in next(reader))
    if sorted(header) != sorted(columns) or len(set(header)) != len(header):
        raise CurveError(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")

    values = {name: [] for name in columns}
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise CurveError(f"{path}: row {number}: {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            field = field.strip()
            if field == "" and name == columns[2]:
                values[name].append(math.nan)
                continue
            try:
                value = float(field)
            except ValueError:
                raise CurveError(f"{path}: row {number}: {name} is {field!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}: row {number}: {name} is {field!r}")
            values[name].append(value)
    if not values[columns[0]]:
        raise CurveError(f"{path}: no rows")

    x = np.array(values[columns[0]])
    if len(np.unique(x)) != len(x):
        raise CurveError(f"{path}: {columns[0]} repeats")
    order = np.argsort(x)
    return Sweep(x[order], np.array(values[columns[1]])[order],
                 np.array(values[columns[2]])[order])


def read_figures(text: str) -> dict[str, str]:
    """Figures printed as 'name = value' by echo, print or meas."""
    figures: dict[str, str] = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise CurveError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def printed(run: Run, name: str) -> float:
    if name not in run.figures:
        raise CurveError(f"{run.folder}/run.log prints no {name}")
    try:
        value = float(run.figures[name])
    except ValueError:
        raise CurveError(f"{run.folder}/run.log: {name} = {run.figures[name]!r}") from None
    if not math.isfinite(value):
        raise CurveError(f"{run.folder}/run.log: {name} = {run.figures[name]!r}")
    return value


def deck_parameter(run: Run, name: str) -> float:
    found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*(\S+)", run.deck, re.M | re.I)
    if len(found) != 1:
        raise CurveError(f"{run.folder}/run.sp: {len(found)} values of .param {name}")
    return spice_number(found[0])


def deck_measure_time(run: Run, name: str) -> float:
    found = re.findall(rf"^\s*meas\s+tran\s+{name}\s+find\s+\w+\s+at\s*=\s*(\S+)",
                       run.deck, re.M | re.I)
    if len(found) != 1:
        raise CurveError(f"{run.folder}/run.sp: {len(found)} measures {name} at a time")
    return spice_number(found[0])


def read_run(folder: Path) -> Run:
    folder = Path(folder)
    deck = read_text(folder / "run.sp", "run deck")
    log = read_text(folder / "run.log", "run log")
    cells = read_text(folder / "cells.spice", "cell netlist")

    title = re.match(r"\*\s*run at\s+(\w+),\s*(.*)", deck.splitlines()[0])
    if not title:
        raise CurveError(f"{folder}/run.sp: no corner in its title line")

    # Each block is announced by a comment line naming it, which can stand ahead of
    # the kit cells that the block uses rather than right above its .subckt.
    extracted, schematic = [], []
    defined = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    for name, tool in re.findall(r"^\*[ \t]*(\w+)(, extracted by \w+)?[ \t]*$", cells, re.M):
        if name in defined:
            (extracted if tool else schematic).append(name)
    if not extracted and not schematic:
        raise CurveError(f"{folder}/cells.spice: no block netlists")

    return Run(folder, title.group(1), title.group(2).strip(), sorted(extracted),
               sorted(schematic), read_figures(log), deck)


def read_spec_rows(path: Path, seen: tuple[Path, ...] = ()) -> list[dict]:
    """Specification rows of a sign-off configuration and the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise CurveError(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            configuration = tomllib.load(stream)
    except OSError as error:
        raise CurveError(f"cannot read configuration {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None

    rows = list(configuration.get("spec", []))
    included = configuration.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_spec_rows(Path(name), seen + (path.resolve(),))
    return rows


def read_limit(path: Path, name: str) -> tuple[float | None, float | None]:
    rows = [row for row in read_spec_rows(path) if row.get("figure") == name]
    if not rows:
        raise CurveError(f"{path}: no row on {name}")
    bounds = {(row.get("min"), row.get("max")) for row in rows}
    if len(bounds) != 1:
        raise CurveError(f"{path}: rows on {name} disagree on their limits")
    return bounds.pop()


# -----------------------------------------------------------------------------
# Figures of the curves
# -----------------------------------------------------------------------------

def s11_worst(band: dict[str, np.ndarray]) -> tuple[float, float]:
    index = int(np.argmax(band["reflection"]))
    return float(band["frequency"][index]), float(band["reflection"][index])


def step_levels(run: Run) -> dict[str, float]:
    """Levels in volts, from the figures that the step bench prints."""
    # The bench prints its settled change but not the two levels, so each level is
    # recovered from a printed reading and that reading's printed error.
    change = printed(run, "step_change_mv") / 1000
    if change == 0:
        raise CurveError(f"{run.folder}/run.log: step_change_mv is zero")
    return {
        "change": change,
        "before": printed(run, "start") - printed(run, "start_error_pct") / 100 * change,
        "after":  printed(run, "at1u") - printed(run, "error_pct") / 100 * change,
        "at_1us": printed(run, "at1u"),
        "error":  printed(run, "error_pct"),
    }


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def caption(run: Run, label: str) -> str:
    where = f"Run {run.folder}, corner {run.corner} ({run.conditions})"
    if label:
        where += f", {label}"
    blocks = f"Extracted layout: {', '.join(run.extracted) or 'none'}. " \
             f"Schematic: {', '.join(run.schematic) or 'none'}."
    return where + "\n" + blocks


def new_figure(title: str, note: str):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.24)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.01, note, fontsize=6.5, va="bottom", ha="left", wrap=True)
    return figure, axes


def save(figure, path: Path, title: str, note: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Title": title, "Description": note, "Software": "tools/plot_curves.py"})
    plt.close(figure)


def plot_s11(run: Run, band, wide, limit: float, label: str, path: Path) -> None:
    frequency, worst = s11_worst(band)
    low, high = band["frequency"][0], band["frequency"][-1]

    title = f"Input reflection S11, {run.corner}"
    note = caption(run, label)
    figure, axes = new_figure(title, note)
    axes.axvspan(low / 1e9, high / 1e9, color="tab:green", alpha=0.12,
                 label=f"band {low / 1e9:g} to {high / 1e9:g} GHz")
    if wide is not None:
        axes.plot(wide["frequency"] / 1e9, wide["reflection"], color="tab:blue",
                  linewidth=1.2, label="S11")
    axes.plot(band["frequency"] / 1e9, band["reflection"], ".", color="tab:blue",
              markersize=3, label="S11, judged sweep")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1,
                 label=f"limit {limit:g} dB")
    axes.plot(frequency / 1e9, worst, "o", color="tab:red", markersize=5, fillstyle="none")
    axes.annotate(f"worst in band {worst:.2f} dB\nat {frequency / 1e9:.2f} GHz",
                  (frequency / 1e9, worst), xytext=(8, -22), textcoords="offset points",
                  fontsize=8)
    axes.set_xlabel("Frequency (GHz)", fontsize=9)
    axes.set_ylabel("S11 (dB)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path, title, note)


def plot_step(run: Run, trace, levels, band: tuple[float, float], step_time: float,
              step_current: float, point_time: float, label: str, path: Path) -> None:
    time = (trace["time"] - step_time) * 1e6
    readout = trace["readout"] * 1e3
    change = levels["change"] * 1e3
    after = levels["after"] * 1e3
    edge_low = after + band[0] / 100 * abs(change)
    edge_high = after + band[1] / 100 * abs(change)
    point = (point_time - step_time) * 1e6
    shown = time >= -0.1

    title = f"Readout after a {step_current * 1e9:g} nA detector step, {run.corner}"
    note = caption(run, label)
    figure, axes = new_figure(title, note)
    axes.plot(time[shown], readout[shown], color="tab:blue", linewidth=1.2,
              label="vout - vref")
    axes.axhline(levels["before"] * 1e3, color="gray", linestyle=":", linewidth=1,
                 label="settled before the step")
    axes.axhspan(edge_low, edge_high, color="tab:green", alpha=0.25,
                 label=f"settled after, {band[0]:+g} to {band[1]:+g} % "
                       f"of the {change:+.3f} mV change")
    axes.axhline(after, color="tab:green", linewidth=0.6)
    axes.axvline(point, color="tab:red", linestyle="--", linewidth=0.8)
    axes.plot(point, levels["at_1us"] * 1e3, "o", color="tab:red", markersize=5,
              fillstyle="none", label=f"{point:g} us after the step: error {levels['error']:+.3f} %")
    axes.set_xlabel("Time after the step (us)", fontsize=9)
    axes.set_ylabel("vout - vref (mV)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")

    # the band is 1 % of the step tall, so the tail is shown again magnified
    inset = axes.inset_axes([0.5, 0.2, 0.44, 0.38])
    tail = time >= point / 3
    inset.plot(time[tail], readout[tail], color="tab:blue", linewidth=1)
    inset.axhspan(edge_low, edge_high, color="tab:green", alpha=0.25)
    inset.axhline(after, color="tab:green", linewidth=0.6)
    inset.axvline(point, color="tab:red", linestyle="--", linewidth=0.8)
    inset.plot(point, levels["at_1us"] * 1e3, "o", color="tab:red", markersize=4,
               fillstyle="none")
    span = 3 * max(abs(band[0]), abs(band[1])) / 100 * abs(change)
    inset.set_ylim(after - span, after + span)
    inset.tick_params(labelsize=6)
    inset.grid(True, linewidth=0.3, alpha=0.5)
    save(figure, path, title, note)


def plot_responsivity(sweep: Sweep, source: Path, floor: float, axis: str,
                      netlist: str, label: str, path: Path) -> None:
    names = {"power": ("Available power (dBm)", "power"),
             "temperature": ("Temperature (C)", "temperature")}
    xlabel, word = names[axis]
    netlist = {"schematic": "schematic", "extracted": "extracted layout"}.get(
        netlist, "netlist not stated")

    title = f"Responsivity against {word}"
    note = f"Model and transistor points from {source}"
    if label:
        note += f", {label}"
    figure, axes = new_figure(title, note)
    axes.plot(sweep.x, sweep.model, color="tab:blue", linewidth=1.2, label="model")
    measured = np.isfinite(sweep.transistor)
    if measured.any():
        axes.plot(sweep.x[measured], sweep.transistor[measured], "s", color="tab:orange",
                  markersize=5, fillstyle="none", label=f"transistors, {netlist}")
    axes.axhline(floor, color="tab:red", linestyle="--", linewidth=1,
                 label=f"floor {floor:g} V/W")
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel("Responsivity (V/W)", fontsize=9)
    top = max(np.nanmax(sweep.model), np.nanmax(sweep.transistor, initial=floor), floor)
    axes.set_ylim(0, 1.15 * top)
    axes.legend(fontsize=7, loc="best")
    save(figure, path, title, note)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Plot the datasheet curves from bench runs.")
    parser.add_argument("--s11", type=Path, help="run folder of the s11 bench")
    parser.add_argument("--step", type=Path, help="run folder of the step bench")
    parser.add_argument("--power-csv", type=Path, help="responsivity against power")
    parser.add_argument("--temperature-csv", type=Path, help="responsivity against temperature")
    parser.add_argument("--transistor-netlist", choices=["schematic", "extracted"],
                        help="netlist of the transistor points in the CSV files")
    parser.add_argument("--label", default="", help="commit or run name for the captions")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="sign-off configuration holding the limits")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    if not any([arguments.s11, arguments.step, arguments.power_csv, arguments.temperature_csv]):
        parser.error("nothing to plot")

    # every input is read before any plot is written
    try:
        plots = []
        if arguments.s11:
            run = read_run(arguments.s11)
            band = read_wrdata(run.folder / "s11_band.dat", ("frequency", "reflection"))
            wide = read_wrdata(run.folder / "s11_wide.dat", ("frequency", "reflection"))
            _, worst = s11_worst(band)
            if abs(worst - printed(run, "s11_db")) > 1e-3:
                raise CurveError(f"{run.folder}: worst of s11_band.dat is {worst:g} dB, "
                                 f"the log prints {printed(run, 's11_db'):g}")
            _, limit = read_limit(arguments.config, "s11.s11_db")
            plots.append(partial(plot_s11, run, band, wide, limit, arguments.label,
                                 arguments.out / "s11.png"))

        if arguments.step:
            run = read_run(arguments.step)
            trace = read_wrdata(run.folder / "step_readout.dat", ("time", "readout"))
            levels = step_levels(run)
            step_time = deck_parameter(run, "tstep")
            step_current = deck_parameter(run, "istep")
            point_time = deck_measure_time(run, "at1u")
            if not trace["time"][0] <= point_time <= trace["time"][-1]:
                raise CurveError(f"{run.folder}: step_readout.dat ends before {point_time:g} s")
            traced = float(np.interp(point_time, trace["time"], trace["readout"]))
            if abs(traced - levels["at_1us"]) > 1e-3 * abs(levels["change"]):
                raise CurveError(f"{run.folder}: step_readout.dat reads {traced:g} V at "
                                 f"{point_time:g} s, the log prints at1u = {levels['at_1us']:g}")
            band = read_limit(arguments.config, "step.error_pct")
            if None in band:
                raise CurveError(f"{arguments.config}: settling row lacks min or max")
            plots.append(partial(plot_step, run, trace, levels, band, step_time,
                                 step_current, point_time, arguments.label,
                                 arguments.out / "step.png"))

        for source, columns, axis in [(arguments.power_csv, POWER_COLUMNS, "power"),
                                      (arguments.temperature_csv, TEMPERATURE_COLUMNS,
                                       "temperature")]:
            if source:
                sweep = read_sweep(source, columns)
                floor, _ = read_limit(arguments.config, "rf.responsivity_vpw")
                plots.append(partial(plot_responsivity, sweep, source, floor, axis,
                                     arguments.transistor_netlist, arguments.label,
                                     arguments.out / f"responsivity_{axis}.png"))
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    for plot in plots:
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
