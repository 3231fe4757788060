import os
import re
import sys
import tomllib

import numpy as np

from kobnfc import measure, post
from kobnfc.range import LIMITS, RangeError, corner_of, list_table, read_limits


class MismatchError(Exception):
    pass


BENCH = "doubler"
SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<number>[1-9][0-9]*)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# figure, heading, decimals, and whether the highest value is the worst
COLUMNS = (("vout_ratio", "vout_ratio", 5, False), ("pce_pct", "pce_pct (%)", 3, False),
           ("reverse_pct", "reverse_pct (%)", 3, True), ("late_n_ns", "N1 off late (ns)", 3, True),
           ("late_p_ns", "P1 off late (ns)", 3, True))
PRINTED = ("vout_ratio", "pce_pct", "reverse_pct")


def turn_off_lateness(time, current, gate, vout, bounds, switch):
    """Per cycle, the time from the reversal of a switch's current to the end of its conduction window.

    The window is the one of measure.conduction_charge. The current reverses
    where its forward part falls through zero after its peak in the window,
    so a switch that turns off early gives a negative figure. current is into
    the pin, which N1 draws from and P1 feeds.
    """
    time, current, gate, vout = measure._floats(time, current, gate, vout)
    if switch == "n":
        window, forward = gate - measure.CONDUCTION_MARGIN, -current
    elif switch == "p":
        window, forward = vout - measure.CONDUCTION_MARGIN - gate, current
    else:
        raise measure.MeasureError(f"unknown switch {switch!r}")
    starts = measure.rising_crossings(time, window)
    ends = measure.falling_crossings(time, window)
    reversals = measure.falling_crossings(time, forward)

    lateness = []
    for cycle, (low, high) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = ends[(ends >= low) & (ends < high)]
        if len(inside) != 1:
            raise measure.MeasureError(f"the window of {switch.upper()}1 ends {len(inside)} times in cycle {cycle}")
        end = inside[0]
        before = starts[starts < end]
        if len(before) == 0 or before[-1] < low - (high - low):
            raise measure.MeasureError(f"the window of {switch.upper()}1 that ends in cycle {cycle} has no start")
        span = (time >= before[-1]) & (time <= end)
        if not np.any(span):
            raise measure.MeasureError(f"the window of {switch.upper()}1 in cycle {cycle} holds no sample")
        peak = time[span][np.argmax(forward[span])]
        after = reversals[(reversals > peak) & (reversals < high)]
        if len(after) == 0:
            raise measure.MeasureError(f"the current of {switch.upper()}1 does not reverse in cycle {cycle}")
        lateness.append(end - after[0])
    return np.array(lateness)


def timing(folder):
    """Mean lateness of each switch's turn-off over the window of one doubler run, in ns."""
    setup = post.read_setup(os.path.join(folder, "doubler_setup.txt"), ["vdd", "cycles_window"])
    data = post.read_wrdata(os.path.join(folder, "doubler.txt"), post.DOUBLER_COLUMNS)
    time, current, vout = data["time"], data["i(vpin)"], data["v(vout)"]
    bounds = measure.cycle_bounds(time, data["v(vin)"], int(setup["cycles_window"]), 0.5 * setup["vdd"])
    return {f"late_{switch}_ns": 1e9 * float(np.mean(turn_off_lateness(time, current, data[gate], vout, bounds, switch)))
            for switch, gate in (("n", "v(xdut.xcore.gn)"), ("p", "v(xdut.xcore.gp)"))}


def read_post(path):
    """Figures of one run's post step, and its remarks (lines that begin with 'no ')."""
    if not os.path.isfile(path):
        raise MismatchError(f"{path} is missing")
    figures, remarks = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            match = FIGURE.match(text)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MismatchError(f"{path} line {number} has the value {match.group(2)!r}") from None
            elif text.startswith("no "):
                remarks.append(text)
            elif text:
                raise MismatchError(f"{path} line {number} is neither a figure nor a remark: {text!r}")
    if not figures and not remarks:
        raise MismatchError(f"{path} is empty")
    return figures, remarks


def read_run(folder):
    """The figures of one run with its turn-off timing, and a remark for what it lacks."""
    figures, remarks = read_post(os.path.join(folder, "post.log"))
    values = {name: figures[name] for name in PRINTED if name in figures}
    if "vout_ratio" in figures:
        try:
            values.update(timing(folder))
        except (post.InputError, measure.MeasureError) as error:
            remarks.append(f"no timing: {error}")
    return values, "; ".join(remarks)


