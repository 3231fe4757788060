import os
import sys

import numpy as np

from kobnfc import measure


class InputError(Exception):
    pass


DOUBLER_COLUMNS = ["time", "v(vin)", "i(vpin)", "v(vout)", "v(xdut.xcore.gn)",
                   "v(xdut.xcore.gp)", "v(xdut.su)", "v(amplitude)"]
CORE_COLUMNS = DOUBLER_COLUMNS[:-1] + ["v(source)"]
LEVEL_COLUMNS = ["time", "v(vin)", "v(vout)", "v(xdut.su)", "v(amplitude)"]
LEVELS_COLUMNS = ["time", "v(vout)", "v(su)"]
STARTUP_COLUMNS = ["time", "v(vin)", "v(vout)", "v(xdut.su)", "v(xdut.xcore.gn)",
                   "v(xdut.xcore.gp)", "v(xdut.vgnr)", "v(xdut.vgpr)"]


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{path} line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, names.index("time")]) <= 0.0):
        raise InputError(f"{path} has a time column that does not increase")
    return {name: data[:, names.index(name)] for name in columns}


def read_setup(path, keys):
    """Lines of name and value that a deck writes beside its data."""
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                value = float(fields[1])
            except ValueError:
                raise InputError(f"{path} line {number} is not a name and a number") from None
            if not np.isfinite(value):
                raise InputError(f"{path} line {number} is not finite")
            values[fields[0]] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    return values


def figure(name, value, decimals):
    print(f"{name} = {value:.{decimals}f}")


def steady_state(setup, data):
    """Figures of the window of a warm-started run; the cycle bounds, or None with no figures."""
    vdd, iload = setup["vdd"], setup["iload"]
    time, vin, iin, vout = data["time"], data["v(vin)"], data["i(vpin)"], data["v(vout)"]
    gn, gp, su = data["v(xdut.xcore.gn)"], data["v(xdut.xcore.gp)"], data["v(xdut.su)"]

    bounds = measure.cycle_bounds(time, vin, int(setup["cycles_window"]), 0.5 * vdd)
    start, stop = bounds[0], bounds[-1]
    faults = measure.settle_faults(time, vin, vout, su, bounds, vdd)
    if faults:
        print("no figures, the window is not a steady state: " + "; ".join(faults))
        return None

    vout_mean = measure.mean(time, vout, start, stop)
    forward_n, reverse_n = measure.conduction_charge(time, iin, gn, vout, bounds, "n")
    forward_p, reverse_p = measure.conduction_charge(time, iin, gp, vout, bounds, "p")
    figure("vout_ratio", vout_mean / (2.0 * vdd), 5)
    figure("pce_pct", measure.pce_percent(time, vin, iin, vout, iload, start, stop), 3)
    figure("missed_cycles", measure.missed_cycles(time, gn, gp, vout, bounds), 0)
    try:
        figure("reverse_pct", measure.reverse_percent((forward_n, reverse_n), (forward_p, reverse_p)), 3)
    except measure.MeasureError as error:
        print(f"no reverse charge figure: {error}")
    figure("qn_pc", 1e12 * float(np.mean(forward_n)), 2)
    figure("qp_pc", 1e12 * float(np.mean(forward_p)), 2)
    figure("ripple_mv", 1e3 * measure.ripple(time, vout, bounds), 2)
    figure("valley_v", float(np.min(measure.cycle_minima(time, vout, bounds))), 4)
    figure("vin_peak", float(np.mean(measure.cycle_peaks(time, vin, bounds))), 5)
    figure("cin_pf", 1e12 * measure.input_capacitance(time, vin, iin, bounds), 2)
    figure("vout_drift_pct", 100.0 * measure.drift(time, vout, bounds), 4)
    return bounds


def doubler(folder):
    setup = read_setup(os.path.join(folder, "doubler_setup.txt"), ["vdd", "iload", "cycles_window"])
    data = read_wrdata(os.path.join(folder, "doubler.txt"), DOUBLER_COLUMNS)
    bounds = steady_state(setup, data)
    if bounds is not None:
        figure("emf_mv", 1e3 * measure.mean(data["time"], data["v(amplitude)"], bounds[0], bounds[-1]), 3)
    return 0


