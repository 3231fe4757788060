import csv
import os
import re
import sys
import tomllib


class RangeError(Exception):
    pass


LIMITS = "signoff/kobnfc_doubler.limits.toml"
BENCH = "doubler"
COLUMNS = (("vout_ratio", "vout_ratio", 5), ("pce_pct", "pce_pct (%)", 3),
           ("reverse_pct", "reverse_pct (%)", 3), ("missed_cycles", "missed_cycles", 0))
PRINTED = (("reverse_pc", "reverse_pc (pC)", 3), ("valley_v", "valley_v (V)", 4))


def read_limits(limits_path):
    """Corner names, and each doubler row's name to the figure it judges."""
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    figures = {}
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench == BENCH:
            figures[row["name"]] = figure
    return [corner["name"] for corner in limits.get("corner", [])], figures


def read_values(path, figures):
    """Figures of each point of a sweep, keyed by the point's where text."""
    if not os.path.isfile(path):
        raise RangeError(f"{path} is missing")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise RangeError(f"{path} has the header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise RangeError(f"{path} line {number} has {len(fields)} fields")
            row, where, value, _, netlist = fields
            if row not in figures:
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise RangeError(f"{path} line {number} has the value {value!r}") from None
            point = points.setdefault(where, {"netlist": netlist})
            if point["netlist"] != netlist:
                raise RangeError(f"{where} comes from both the {point['netlist']} and the {netlist}")
            point[figures[row]] = number_value
    return points


def folder_name(where):
    return where.replace("=", "_").replace(" ", "_")


def corner_of(name, corners):
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise RangeError(f"run folder {name} names no corner of the specification")
    return max(matches, key=len)


def read_setup(path):
    if not os.path.isfile(path):
        raise RangeError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                try:
                    values[fields[0]] = float(fields[1])
                except ValueError:
                    raise RangeError(f"{path} has the line {line.strip()!r}") from None
    if "vdd" not in values or "iload" not in values:
        raise RangeError(f"{path} lacks vdd or iload")
    return values


def read_post(path):
    """Figures and remarks that the doubler post step printed for one point."""
    if not os.path.isfile(path):
        raise RangeError(f"{path} is missing")
    figures, remarks = {}, []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
            elif line.strip():
                remarks.append(line.strip())
    return figures, remarks


STEADY_FAULTS = "no figures, the window is not a steady state: "


def su_state(printed, remarks):
    """su over the window, and the reasons for a window that gave no figures."""
    if printed:
        return "low", ""
    for remark in remarks:
        if remark.startswith(STEADY_FAULTS):
            faults = remark[len(STEADY_FAULTS):]
            return ("high" if "su is not low" in faults else "low"), faults
    return "unknown", "; ".join(remarks) or "no output"


def collect(folder, limits_path=LIMITS):
    corners, figures = read_limits(limits_path)
    spec = os.path.join(folder, "spec")
    points = read_values(os.path.join(spec, "values.csv"), figures)
    runs = os.path.join(spec, BENCH)
    found = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if not found:
        raise RangeError(f"{runs} holds no runs")
    by_folder = {folder_name(where): where for where in points}
    unknown = set(by_folder) - set(found)
    if unknown:
        raise RangeError(f"values.csv has points with no run folder: {', '.join(sorted(unknown))}")

    rows = []
    for name in found:
        setup = read_setup(os.path.join(runs, name, "doubler_setup.txt"))
        printed, remarks = read_post(os.path.join(runs, name, "post.log"))
        values = dict(points.get(by_folder.get(name), {}))
        for figure, _, _ in COLUMNS:
            if figure not in values and figure in printed:
                values[figure] = printed[figure]
        for figure, _, _ in PRINTED:
            if figure in printed:
                values[figure] = printed[figure]
        conditions = {"vdd": setup["vdd"], "iload": setup["iload"]}
        rows.append((corner_of(name, corners), conditions, values) + su_state(printed, remarks))
    return corners, rows


def _cell(values, name, decimals):
    if name not in values:
        return "none"
    return f"{values[name]:.{decimals}f}"


def list_table(headers, rows):
    """Lines of an rst list-table with a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers] + rows:
        lines.append("   * - " + "\n     - ".join(cells))
    return lines


def table(corners, rows):
    rows = sorted(rows, key=lambda row: (corners.index(row[0]), row[1]["vdd"], row[1]["iload"]))
    columns = list(COLUMNS) + [column for column in PRINTED if any(column[0] in row[2] for row in rows)]
    netlists = sorted({row[2]["netlist"] for row in rows if "netlist" in row[2]})
    headers = ["Corner", "vdd (V)", "iload (mA)"] + [title for _, title, _ in columns] + ["su", "Netlist", "Remark"]
    cells = []
    for corner, conditions, values, su, remark in rows:
        cells.append([corner, f"{conditions['vdd']:g}", f"{1e3 * conditions['iload']:g}"]
                     + [_cell(values, name, decimals) for name, _, decimals in columns]
                     + [su, values.get("netlist", netlists[0] if len(netlists) == 1 else "none"), remark])
    return "\n".join(list_table(headers, cells)) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kobnfc.range RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(*collect(arguments[0])), end="")
    except (RangeError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
