import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass

from kobnfc import model
from kobnfc import range as transistor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, transistor.LIMITS)

VDDS = (1.2, 1.4, 1.6)
ILOADS = (0.0001, 0.001, 0.002)
# compared figure, its title and decimals
FIGURES = (("vout_ratio", "vout_ratio", 5), ("pce_pct", "pce_pct (%)", 3), ("reverse_pct", "reverse_pct (%)", 3))
DECIMALS = {figure: decimals for figure, _, decimals in FIGURES}
UNITS = {"vout_ratio": "", "pce_pct": " pp", "reverse_pct": " pp"}
LARGEST = ("pce_pct", "vout_ratio")
STARTUP_FIGURES = (("emf_mv", "EMF (mV)", 3), ("final_v", "final_v (V)", 4), ("release_us", "release_us", 3),
                   ("t90_us", "t90_us", 3))
SCALARS = ("temp", "ron_n_ohm", "ron_p_ohm", "qgate_n_pc", "qgate_p_pc", "holdoff_n_ns", "holdoff_p_ns",
           "lockout_n_ns", "lockout_p_ns", "iq_ua", "jitter_ps", "cin_pf", "c_pump_pf")
EDGES = ("on_n", "off_n", "on_p", "off_p")


class SweepError(Exception):
    pass


@dataclass
class Point:
    corner: str
    vdd: float
    iload: float
    model: dict
    transistor: dict
    remark: str = ""

    def difference(self, name):
        if name in self.model and name in self.transistor:
            return self.model[name] - self.transistor[name]
        return None


@dataclass
class Startup:
    corner: str
    model: dict
    bench: dict
    remark: str = ""


@dataclass
class Blocks:
    data: dict
    parameters: model.Parameters


def key(corner, vdd, iload):
    return corner, round(vdd, 4), round(iload, 7)


def read_blocks(folder, corners, required):
    """Parameter files by corner; a corner in `required` without its file fails."""
    found = {}
    for corner in corners:
        path = os.path.join(folder, corner, "blocks.json")
        if not os.path.isfile(path):
            if corner in required:
                raise SweepError(f"{path} is missing")
            continue
        parameters = model.load_parameters(path)
        if parameters.corner != corner:
            raise SweepError(f"{path} holds the parameters of corner {parameters.corner}")
        with open(path) as handle:
            found[corner] = Blocks(json.load(handle), parameters)
    if not found:
        raise SweepError(f"{folder} holds no blocks.json of any corner")
    return found


def read_range(folder, corners, limits):
    """The range run's figures and remark by point; every point of the sweep at `corners` must have a run."""
    _, rows = transistor.collect(folder, limits)
    points = {}
    for corner, conditions, values, su, remark in rows:
        name = key(corner, conditions["vdd"], conditions["iload"])
        if name in points:
            raise SweepError(f"{folder} holds two runs of {corner} at {conditions['vdd']:g} V, "
                             f"{1e3 * conditions['iload']:g} mA")
        points[name] = ({figure: values[figure] for figure, _, _ in FIGURES if figure in values}, remark)
    for corner in corners:
        for vdd in VDDS:
            for iload in ILOADS:
                if key(corner, vdd, iload) not in points:
                    raise SweepError(f"{folder} has no run of {corner} at {vdd:g} V, {1e3 * iload:g} mA")
    return points


def read_startup(folder, corner):
    """The start-up bench's figures at one corner, and the reason where it gave no t90."""
    name = transistor.folder_name(f"{corner} vdd={model.STARTUP_VDD:g}")
    printed, remarks = transistor.read_post(os.path.join(folder, name, "post.log"))
    figures = {figure: printed[figure] for figure, _, _ in STARTUP_FIGURES if figure in printed}
    remark = "" if "t90_us" in figures else "; ".join(remarks) or "no t90 figure"
    return figures, remark


def model_figures(parameters, vdd, iload):
    doubler = model.active_doubler(parameters, iload=iload)
    result = model.steady_state(doubler, vdd=vdd, iload=iload)[0]
    figures = {"vout_ratio": result.vout_ratio, "pce_pct": result.pce_pct, "ripple_mv": 1e3 * result.ripple,
               "period": result.period}
    # nan where a switch carried no forward charge
    if not math.isnan(result.reverse_pct):
        figures["reverse_pct"] = result.reverse_pct
    return figures


def model_startup(parameters):
    run = model.startup(parameters)
    return {"emf_mv": 1e3 * run.emf, "final_v": run.final, "release_us": 1e6 * run.release_time,
            "t90_us": 1e6 * run.t90}


def lossless():
    return (1e6 * model.lossless_t90(model.C_TUNED - model.DETUNING), 1e6 * model.lossless_t90(model.C_TUNED))


def _join(*remarks):
    return "; ".join(remark for remark in remarks if remark)


def start(corner, parameters, bench, remark):
    try:
        figures = model_startup(parameters)
    except model.ModelError as error:
        figures, remark = {}, _join(remark, f"model: {error}")
    return Startup(corner, figures, bench, remark)


def compare(blocks, points, run):
    """Model and transistor figures side by side at every point; model failures go in the remark."""
    compared = []
    for corner, block in blocks.items():
        for vdd in VDDS:
            for iload in ILOADS:
                values, remark = points[key(corner, vdd, iload)]
                try:
                    figures = run(block.parameters, vdd, iload)
                except model.ModelError as error:
                    figures, remark = {}, _join(remark, f"model: {error}")
                if figures.get("period", 1) > 1:
                    remark = _join(remark, f"model: the state repeats every {figures['period']} cycles")
                compared.append(Point(corner, vdd, iload, figures, values, remark))
    return compared


