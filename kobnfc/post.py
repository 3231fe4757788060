import os
import re
import sys

import numpy as np

from kobnfc import measure


class InputError(Exception):
    pass


DOUBLER_COLUMNS = ["time", "v(vin)", "i(vpin)", "v(vout)", "v(xdut.xcore.gn)",
                   "v(xdut.xcore.gp)", "v(xdut.su)", "v(amplitude)"]
# the state that the doubler bench starts from, which its post step reads besides
START_COLUMNS = ["v(xdut.vd)", "i(lcoil)", "v(start_phase)"]
CORE_COLUMNS = DOUBLER_COLUMNS[:-1] + ["v(source)"]
# the carrier of the benches' tank
CARRIER_HZ = 13.56e6
LEVEL_COLUMNS = ["time", "v(vin)", "v(vout)", "v(xdut.su)", "v(amplitude)"]
LEVELS_COLUMNS = ["time", "v(vout)", "v(su)"]
STARTUP_COLUMNS = ["time", "v(vin)", "v(vout)", "v(xdut.su)", "v(xdut.xcore.gn)",
                   "v(xdut.xcore.gp)", "v(xdut.vgnr)", "v(xdut.vgpr)"]
POWER_GOOD_COLUMNS = ["time", "v(vout)", "v(su)", "v(pg)", "i(vsense)"]
BROWNOUT_COLUMNS = ["time", "v(peak_hold)", "v(vout)", "v(pg)", "v(xdut.su)", "v(emf_scale)", "v(amplitude)"]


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


# what ngspice prints when it did not find the operating point by itself
OPERATING_POINT_MARKS = {
    "Transient op started": "the operating point came from ngspice's transient fallback",
    "operating point could not be simulated": "ngspice found no operating point",
}


def read_log(path):
    """Text of an ngspice log, which must name the circuit that it ran."""
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path} cannot be read: {error.strerror}") from None
    if not re.search(r"^Circuit: ", text, re.M):
        raise InputError(f"{path} does not read as an ngspice log")
    return text


def operating_point_faults(text):
    """Reasons why the operating point of a run in that log is refused; empty when it is not."""
    return [reason for mark, reason in OPERATING_POINT_MARKS.items() if mark in text]


def refused_run(folder, log):
    """True, with the reason printed, where the run's operating point is refused."""
    faults = operating_point_faults(read_log(log or os.path.join(folder, "run.log")))
    if faults:
        print("no figures: " + "; ".join(faults))
    return bool(faults)


def figure(name, value, decimals):
    print(f"{name} = {value:.{decimals}f}")


def steady_state(setup, data, amplitude=None):
    """Figures of the window of a warm-started run; the cycle bounds, or None with no figures.

    amplitude is the emf amplitude of a leveled source, which must be still over the window.
    """
    vdd, iload = setup["vdd"], setup["iload"]
    time, vin, iin, vout = data["time"], data["v(vin)"], data["i(vpin)"], data["v(vout)"]
    gn, gp, su = data["v(xdut.xcore.gn)"], data["v(xdut.xcore.gp)"], data["v(xdut.su)"]

    bounds = measure.cycle_bounds(time, vin, int(setup["cycles_window"]), 0.5 * vdd)
    start, stop = bounds[0], bounds[-1]
    faults = measure.settle_faults(time, vin, vout, su, bounds, vdd)
    if amplitude is not None:
        faults += measure.amplitude_faults(time, amplitude, bounds)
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
    figure("reverse_pc", 1e12 * max(float(np.mean(reverse_n)), float(np.mean(reverse_p))), 3)
    figure("qn_pc", 1e12 * float(np.mean(forward_n)), 2)
    figure("qp_pc", 1e12 * float(np.mean(forward_p)), 2)
    figure("ripple_mv", 1e3 * measure.ripple(time, vout, bounds), 2)
    figure("valley_v", float(np.min(measure.cycle_minima(time, vout, bounds))), 4)
    figure("vin_peak", float(np.mean(measure.cycle_peaks(time, vin, bounds))), 5)
    figure("cin_pf", 1e12 * measure.input_capacitance(time, vin, iin, bounds), 2)
    figure("vout_drift_pct", 100.0 * measure.drift(time, vout, bounds), 4)
    return bounds


def start_state(data, bounds):
    """Figures of the state at the window's rising zero crossings of vin, from which a deck starts."""
    time = data["time"]
    figure("start_vout_v", float(np.mean(measure.values_at(time, data["v(vout)"], bounds))), 4)
    figure("start_vd_v", float(np.mean(measure.values_at(time, data["v(xdut.vd)"], bounds))), 4)
    figure("start_coil_ma", 1e3 * float(np.mean(measure.values_at(time, data["i(lcoil)"], bounds))), 3)
    offset = float(data["v(start_phase)"][0])
    figure("start_phase_deg", float(np.degrees(measure.phase_at(bounds, CARRIER_HZ, offset))), 2)


