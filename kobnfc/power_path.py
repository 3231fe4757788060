"""Series resistance and current density of the drawn core's power path, from the shapes of its GDS."""

import argparse
import json
import math
import os
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

import klayout.db as db

# typical sheet and via resistances of the SG13G2 Process Specification
# (sections 2.13 and 2.14, measured at 27 C), and its current limits (section
# 2.15, 11 years at 105 C). lines under 0.3 um (0.36 um on Metal1) have a
# total limit instead, which the per-um figure is stricter than.
CONDUCTORS = {
    "m1": {"gds": (8, 0), "ohm_sq": 0.110, "ma_um": 1.0},
    "m2": {"gds": (10, 0), "ohm_sq": 0.088, "ma_um": 2.0},
    "m3": {"gds": (30, 0), "ohm_sq": 0.088, "ma_um": 2.0},
    "m4": {"gds": (50, 0), "ohm_sq": 0.088, "ma_um": 2.0},
    "m5": {"gds": (67, 0), "ohm_sq": 0.088, "ma_um": 2.0},
    "tm1": {"gds": (126, 0), "ohm_sq": 0.018, "ma_um": 15.0},
    "tm2": {"gds": (134, 0), "ohm_sq": 0.011, "ma_um": 16.0},
}
VIAS = {
    "via1": {"gds": (19, 0), "between": ("m1", "m2"), "ohm": 9.0, "ma": 0.4},
    "via2": {"gds": (29, 0), "between": ("m2", "m3"), "ohm": 9.0, "ma": 0.4},
    "via3": {"gds": (49, 0), "between": ("m3", "m4"), "ohm": 9.0, "ma": 0.4},
    "via4": {"gds": (66, 0), "between": ("m4", "m5"), "ohm": 9.0, "ma": 0.4},
    "topvia1": {"gds": (125, 0), "between": ("m5", "tm1"), "ohm": 2.2, "ma": 1.4},
    "topvia2": {"gds": (133, 0), "between": ("tm1", "tm2"), "ohm": 1.1, "ma": 10.0},
}
CONTACT = {"gds": (6, 0), "ma": 0.3}
NWELL = (31, 0)

# zero-bias junction of an n-well over the substrate: the kit models none for
# a plain well, so the outer junction of its isolation box is taken
# (ddnwpsub in the kit's diode models: cj, cjsw and the corner term)
WELL_AF_UM2 = 70.13
WELL_AF_UM = 471.3
WELL_CORNERS_FF = 5.6

# pins and labels of a layer, by gds datatype
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

# 85 C. the metals' coefficients (3500 to 3800 ppm/K, section 2.13) give 20 to
# 22 % over 58 K, and the document gives none for the vias, so every
# resistance is raised by 25 %.
HOT = 1.25

# peak currents by kind of path: 40 mA through a switch at 2 mA and ff_hot,
# and up to 5 mA into a switch gate or a driver's supply
PEAK_MA = {"power": 40.0, "gate": 5.0, "supply": 5.0}

# rms current through a switch at 1.2 V peak and 2 mA, ff_hot: N1's 5.19 mA,
# the larger, from the extracted doubler run of doc/layout.rst (Power path),
# by switch_rms
RMS_MA = {"power": 5.2}
CARRIER_HZ = 13.56e6
WINDOW_CYCLES = 20

# mesh cells of at most 0.5 um
MAX_CELL_UM = 0.5


class PowerPathError(Exception):
    pass


# layout and nets