def largest(points, name):
    """The point with the largest difference in size for one figure; None where no point has both."""
    both = [point for point in points if point.difference(name) is not None]
    if not both:
        return None
    return max(both, key=lambda point: abs(point.difference(name)))


def _number(value, decimals, sign=False):
    if value is None:
        return "none"
    return f"{value:+.{decimals}f}" if sign else f"{value:.{decimals}f}"


def _where(point):
    return f"{point.corner}, {point.vdd:g} V, {1e3 * point.iload:g} mA"


def parameter_table(blocks):
    corners = list(blocks)
    rows = []
    for name in SCALARS:
        if any(name in block.data for block in blocks.values()):
            rows.append([name] + [_number(blocks[corner].data.get(name), 2) for corner in corners])
    for edge in EDGES:
        name = f"offset_{edge}_mv"
        rows.append([f"{name} (code {model.DEFAULT_CODE})"]
                    + [_number(blocks[corner].data[name][model.DEFAULT_CODE], 1) for corner in corners])
    for edge in EDGES:
        kind, side = edge.split("_")
        name = f"delay_{kind}_{side}_ns"
        rows.append([f"{name} ({', '.join(model.OVERDRIVES)} mV)"]
                    + [", ".join(_number(blocks[corner].data[name][overdrive], 2) for overdrive in model.OVERDRIVES)
                       for corner in corners])
    return transistor.list_table(["Key"] + corners, rows)


def range_table(points):
    headers = ["Corner", "vdd (V)", "iload (mA)"]
    for _, title, _ in FIGURES:
        headers += [f"{title}, model", f"{title}, transistor", f"{title}, difference"]
    headers += ["ripple_mv, model", "Remark"]
    rows = []
    for point in points:
        cells = [point.corner, f"{point.vdd:g}", f"{1e3 * point.iload:g}"]
        for name, _, decimals in FIGURES:
            cells += [_number(point.model.get(name), decimals), _number(point.transistor.get(name), decimals),
                      _number(point.difference(name), decimals, sign=True)]
        cells += [_number(point.model.get("ripple_mv"), 2), point.remark]
        rows.append(cells)
    return transistor.list_table(headers, rows)


def startup_table(startups):
    headers = ["Corner"]
    for _, title, _ in STARTUP_FIGURES:
        headers += [f"{title}, model", f"{title}, bench"]
    headers += ["t90 difference (us)", "Remark"]
    rows = []
    for run in startups:
        cells = [run.corner]
        for name, _, decimals in STARTUP_FIGURES:
            cells += [_number(run.model.get(name), decimals), _number(run.bench.get(name), decimals)]
        both = "t90_us" in run.model and "t90_us" in run.bench
        difference = run.model["t90_us"] - run.bench["t90_us"] if both else None
        cells += [_number(difference, 3, sign=True), run.remark]
        rows.append(cells)
    return transistor.list_table(headers, rows)


def report(blocks, points, startups, lossless_us):
    lines = ["Model against the transistor runs", "=================================", "",
             "Block parameters", "----------------", ""]
    lines += parameter_table(blocks)
    lines += ["", "Doubler over its range", "----------------------", "",
              "Differences are the model less the transistor run.", ""]
    lines += range_table(points)
    lines.append("")
    for name in LARGEST:
        worst = largest(points, name)
        count = sum(point.difference(name) is not None for point in points)
        if worst is None:
            lines.append(f"Largest {name} difference: none, no point has both figures.")
        else:
            size = _number(worst.difference(name), DECIMALS[name], sign=True) + UNITS[name]
            lines.append(f"Largest {name} difference: {size} ({_where(worst)}), over {count} points with both figures.")
        lines.append("")
    missing = [point for point in points if not all(name in point.transistor for name in LARGEST)]
    if missing:
        lines += ["Points without a transistor figure:", ""]
        lines += [f"- {_where(point)}: {point.remark or 'no reason printed'}" for point in missing]
        lines.append("")
    lines += ["Start-up", "--------", ""]
    lines += startup_table(startups)
    lines += ["", f"Lossless rectifier t90: {lossless_us[0]:.3f} us with the tuning capacitor less "
              f"{1e12 * model.DETUNING:g} pF, {lossless_us[1]:.3f} us tuned exactly."]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kobnfc.model_sweep")
    parser.add_argument("blocks", help="folder with CORNER/blocks.json")
    parser.add_argument("range", help="run folder of make range")
    parser.add_argument("startup", help="spec/startup folder of a signoff run")
    parser.add_argument("--corners", default="", help="corners that must have a blocks.json, comma separated")
    parser.add_argument("--limits", default=LIMITS, help="the locked limits file, for its corners and rows")
    options = parser.parse_args(arguments)

    try:
        # every input is read before the first model run
        corners, _ = transistor.read_limits(options.limits)
        required = [corner for corner in options.corners.split(",") if corner]
        unknown = [corner for corner in required if corner not in corners]
        if unknown:
            raise SweepError(f"no corner {', '.join(unknown)} in {options.limits}")
        blocks = read_blocks(options.blocks, corners, required)
        points = read_range(options.range, list(blocks), options.limits)
        bench = {corner: read_startup(options.startup, corner) for corner in blocks}

        compared = compare(blocks, points, model_figures)
        startups = [start(corner, blocks[corner].parameters, *bench[corner]) for corner in blocks]
        print(report(blocks, compared, startups, lossless()), end="")
    except (SweepError, transistor.RangeError, model.ParameterError, model.ModelError, OSError, KeyError,
            ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = [_where(point) for point in compared if not point.model]
    failed += [f"{run.corner} start-up" for run in startups if not run.model]
    if failed:
        print(f"error: the model failed at {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