def core(folder):
    setup = read_setup(os.path.join(folder, "core_setup.txt"), ["vdd", "iload", "cycles_window"])
    steady_state(setup, read_wrdata(os.path.join(folder, "core.txt"), CORE_COLUMNS))
    return 0


def passive_plateau(time, vin, vout, su, vdd, cycles):
    """Figures of a cold run with su held high, which must end on its plateau."""
    bounds = measure.cycle_bounds(time, vin, cycles, 0.5 * vdd)
    inside = (time >= bounds[0]) & (time <= bounds[-1])
    if np.any(su[inside] < 0.5 * vout[inside]):
        raise measure.MeasureError("su fell in the window of a passive run")
    change = measure.drift(time, vout, bounds)
    if abs(change) >= 0.0005:
        print(f"no passive figures: vout drifts {100 * change:+.3f}% across the window")
        return 0
    figure("passive_v", measure.mean(time, vout, bounds[0], bounds[-1]), 4)
    figure("passive_drift_pct", 100.0 * change, 4)
    return 0


def startup(folder):
    setup = read_setup(os.path.join(folder, "startup_setup.txt"),
                       ["vdd", "cycles_window", "cycles_check", "passive"])
    level = read_wrdata(os.path.join(folder, "startup_level.txt"), LEVEL_COLUMNS)
    run = read_wrdata(os.path.join(folder, "startup_run.txt"), STARTUP_COLUMNS)
    vdd = setup["vdd"]
    time, vin, vout, su = level["time"], level["v(vin)"], level["v(vout)"], level["v(xdut.su)"]

    bounds = measure.cycle_bounds(time, vin, int(setup["cycles_window"]), 0.5 * vdd)
    faults = measure.settle_faults(time, vin, vout, su, bounds, vdd)
    if faults:
        print("no figures, the leveled run is not a steady state: " + "; ".join(faults))
        return 0
    final = measure.mean(time, vout, bounds[0], bounds[-1])
    figure("final_v", final, 4)
    figure("vin_peak", float(np.mean(measure.cycle_peaks(time, vin, bounds))), 5)
    figure("emf_mv", 1e3 * measure.mean(time, level["v(amplitude)"], bounds[0], bounds[-1]), 3)

    time, vout, su = run["time"], run["v(vout)"], run["v(xdut.su)"]
    gn, gp = run["v(xdut.xcore.gn)"], run["v(xdut.xcore.gp)"]
    end = measure.cycle_bounds(time, run["v(vin)"], int(setup["cycles_check"]), 0.5 * vdd)
    figure("end_v", measure.mean(time, vout, end[0], end[-1]), 4)
    if setup["passive"]:
        return passive_plateau(time, run["v(vin)"], vout, su, vdd, int(setup["cycles_window"]))
    released = measure.release(time, su, vout)
    if released is None:
        print("no start-up figures: su did not release")
        return 0
    figure("release_us", 1e6 * released[0], 3)
    figure("release_v", released[1], 4)

    start = measure.first_reach(time, vout, 1.0)
    stop = measure.hold_end(time, su, vout, released[0])
    if start is not None and stop is not None and start < stop:
        held = measure.cycles_between(time, run["v(vin)"], start, stop, 0.1 * vdd)
        figure("gn_track_mv", 1e3 * measure.largest_cycle_gap(time, gn, run["v(xdut.vgnr)"], held), 1)
        figure("gp_track_mv", 1e3 * measure.largest_cycle_gap(time, gp, run["v(xdut.vgpr)"], held), 1)
    else:
        print("no tracking figures: su left vout before vout reached 1.0 V")

    faults = measure.startup_faults(time, vout, su, gn, gp, final, end, released)
    if faults:
        print("no t90 figure: " + "; ".join(faults))
        return 0
    figure("t90_us", 1e6 * measure.t90(time, vout, final), 3)
    return 0


def levels(folder):
    data = read_wrdata(os.path.join(folder, "levels.txt"), LEVELS_COLUMNS)
    release, back = measure.trip_levels(data["time"], data["v(vout)"], data["v(su)"])
    figure("release_v", release, 4)
    figure("return_v", back, 4)
    figure("hysteresis_mv", 1e3 * (release - back), 1)
    return 0


BENCHES = {"doubler": doubler, "core": core, "startup": startup, "levels": levels}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m kobnfc.post {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        return BENCHES[arguments[0]](folder)
    except (InputError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
