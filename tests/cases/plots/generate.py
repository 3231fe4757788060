# writes the small range, startup and doubler run folders beside it that
# tests/test_plots.py reads (python3 generate.py in this folder)
import math
import os

import numpy as np

FREQUENCY = 13.56e6
HERE = os.path.dirname(os.path.abspath(__file__))

RANGE_POINTS = {
    "tt_iload_0.001_vdd_1.2": (1.2, 0.001, "vout_ratio = 0.89490\npce_pct = 77.199\nmissed_cycles = 0\n"),
    "tt_iload_0.001_vdd_1.4": (1.4, 0.001, "vout_ratio = 0.91162\npce_pct = 76.653\nmissed_cycles = 0\n"),
    "ss_hot_iload_0.002_vdd_1.4": (1.4, 0.002, "vout_ratio = 0.83301\npce_pct = 77.047\nmissed_cycles = 0\n"),
    "tt_iload_0.0001_vdd_1.6": (1.6, 0.0001, "vout_ratio = 0.96910\npce_pct = 28.668\nmissed_cycles = 0\n"),
    "ff_hot_iload_0.0001_vdd_1.6": (1.6, 0.0001, "no figures, the window is not a steady state: "
                                                 "vout drifts +0.082% across the window\n"),
}
VALUES = ("row,where,value,unit,netlist\n"
          "pce,tt iload=0.001 vdd=1.4,76.653,%,schematic\n"
          "vout,tt iload=0.001 vdd=1.4,0.91162,,schematic\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def wrdata(path, columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    write(path, "\n".join(lines) + "\n")


def range_folder():
    spec = os.path.join(HERE, "range", "spec")
    write(os.path.join(spec, "values.csv"), VALUES)
    for name, (vdd, iload, log) in RANGE_POINTS.items():
        write(os.path.join(spec, "doubler", name, "doubler_setup.txt"), f"vdd {vdd}\niload {iload}\ncycles_window 20\n")
        write(os.path.join(spec, "doubler", name, "post.log"), log)


def startup_folder():
    time = np.linspace(1e-12, 24e-6, 121)
    vout = 2.27 * (1.0 - np.exp(-time / 4e-6))
    su = np.where(time < 9.26e-6, vout, 0.0)
    vin = 1.2 * np.sin(2.0 * math.pi * FREQUENCY * time)
    wrdata(os.path.join(HERE, "startup", "startup_run.txt"),
           {"time": time, "v(vin)": vin, "v(vout)": vout, "v(xdut.su)": su, "v(xdut.xcore.gn)": 0.5 * su,
            "v(xdut.xcore.gp)": vout - 0.5 * su, "v(xdut.vgnr)": 0.5 * su, "v(xdut.vgpr)": vout - 0.5 * su})


def doubler_folder():
    # 3.3 cycles from a phase of 0.2, so exactly two whole cycles lie between rising crossings
    phase = np.linspace(0.2, 3.5, 133)
    time = 5.8e-6 + phase / FREQUENCY
    vin = 1.4 * np.sin(2.0 * math.pi * phase)
    vout = 2.55 + 0.03 * np.cos(2.0 * math.pi * phase)
    fraction = phase % 1.0
    gn = np.where((fraction > 0.6) & (fraction < 0.75), vout, 0.0)
    gp = np.where((fraction > 0.1) & (fraction < 0.25), 0.0, vout)
    current = 0.012 * np.sin(2.0 * math.pi * phase) * ((gn > 0) | (gp == 0))
    wrdata(os.path.join(HERE, "doubler", "doubler.txt"),
           {"time": time, "v(vin)": vin, "i(vpin)": current, "v(vout)": vout, "v(xdut.xcore.gn)": gn,
            "v(xdut.xcore.gp)": gp, "v(xdut.su)": np.zeros_like(time), "v(amplitude)": np.full_like(time, 0.46)})
    write(os.path.join(HERE, "doubler", "doubler_setup.txt"), "vdd 1.4\niload 0.001\ncycles_window 20\n")


if __name__ == "__main__":
    range_folder()
    startup_folder()
    doubler_folder()
