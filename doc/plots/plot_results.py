#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import re
import statistics
import sys
import tomllib

import matplotlib
import numpy
from matplotlib.figure import Figure

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dulfuse.limits.toml"
PROJECT = ROOT / "signoff" / "dulfuse.toml"
SIZE = (7.0, 4.5)
DPI = 100


class PlotError(Exception):
    pass


# RESULTS FOLDER

def read_values(spec):
    path = spec / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise PlotError(f"{path}: expected the columns row, where, value, unit, netlist")
    values = {}
    for line, row in enumerate(rows, 2):
        value = number(row["value"], f"{path}:{line}: {row['row']}")
        values.setdefault(row["row"], []).append((row["where"], value))
    return values


def row_values(values, name):
    if name not in values:
        raise PlotError(f"values.csv has no row {name}")
    return values[name]


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    return {row["name"]: row for row in rows}


def limit(limits, row, key):
    if key not in limits.get(row, {}):
        raise PlotError(f"neither {LIMITS.name} nor {PROJECT.name} gives {key} for {row}")
    return float(limits[row][key])


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None


def printed(folder, name):
    """A figure that a run printed as 'name = number', exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", read_text(folder / "run.log"), re.M)
    if len(found) != 1:
        raise PlotError(f"{folder}/run.log prints {name} {len(found)} times, not once")
    return number(found[0], f"{folder}/run.log: {name}")


def deck_parameter(folder, name):
    found = re.search(rf"^\.param {re.escape(name)}=(\S+)", read_text(folder / "run.sp"), re.M)
    if not found:
        raise PlotError(f"{folder}/run.sp sets no {name}")
    return number(found.group(1), f"{folder}/run.sp: {name}")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{where} is {word}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where} is {word}")
    return value


def netlist(folders):
    """Which core the runs simulated, from the header of their cells.spice."""
    kinds = set()
    for folder in folders:
        text = read_text(folder / "cells.spice")
        if re.search(r"^\* dulfuse_core, extracted by Magic$", text, re.M):
            kinds.add("extracted core")
        elif re.search(r"^\* dulfuse_core$", text, re.M):
            kinds.add("schematic core")
        else:
            raise PlotError(f"{folder}/cells.spice does not name the core's netlist")
    if len(kinds) != 1:
        raise PlotError(f"the runs mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def samples(spec, bench, corner, count):
    folders = [spec / bench / f"{corner}_sample_{index}" for index in range(1, count + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise PlotError(f"{spec / bench} lacks {', '.join(missing)}")
    return folders


def sample_count(where):
    found = re.search(r"of (\d+) samples", where)
    if not found:
        raise PlotError(f"values.csv: no sample count in {where!r}")
    return int(found.group(1))


def load_wave(path, count):
    """Columns of a wrdata file with one time scale and a name line, taken by place."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(names) != count or names[0] != "time" or data.shape[1] != count:
        raise PlotError(f"{path}: expected {count} columns starting with time, found {' '.join(names)}")
    if len(data) < 2 or not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: too short, not finite, or time does not increase")
    return data.T


def rising(time, values, level):
    """Times where values rise through level, interpolated."""
    index = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


# TRIP RESISTANCE

