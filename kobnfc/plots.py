# generates the png files that it writes (doubler_range.png, losses.png, startup.png
# and switching.png); those in doc/ are its output from the runs that doc/datasheet.rst names
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from kobnfc import measure, model, post
from kobnfc import range as sweep


class PlotError(Exception):
    pass


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, sweep.LIMITS)
INPUTS = (1.2, 1.4, 1.6)
COLORS = {1.2: "tab:blue", 1.4: "tab:green", 1.6: "tab:red"}
MARKERS = ("o", "v", "^", "s", "D", "P")
TICKS = (0.1, 0.2, 0.5, 1, 2)
CYCLES = 2
SIZE = (6.4, 4.0)
DPI = 100
FILES = ("doubler_range.png", "losses.png", "startup.png", "switching.png")

# model grid in mA, logarithmic, with the loads of the loss breakdown among its points
MODEL_LOADS = tuple(float(load) for load in np.geomspace(0.1, 2.0, 16))
LOSS_VDD = 1.4
LOSS_LOADS = (0.1, 0.5, 1.0, 2.0)
PARTS = (("load", "load", "tab:green"), ("conduction", "conduction", "tab:blue"),
         ("gate", "gate charge", "tab:orange"), ("quiescent", "quiescent", "tab:purple"),
         ("reverse", "reverse conduction", "tab:red"), ("input_capacitance", "input capacitance", "tab:gray"))


# inputs

def read_range(folder, limits_path=LIMITS):
    """Corner names, and per input peak the points with figures as (corner, iload in mA, pce, vout_ratio)."""
    corners, rows = sweep.collect(folder, limits_path)
    points = {vdd: [] for vdd in INPUTS}
    for corner, conditions, values, _, _ in rows:
        vdd = round(conditions["vdd"], 3)
        if vdd in points and "pce_pct" in values and "vout_ratio" in values:
            points[vdd].append((corner, 1e3 * conditions["iload"], values["pce_pct"], values["vout_ratio"]))
    empty = [f"{vdd:g} V" for vdd, found in points.items() if not found]
    if empty:
        raise PlotError(f"{folder} has no point with figures at {', '.join(empty)}")
    for found in points.values():
        found.sort(key=lambda point: (corners.index(point[0]), point[1]))
    return corners, points


def read_startup(folder):
    data = post.read_wrdata(os.path.join(folder, "startup_run.txt"), post.STARTUP_COLUMNS)
    return data["time"], data["v(xdut.su)"], data["v(vout)"]


def read_switching(folder, cycles=CYCLES):
    """The last whole carrier cycles of a doubler run, with time counted from their start."""
    setup = post.read_setup(os.path.join(folder, "doubler_setup.txt"), ["vdd"])
    data = post.read_wrdata(os.path.join(folder, "doubler.txt"), post.DOUBLER_COLUMNS)
    time = data["time"]
    bounds = measure.cycle_bounds(time, data["v(vin)"], cycles, 0.5 * setup["vdd"])
    inside = (time >= bounds[0]) & (time <= bounds[-1])
    waveforms = {name: data[name][inside] for name in post.DOUBLER_COLUMNS}
    waveforms["time"] = waveforms["time"] - bounds[0]
    return waveforms


def model_points(parameters, inputs=INPUTS):
    """Periodic states of the model, keyed by (input peak, load in mA), over the model grid and the loss loads.

    A point at which the model finds no periodic state is None, and is named on stderr.
    """
    loads = sorted({round(load, 6) for load in MODEL_LOADS + LOSS_LOADS})
    results = {}
    for vdd in inputs:
        for load in loads:
            doubler = model.active_doubler(parameters, iload=1e-3 * load)
            try:
                results[(vdd, load)] = model.steady_state(doubler, vdd=vdd, iload=1e-3 * load)[0]
            except model.ModelError as error:
                print(f"note: no model point at {vdd:g} V and {load:.4g} mA: {error}", file=sys.stderr)
                results[(vdd, load)] = None
    return results


def model_lines(results):
    """Per input peak, arrays of load (mA), PCE and vout_ratio, in load order; NaN where a point is missing."""
    lines = {}
    for vdd in sorted({vdd for vdd, _ in results}):
        loads = sorted(load for peak, load in results if peak == vdd)
        found = [results[(vdd, load)] for load in loads]
        lines[vdd] = (np.array(loads), np.array([r.pce_pct if r else np.nan for r in found]),
                      np.array([r.vout_ratio if r else np.nan for r in found]))
    return lines


def loss_shares(results, vdd=LOSS_VDD):
    """Per load of LOSS_LOADS (mA), the input power (W) and each part of PARTS as a percentage of it."""
    rows = []
    for load in LOSS_LOADS:
        key = (vdd, round(load, 6))
        if results.get(key) is None:
            raise PlotError(f"the model has no point at {vdd:g} V and {load:g} mA")
        result = results[key]
        if not result.power_in > 0.0:
            raise PlotError(f"the model takes no input power at {vdd:g} V and {load:g} mA")
        powers = [result.power_load] + [result.losses[name] for name, _, _ in PARTS[1:]]
        rows.append((load, result.power_in, [100.0 * power / result.power_in for power in powers]))
    return rows


# plots

def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "python3 -m kobnfc.plots"})
    plt.close(figure)


