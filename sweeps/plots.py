import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# darsa is imported from the project root, wherever the script is started
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from darsa.butterfly import SweepError
from darsa.snm import FILES, Q, QB, DataError, margins, read_curve

CONFIG = "signoff/darsa.toml"
LIMITS = ("signoff/darsa.limits.toml", "signoff/darsa.toml")
RUNS = ROOT / "build/plots"
MODEL_RUNS = ROOT / "build/model"
DOC = ROOT / "doc"
SAMPLES = 200
WRITE_SUPPLY = 1.5
WAVE_COLUMNS = ["time", "v(xcol.bl)", "v(xcol.nbl)", "v(wl0)"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = (6.4, 4.0)  # inches at 100 dpi


class PlotError(Exception):
    """A run, file or figure that a plot needs and cannot have."""


# CONFIGURATION

def specification(root=ROOT):
    """Rows and corners of the sign-off configuration, by name."""
    rows, corners = {}, {}
    for name in LIMITS:
        with open(root / name, "rb") as handle:
            table = tomllib.load(handle)
        rows |= {row["name"]: row for row in table.get("spec", [])}
        corners |= {corner["name"]: corner for corner in table.get("corner", [])}
    return rows, corners


def limit(rows, row, bound):
    if bound not in rows.get(row, {}):
        raise PlotError(f"{CONFIG}: row {row} has no {bound}")
    return float(rows[row][bound])


# RUNS

def simulate(name, bench, corner, *options):
    """One bench at one corner through signoff sim, into build/plots/NAME."""
    out = RUNS / name
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / f"{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT)), *options]
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    # Exit 1 covers a missed row as well as a failed run. The callers count the values
    # they need, so a failed run still stops the plot.
    if done.returncode not in (0, 1):
        raise PlotError(f"{' '.join(command)} exited with {done.returncode}; see {log}")
    if done.returncode == 1:
        print(f"note: {name}: a row missed its limit or a run failed; see {log}", flush=True)
    return out


def run_folder(out, bench):
    """The single run folder of a bench under a signoff sim output."""
    found = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise PlotError(f"{out}/spec/{bench}: {len(found)} run folders, expected exactly one")
    return found[0]


def require_extracted(folder):
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not re.search(r"(?m)^\* column, extracted\b", text):
        raise PlotError(f"{path}: the column is not the extracted netlist")


# FILES

def read_values(out):
    """Every line of spec/values.csv as (row, where, value)."""
    path = Path(out) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise PlotError(f"{path}, line {number}: {error}") from error
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: value {fields[2]} is not finite")
        entries.append((fields[0], fields[1], value))
    return entries


def figures(entries, row, where):
    """Values of one row whose place matches the pattern, keyed by that place."""
    return {place: value for name, place, value in entries if name == row and re.fullmatch(where, place)}


def one_figure(entries, row, corner, source):
    found = figures(entries, row, re.escape(corner))
    if len(found) != 1:
        raise PlotError(f"{source}: {len(found)} values of row {row} at {corner}, expected one")
    return next(iter(found.values()))


def read_table(path, columns, minimum=10):
    """A wrdata file with one scale, as {column: array}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error

    rows = [line.split() for line in lines if line.strip()]
    if not rows or rows[0] != columns:
        raise PlotError(f"{path}: header is not {' '.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise PlotError(f"{path}, line {number}: {len(row)} columns, expected {len(columns)}")
        try:
            values.append([float(field) for field in row])
        except ValueError as error:
            raise PlotError(f"{path}, line {number}: {error}") from error
    if len(values) < minimum:
        raise PlotError(f"{path}: {len(values)} rows, at least {minimum} expected")

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: {columns[0]} does not rise")
    return dict(zip(columns, data.T))


def printed_figures(path):
    """The lines 'name = number' that a bench printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    found = {}
    for line in lines:
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name in found and found[name] != value:
            raise PlotError(f"{path}: {name} printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


# SQUARES

def square_corners(curve_a, curve_b, sides):
    """Lower-left corners of the largest squares, (lower lobe, upper lobe), in the plane x = Q, y = QB.

    darsa.snm gives the sides alone, so the gap along the diagonal is found again here
    and held to those sides.
    """
    (a_in, a_out), (b_in, b_out) = curve_a, curve_b
    u_a, v_a = (a_in - a_out) / math.sqrt(2), (a_in + a_out) / math.sqrt(2)
    u_b, v_b = (b_out - b_in)[::-1] / math.sqrt(2), (b_out + b_in)[::-1] / math.sqrt(2)
    u = np.union1d(u_a, u_b)
    u = u[(u >= max(u_a[0], u_b[0])) & (u <= min(u_a[-1], u_b[-1]))]
    on_a, on_b = np.interp(u, u_a, v_a), np.interp(u, u_b, v_b)
    gap = (on_a - on_b) / math.sqrt(2)

    corners = []
    for index, side, start in ((np.argmin(gap), sides[0], on_a), (np.argmax(gap), sides[1], on_b)):
        if not math.isclose(abs(gap[index]), side, abs_tol=1e-6) and side > 0:
            raise PlotError(f"square of side {abs(gap[index]):.4f} V found, darsa.snm gives {side:.4f} V")
        corners.append(((u[index] + start[index]) / math.sqrt(2), (start[index] - u[index]) / math.sqrt(2)))
    return corners


# NEGATIVE BITLINE

def plot_nbl_wave(rows, corners, run, output):
    panels = []
    for corner in ("tt", "fs_cold"):
        out = simulate(f"nbl_{corner}", "nbl", corner) if run else RUNS / f"nbl_{corner}"
        folder = run_folder(out, "nbl")
        require_extracted(folder)
        wave = read_table(folder / "nbl_wave.dat", WAVE_COLUMNS)
        level = one_figure(read_values(out), "nbl_level", corner, out)

        # the bench measures the minimum of BL from 0.5 ns on, over these same points
        lowest = 1e3 * wave["v(xcol.bl)"][wave["time"] >= 0.5e-9].min()
        if abs(lowest - level) > 0.5:
            raise PlotError(f"{folder}: BL falls to {lowest:.1f} mV in nbl_wave.dat, nbl_level is {level:.1f} mV")
        panels.append((corner, wave, level))

    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for axis, (corner, wave, level) in zip(axes, panels):
        time = 1e9 * wave["time"]
        axis.plot(time, wave["v(wl0)"], color="tab:grey", label="WL0")
        axis.plot(time, wave["v(xcol.bl)"], color="tab:blue", label="BL (written low)")
        axis.plot(time, wave["v(xcol.nbl)"], color="tab:red", label="NBL node")
        axis.axhline(level / 1e3, color="tab:blue", linestyle=":", linewidth=1)
        axis.annotate(f"{level:.0f} mV", (5.8, level / 1e3), xytext=(0, -11), textcoords="offset points",
                      ha="right", fontsize=8, color="tab:blue")
        axis.axhline(0, color="black", linewidth=0.5)
        setting = corners[corner]
        axis.set_title(f"{corner}, {setting['vdd']} V, {setting['temp']} C", fontsize=10)
        axis.set_xlim(0, 6)
        axis.set_xlabel("Time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=8, loc="center right")
    figure.suptitle("One write with the negative bitline, extracted column", fontsize=11)
    save(figure, output / "nbl_wave.png")
    return {f"nbl_level_mv_{corner}": level for corner, _, level in panels}


# BUTTERFLIES

def plot_butterfly(rows, corners, run, output):
    sides = {}
    for corner in corners:
        out = simulate(f"snm_{corner}", "snm", corner, "--samples", "0") if run else RUNS / f"snm_{corner}"
        folder = run_folder(out, "snm")
        try:
            sides[corner] = margins(folder)
        except (DataError, SweepError) as error:
            raise PlotError(f"{folder}: {error}") from error

        # the curves must be those that signoff judged
        recorded = one_figure(read_values(out), "hold_snm", corner, out)
        if abs(recorded - 1e3 * min(sides[corner]["hold"])) > 0.01:
            raise PlotError(f"{folder}: hold SNM {1e3 * min(sides[corner]['hold']):.2f} mV from the curves, "
                            f"{recorded:.2f} mV in values.csv")
    worst = min(corners, key=lambda name: min(sides[name]["read"]))
    folder = run_folder(RUNS / f"snm_{worst}", "snm")

    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, mode in zip(axes, ("read", "hold")):
        q_file, qb_file = FILES[mode]
        try:
            q_forced, qb_response, supply = read_curve(folder / q_file, Q, QB)
            qb_forced, q_response, _ = read_curve(folder / qb_file, QB, Q)
        except DataError as error:
            raise PlotError(str(error)) from error
        vdd = float(np.median(supply))
        lobes = sides[worst][mode]
        axis.plot(q_forced, qb_response, color="tab:blue", label="Q forced")
        axis.plot(q_response, qb_forced, color="tab:red", label="QB forced")
        for (x, y), side in zip(square_corners((q_forced, qb_response), (qb_forced, q_response), lobes), lobes):
            if side > 0:
                width = 1.6 if side == min(lobes) else 0.8
                axis.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="black", linewidth=width))
        axis.set_title(f"{mode.capitalize()}, SNM {1e3 * min(lobes):.0f} mV", fontsize=10)
        axis.set_xlim(0, vdd)
        axis.set_ylim(0, vdd)
        axis.set_aspect("equal")
        axis.set_xlabel("Q (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("QB (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    setting = corners[worst]
    figure.suptitle(f"Bitcell butterflies at {worst} ({setting['vdd']} V, {setting['temp']} C), schematic cell, no mismatch\n"
                    f"{worst} has the lowest read SNM of the {len(corners)} corners", fontsize=10)
    save(figure, output / "butterfly.png")
    result = {f"{mode}_snm_mv_{corner}": round(1e3 * min(found[mode]), 2) for corner, found in sides.items() for mode in found}
    return {"worst_read_corner": worst} | result


# WRITE TIME

def plot_write_spread(rows, corners, run, output):
    corner = "fs_cold"
    name = f"write_{corner}"
    out = (simulate(name, "write", corner, "--samples", str(SAMPLES), "--at", f"vdd={WRITE_SUPPLY}", "-j", "2")
           if run else RUNS / name)
    folders = sorted((out / "spec" / "write").glob("*"))
    if not folders:
        raise PlotError(f"{out}/spec/write: no run folders")
    for folder in folders:
        require_extracted(folder)

    entries = read_values(out)
    spreads = {}
    for label, row in (("assist on", "write_time"), ("assist off (NBL_DIS high)", "write_time_no_assist")):
        found = figures(entries, row, rf"{corner} vdd={WRITE_SUPPLY:g} sample \d+")
        seeds = {int(place.rsplit(" ", 1)[1]) for place in found}
        if seeds != set(range(1, SAMPLES + 1)):
            raise PlotError(f"{out}: row {row} has {len(found)} of the {SAMPLES} seeds")
        spreads[label] = np.array(list(found.values()))
    maximum = limit(rows, "write_time", "max")

    # Split the axis, since every seed writes in a fraction of the limit.
    values = np.concatenate(list(spreads.values()))
    low, high = values.min(), values.max()
    margin = 0.1 * (high - low) + 0.005
    figure, (near, far) = plt.subplots(1, 2, sharey=True, figsize=SIZE, gridspec_kw={"width_ratios": [5, 1], "wspace": 0.05})
    bins = np.linspace(low, high, 21)
    for (label, times), colour, style in zip(spreads.items(), ("tab:blue", "tab:orange"), ("-", "--")):
        for axis in (near, far):
            axis.hist(times, bins=bins, histtype="step", linewidth=1.5, color=colour, linestyle=style,
                      label=f"{label}, worst {times.max():.3f} ns")
    near.set_xlim(low - margin, high + margin)
    far.set_xlim(maximum - 0.1, max(maximum, high) + 0.1)
    far.set_xticks([maximum])
    near.set_ylim(0, 1.4 * near.get_ylim()[1])
    far.axvline(maximum, color="tab:red", linewidth=1.5)
    far.annotate(f"limit\n{maximum:g} ns", (maximum, 0.9), xycoords=("data", "axes fraction"), xytext=(-4, 0),
                 textcoords="offset points", ha="right", fontsize=8, color="tab:red")
    near.spines["right"].set_visible(False)
    far.spines["left"].set_visible(False)
    far.tick_params(left=False)
    near.set_xlabel("Write time, wordline 50% to storage-node crossing (ns)")
    near.set_ylabel("Seeds")
    near.legend(fontsize=8, loc="upper left")
    near.grid(alpha=0.3)
    setting = corners[corner]
    figure.suptitle(f"Write time of {SAMPLES} seeds at {corner}, {WRITE_SUPPLY:g} V, {setting['temp']} C, extracted column",
                    fontsize=10)
    save(figure, output / "write_spread.png")
    result = {}
    for label, times in spreads.items():
        key = label.split(" (")[0].replace(" ", "_")
        result |= {f"{key}_least_ns": float(times.min()), f"{key}_mean_ns": round(float(times.mean()), 5),
                   f"{key}_sigma_ns": round(float(times.std(ddof=1)), 5), f"{key}_worst_ns": float(times.max())}
    return result


# ACCESS TIME

def plot_access(rows, corners, run, output, runs=MODEL_RUNS):
    model, transistors = {}, {}
    for corner in corners:
        out = Path(runs) / corner
        if not out.is_dir():
            raise PlotError(f"{out}: missing, so the timed model has not been run at {corner} (make model-timing)")
        folder = run_folder(out, "model")
        require_extracted(folder)
        printed = printed_figures(folder / "command.log")
        for name in ("t_access_model_ns", "t_access_ns"):
            if name not in printed:
                raise PlotError(f"{folder}/command.log: the bench printed no {name}")
        model[corner] = one_figure(read_values(out), "model_access", corner, out)
        if not math.isclose(model[corner], printed["t_access_model_ns"], rel_tol=1e-4):
            raise PlotError(f"{out}: model_access is {model[corner]:g} ns, the bench printed {printed['t_access_model_ns']:g} ns")
        transistors[corner] = printed["t_access_ns"]

    figure, axis = plt.subplots(figsize=SIZE)
    place = np.arange(len(corners))
    axis.bar(place - 0.2, [model[name] for name in corners], 0.4, color="tab:orange", label="timed model")
    axis.bar(place + 0.2, [transistors[name] for name in corners], 0.4, color="tab:blue", label="transistors, extracted column")
    for row, style in (("access_time", "-"), ("access_time_4ns", "--")):
        bound = limit(rows, row, "max")
        axis.axhline(bound, color="tab:red", linestyle=style, linewidth=1)
        axis.annotate(f"{bound:g} ns" + " (stretch)" * bool(rows[row].get("stretch")), (len(corners) - 0.5, bound),
                      xytext=(0, 3), textcoords="offset points", ha="right", fontsize=8, color="tab:red")
    axis.set_xticks(place, list(corners))
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylim(0, 1.1 * max(limit(rows, "access_time", "max"), *model.values(), *transistors.values()))
    axis.set_ylabel("Clock to Q (ns)")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(axis="y", alpha=0.3)
    figure.suptitle("Read access time by corner, timed model beside the extracted column", fontsize=11)
    save(figure, output / "access.png")
    return {f"{corner}_ns": (model[corner], transistors[corner]) for corner in corners}


# OUTPUT

def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)


PLOTS = {"nbl_wave": plot_nbl_wave, "butterfly": plot_butterfly, "write_spread": plot_write_spread, "access": plot_access}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the benches of the datasheet's plots and writes the plots into doc/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in build/plots")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    rows, corners = specification()
    failures = []
    for name in args.plots or PLOTS:
        try:
            result = PLOTS[name](rows, corners, not args.no_sim, DOC)
        except PlotError as error:
            failures.append(f"{name}: {error}")
            print(f"plots: {name}: {error}", file=sys.stderr, flush=True)
            continue
        for key, value in result.items():
            print(f"  {name}.{key} = {value}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the runs: {(used.ru_utime + used.ru_stime) / 60:.1f} min")
    if failures:
        print("plots: not written:\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