def collect(folder):
    """{point: (nominal run or None, [(sample, values, remark)])} of a signoff sim run folder."""
    runs = os.path.join(folder, "spec", BENCH)
    names = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    points = {}
    for name in names:
        match = SAMPLE.match(name)
        if match:
            points.setdefault(match["point"], [None, []])[1].append((int(match["number"]), name))
    for name in names:
        if name in points:
            points[name][0] = name
    if not points:
        raise MismatchError(f"{runs} holds no mismatch samples")
    result = {}
    for point, (nominal, samples) in points.items():
        rows = [(number, *read_run(os.path.join(runs, name))) for number, name in sorted(samples)]
        result[point] = (read_run(os.path.join(runs, nominal)) if nominal else None, rows)
    return result


def statistics(rows, figure, highest_worst):
    """Mean, sigma, three sigma and the worst (value, sample) of one figure over the samples that have it."""
    found = [(values[figure], number) for number, values, _ in rows if figure in values]
    if not found:
        return None
    numbers = np.array([value for value, _ in found])
    sigma = float(np.std(numbers, ddof=1)) if len(numbers) > 1 else None
    if highest_worst:
        worst = max(found, key=lambda item: (item[0], -item[1]))
    else:
        worst = min(found, key=lambda item: (item[0], item[1]))
    return {"mean": float(np.mean(numbers)), "sigma": sigma, "three_sigma": None if sigma is None else 3.0 * sigma,
            "worst": worst, "count": len(found)}


def _cell(value, decimals):
    return "none" if value is None else f"{value:.{decimals}f}"


def point_table(nominal, rows):
    headers = ["Sample"] + [heading for _, heading, _, _ in COLUMNS] + ["Remark"]
    cells = []
    if nominal is not None:
        values, remark = nominal
        cells.append(["nominal"] + [_cell(values.get(name), decimals) for name, _, decimals, _ in COLUMNS] + [remark])
    for number, values, remark in rows:
        cells.append([str(number)] + [_cell(values.get(name), decimals) for name, _, decimals, _ in COLUMNS] + [remark])
    summary = [statistics(rows, name, highest) for name, _, _, highest in COLUMNS]
    short = [f"{name} from {found['count'] if found else 0}" for found, (name, _, _, _) in zip(summary, COLUMNS)
             if not found or found["count"] < len(rows)]
    for label, key in (("mean", "mean"), ("sigma", "sigma"), ("3 sigma", "three_sigma")):
        cells.append([label] + [_cell(found and found[key], decimals) for found, (_, _, decimals, _) in zip(summary, COLUMNS)]
                     + ["; ".join(short) if key == "mean" else ""])
    cells.append(["worst"] + [_cell(found and found["worst"][0], decimals) for found, (_, _, decimals, _) in zip(summary, COLUMNS)]
                 + ["samples " + ", ".join(f"{name} {found['worst'][1]}" for found, (name, _, _, _) in zip(summary, COLUMNS)
                                           if found)])
    return list_table(headers, cells)


def title(point, corners):
    """The heading of one point, from its run folder's name (such as ss_cold_iload_0.001_vdd_1.4)."""
    corner = corner_of(point, corners)
    fields = point[len(corner) + 1:].split("_")
    conditions = dict(zip(fields[0::2], fields[1::2]))
    try:
        return f"{corner}, {float(conditions['vdd']):g} V peak, {1e3 * float(conditions['iload']):g} mA"
    except (KeyError, ValueError):
        raise MismatchError(f"run folder {point} names no vdd and iload") from None


def document(points, limits_path=LIMITS):
    corners, _ = read_limits(limits_path)
    lines = []
    for point, (nominal, rows) in points.items():
        heading = f"{title(point, corners)}, {len(rows)} samples"
        lines += [heading, "-" * len(heading), ""] + point_table(nominal, rows) + [""]
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        print("usage: python3 -m kobnfc.mismatch RUN_FOLDER ...", file=sys.stderr)
        return 2
    try:
        points = {}
        for folder in arguments:
            points.update(collect(folder))
        print(document(points), end="")
    except (MismatchError, RangeError, post.InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