def doubler(folder, log=None):
    if refused_run(folder, log):
        return 0
    setup = read_setup(os.path.join(folder, "doubler_setup.txt"), ["vdd", "iload", "cycles_window"])
    data = read_wrdata(os.path.join(folder, "doubler.txt"), DOUBLER_COLUMNS + START_COLUMNS)
    bounds = steady_state(setup, data, data["v(amplitude)"])
    if bounds is not None:
        time = data["time"]
        figure("emf_mv", 1e3 * measure.mean(time, data["v(amplitude)"], bounds[0], bounds[-1]), 3)
        start_state(data, bounds)
    return 0


def core(folder, log=None):
    if refused_run(folder, log):
        return 0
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


def startup(folder, log=None):
    if refused_run(folder, log):
        return 0
    setup = read_setup(os.path.join(folder, "startup_setup.txt"),
                       ["vdd", "cycles_window", "cycles_check", "passive", "check_end"])
    level = read_wrdata(os.path.join(folder, "startup_level.txt"), LEVEL_COLUMNS + START_COLUMNS)
    run = read_wrdata(os.path.join(folder, "startup_run.txt"), STARTUP_COLUMNS)
    vdd = setup["vdd"]
    time, vin, vout, su = level["time"], level["v(vin)"], level["v(vout)"], level["v(xdut.su)"]

    bounds = measure.cycle_bounds(time, vin, int(setup["cycles_window"]), 0.5 * vdd)
    faults = measure.settle_faults(time, vin, vout, su, bounds, vdd)
    faults += measure.amplitude_faults(time, level["v(amplitude)"], bounds)
    if faults:
        print("no figures, the leveled run is not a steady state: " + "; ".join(faults))
        return 0
    final = measure.mean(time, vout, bounds[0], bounds[-1])
    figure("final_v", final, 4)
    figure("vin_peak", float(np.mean(measure.cycle_peaks(time, vin, bounds))), 5)
    figure("emf_mv", 1e3 * measure.mean(time, level["v(amplitude)"], bounds[0], bounds[-1]), 3)
    start_state(level, bounds)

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

    faults = measure.startup_faults(time, vout, su, gn, gp, final, end, released,
                                    check_end=bool(setup["check_end"]))
    if faults:
        print("no t90 figure: " + "; ".join(faults))
        return 0
    figure("t90_us", 1e6 * measure.t90(time, vout, final), 3)
    return 0


def su_lows(time, su, vout, short_low, long_low):
    """The short and the long lows of su, each a list of (start, stop); stop is None at the end of the data."""
    short, long = [], []
    for start, stop in measure.low_spans(time, su, vout):
        length = (time[-1] if stop is None else stop) - start
        if stop is not None and abs(length / short_low - 1.0) < 0.1:
            short.append((start, stop))
        elif length >= 0.99 * long_low:
            long.append((start, stop))
        else:
            raise measure.MeasureError(f"su is low for {1e6 * length:.3f} us from {1e6 * start:.3f} us, "
                                       "neither the short nor the long low of the bench")
    if not short or not long:
        raise measure.MeasureError("su has no short low or no long low")
    return short, long