def plot_trip(spec, values, limits):
    trips = row_values(values, "trip_resistance")
    corners = [where for where, _ in trips]
    folders = [spec / "trip" / corner for corner in corners]
    for folder, (corner, value) in zip(folders, trips):
        if not math.isclose(printed(folder, "r_trip"), value, rel_tol=1e-6):
            raise PlotError(f"{folder}/run.log and values.csv differ on r_trip at {corner}")

    spreads = {}
    count = sample_count(row_values(values, "latch_offset_sigma")[0][0])
    for corner in corners:
        # the offset samples at tt, the spread samples at ff_hot and ss_cold
        bench = next((name for name in ("offset", "spread") if (spec / name / f"{corner}_sample_1").is_dir()), None)
        if bench is None:
            continue
        runs = samples(spec, bench, corner, count)
        folders += runs
        trip = [printed(folder, "r_trip") for folder in runs]
        spreads[corner] = (statistics.mean(trip), statistics.stdev(trip))
    if "tt" not in spreads:
        raise PlotError(f"{spec / 'offset'} holds no tt samples")
    for where, value in values.get("trip_spread", []):
        corner = where.split(",")[0]
        mean, sigma = spreads.get(corner, (math.nan, 0))
        if not any(math.isclose(value, mean + side * 3 * sigma, rel_tol=1e-6) for side in (-1, 1)):
            raise PlotError(f"trip_spread at {corner} in values.csv is not the samples' mean +/- 3 sigma")

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    low, high = limit(limits, "trip_resistance", "min"), limit(limits, "trip_resistance", "max")
    stretch_low = limit(limits, "trip_resistance_stretch", "min")
    stretch_high = limit(limits, "trip_resistance_stretch", "max")
    axes.axhspan(low, high, color="tab:green", alpha=0.08)
    for level in (low, high):
        axes.axhline(level, color="tab:green", linewidth=1.2)
    for level in (stretch_low, stretch_high):
        axes.axhline(level, color="tab:green", linewidth=1, linestyle="--")
    axes.text(len(corners) - 0.5, high, f"window {low:g} to {high:g} ohm", ha="right", va="bottom",
              fontsize=8, color="tab:green")
    axes.text(len(corners) - 0.5, stretch_high, f"stretch {stretch_low:g} to {stretch_high:g} ohm",
              ha="right", va="bottom", fontsize=8, color="tab:green")

    places = numpy.arange(len(corners))
    axes.plot(places - 0.1, [value for _, value in trips], "o", color="tab:blue", label="trip bench")
    shown = [corners.index(corner) for corner in spreads]
    means = numpy.array([spreads[corner][0] for corner in spreads])
    sigmas = numpy.array([spreads[corner][1] for corner in spreads])
    axes.errorbar(numpy.array(shown) + 0.1, means, yerr=3 * sigmas, fmt="s", color="tab:orange",
                  capsize=4, label=f"mismatch, mean +/- 3 sigma of {count} samples")
    for place, mean, sigma in zip(shown, means, sigmas):
        for side in (-1, 1):
            axes.text(place + 0.18, mean + side * 3 * sigma, f"{mean + side * 3 * sigma:.0f}",
                      va="center", fontsize=7, color="tab:orange")

    axes.set_xticks(places, corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(low - 100, high + 100)
    axes.set_ylabel("trip resistance (ohm)")
    axes.set_title(f"Trip resistance by corner, {netlist(folders)}")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    return "trip_corners.png", figure


# MARGIN MODES

def plot_margin(spec, values, limits):
    """Trip in each mode by corner, with each mode's window and the mismatch spreads."""
    modes = (("MR0", "r_trip_low", "trip_margin_low", "tab:purple"),
             ("normal", "r_trip", "trip_resistance", "tab:blue"),
             ("MR1", "r_trip_high", "trip_margin_high", "tab:red"))
    corners = [where for where, _ in row_values(values, "trip_resistance")]
    folders = [spec / "trip" / corner for corner in corners]
    count = sample_count(row_values(values, "trip_margin_low_spread")[0][0])

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    places = numpy.arange(len(corners))
    for mode, figure_name, row, colour in modes:
        low, high = limit(limits, row, "min"), limit(limits, row, "max")
        axes.axhspan(low, high, color=colour, alpha=0.06)
        for level in (low, high):
            axes.axhline(level, color=colour, linewidth=0.8)
        axes.text(len(corners) - 0.5, high, f"{mode} {low:g} to {high:g}", ha="right", va="top",
                  fontsize=7, color=colour)
        bench = "trip" if figure_name == "r_trip" else "trip_margin"
        trips = [printed(spec / bench / corner, figure_name) for corner in corners]
        if figure_name != "r_trip":
            for (corner, value), trip in zip(row_values(values, row), trips):
                if not math.isclose(trip, value, rel_tol=1e-6):
                    raise PlotError(f"{bench}/{corner}/run.log and values.csv differ on {figure_name}")
        axes.plot(places - 0.1, trips, "o", color=colour, markersize=4, label=f"{mode}, trip bench")
        for corner in ("ss_cold", "ff_hot"):
            if corner not in corners:
                continue
            trip = [printed(folder, figure_name) for folder in samples(spec, "spread", corner, count)]
            mean, sigma = statistics.mean(trip), statistics.stdev(trip)
            axes.errorbar(corners.index(corner) + 0.1, mean, yerr=3 * sigma, fmt="s", color=colour,
                          markersize=3, capsize=3)
            for side in (-1, 1):
                axes.text(corners.index(corner) + 0.18, mean + side * 3 * sigma,
                          f"{mean + side * 3 * sigma:.0f}", va="center", fontsize=6, color=colour)
    axes.set_yscale("log")
    axes.minorticks_off()
    axes.set_yticks([300, 500, 650, 1000, 1500, 2000, 2800], ["300", "500", "650", "1000", "1500",
                                                              "2000", "2800"])
    axes.set_xticks(places, corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(250, 3300)
    axes.set_ylabel("trip resistance (ohm)")
    axes.set_title(f"Trip in each read mode; squares: mean +/- 3 sigma of {count} samples, "
                   f"{netlist(folders)}", fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    return "margin_trips.png", figure


# PROGRAM CURRENT

def plot_program(values, limits):
    """Current through the programmed link at the end of the pulse, against VQPS."""
    low, high = limit(limits, "prog_current", "min"), limit(limits, "prog_current", "max")
    lines = {}
    for where, value in row_values(values, "prog_current"):
        found = re.fullmatch(r"(\w+) temp=(\S+) vqps=(\S+)", where)
        if not found:
            raise PlotError(f"values.csv: prog_current at {where!r}, not 'CORNER temp=T vqps=V'")
        corner, temp, vqps = found.group(1), number(found.group(2), where), number(found.group(3), where)
        lines.setdefault((corner, temp), []).append((vqps, value))

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    axes.axhspan(low, high, color="tab:green", alpha=0.08)
    for level in (low, high):
        axes.axhline(level, color="tab:green", linewidth=0.8)
    colours = dict(zip(("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"),
                       ("tab:blue", "tab:purple", "tab:red", "tab:orange", "tab:cyan")))
    for (corner, temp), points in sorted(lines.items()):
        points.sort()
        axes.plot([vqps for vqps, _ in points], [value for _, value in points],
                  "o-" if temp > 0 else "s--", color=colours.get(corner, "black"), markersize=4,
                  label=f"{corner}, {temp:g} C")
    axes.set_xlabel("VQPS (V)")
    axes.set_ylabel("link current at the end of 10 us (mA)")
    axes.set_ylim(low - 0.4, high + 0.4)
    axes.set_title("Program current, bit 7 with its self-heating on; extracted core, "
                   "schematic column and driver", fontsize=9)
    axes.legend(loc="center right", fontsize=7, ncol=2)
    figure.tight_layout()
    return "program_current.png", figure


# LATCH OFFSET

def plot_offset(spec, values, limits):
    where, sigma_row = row_values(values, "latch_offset_sigma")[0]
    count = sample_count(where)
    runs = samples(spec, "offset", "tt", count)
    offsets = numpy.array([printed(folder, "vos") for folder in runs])
    sigma = statistics.stdev(offsets)
    if not math.isclose(sigma, sigma_row, rel_tol=1e-6):
        raise PlotError(f"the tt samples give sigma {sigma:.4f} mV, values.csv {sigma_row:.4f} mV")
    ceiling = limit(limits, "latch_offset_sigma", "max")

    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    width = 0.5
    edges = numpy.arange(math.floor(offsets.min() / width) - 1, math.ceil(offsets.max() / width) + 2) * width
    axes.hist(offsets, bins=edges, color="tab:blue", alpha=0.7, edgecolor="white")
    span = max(3 * ceiling, abs(offsets).max() + 1)
    grid = numpy.linspace(-span, span, 400)
    mean = offsets.mean()
    for spread, style, label in ((sigma, "-", f"normal, sigma {sigma:.2f} mV (samples)"),
                                 (ceiling, "--", f"normal, sigma {ceiling:g} mV (limit)")):
        density = numpy.exp(-0.5 * ((grid - mean) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))
        axes.plot(grid, density * count * width, style, color="tab:red" if style == "--" else "black",
                  linewidth=1.2, label=label)
    axes.set_xlim(-span, span)
    axes.set_xlabel("input offset V(FS) - V(REF) at the trip (mV)")
    axes.set_ylabel(f"samples of {count}")
    axes.set_title(f"Latch input offset at tt, {netlist(runs)}")
    axes.text(0.02, 0.95, f"mean {mean:+.2f} mV\nsigma {sigma:.2f} mV, limit {ceiling:g} mV",
              transform=axes.transAxes, va="top", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    return "offset_histogram.png", figure


# STROBE TO VALID

def plot_delay(spec, values):
    corner = "ss_cold"
    folder = spec / "delay" / corner
    vdd = deck_parameter(folder, "vdd")
    time, strobe, bit, set_b, clr_b = load_wave(folder / "delay.txt", 5)
    starts = rising(time, strobe, vdd / 2)
    if len(starts) == 0:
        raise PlotError(f"{folder}/delay.txt holds no strobe")
    delay = dict(row_values(values, "strobe_to_valid")).get(corner)
    if delay is None:
        raise PlotError(f"values.csv has no strobe_to_valid at {corner}")

    figure = Figure(figsize=SIZE)
    panels = figure.subplots(1, len(starts), sharey=True, squeeze=False)
    before, after = -5e-9, 22e-9
    for index, (axes, start) in enumerate(zip(panels[0], starts), 1):
        if start + before < time[0] or start + after > time[-1]:
            raise PlotError(f"{folder}/delay.txt does not hold {after * 1e9:g} ns after strobe {index}")
        inside = (time >= start + before) & (time <= start + after)
        shifted = (time[inside] - start) * 1e9
        for trace, label, style in ((strobe, "STROBE", ":"), (bit, "BIT", "-"),
                                    (set_b, "set_b", "--"), (clr_b, "clr_b", "-.")):
            axes.plot(shifted, trace[inside], style, linewidth=1.3, label=label)
        final = numpy.interp(start + after, time, bit)
        axes.set_title(f"strobe {index}, BIT {'rises' if final > vdd / 2 else 'falls'}", fontsize=9)
        axes.set_xlabel("time after STROBE rises (ns)")
        axes.set_xlim(before * 1e9, after * 1e9)
    panels[0][0].set_ylabel("voltage (V)")
    panels[0][0].legend(loc="center right", fontsize=8)
    figure.suptitle(f"Strobe to valid bit at {corner}, VDD {vdd:g} V, {netlist([folder])}: "
                    f"{delay:.2f} ns worst", fontsize=10)
    figure.tight_layout()
    return "strobe_to_valid.png", figure


# BIAS START-UP

def plot_startup(spec, values):
    starts = row_values(values, "bias_startup")
    folders = [spec / "startup" / corner for corner, _ in starts]
    figure = Figure(figsize=SIZE)
    axes = figure.subplots()
    for folder, (corner, settle) in zip(folders, starts):
        if not math.isclose(printed(folder, "t_start"), settle, rel_tol=1e-6):
            raise PlotError(f"{folder}/run.log and values.csv differ on t_start at {corner}")
        vdd = deck_parameter(folder, "vdd")
        time, enable, _, leg, _ = load_wave(folder / "startup.txt", 5)
        edges = rising(time, enable, vdd / 2)
        if len(edges) == 0:
            raise PlotError(f"{folder}/startup.txt: EN never rises")
        shown = time >= edges[0] - 50e-9
        axes.plot((time[shown] - edges[0]) * 1e6, leg[shown] * 1e6, linewidth=1.2,
                  label=f"{corner}, settled in {settle:.2f} us")
    axes.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(-0.05, 1.0)
    axes.set_xlabel("time after EN rises (us)")
    axes.set_ylabel("fuse leg current (uA)")
    axes.set_title(f"Bias start-up from enable, {netlist(folders)}")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    return "bias_startup.png", figure


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a signoff run")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(__file__).resolve().parent)
    options = parser.parse_args(arguments)
    if not options.spec.is_dir():
        raise PlotError(f"{options.spec} is not a folder")
    if not options.out.is_dir():
        raise PlotError(f"{options.out} is not a folder")
    matplotlib.rcParams.update({"font.size": 9})
    values = read_values(options.spec)
    limits = read_limits(LIMITS)
    project = read_limits(PROJECT)
    figures = [plot_trip(options.spec, values, limits), plot_offset(options.spec, values, limits),
               plot_delay(options.spec, values), plot_startup(options.spec, values),
               plot_margin(options.spec, values, {**limits, **project}),
               plot_program(values, project)]

    # Written only once every plot has its data, so a failed run leaves the old set whole.
    for name, figure in figures:
        path = options.out / name
        figure.savefig(path, dpi=DPI)
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_results: {error}")
