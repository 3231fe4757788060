import json
import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["cells/core.spice", "cells/cmp_n.spice", "cells/cmp_p.spice"]
OUTPUT = "build/gds/core.gds"
PATHS = "build/gds/core.paths.json"
TOP = "core"

# rows from the bottom, by block and instance. "a~b~c" places the fingers of
# a, b and c in mirrored halves about one middle, a innermost, with a dummy
# finger at each end. a kind (nmos, pmos, rppd, cap) stands for the rest of
# the block's devices of that kind. the segments of offset-1 lie side by side
# in rows of their own.
ROWS = {
    "": ["xn1", "xpwd xpwo xp1", "xchn xchp", "xrgn xrgp", "nmos", "pmos", "rppd", "cap"],
    "xcmpn": ["xfoot2", "xfoot1", "xfoot0",
              "xon1_short xon0_short xfoot_short xinput~xreference xidle xcommon_off xhold xon0_n xon1_n xoff0_n xoff1_n",
              "xdiode~xcut0~xload~xcut~xcut1~xreference_source",
              "xcut_arm xcut0_switch xcut1_switch xon0_p xon1_p xoff0_p xoff1_p",
              "xrail xstarve xfirst_p xsecond_p xtrip_p xramp_p xblank_p xrelease_p xarm_off_p xarm_on_p xshort_p xhold_p1 xhold_p2",
              "xfirst_n xsecond_n xtrip_n xramp_n xblank_n xrelease_n xrelease_off xrelease_c xramp_c xarm_off_n xarm_on_n xshort_n xhold_n1 xhold_n2",
              "rppd", "xpull_up_n1 xpull_up_n2 xpull_down_n1 xpull_down_n2 xout_n", "xpull_up_p1 xpull_up_p2 xpull_down_p1 xpull_down_p2 xout_p",
              "nmos", "pmos"],
    "xcmpp": ["xfoot2", "xfoot1", "xfoot0",
              "xon1_short xon0_short xfoot_short xinput~xreference xidle xcommon_off xhold",
              "xbias~xcut0~xload~xcut~xcut1~xreference_sink",
              "xcut_arm xcut0_switch xcut1_switch xfirst_n xsecond_n xtrip_n xblank_n xrelease_n xrelease_off xrelease_c xblank_c xarm_off_n xarm_on_n xshort_n xhold_n1 xhold_n2",
              "xrail xdiode xbias_source xstarve xfirst_p xsecond_p xtrip_p xblank_p xrelease_p xarm_off_p xarm_on_p xshort_p xhold_p1 xhold_p2",
              "rppd", "xpull_up_n1 xpull_up_n2 xpull_down_n1 xpull_down_n2 xout_n", "xpull_up_p1 xpull_up_p2 xpull_down_p1 xpull_down_p2 xout_p",
              "nmos", "pmos"],
}
KINDS = ["nmos", "pmos", "rppd", "cap"]
PCELLS = {"sg13_hv_nmos": ("nmos", "nmosHV"), "sg13_hv_pmos": ("pmos", "pmosHV"),
          "rppd": ("rppd", "rppd"), "cap_cmim": ("cap", "cmim")}
SUBSTRATE = "vss"

# pass devices drawn as combs, with the side their drains leave by
COMBS = {"xn1": "up", "xp1": "down"}
RINGS = {"xn1"}

# comparator output stages, whose gate and supply paths are computed with
# the switches'
DRIVERS = {"xout_p", "xout_n"}

# comb sizing
# the peak current through each switch is about 40 mA (2 mA load, ff_hot).
# limits of the SG13G2 Process Specification, section 2.15 (11 years at
# 105 C): Metal1 0.36 mA up to 0.36 um wide, Metal2 to Metal4 2 mA/um,
# Contact 0.3 mA, Via1 to Via4 0.4 mA each, Metal5 2 mA/um, TopVia1 1.4 mA
# each, TopMetal1 15 mA/um. each stripe carries its share on Metal2 to Metal4
# in parallel, each bus on Metal2 to Metal4, and the straps over the buses on
# Metal5 and TopMetal1. metal1 stops at the diffusion, and a stripe's current
# crowds where it turns into the bus, so the stripes are 1.7 times as wide as
# their share needs.
PEAK_MA = 40.0
METAL_MA_PER_UM = 2.0
VIA_MA = 0.4
CONTACT_MA = 0.3
TOPVIA_MA = 1.4
CROWDING = 1.7
# the gates and the drivers' supplies carry up to 5 mA, and a gate leaves its
# comb on a metal5 bar, which must keep 0.6 um from the wide bus (rule M5.f)
GATE_MA = 5.0
GATE_GAP = 3.8
WIDE_SPACE = 0.6
GATE_STUB_WIDTH = 0.6
# topmetal1 columns for the gates and the drivers' supplies, clear of the
# hold capacitors' top plates. the links and columns are kept narrow and the
# columns apart, since every fF on a gate is charged each cycle.
COLUMN_WIDTH = 2.5
COLUMN_SPACE = 4.0
LINK_WIDTH = 3.4
TOPMETAL_SPACE = 1.64
DRIVER_STRIPE = 0.5
DRAIN_SHARE = 0.6
TOPVIA = 0.42
TOPVIA_PITCH = 0.84
TOPVIA_MARGIN = 0.5
PIN_LAYER = (126, 2)
PIN_LABEL = (126, 25)
PIN_SIDE = 7.0

MAX_ROW = 60.0
MAX_CORE_ROW = 110.0
GAP = 1.3
TAP_EVERY = 12.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
CHANNEL_MARGIN = 0.8
MIN_CHANNEL = 3.0
UP_WIDTH = 0.28
DOWN_WIDTH = 0.3
TRUNK_WIDTH = 0.3
TRUNK_SPACE = 0.7
SUPPLY_TRUNK_WIDTH = 1.0
SUPPLIES = {"vss", "vout", "vd"}
VIA = 0.19

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABEL = (30, 25)