def power_good(folder):
    setup = read_setup(os.path.join(folder, "power_good_setup.txt"), ["short_low", "long_low", "quiet"])
    data = read_wrdata(os.path.join(folder, "power_good.txt"), POWER_GOOD_COLUMNS)
    time, vout, su, pg, current = (data[name] for name in POWER_GOOD_COLUMNS)
    short, long = su_lows(time, su, vout, setup["short_low"], setup["long_low"])
    first = min(start for start, _ in short + long)
    low, high = 0.1 * vout, 0.9 * vout

    figure("pg_powerup_v", float(measure.cycle_peaks(time, pg, [time[0], first])[0]), 4)
    figure("pg_short_v", max(float(measure.cycle_peaks(time, pg, [start, stop])[0]) for start, stop in short), 4)

    delays, rises = [], []
    for start, stop in long:
        rise = measure.first_crossing(time, pg, 0.5 * vout, start, stop)
        if rise is None:
            print(f"no pg_delay figures: pg did not rise in the low of su from {1e6 * start:.3f} us")
            delays = []
            break
        delays.append(rise - start)
        rises.append(measure.transition_time(time, pg, low, high, start, stop))
    for delay in delays:
        figure("pg_delay_us", 1e6 * delay, 3)
    for rise in rises:
        if rise is None:
            print("no pg_rise figure: pg did not reach 90% of vout within the low of su")
        else:
            figure("pg_rise_ns", 1e9 * rise, 2)

    starts = sorted(start for start, _ in short + long)
    ends = [stop for _, stop in long if stop is not None]
    if not ends:
        print("no pg_fall figure: su did not rise after a long low")
    for stop in ends:
        if np.interp(stop, time, pg) < np.interp(stop, time, high):
            print(f"no pg_fall figure: pg was not high when su rose at {1e6 * stop:.3f} us")
            continue
        following = [start for start in starts if start > stop]
        fall = measure.first_crossing(time, pg, low, stop, following[0] if following else None, rising=False)
        if fall is None:
            print(f"no pg_fall figure: pg did not fall after su rose at {1e6 * stop:.3f} us")
        else:
            figure("pg_fall_ns", 1e9 * (fall - stop), 2)

    # static current in start-up and with pg high, each window ending a fifth of
    # the quiet time before the edge of su, clear of the currents of the edge
    quiet = setup["quiet"]
    windows = [(edge - quiet, edge - 0.2 * quiet) for edge in [first] + ends[:1]]
    inside = (time >= windows[-1][0]) & (time <= windows[-1][1])
    if len(windows) < 2 or not np.all(pg[inside] >= high[inside]):
        print("no pg_iq figure: pg is not high over the quiet time before the first rise of su")
    else:
        figure("pg_iq_ua", 1e6 * measure.largest_mean(time, current, windows), 3)
    return 0


def brownout(folder):
    setup = read_setup(os.path.join(folder, "brownout_setup.txt"), ["vdd", "t_dip", "t_restore"])
    data = read_wrdata(os.path.join(folder, "brownout.txt"), BROWNOUT_COLUMNS)
    time, vout, pg = data["time"], data["v(vout)"], data["v(pg)"]
    dip, restore = setup["t_dip"], setup["t_restore"]
    if not time[0] + 1e-6 <= dip < restore < time[-1]:
        raise InputError(f"the data from {1e6 * time[0]:.3f} to {1e6 * time[-1]:.3f} us do not hold the dip")

    figure("vin_peak", measure.mean(time, data["v(peak_hold)"], dip - 1e-6, dip), 4)
    figure("emf_mv", 1e3 * measure.mean(time, data["v(amplitude)"], dip - 1e-6, dip), 3)
    figure("vout_max_v", float(np.max(vout)), 4)
    if np.interp(dip, time, pg) < 0.9 * np.interp(dip, time, vout):
        print("no figures: pg is not high when the emf dips")
        return 0

    middle = 0.5 * vout
    drop = measure.first_crossing(time, pg, middle, dip, restore, rising=False)
    if drop is None:
        print("pg stays high through the dip")
    else:
        figure("pg_drop_us", 1e6 * (drop - dip), 3)
    figure("pg_edges_dip", measure.rises_between(time, pg - middle, dip, restore, 0.25), 0)

    if np.interp(restore, time, pg) >= np.interp(restore, time, middle):
        figure("recovery_us", 0.0, 3)
        return 0
    back = measure.first_crossing(time, pg, middle, restore)
    if back is None:
        print(f"no recovery figure: pg is still low {1e6 * (time[-1] - restore):.3f} us after the emf is restored")
    else:
        figure("recovery_us", 1e6 * (back - restore), 3)
    return 0


def levels(folder):
    data = read_wrdata(os.path.join(folder, "levels.txt"), LEVELS_COLUMNS)
    release, back = measure.trip_levels(data["time"], data["v(vout)"], data["v(su)"])
    figure("release_v", release, 4)
    figure("return_v", back, 4)
    figure("hysteresis_mv", 1e3 * (release - back), 1)
    return 0


BENCHES = {"doubler": doubler, "core": core, "startup": startup, "levels": levels,
           "power_good": power_good, "brownout": brownout}
# benches whose post step reads the ngspice log, run.log in the folder unless one is named
LOGGED = ("doubler", "core", "startup")


def main(arguments):
    if (len(arguments) not in (1, 2, 3) or arguments[0] not in BENCHES
            or (len(arguments) == 3 and arguments[0] not in LOGGED)):
        print(f"usage: python3 -m kobnfc.post {{{','.join(BENCHES)}}} [folder] "
              f"(and, for {', '.join(LOGGED)}, [log])", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) >= 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if len(arguments) == 3:
            return BENCHES[arguments[0]](folder, arguments[2])
        return BENCHES[arguments[0]](folder)
    except (InputError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