class Layout:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise PowerPathError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise PowerPathError(f"{path}: cannot be read as a layout ({error})".replace("\n", " "))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise PowerPathError(f"{path}: {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise PowerPathError(f"{path}: the top cell is empty")

        netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name, conductor in CONDUCTORS.items():
            self.layers[name] = netlist.make_layer(self.layout.layer(*conductor["gds"]), name)
            netlist.connect(self.layers[name])
        for name, via in VIAS.items():
            self.layers[name] = netlist.make_layer(self.layout.layer(*via["gds"]), name)
            netlist.connect(self.layers[name])
            for conductor in via["between"]:
                netlist.connect(self.layers[name], self.layers[conductor])
        self.layers["cont"] = netlist.make_layer(self.layout.layer(*CONTACT["gds"]), "cont")
        netlist.connect(self.layers["cont"])
        netlist.connect(self.layers["cont"], self.layers["m1"])
        netlist.extract_netlist()
        self.netlist = netlist

    def net_at(self, layer, x, y):
        net = self.netlist.probe_net(self.layers[layer], db.DPoint(x, y))
        if net is None:
            raise PowerPathError(f"no {layer} shape at ({x}, {y})")
        return net

    def shapes(self, net, layer):
        return self.netlist.shapes_of_net(net, self.layers[layer], True)

    def pin(self, name):
        """(conductor, box in dbu) of the pin labelled name, or of the point of its label."""
        found = []
        for conductor, spec in CONDUCTORS.items():
            text_layer = self.layout.find_layer(spec["gds"][0], TEXT_PURPOSE)
            if text_layer is None:
                continue
            pin_layer = self.layout.find_layer(spec["gds"][0], PIN_PURPOSE)
            boxes = [shape.bbox() for shape in self.top.shapes(pin_layer).each()] if pin_layer is not None else []
            for shape in self.top.shapes(text_layer).each():
                if shape.is_text() and shape.text_string == name:
                    point = shape.text_pos
                    around = [box for box in boxes if box.contains(point)]
                    box = around[0] if around else db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                    found.append((conductor, box))
        if len(found) != 1:
            raise PowerPathError(f"pin {name}: {len(found)} labels in the top cell, not one")
        return found[0]


# mesh

def boxes_of(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise PowerPathError(f"a shape that is not Manhattan near {box}")
        boxes.append(box)
    return boxes


def grid(edges, limit):
    lines = sorted(set(edges))
    out = [lines[0]]
    for start, stop in zip(lines, lines[1:]):
        parts = max(1, math.ceil((stop - start) / limit))
        out += [start + (stop - start) * (k + 1) // parts for k in range(parts)]
    return np.array(out, dtype=np.int64)


class Mesh:
    """Cells of each conductor of one net, with conductances between them."""

    def __init__(self, layout, net):
        self.layers, self.count, self.unit = {}, 0, layout.layout.dbu
        limit = round(MAX_CELL_UM / self.unit)
        rows, columns, values, self.edges = [], [], [], []
        for name, conductor in CONDUCTORS.items():
            boxes = boxes_of(layout.shapes(net, name))
            if not boxes:
                continue
            xs = grid([box.left for box in boxes] + [box.right for box in boxes], limit)
            ys = grid([box.bottom for box in boxes] + [box.top for box in boxes], limit)
            covered = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
            for box in boxes:
                covered[np.searchsorted(xs, box.left):np.searchsorted(xs, box.right),
                        np.searchsorted(ys, box.bottom):np.searchsorted(ys, box.top)] = True
            index = -np.ones(covered.shape, dtype=np.int64)
            index[covered] = np.arange(self.count, self.count + covered.sum())
            self.count += int(covered.sum())
            self.layers[name] = (xs, ys, index)

            sheet = conductor["ohm_sq"] * HOT
            width, height = np.diff(xs) * self.unit, np.diff(ys) * self.unit
            for axis in (0, 1):
                first = index[:-1, :] if axis == 0 else index[:, :-1]
                second = index[1:, :] if axis == 0 else index[:, 1:]
                both = (first >= 0) & (second >= 0)
                if axis == 0:
                    across = np.broadcast_to(height[None, :], both.shape)
                    along = np.broadcast_to((width[:-1] + width[1:])[:, None] / 2, both.shape)
                else:
                    across = np.broadcast_to(width[:, None], both.shape)
                    along = np.broadcast_to((height[:-1] + height[1:])[None, :] / 2, both.shape)
                conductance = across[both] / (sheet * along[both])
                self.edges.append((name, axis, first[both], second[both], conductance, across[both]))

        self.vias = []
        for name, via in VIAS.items():
            lower, upper = via["between"]
            points = [polygon.bbox().center() for polygon in layout.shapes(net, name).each()]
            if not points:
                continue
            if lower not in self.layers or upper not in self.layers:
                raise PowerPathError(f"{name} without {lower} or {upper} on the net")
            xs = np.array([point.x for point in points])
            ys = np.array([point.y for point in points])
            below, above = self.cells(lower, xs, ys), self.cells(upper, xs, ys)
            if (below < 0).any() or (above < 0).any():
                raise PowerPathError(f"a {name} off its metal near ({xs[0] * self.unit}, {ys[0] * self.unit})")
            self.vias.append((name, below, above, np.full(len(points), 1 / (via["ohm"] * HOT)), xs, ys))

        for name, axis, first, second, conductance, _ in self.edges:
            rows.append(first)
            columns.append(second)
            values.append(conductance)
        for name, below, above, conductance, _, _ in self.vias:
            rows.append(below)
            columns.append(above)
            values.append(conductance)
        if not self.count:
            raise PowerPathError("the net has no metal")
        first, second = np.concatenate(rows), np.concatenate(columns)
        conductance = np.concatenate(values)
        off = coo_matrix((-conductance, (first, second)), shape=(self.count, self.count))
        off = off + off.T
        diagonal = -np.asarray(off.sum(axis=1)).ravel()
        self.matrix = (off + coo_matrix((diagonal, (np.arange(self.count), np.arange(self.count))),
                                        shape=(self.count, self.count))).tocsc()

    def cells(self, layer, xs, ys):
        """Cell of each point on a conductor, -1 where it has no metal."""
        if layer not in self.layers:
            return -np.ones(len(xs), dtype=np.int64)
        grid_x, grid_y, index = self.layers[layer]
        i = np.searchsorted(grid_x, xs, side="right") - 1
        j = np.searchsorted(grid_y, ys, side="right") - 1
        inside = (i >= 0) & (i < index.shape[0]) & (j >= 0) & (j < index.shape[1])
        found = -np.ones(len(xs), dtype=np.int64)
        found[inside] = index[i[inside], j[inside]]
        return found

    def where(self, layer, cell):
        grid_x, grid_y, index = self.layers[layer]
        i, j = np.argwhere(index == cell)[0]
        return f"({(grid_x[i] + grid_x[i + 1]) / 2 * self.unit:.2f}, {(grid_y[j] + grid_y[j + 1]) / 2 * self.unit:.2f})"

    def cells_in(self, layer, box):
        if layer not in self.layers:
            raise PowerPathError(f"no {layer} of the net under the pin {box}")
        grid_x, grid_y, index = self.layers[layer]
        middle_x = (grid_x[:-1] + grid_x[1:]) / 2
        middle_y = (grid_y[:-1] + grid_y[1:]) / 2
        inside = ((middle_x >= box.left) & (middle_x <= box.right))[:, None] & ((middle_y >= box.bottom) & (middle_y <= box.top))[None, :]
        cells = index[inside & (index >= 0)]
        if not len(cells):
            # a pin smaller than a cell, such as a bare label, takes the cell under it
            cells = self.cells(layer, np.array([box.center().x]), np.array([box.center().y]))
            if cells[0] < 0:
                raise PowerPathError(f"no {layer} of the net under the pin {box}")
        return cells


# solution

def contacts_in(layout, net, boxes):
    points = []
    for box in boxes:
        window = db.DBox(*box).to_itype(layout.layout.dbu)
        for polygon in layout.shapes(net, "cont").each():
            if window.contains(polygon.bbox().center()):
                points.append(polygon.bbox().center())
    return points


def solve(layout, path):
    """Resistance in ohm and the worst current over its limit, with where it is.

    Current enters at the net's contacts in the source boxes, in equal shares,
    and leaves at the pin, held at 0 V, or at the net's contacts in the sink
    boxes. The resistance is the dissipated power over the square of the
    current, which is what the fingers see of a distributed source.
    """
    x, y = path["probe"]
    net = layout.net_at("m1", x, y)
    mesh = Mesh(layout, net)
    current = PEAK_MA[path["kind"]] * 1e-3

    sources = contacts_in(layout, net, path["from"])
    if not sources:
        raise PowerPathError(f"{path['name']}: no contact of the net in its source boxes")
    source_cells = mesh.cells("m1", np.array([p.x for p in sources]), np.array([p.y for p in sources]))
    if (source_cells < 0).any():
        raise PowerPathError(f"{path['name']}: a contact without metal1")
    injected = np.zeros(mesh.count)
    np.add.at(injected, source_cells, current / len(sources))

    if "pin" in path:
        layer, box = layout.pin(path["pin"])
        fixed = mesh.cells_in(layer, box)
        sinks = []
    else:
        sinks = contacts_in(layout, net, path["to"])
        if not sinks:
            raise PowerPathError(f"{path['name']}: no contact of the net in its sink boxes")
        sink_cells = mesh.cells("m1", np.array([p.x for p in sinks]), np.array([p.y for p in sinks]))
        if (sink_cells < 0).any():
            raise PowerPathError(f"{path['name']}: a contact without metal1")
        np.add.at(injected, sink_cells, -current / len(sinks))
        fixed = sink_cells[:1]

    # only the part of the net that reaches the fixed cells can carry current
    _, component = connected_components(mesh.matrix, directed=False)
    reached = component == component[fixed[0]]
    if not reached[np.flatnonzero(injected)].all():
        raise PowerPathError(f"{path['name']}: no path in metal from the source to the sink")
    free = reached.copy()
    free[fixed] = False
    voltage = np.zeros(mesh.count)
    if free.any():
        voltage[free] = splu(mesh.matrix[free][:, free].tocsc()).solve(injected[free])
    resistance = float(injected @ voltage) / current ** 2

    worst = (current / len(sources) / (CONTACT["ma"] * 1e-3), "contacts")
    if sinks:
        worst = max(worst, (current / len(sinks) / (CONTACT["ma"] * 1e-3), "contacts"))
    # current per um of width at the middle of each cell, from the mean of the
    # signed flow through its opposite sides along each axis
    densities = {}
    for name, axis, first, second, conductance, across in mesh.edges:
        flow = conductance * (voltage[first] - voltage[second]) / across
        density = np.zeros(mesh.count)
        np.add.at(density, first, flow / 2)
        np.add.at(density, second, flow / 2)
        densities.setdefault(name, []).append(density)
    for name, (along_x, along_y) in densities.items():
        cells = mesh.layers[name][2]
        cells = cells[cells >= 0]
        magnitude = np.hypot(along_x[cells], along_y[cells])
        cell = int(cells[np.argmax(magnitude)])
        magnitude = magnitude.max(initial=0.0)
        worst = max(worst, (magnitude * 1e3 / CONDUCTORS[name]["ma_um"], f"{name} at {mesh.where(name, cell)}"))
    for name, below, above, conductance, xs, ys in mesh.vias:
        flow = np.abs(conductance * (voltage[below] - voltage[above]))
        via = int(np.argmax(flow))
        worst = max(worst, (flow[via] * 1e3 / VIAS[name]["ma"], f"{name} at ({xs[via] * mesh.unit:.2f}, {ys[via] * mesh.unit:.2f})"))
    return resistance, worst


def well_capacitance(layout, well):
    """Junction capacitance in pF of the drawn n-well under the well's probe point."""
    x, y = well["probe"]
    point = db.DPoint(x, y).to_itype(layout.layout.dbu)
    region = db.Region(layout.top.begin_shapes_rec(layout.layout.layer(*NWELL))).merged()
    found = [polygon for polygon in region.each() if polygon.inside(point)]
    if len(found) != 1:
        raise PowerPathError(f"well {well['name']}: no n-well at ({x}, {y})")
    area = found[0].area() * layout.layout.dbu ** 2
    perimeter = found[0].perimeter() * layout.layout.dbu
    return (area * WELL_AF_UM2 + perimeter * WELL_AF_UM) * 1e-6 + WELL_CORNERS_FF * 1e-3, area, perimeter


def worst_of(results, kind):
    """Name and figures of the path of a kind with the largest resistance."""
    chosen = [(values[0], name) for name, (path, values) in results.items() if path["kind"] == kind]
    if not chosen:
        raise PowerPathError(f"no path of kind {kind}")
    return max(chosen)[1]


def switch_rms(path):
    """rms current in mA of N1 and P1 over the last cycles of a doubler run's wrdata file.

    The pin current flows into vd, from N1 while gn is above half of vout and
    into P1 while gp is below it.
    """
    names = ["time", "i(vpin)", "v(vout)", "v(xdut.xcore.gn)", "v(xdut.xcore.gp)"]
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
        columns = [header.index(name) for name in names]
        if data.shape[1] != len(header):
            raise ValueError("rows and header differ")
    except (OSError, ValueError) as error:
        raise PowerPathError(f"{path}: cannot be read as a doubler run ({error})")
    time, current, vout, gn, gp = (data[:, k] for k in columns)
    keep = time >= time[-1] - WINDOW_CYCLES / CARRIER_HZ
    if time[-1] - time[0] < WINDOW_CYCLES / CARRIER_HZ or keep.sum() < 100:
        raise PowerPathError(f"{path}: shorter than {WINDOW_CYCLES} carrier cycles")
    time, current, half = time[keep], current[keep], vout[keep] / 2
    span = time[-1] - time[0]
    found = {}
    for name, on in (("n1", gn[keep] > half), ("p1", gp[keep] < half)):
        found[name] = 1e3 * math.sqrt(np.trapezoid(np.where(on, current, 0.0) ** 2, time) / span)
    return found


def read_paths(path):
    """The paths and wells of a paths file."""
    if not os.path.isfile(path):
        raise PowerPathError(f"{path}: no such file")
    try:
        with open(path) as handle:
            content = json.load(handle)
        paths, wells = content["paths"], content.get("wells", [])
        for well in wells:
            if len(well["probe"]) != 2:
                raise ValueError(f"well {well.get('name')}")
        for entry in paths:
            if entry["kind"] not in PEAK_MA or len(entry["probe"]) != 2 or not entry["from"]:
                raise ValueError(f"path {entry.get('name')}")
            if ("pin" in entry) == ("to" in entry):
                raise ValueError(f"path {entry['name']} needs a pin or sink boxes")
    except (ValueError, KeyError, TypeError) as error:
        raise PowerPathError(f"{path}: cannot be read ({error})")
    return paths, wells


def report(results):
    lines = ["path      kind    current (mA)  resistance (ohm)  worst current / limit  where"]
    for name, (path, (resistance, (ratio, where))) in results.items():
        lines.append(f"{name:9s} {path['kind']:7s} {PEAK_MA[path['kind']]:12.1f}  {resistance:16.4f}  {ratio:21.3f}  {where}")
    lines.append("")
    lines.append(f"resistances at 85 C (typical figures raised by {round((HOT - 1) * 100)} %), currents at their peak;")
    lines.append(f"at the rms current of a switch ({RMS_MA['power']} mA) the power paths' ratios scale by {RMS_MA['power'] / PEAK_MA['power']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kobnfc.power_path")
    parser.add_argument("gds", help="the layout, or with --rms a doubler run's doubler.txt")
    parser.add_argument("--paths", help="the paths' ends (default: beside the GDS, .paths.json)")
    parser.add_argument("--report", default="build/power_path/report.txt")
    parser.add_argument("--rms", action="store_true", help="read gds as a doubler run's doubler.txt and print each switch's rms current")
    args = parser.parse_args(argv)
    if args.rms:
        try:
            found = switch_rms(args.gds)
        except PowerPathError as error:
            print(f"power path: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name}_rms_ma = {value:.3f}")
        return 0
    try:
        paths, wells = read_paths(args.paths or os.path.splitext(args.gds)[0] + ".paths.json")
        layout = Layout(args.gds)
        results = {path["name"]: (path, solve(layout, path)) for path in paths}
        worst_power = worst_of(results, "power")
        junctions = {well["name"]: well_capacitance(layout, well) for well in wells}
    except PowerPathError as error:
        print(f"power path: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.report)), exist_ok=True)
    with open(args.report, "w") as handle:
        handle.write(report(results))
        for name, (capacitance, area, perimeter) in junctions.items():
            handle.write(f"well {name}: {area:.1f} um2, {perimeter:.1f} um, {capacitance * 1e3:.1f} fF of junction at zero bias\n")
    print(f"terminal_ohm = {results[worst_power][1][0]:.4f}")
    for name, (path, (resistance, _)) in results.items():
        print(f"{name}_ohm = {resistance:.4f}")
    power = max(ratio for path, (_, (ratio, _)) in results.values() if path["kind"] == "power")
    others = [ratio for path, (_, (ratio, _)) in results.values() if path["kind"] != "power"]
    print(f"density_ratio = {power:.4f}")
    print(f"density_ratio_rms = {power * RMS_MA['power'] / PEAK_MA['power']:.4f}")
    if others:
        print(f"gate_density_ratio = {max(others):.4f}")
    for name, (capacitance, _, _) in junctions.items():
        print(f"{name}_junction_pf = {capacitance:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