class LayoutError(Exception):
    pass


def micron(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match[1]) * scale.get(match[2], 1e6)


def um(value):
    return f"{round(value, 4):g}u"


# netlist

def read_subckts(paths):
    subckts, current = {}, None
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1]] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current is not None and not head.startswith("."):
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((words[0].lower(), plain[:-1], plain[-1], params))
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    ports, elements = subckts[name]
    nets = nets or {port: port for port in ports}
    for instance, nodes, model, params in elements:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subckts:
            yield from flatten(subckts, model, prefix + instance + ".", dict(zip(subckts[model][0], mapped)))
        elif model != "cparasitic":
            if model not in PCELLS:
                raise LayoutError(f"{prefix}{instance}: no PCell is known for {model}")
            yield {"name": prefix + instance, "model": model, "kind": PCELLS[model][0], "nodes": mapped, "params": params}


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.pcells = layout, cell, {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vias(self, layer, left, bottom, right, top, size=VIA, pitch=0.48, margin=0.1):
        columns = max(1, int((right - left - 2 * margin - size) // pitch) + 1)
        rows = max(1, int((top - bottom - 2 * margin - size) // pitch) + 1)
        x0 = (left + right) / 2 - (columns - 1) * pitch / 2
        y0 = (bottom + top) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square(layer, x0 + i * pitch, y0 + j * pitch, size)
        return columns * rows

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the PCell {name} did not build; is KLAYOUT_PATH set to the kit's klayout folder?")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, mirror, x, y)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        return sorted((shape.dbbox() for shape in cell.each_shape(index)), key=lambda box: box.left) if index is not None else []


def top_vias(canvas, left, bottom, right, top):
    """A TopVia1 array in a box, on the 5 nm grid that the kit's deck checks it against."""
    columns = max(1, int((right - left - 2 * TOPVIA_MARGIN - TOPVIA) // TOPVIA_PITCH) + 1)
    rows = max(1, int((top - bottom - 2 * TOPVIA_MARGIN - TOPVIA) // TOPVIA_PITCH) + 1)
    x0 = round(((left + right) / 2 - (columns - 1) * TOPVIA_PITCH / 2) / 0.005) * 0.005
    y0 = round(((bottom + top) / 2 - (rows - 1) * TOPVIA_PITCH / 2) / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            canvas.square("topvia1", x0 + i * TOPVIA_PITCH, y0 + j * TOPVIA_PITCH, TOPVIA)
    return columns * rows


def via_stack(canvas, x, y, low, high):
    """Vias from metal low up to metal high at one point, each level with a pad."""
    for level in range(low, high):
        canvas.square(f"via{level}", x, y, VIA)
    for level in range(max(low, 2), high + 1):
        canvas.square(f"m{level}", x, y, 0.38)
    if low == 1:
        canvas.square("m1", x, y, 0.32)


# parts: each is drawn at (x, base) and gives stubs (dx, dy, net, direction).
# a stub going up starts on Metal1, one going down on Metal3.

class Tap:
    def __init__(self, net, well):
        self.net, self.well, self.width, self.bottom, self.top = net, well, 0.6, 0.0, 1.2
        self.stubs = [(0.3, 1.0, net, "up")]

    def draw(self, canvas, x, y):
        canvas.box("activ", x, y, x + 0.6, y + 1.2)
        if not self.well:
            canvas.box("psd", x - 0.1, y - 0.1, x + 0.7, y + 1.3)
        for j in range(3):
            canvas.square("cont", x + 0.3, y + 0.24 + j * 0.36, 0.16)
        canvas.box("m1", x + 0.16, y + 0.1, x + 0.44, y + 1.1)


class Mos:
    def __init__(self, canvas, device, width, fingers):
        self.device = device
        length = micron(device["params"]["l"])
        self.cell = canvas.pcell(PCELLS[device["model"]][1], {"w": um(width), "l": um(length), "ng": fingers})
        drain, gate, source, _ = device["nodes"]
        stripes = canvas.shapes_of(self.cell, "m1")
        self.gates = canvas.shapes_of(self.cell, "poly")
        active = pya.DBox()
        for box in canvas.shapes_of(self.cell, "activ"):
            active += box
        self.height, self.width, self.bottom = active.height(), active.width(), -0.6
        self.top = self.height + 0.2
        self.stubs = [(box.center().x, self.height - 0.1, source if k % 2 == 0 else drain, "up") for k, box in enumerate(stripes)]
        middle = self.gates[len(self.gates) // 2].center().x
        self.stubs.append((middle, -0.38, gate, "down"))

    def draw(self, canvas, x, y):
        canvas.place(self.cell, x, y)
        canvas.box("poly", x + self.gates[0].left, y - 0.58, x + self.gates[-1].right, y - 0.18)
        for gate in self.gates:
            canvas.square("cont", x + gate.center().x, y - 0.38, 0.16)
        canvas.box("m1", x + self.gates[0].center().x - 0.16, y - 0.54, x + self.gates[-1].center().x + 0.16, y - 0.22)
        via_stack(canvas, x + self.stubs[-1][0], y - 0.38, 1, 3)


class Resistor:
    """An rppd turned to lie along the row, so that both its ends reach the channel above."""

    def __init__(self, canvas, device):
        params = device["params"]
        self.width_um, self.length = micron(params["w"]), micron(params["l"])
        self.cell = canvas.pcell("rppd", {"w": um(self.width_um), "l": um(self.length), "b": 0})
        first, second, body = device["nodes"]
        if body != SUBSTRATE:
            raise LayoutError(f"{device['name']}: its body must be on {SUBSTRATE}")
        self.width, self.bottom, self.top = self.length + 1.22, -0.3, self.width_um + 0.3
        middle = self.width_um / 2
        self.stubs = [(0.33, middle, first, "up"), (self.length + 0.89, middle, second, "up")]

    def draw(self, canvas, x, y):
        canvas.cell.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DCplxTrans(1, 90, False, x + self.length + 0.61, y)))


class Capacitor:
    def __init__(self, canvas, device):
        self.side_w, self.side_l = micron(device["params"]["w"]), micron(device["params"]["l"])
        self.cell = canvas.pcell("cmim", {"w": um(self.side_w), "l": um(self.side_l)})
        top_plate, bottom_plate = device["nodes"]
        self.width, self.bottom, self.top = self.side_w + 1.2, -2.6, self.side_l + 4.2
        middle = self.width / 2
        self.via_y = self.side_l + 0.6 + 1.8
        self.stubs = [(middle, self.via_y, top_plate, "up"), (middle, -1.9, bottom_plate, "down")]

    def draw(self, canvas, x, y):
        middle, origin = x + self.width / 2, x + 0.6
        canvas.place(self.cell, origin, y)
        top = y + self.via_y
        canvas.box("tm1", middle - 0.82, y + self.side_l, middle + 0.82, top + 0.7)
        canvas.square("topvia1", middle, top, 0.42)
        canvas.square("m5", middle, top, 0.7)
        via_stack(canvas, middle, top, 1, 5)
        canvas.box("m5", middle - 0.4, y - 2.3, middle + 0.4, y - 0.5)
        via_stack(canvas, middle, y - 1.9, 3, 5)


class Comb:
    """A wide switch: stripes on Metal1 to Metal3, drains to one bus and sources to the other."""

    def __init__(self, canvas, device, drains, rings):
        self.device, self.flip, self.rings = device, drains == "down", rings
        params = device["params"]
        fingers = int(params["ng"])
        self.cell = canvas.pcell(PCELLS[device["model"]][1], {"w": params["w"], "l": params["l"], "ng": fingers})
        self.stripes = [box.center().x for box in canvas.shapes_of(self.cell, "m1")]
        self.gates = canvas.shapes_of(self.cell, "poly")
        active = pya.DBox()
        for box in canvas.shapes_of(self.cell, "activ"):
            active += box
        self.height, self.active = active.height(), active
        pitch = self.stripes[1] - self.stripes[0]

        # stripe and bus sizes from the current limits
        stripe_ma = PEAK_MA / fingers * (2 if fingers > 1 else 1)
        self.stripe_width = max(0.5, math.ceil(CROWDING * stripe_ma / (3 * METAL_MA_PER_UM) / 0.01) * 0.01)
        self.bus_height = math.ceil(PEAK_MA / (3 * METAL_MA_PER_UM) / 0.5) * 0.5
        vias = int((self.height - 0.4 - VIA) // 0.41) + 1
        if self.stripe_width > pitch - 0.25 or vias * VIA_MA < stripe_ma or self.height / 0.34 * CONTACT_MA < stripe_ma:
            raise LayoutError(f"{device['name']}: a stripe of {pitch:.2f} um pitch cannot carry {stripe_ma:.2f} mA")
        self.vias = vias

        drain, gate, source, well = device["nodes"]
        self.nets = {"drain": drain, "gate": gate, "source": source, "well": well}
        self.left, self.right = self.stripes[0] - 0.4, self.stripes[-1] + 0.4
        self.gate_x = self.right + 1.0
        h, bus = self.height, self.bus_height
        self.drain_bus = (h + GATE_GAP, h + GATE_GAP + bus)
        self.source_bus = (-1.2 - bus, -1.2)
        low, high = self.source_bus[0], self.drain_bus[1]
        self.frame = pya.DBox(self.left - 2.0, low - 1.0, self.gate_x + 1.5, high + 1.0)
        if rings:
            self.frame = self.frame.enlarged(pya.DVector(4.0, 4.0))

        # stubs in local coordinates, drains up. the drain and source stubs
        # are the comparators' taps on the switch's own terminals.
        stubs = [(self.right - 1.0, high - 0.3, drain, "up"), (self.right - 1.0, low + 0.3, source, "down"),
                 (self.gate_x, h + 0.38, gate, "up")]
        if rings:
            stubs.append((self.frame.left + 2.5, self.frame.top - 1.5, "vout", "up"))
        else:
            self.tie = canvas.shapes_of(self.cell, "psd")[0].bottom - 0.1
            stubs.append((self.left - 1.0, self.tie - 0.175, well, "down"))
        self.local_stubs = stubs
        sign = -1 if self.flip else 1
        flipped = {"up": "down", "down": "up"}
        self.stubs = [(x, sign * y, net, flipped[way] if self.flip else way) for x, y, net, way in stubs]
        self.bottom = min(sign * self.frame.bottom, sign * self.frame.top)
        self.top = max(sign * self.frame.bottom, sign * self.frame.top)
        self.offset = -self.frame.left
        self.stubs = [(x + self.offset, y, net, way) for x, y, net, way in self.stubs]
        self.width = self.frame.width()

    def buses(self, x, y):
        """The drain and source buses as (net, box), drain first."""
        sign = -1 if self.flip else 1
        found = []
        for role, bus in (("drain", self.drain_bus), ("source", self.source_bus)):
            low, high = sorted(sign * value for value in bus)
            found.append((self.nets[role], pya.DBox(x + self.offset + self.left, y + low, x + self.offset + self.right, y + high)))
        return found

    def gate_bar(self):
        """The metal5 bar that feeds the gate, in local coordinates."""
        return pya.DBox(self.left, self.height + 0.3, self.gate_x + 0.5, self.drain_bus[0] - WIDE_SPACE)

    def gate_link(self, x, y):
        """The gate bar placed, for the wire to the driver."""
        sign = -1 if self.flip else 1
        bar = self.gate_bar()
        low, high = sorted((y + sign * bar.bottom, y + sign * bar.top))
        return self.nets["gate"], pya.DBox(x + self.offset + bar.left, low, x + self.offset + bar.right, high)

    def ends(self, x, y):
        """Boxes of the switch's contacts and of its gate bar, and a point on each terminal's metal1."""
        sign = -1 if self.flip else 1

        def place(box):
            low, high = sorted((y + sign * box.bottom, y + sign * box.top))
            return [x + self.offset + box.left, low, x + self.offset + box.right, high]

        h = self.height
        probes = {role: [x + self.offset + self.stripes[k], y + sign * h / 2] for role, k in (("source", 0), ("drain", 1))}
        gate = pya.DBox(self.gates[0].left, h + 0.18, self.gates[-1].right, h + 0.58)
        return place(self.active.enlarged(pya.DVector(0.2, 0.2))), place(gate), probes

    def draw(self, canvas, x, y):
        cell = canvas.layout.create_cell(f"comb_{self.device['name']}")
        inner = Canvas(canvas.layout, cell)
        inner.pcells = canvas.pcells
        self._draw(inner)
        canvas.place(cell, x + self.offset, y, self.flip)

    def _draw(self, canvas):
        h, left, right = self.height, self.left, self.right
        canvas.place(self.cell, 0, 0)
        half = self.stripe_width / 2
        for k, x in enumerate(self.stripes):
            canvas.box("m1", x - 0.15, 0, x + 0.15, h)
            drain = k % 2 == 1
            low, high = (0.1, self.drain_bus[0]) if drain else (self.source_bus[1], h - 0.1)
            canvas.box("m2", x - half, low, x + half, high)
            canvas.box("m3", x - half, low, x + half, high)
            canvas.box("m4", x - half, low, x + half, high)
            for j in range(self.vias):
                y = h / 2 + (j - (self.vias - 1) / 2) * 0.41
                for layer in ("via1", "via2", "via3"):
                    canvas.square(layer, x, y, VIA)

            # metal2 would carry most of the stripe between the diffusion
            # and the bus, so its upper layers are joined there too
            gap = frange(h + 0.3, self.drain_bus[0] - 0.2, 0.41) if drain else [-0.3, -0.71]
            for y in gap:
                canvas.square("via2", x, y, VIA)
                canvas.square("via3", x, y, VIA)

        # buses on metal2 to metal4, straps on metal5 and topmetal1
        for low, high in (self.drain_bus, self.source_bus):
            for layer in ("m2", "m3", "m4", "m5", "tm1"):
                canvas.box(layer, left, low, right, high)
            counts = [canvas.vias(layer, left, low, right, high) for layer in ("via2", "via3", "via4")]
            counts.append(top_vias(canvas, left, low, right, high) * TOPVIA_MA / VIA_MA)
            if min(counts) * VIA_MA < PEAK_MA:
                raise LayoutError(f"{self.device['name']}: the vias of a bus carry {min(counts) * VIA_MA:.1f} mA, under {PEAK_MA} mA")

        # gate bar with a strap on metal1
        canvas.box("poly", self.gates[0].left, h + 0.18, self.gates[-1].right, h + 0.58)
        for gate in self.gates:
            canvas.square("cont", gate.center().x, h + 0.38, 0.16)
        canvas.box("m1", self.gates[0].center().x - 0.16, h + 0.22, self.gate_x + 0.16, h + 0.54)

        # the gate current comes down from a metal5 bar between the diffusion
        # and the drain bus, at every source stripe, where the drain stripes
        # leave room on metal2 to metal4
        bar = self.gate_bar()
        canvas.box("m5", bar.left, bar.bottom, bar.right, bar.top)
        inner = [x for k, x in enumerate(self.stripes) if k % 2 == 0 and self.gates[0].center().x < x < self.gates[-1].center().x]
        for x in inner:
            via_stack(canvas, x, h + 0.38, 1, 5)
        if len(inner) * VIA_MA < GATE_MA:
            raise LayoutError(f"{self.device['name']}: {len(inner)} gate feeds carry under {GATE_MA} mA")

        # stub starts
        for x, y, net, way in self.local_stubs:
            final = {"up": "down", "down": "up"}[way] if self.flip else way
            on_bus = net in (self.nets["drain"], self.nets["source"]) and (y > self.drain_bus[0] or y < self.source_bus[1])
            if net == self.nets["gate"] and final == "down":
                via_stack(canvas, x, y, 1, 3)
            elif on_bus and final == "up":
                via_stack(canvas, x, y, 1, 2)

        if self.rings:
            self._rings(canvas)
        else:
            self._well_tie(canvas)

    def _well_tie(self, canvas):
        """n-well tie along the source side, for the well of the switch."""
        left, right, top = self.left, self.right, self.tie
        canvas.box("activ", left, top - 0.35, right, top)
        for x in frange(left + 0.2, right - 0.2, 0.5):
            canvas.square("cont", x, top - 0.175, 0.16)
        canvas.box("m1", left - 1.14, top - 0.32, right - 0.05, top - 0.03)
        frame = self.frame
        canvas.box("nwell", frame.left, frame.bottom, frame.right, frame.top)

    def _rings(self, canvas):
        """Substrate ring on vss and n-well ring on vout around the switch."""
        frame = self.frame
        inner = frame.enlarged(pya.DVector(-3.4, -3.4))
        crossings = [x for x, y, net, way in self.local_stubs if way == "up" and y < inner.top]
        self._ring(canvas, inner, 0.6, crossings, well=False)
        outer = frame.enlarged(pya.DVector(-1.2, -1.2))
        self._ring(canvas, outer, 0.6, crossings, well=True)
        # the substrate ring reaches the source bus through a strip of metal2
        canvas.box("m2", self.left, inner.bottom, self.right, self.source_bus[0])
        canvas.vias("via1", self.left, inner.bottom, self.right, inner.bottom + 0.6, margin=0.2)

    def _ring(self, canvas, box, width, crossings, well):
        sides = [pya.DBox(box.left, box.bottom, box.right, box.bottom + width), pya.DBox(box.left, box.top - width, box.right, box.top),
                 pya.DBox(box.left, box.bottom, box.left + width, box.top), pya.DBox(box.right - width, box.bottom, box.right, box.top)]
        for side in sides:
            canvas.box("activ", side.left, side.bottom, side.right, side.top)
            if well:
                grown = side.enlarged(pya.DVector(0.62, 0.62))
                canvas.box("nwell", grown.left, grown.bottom, grown.right, grown.top)
        if not well:
            outside, inside = box.enlarged(pya.DVector(0.1, 0.1)), box.enlarged(pya.DVector(-width - 0.1, -width - 0.1))
            canvas.region("psd", region_of(outside) - region_of(inside))

        # metal1 and contacts, left open where a stub crosses the top side
        cuts = pya.Region()
        for x in crossings:
            cuts += region_of(pya.DBox(x - 0.6, box.top - width - 0.1, x + 0.6, box.top + 0.1))
        metal = pya.Region()
        for side in sides:
            metal += region_of(side.enlarged(pya.DVector(-0.07, -0.07)))
        canvas.region("m1", metal.merged() - cuts)
        middle = width / 2
        points = []
        for x in frange(box.left + middle, box.right - middle, 0.5):
            points += [(x, box.bottom + middle), (x, box.top - middle)]
        for y in frange(box.bottom + 0.9, box.top - 0.9, 0.5):
            points += [(box.left + middle, y), (box.right - middle, y)]
        for x, y in points:
            if not any(abs(x - crossing) < 0.75 for crossing in crossings) or y < box.top - width:
                canvas.square("cont", x, y, 0.16)


def region_of(box):
    return pya.Region(box.to_itype(0.001))


def frange(start, stop, step):
    count = int((stop - start) // step) + 1
    offset = (stop - start - (count - 1) * step) / 2
    return [start + offset + k * step for k in range(count)]


# placement

def interleave(counts):
    """Runs of (device index, fingers) along a row mirrored about its middle, the first device innermost.

    Each device's two halves lie at equal distances from the middle, so all of
    them share one centroid there. A device with an odd count puts its
    remaining finger in the middle, so at most one may have one.
    """
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"finger counts {counts} have more than one odd count, so they share no centroid")
    half = [index for index, count in enumerate(counts) for _ in range(count // 2)]
    runs = []
    for index in half[::-1] + odd + half:
        if runs and runs[-1][0] == index:
            runs[-1][1] += 1
        else:
            runs.append([index, 1])
    return [tuple(run) for run in runs]


def parts_of(canvas, device):
    kind, name = device["kind"], device["name"]
    if name in COMBS:
        return [Comb(canvas, device, COMBS[name], name in RINGS)]
    if kind in ("nmos", "pmos"):
        return [Mos(canvas, device, micron(device["params"]["w"]), int(device["params"].get("ng", 1)))]
    if kind == "rppd":
        return [Resistor(canvas, device)]
    return [Capacitor(canvas, device)]


def finger_width(device):
    return micron(device["params"]["w"]) / int(device["params"].get("ng", 1))


def fingers_of(canvas, device, count):
    """count fingers of a device as one part, each as wide as one of its own."""
    return Mos(canvas, device, finger_width(device) * count, count)


class Dummy(Mos):
    """A finger at the end of a matched group, with gate, source and drain on its body's rail."""

    def __init__(self, canvas, device, side):
        rail = device["nodes"][3]
        tied = dict(device, name=f"{device['name']}_dummy_{side}", nodes=[rail] * 4)
        super().__init__(canvas, tied, finger_width(device), 1)


def matched(canvas, found):
    """The fingers of found in their common-centroid order between two dummies."""
    runs = interleave([int(device["params"].get("ng", 1)) for device in found])
    row = [fingers_of(canvas, found[index], count) for index, count in runs]
    return [Dummy(canvas, found[runs[0][0]], "left")] + row + [Dummy(canvas, found[runs[-1][0]], "right")]


def plan_rows(canvas, devices):
    """[(block, kind, parts)] from the bottom up, with every device of the netlist placed."""
    blocks = list(dict.fromkeys(device["name"].rpartition(".")[0] for device in devices))
    by_name = {device["name"]: device for device in devices}
    placed, rows = set(), []

    def take(found):
        placed.update(device["name"] for device in found)
        return [part for device in found for part in parts_of(canvas, device)]

    for block in blocks:
        prefix = block + "." if block else ""
        mine = [device for device in devices if device["name"].rpartition(".")[0] == block]
        widest = MAX_CORE_ROW if not block else MAX_ROW
        entries = ROWS.get(block, KINDS) + [kind for kind in KINDS if kind not in ROWS.get(block, KINDS)]
        for entry in entries:
            if entry in KINDS:
                row = []
                for part in take([device for device in mine if device["kind"] == entry and device["name"] not in placed]):
                    if row and sum(one.width + GAP for one in row) + part.width > widest:
                        rows.append((block, entry, row))
                        row = []
                    row.append(part)
                if row:
                    rows.append((block, entry, row))
                continue
            row, kind = [], None
            for word in entry.split():
                names = [device["name"] for device in mine if device["kind"] == word] if word in KINDS else [prefix + name for name in word.split("~")]
                found = [by_name[name] for name in names if name in by_name and name not in placed]
                kind = kind or (found[0]["kind"] if found else None)
                found = [device for device in found if device["kind"] == kind]
                if len(found) > 1 and "~" in word:
                    placed.update(device["name"] for device in found)
                    row += matched(canvas, found)
                else:
                    row += take(found)
            if row:
                rows.append((block, kind, row))

    # devices of a kind that their block's rows did not expect
    for kind in KINDS:
        left = [device for device in devices if device["kind"] == kind and device["name"] not in placed]
        if left:
            rows.append((left[0]["name"].rpartition(".")[0], kind, take(left)))
    return [(block, *with_taps(kind, row)) for block, kind, row in rows]


def with_taps(kind, row):
    if kind not in ("nmos", "pmos") or all(isinstance(part, Comb) for part in row):
        return kind, None, row
    well = None
    if kind == "pmos":
        bodies = {part.device["nodes"][3] for part in row}
        if len(bodies) != 1:
            raise LayoutError(f"a pmos row holds devices on the wells {sorted(bodies)}")
        well = bodies.pop()
    else:
        bodies = {part.device["nodes"][3] for part in row}
        if bodies != {SUBSTRATE}:
            raise LayoutError(f"an nmos row holds devices with bodies on {sorted(bodies)}")
    net = well or SUBSTRATE
    tapped, since = [Tap(net, well)], 0.0
    for part in row:
        if since + part.width > TAP_EVERY and not isinstance(part, Comb):
            tapped.append(Tap(net, well))
            since = 0.0
        tapped.append(part)
        since += part.width + GAP
    tapped.append(Tap(net, well))
    return kind, well, tapped


def snap(value):
    return round(value / 0.005) * 0.005


def driver_straps(canvas, part, x, base, trunks):
    """Metal2 to metal4 along an output stage's stripes and metal5 bars over it, drains above and sources below.

    Gives the bars as {net: box}. A stripe under a comparator trunk on metal3
    keeps only its metal1 stub.
    """
    drain, _, source, _ = part.device["nodes"]
    top = base + part.height

    split = snap(base + part.height * (1 - DRAIN_SHARE))
    stripes = [(x + dx, net) for dx, _, net, way in part.stubs if way == "up"]
    left, right = stripes[0][0] - 0.3, x + part.width + 0.5
    bars = {drain: pya.DBox(left, split + WIDE_SPACE / 2, right, top + 1.0),
            source: pya.DBox(left, base - 2.0, right, split - WIDE_SPACE / 2)}
    for net, bar in bars.items():
        canvas.box("m5", bar.left, bar.bottom, bar.right, bar.top)
    for sx, net in stripes:
        if any(abs(sx - tx) < DRIVER_STRIPE / 2 + TRUNK_WIDTH / 2 + 0.21 for tx in trunks):
            print(f"note: {part.device['name']} stripe at x = {sx:.2f} lies under a trunk and keeps its metal1 stub alone")
            continue
        canvas.box("m1", sx - 0.15, base, sx + 0.15, top)
        for layer in ("m2", "m3"):
            canvas.box(layer, sx - DRIVER_STRIPE / 2, base + 0.1, sx + DRIVER_STRIPE / 2, top - 0.1)
        for y in frange(base + 0.3, top - 0.3, 0.41):
            for layer in ("via1", "via2", "via3"):
                canvas.square(layer, snap(sx), snap(y), VIA)

        # metal4 runs on into the channel, where more vias reach the bar, since
        # a short finger has too little length for them
        if net == drain:
            canvas.box("m4", sx - DRIVER_STRIPE / 2, base + 0.1, sx + DRIVER_STRIPE / 2, top + 0.9)
            places = frange(split + 0.45, top - 0.3, 0.41) + frange(top + 0.2, top + 0.7, 0.41)
        else:
            canvas.box("m4", sx - DRIVER_STRIPE / 2, base - 1.8, sx + DRIVER_STRIPE / 2, top - 0.1)
            places = frange(base - 1.6, base - 0.2, 0.41) + frange(base + 0.3, split - 0.45, 0.41)
        for y in places:
            canvas.square("via4", snap(sx), snap(y), VIA)
    return bars


def power_columns(canvas, links, gates, left):
    """TopMetal1 columns from left on, one a net, each joined to its net's metal5 boxes by metal5 links.

    The net whose lowest box is highest takes the first column, so the links
    at the bottom never pass under another column. A gate's links are
    narrower than its bars, to keep their capacitance low.
    """
    order = sorted(links, key=lambda net: -min(box.bottom for box in links[net]))
    x = left
    for net in order:
        bands = []
        for box in links[net]:
            middle, width = snap(box.center().y), LINK_WIDTH if net in gates else box.height()
            low, high = max(box.bottom, middle - width / 2), min(box.top, middle + width / 2)
            canvas.box("m5", box.right - 0.1, low, x + COLUMN_WIDTH, high)
            count = top_vias(canvas, x, low, x + COLUMN_WIDTH, high)
            if count * TOPVIA_MA < GATE_MA or (high - low - 0.21) * METAL_MA_PER_UM < GATE_MA:
                raise LayoutError(f"{net}: a link at y = {low:.2f} carries under {GATE_MA} mA")
            bands.append((low, high))
        canvas.box("tm1", x, min(low for low, _ in bands), x + COLUMN_WIDTH, max(high for _, high in bands))
        x += COLUMN_WIDTH + COLUMN_SPACE
    return x


def power_paths(placed, bases):
    """Ends of the paths that carry the switch and gate currents, for kobnfc.power_path."""
    combs, drivers = [], {}
    for index, (*_, spots, _) in enumerate(placed):
        for x, part in spots:
            if isinstance(part, Comb):
                combs.append((part, *part.ends(x, bases[index])))
            elif isinstance(part, Mos) and part.device["name"].rpartition(".")[2] in DRIVERS:
                base = bases[index]
                box = [x - 0.5, base - 0.5, x + part.width + 0.5, base + part.height + 0.5]
                probes = {net: [x + dx, base + part.height / 2] for dx, _, net, way in part.stubs if way == "up"}
                drivers.setdefault(part.device["nodes"][0], []).append((part.device, box, probes))

    paths, wells = [], []
    for comb, active, gate, probes in combs:
        nets, short = comb.nets, comb.device["name"].lstrip("x")
        if nets["well"] != SUBSTRATE:
            wells.append({"name": nets["well"], "probe": [round((active[0] + active[2]) / 2, 3), round((active[1] + active[3]) / 2, 3)]})
        for role in ("source", "drain"):
            name = nets[role] if role == "source" else f"{nets[role]}_{short}"
            paths.append({"name": name, "kind": "power", "probe": probes[role], "from": [active], "pin": nets[role]})
        for device, box, driver_probes in drivers.get(nets["gate"], []):
            drain, _, source, _ = device["nodes"]
            block = device["name"].rpartition(".")[0].lstrip("x")
            direction = "up" if device["model"].endswith("pmos") else "down"
            paths.append({"name": f"{drain}_{direction}", "kind": "gate", "probe": driver_probes[drain], "from": [box], "to": [gate]})
            paths.append({"name": f"{source}_{block}", "kind": "supply", "probe": driver_probes[source], "from": [box], "pin": source})
    return paths, wells


def rounded(value):
    if isinstance(value, float):
        return round(value, 4)
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


def build():
    subckts = read_subckts(CELLS)
    ports = subckts[TOP][0]
    devices = list(flatten(subckts, TOP))

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    rows = plan_rows(canvas, devices)

    # x of every part, and the nets of each channel
    placed = []
    for block, kind, well, row in rows:
        x, spots = 0.0, []
        for part in row:
            spots.append((x, part))
            x += part.width + GAP
        placed.append((block, kind, well, spots, x - GAP))
    channels = [dict() for _ in range(len(rows) + 1)]
    downward = [dict() for _ in range(len(rows) + 1)]
    blocks_of = {}
    for index, (block, _, _, spots, _) in enumerate(placed):
        for x, part in spots:
            for dx, dy, net, way in part.stubs:
                channel = index + 1 if way == "up" else index
                channels[channel].setdefault(net, []).append(x + dx)
                downward[channel].setdefault(net, []).append(way == "down")
                blocks_of.setdefault(net, set()).add(block)
    uses = {}
    for index, nets in enumerate(channels):
        for net in nets:
            uses.setdefault(net, set()).add(index)
    missing = [port for port in ports if port not in uses]
    if missing:
        raise LayoutError(f"ports on no device: {missing}")

    # trunks. a comparator's own nets get theirs among its devices, at the
    # free x nearest the middle of their stubs. metal3 there lies only in the
    # gate stacks and their stubs and on the output stages' stripes, which the
    # trunk keeps clear of.
    local = {net: next(iter(found)) for net, found in blocks_of.items() if len(found) == 1 and net not in ports}
    keepout = []
    for block, _, _, spots, _ in placed:
        spans = []
        for x, part in spots:
            if isinstance(part, (Comb, Capacitor)):
                spans.append((x - 1.0, x + part.width + 1.0))
            spans += [(x + dx - 0.75, x + dx + 0.75) for dx, _, _, way in part.stubs if way == "down"]
            if isinstance(part, Mos) and part.device["name"].rpartition(".")[2] in DRIVERS:
                clear = DRIVER_STRIPE / 2 + TRUNK_WIDTH / 2 + 0.21
                spans += [(x + dx - clear, x + dx + clear) for dx, _, _, way in part.stubs if way == "up"]
        keepout.append(spans)
    trunk_x, reach, outer = {}, {}, 0.0
    for net in sorted(net for net in uses if net in local and local[net] and len(uses[net]) > 1):
        low, high = min(uses[net]), max(uses[net])
        xs = sorted(x for index in uses[net] for x in channels[index][net])
        middle = xs[len(xs) // 2]
        blocked = [span for row in keepout[low:min(high, len(placed) - 1) + 1] for span in row]
        for step in range(1600):
            x = round(middle + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 2)
            if x > 0.5 and not any(left < x < right for left, right in blocked) and not any(
                    abs(x - other) < TRUNK_WIDTH + TRUNK_SPACE and reach[name][0] <= high and low <= reach[name][1]
                    for name, other in trunk_x.items()):
                trunk_x[net], reach[net] = x, (low, high)
                break
    for block in dict.fromkeys(block for block, *_ in placed):
        x = max(end for one, *_, end in placed if one == block) + 3.0
        for net in sorted(net for net in uses if local.get(net) == block and len(uses[net]) > 1 and net not in trunk_x):
            trunk_x[net] = x + TRUNK_WIDTH / 2
            x += TRUNK_WIDTH + TRUNK_SPACE
        outer = max(outer, x)
    x = max(outer, max(end for *_, end in placed) + 3.0)
    for net in ports + sorted(net for net in uses if net not in local and net not in ports):
        width = SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        trunk_x[net] = x + width / 2
        x += width + TRUNK_SPACE

    # heights of channels and rows. in a channel between two blocks the
    # tracks of the lower block's own nets lie lowest and those of the upper
    # block's highest, so that the two blocks' trunks never meet. within
    # that, nets reached from below lie low and those reached from above
    # high, to keep the stubs short.
    tracks, y, bases = [], 0.0, []
    for index, nets in enumerate(channels):
        below = placed[index - 1][0] if index else None
        above = placed[index][0] if index < len(placed) else None

        def group(net):
            return 0 if local.get(net, "") == below and net in local else 2 if net in local and local[net] == above else 1

        order = sorted(nets, key=lambda net: (group(net), sum(downward[index][net]) / len(nets[net]), min(nets[net])))
        height = max(MIN_CHANNEL, 2 * CHANNEL_MARGIN + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH)
        start = y + (height - (len(order) - 1) * TRACK_PITCH) / 2
        tracks.append({net: start + k * TRACK_PITCH for k, net in enumerate(order)})
        y += height
        if index < len(placed):
            spots = placed[index][3]
            bottom = min(part.bottom for _, part in spots)
            top_edge = max(part.top for _, part in spots)
            bases.append(y - bottom)
            y += top_edge - bottom

    # devices, wells and thick oxide
    for index, (_, kind, well, spots, end) in enumerate(placed):
        base = bases[index]
        for x, part in spots:
            part.draw(canvas, x, base)
        low = base + min(part.bottom for _, part in spots)
        high = base + max(part.top for _, part in spots)
        if kind in ("nmos", "pmos"):
            canvas.box("tgo", -1.0, low - 1.0, end + 1.0, high + 1.0)
        if well:
            canvas.box("nwell", -0.8, low - 0.1, end + 0.8, high + 0.7)

    # drain buses of combs in neighbouring rows share a strap on metal4 to
    # topmetal1. a source bus, or a shared strap, holds its net's pin in the
    # middle.
    buses = [[part.buses(x, bases[index]) for x, part in spots if isinstance(part, Comb)] for index, (*_, spots, _) in enumerate(placed)]
    pins = {}
    for row in buses:
        for drain, source in row:
            pins[source[0]] = source[1]
    for lower, upper in zip(buses, buses[1:]):
        for (net, box), _ in lower:
            for (other, box_above), _ in upper:
                if net == other and box.right > box_above.left and box_above.right > box.left:
                    strap = pya.DBox(max(box.left, box_above.left), box.bottom, min(box.right, box_above.right), box_above.top)
                    for layer in ("m4", "m5", "tm1"):
                        canvas.box(layer, strap.left, box.top - 0.5, strap.right, box_above.bottom + 0.5)
                    pins[net] = strap

    # gates and drivers' supplies on metal5 and topmetal1
    links = {}
    for index, (*_, spots, _) in enumerate(placed):
        for x, part in spots:
            if isinstance(part, Comb):
                # right of the comb the link may be wider than the bar
                net, box = part.gate_link(x, bases[index])
                middle = box.center().y
                links.setdefault(net, []).append(pya.DBox(box.left, middle - LINK_WIDTH / 2, box.right, middle + LINK_WIDTH / 2))
                _, (source, bus) = part.buses(x, bases[index])
                links.setdefault(source, []).append(bus)
    gate_nets = set(links) - set(pins)
    for index, (*_, spots, _) in enumerate(placed):
        crossing = [tx for net, tx in trunk_x.items() if net in reach and reach[net][0] <= index < reach[net][1]]
        for x, part in spots:
            if isinstance(part, Mos) and part.device["name"].rpartition(".")[2] in DRIVERS and part.device["nodes"][0] in gate_nets:
                for net, bar in driver_straps(canvas, part, x, bases[index], crossing).items():
                    links.setdefault(net, []).append(bar)
    left = max(x + part.width for *_, spots, _ in placed for x, part in spots if isinstance(part, (Comb, Capacitor)))
    power_columns(canvas, links, gate_nets, left + TOPMETAL_SPACE)

    for net, strap in pins.items():
        side = min(strap.width(), strap.height(), PIN_SIDE)
        middle = strap.center()
        pins[net] = pya.DBox(middle.x - side / 2, middle.y - side / 2, middle.x + side / 2, middle.y + side / 2)

    # stubs
    for index, (*_, spots, _) in enumerate(placed):
        for x, part in spots:
            for dx, dy, net, way in part.stubs:
                sx, sy = x + dx, bases[index] + dy
                # a comb's gate stub carries a share of the gate current
                # beside the metal5 bar, so it is wider
                width = GATE_STUB_WIDTH if isinstance(part, Comb) and net == part.nets["gate"] else UP_WIDTH
                if way == "up":
                    ty = tracks[index + 1][net]
                    canvas.box("m1", sx - width / 2, sy - 0.14, sx + width / 2, ty + 0.2)
                    canvas.square("via1", sx, ty, VIA)
                else:
                    ty = tracks[index][net]
                    canvas.box("m3", sx - DOWN_WIDTH / 2, ty - 0.2, sx + DOWN_WIDTH / 2, sy + 0.15)
                    canvas.square("via2", sx, ty, VIA)

    # tracks and trunks
    spans = {}
    for index, nets in enumerate(channels):
        for net, xs in nets.items():
            ty = tracks[index][net]
            ends = xs + [trunk_x[net]] if net in trunk_x else xs
            canvas.box("m2", min(ends) - 0.3, ty - TRACK_WIDTH / 2, max(ends) + 0.3, ty + TRACK_WIDTH / 2)
            if net in trunk_x:
                canvas.square("via2", trunk_x[net], ty, VIA)
                spans.setdefault(net, []).append(ty)
    for net, x in trunk_x.items():
        width = SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        canvas.box("m3", x - width / 2, min(spans[net]) - 0.3, x + width / 2, max(spans[net]) + 0.3)

    # port labels, in the order of the subcircuit. the pass devices' terminals
    # have theirs on their pins.
    for port in ports:
        if port in pins:
            top.shapes(layout.layer(*PIN_LAYER)).insert(pins[port])
            top.shapes(layout.layer(*PIN_LABEL)).insert(pya.DText(port, pins[port].center().x, pins[port].center().y))
        else:
            top.shapes(layout.layer(*LABEL)).insert(pya.DText(port, trunk_x[port], max(spans[port])))

    path = os.path.join(ROOT, OUTPUT)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    with open(os.path.join(ROOT, PATHS), "w") as handle:
        paths, wells = power_paths(placed, bases)
        json.dump(rounded({"paths": paths, "wells": wells}), handle, indent=1)
    box = top.dbbox()
    print(f"{OUTPUT}: {len(devices)} devices in {len(rows)} rows, {len(trunk_x)} trunks, {box.width():.1f} x {box.height():.1f} um")


build()