def plot_range(corners, points, path, lines=None, model_corner="tt"):
    """PCE and vout_ratio against load. lines maps an input peak to the model's iload (mA), pce and vout_ratio."""
    figure, (pce_axis, ratio_axis) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for vdd, found in points.items():
        for corner, iload, pce, ratio in found:
            marker = MARKERS[corners.index(corner) % len(MARKERS)]
            pce_axis.plot(iload, pce, marker, color=COLORS[vdd], markersize=5, fillstyle="none")
            ratio_axis.plot(iload, ratio, marker, color=COLORS[vdd], markersize=5, fillstyle="none")
    for vdd, (iload, pce, ratio) in (lines or {}).items():
        pce_axis.plot(iload, pce, "-", color=COLORS[vdd], linewidth=1)
        ratio_axis.plot(iload, ratio, "-", color=COLORS[vdd], linewidth=1)

    for axis, label in ((pce_axis, "PCE (%)"), (ratio_axis, "vout / (2 x Vpeak)")):
        axis.set_xscale("log")
        axis.set_xticks(TICKS, [f"{tick:g}" for tick in TICKS])
        axis.minorticks_off()
        axis.set_xlabel("load current (mA)")
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    inputs = [plt.Line2D([], [], color=COLORS[vdd], linewidth=2, label=f"{vdd:g} V peak") for vdd in points]
    if lines:
        inputs.append(plt.Line2D([], [], color="black", linewidth=1, label=f"model, {model_corner}"))
    used = sorted({point[0] for found in points.values() for point in found}, key=corners.index)
    shapes = [plt.Line2D([], [], linestyle="none", marker=MARKERS[corners.index(corner) % len(MARKERS)],
                         color="black", fillstyle="none", label=corner) for corner in used]
    pce_axis.legend(handles=inputs, fontsize=8, loc="lower right")
    ratio_axis.legend(handles=shapes, fontsize=8, loc="lower left")
    figure.tight_layout()
    save(figure, path)


def plot_losses(rows, path, corner="tt"):
    """Stacked shares of the input power at each load, with the input power above each bar."""
    figure, axis = plt.subplots(figsize=SIZE)
    positions = np.arange(len(rows))
    bottom = np.zeros(len(rows))
    for index, (_, label, color) in enumerate(PARTS):
        shares = np.array([share[index] for _, _, share in rows])
        axis.bar(positions, shares, 0.6, bottom=bottom, color=color, label=label)
        bottom = bottom + shares
    for position, (_, power_in, _) in zip(positions, rows):
        axis.text(position, 101.5, f"{1e3 * power_in:.2f} mW in", ha="center", va="bottom", fontsize=8)
    axis.set_xticks(positions, [f"{load:g}" for load, _, _ in rows])
    axis.set_ylim(0, 110)
    axis.set_xlabel(f"load current (mA), model at {corner} and {LOSS_VDD:g} V peak")
    axis.set_ylabel("share of the input power (%)")
    axis.grid(True, axis="y", linewidth=0.3)
    handles, labels = axis.get_legend_handles_labels()
    axis.legend(handles[::-1], labels[::-1], fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    save(figure, path)


def plot_startup(time, su, vout, path):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e6 * time, vout, linewidth=0.8, label="vout")
    axis.plot(1e6 * time, su, linewidth=0.8, label="su")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, path)


def plot_switching(waveforms, path):
    figure, (voltage_axis, current_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                        gridspec_kw={"height_ratios": [2, 1]})
    time = 1e9 * waveforms["time"]
    for name, label in (("v(vin)", "vin"), ("v(vout)", "vout"), ("v(xdut.xcore.gn)", "gn"),
                        ("v(xdut.xcore.gp)", "gp")):
        voltage_axis.plot(time, waveforms[name], linewidth=0.9, label=label)
    current_axis.plot(time, 1e3 * waveforms["i(vpin)"], color="black", linewidth=0.9)
    voltage_axis.set_ylabel("voltage (V)")
    voltage_axis.legend(fontsize=8, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    current_axis.set_ylabel("into vin (mA)")
    current_axis.set_xlabel("time (ns)")
    for axis in (voltage_axis, current_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def main(arguments):
    if len(arguments) != 5:
        print("usage: python3 -m kobnfc.plots RANGE_FOLDER STARTUP_FOLDER DOUBLER_FOLDER BLOCKS_JSON OUTDIR",
              file=sys.stderr)
        return 2
    range_folder, startup_folder, doubler_folder, blocks, outdir = arguments

    # every input is read and the model solved before any file is written, so a
    # bad input leaves no partial set
    try:
        corners, points = read_range(range_folder)
        startup = read_startup(startup_folder)
        waveforms = read_switching(doubler_folder)
        parameters = model.load_parameters(blocks)
        results = model_points(parameters)
        losses = loss_shares(results)
        os.makedirs(outdir, exist_ok=True)
        paths = [os.path.join(outdir, name) for name in FILES]
        plot_range(corners, points, paths[0], model_lines(results), parameters.corner)
        plot_losses(losses, paths[1], parameters.corner)
        plot_startup(*startup, paths[2])
        plot_switching(waveforms, paths[3])
    except (PlotError, sweep.RangeError, post.InputError, measure.MeasureError, model.ParameterError,
            model.ModelError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
