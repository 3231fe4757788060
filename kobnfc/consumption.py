import fnmatch
import os
import re
import sys

import numpy as np

from kobnfc import measure, post


class NetlistError(Exception):
    pass


TOP = "kobnfc_doubler"
DUT = "xdut"

# supply region
# nets that carry only current drawn from vout, so that the devices between
# them (xrail, the foot resistors of cmp_p and their switches) are not read
# and the devices leaving them are
SUPPLY = {
    "kobnfc_doubler": ("vout",),
    "cmp_n": ("rail",),
    "cmp_p": ("rail", "foot", "foot_a", "foot_b"),
}

# parts
# each device that leaves the supply region falls under the first row whose
# cell and instance patterns it matches. p1 carries the output current and is
# read only for the balance.
PASS = "pass"
PARTS = (
    ("core", ("xp1",), PASS),
    ("core", ("xpwo",), "well"),
    ("core", ("xshp",), "startup"),
    ("cmp_n", ("xout_p",), "gate_n1"),
    ("cmp_p", ("xout_p",), "gate_p1"),
    ("cmp_*", ("xpull_up_p*", "xpull_down_p*"), "predrivers"),
    ("cmp_*", ("xfirst_p", "xsecond_p", "xtrip_p"), "decision"),
    ("cmp_*", ("xramp_p", "xblank_p", "xstarve", "xrelease_p", "xarm_on_p", "xarm_off_p",
               "xshort_p", "xhold_p*"), "blanking"),
    ("cmp_*", ("xdiode", "xbias_source", "xreference*", "xload", "xcut*", "xidle",
               "xcommon_off", "xhold", "xon*_p", "xoff*_p"), "mirrors"),
    ("bias", ("x*",), "bias"),
    ("startup", ("x*",), "startup"),
    ("power_good", ("x*",), "power_good"),
)

# output stages
# the part of a pull-up's current that leaves through its pull-down at the
# same instant is crowbar current, the rest charges the gate
PULL_DOWNS = {"xout_p": "xout_n"}
CROWBAR = "drivers"

FIGURES = ("gate_n1", "gate_p1", CROWBAR, "predrivers", "decision", "blanking", "mirrors",
           "bias", "startup", "power_good", "well")

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CAPACITORS = {"cap_cmim", "cparasitic"}
RESISTORS = {"rppd", "rhigh", "rsil"}
WIRE = "wire"


def _logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path} begins with a continuation line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_cells(paths):
    """Subcircuits of the given files: name to (ports, [(instance, nets, model)])."""
    cells = {}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                cells[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise NetlistError(f"{path}: element {words[0]} outside a subcircuit")
            elif keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise NetlistError(f"{path}: instance {words[0]} has no model")
                cells[current][1].append((keyword, positional[:-1], positional[-1]))
            elif keyword.startswith("r") and len(words) == 4 and re.fullmatch(r"[0-9.]+(e-?[0-9]+)?", words[3].lower()):
                # a plain resistor is an estimated wire, so its ends are one net here
                cells[current][1].append((keyword, words[1:3], WIRE))
            else:
                raise NetlistError(f"{path}: {words[0]} in {current} is not a subcircuit instance")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return cells


def _walk(cells, cell, path, nets, supply, found):
    instances = cells[cell][1]
    local = dict(nets)

    def net(name):
        return local.setdefault(name, ".".join(path + [name]))

    for instance, terminals, model in instances:
        if model == WIRE:
            first, second = terminals
            if second in local and first not in local:
                first, second = second, first
            local[second] = net(first)
    for name in SUPPLY.get(cell, ()):
        supply.add(net(name))
    for instance, terminals, model in instances:
        if model == WIRE:
            continue
        if model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(terminals):
                raise NetlistError(f"{cell}.{instance} has {len(terminals)} nets, {model} has {len(child_ports)} ports")
            mapping = {port: net(terminal) for port, terminal in zip(child_ports, terminals)}
            _walk(cells, model, path + [instance], mapping, supply, found)
        elif model in MOS or model in RESISTORS or model in CAPACITORS:
            found.append((cell, path + [instance], model, [net(terminal) for terminal in terminals]))
        else:
            raise NetlistError(f"{cell}.{instance} is a {model}, which is neither a cell nor a known device")


def part_of(cell, instance):
    for cell_pattern, patterns, part in PARTS:
        if fnmatch.fnmatchcase(cell, cell_pattern) and any(
                fnmatch.fnmatchcase(instance, pattern) for pattern in patterns):
            return part
    return None


def current_vector(path, model):
    return f"@n.{'.'.join([DUT] + path)}.n{model}[ids]"


def bench_nets(deck_text, ports):
    """The bench's net on each port of the ip, from the deck's instance of it."""
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() == DUT:
            nets = [word for word in words[1:] if "=" not in word][:-1]
            if len(nets) != len(ports):
                raise NetlistError(f"{DUT} has {len(nets)} nets, {TOP} has {len(ports)} ports")
            return dict(zip(ports, nets))
    raise NetlistError(f"the deck has no instance {DUT}")


def supply_devices(cells, deck_text, top=TOP):
    """Devices that leave the supply region, as (current, part, inside, outside, pull-down).

    current is the vector of ids, inside and outside the voltages (None for
    ground) of the channel ends in and out of the supply region. A pull-down is
    (current, gate, other end). ids is the magnitude of the channel current in
    the psp model, whichever end acts as source, and the current flows from the
    higher end to the lower, so the voltages give its direction.
    """
    if top not in cells:
        raise NetlistError(f"{top} is not among the cells")
    ports = cells[top][0]
    outside = bench_nets(deck_text, ports)
    supply, found = set(), []
    _walk(cells, top, [], {port: port for port in ports}, supply, found)
    by_path = {tuple(path): (model, terminals) for _, path, model, terminals in found}

    def voltage(net):
        if net in outside:
            return None if outside[net] == "0" else f"v({outside[net]})"
        return f"v({DUT}.{net})"

    devices = []
    for cell, path, model, terminals in found:
        if model in CAPACITORS:
            continue
        ends = terminals[:2] if model in RESISTORS else [terminals[0], terminals[2]]
        inside = [end in supply for end in ends]
        if inside[0] == inside[1]:
            continue
        label = ".".join(path)
        if model in RESISTORS:
            raise NetlistError(f"resistor {label} leaves the supply region, and its current cannot be read")
        part = part_of(cell, path[-1])
        if part is None:
            raise NetlistError(f"{label} in {cell} leaves the supply region and matches no part")
        inner, outer = ends if inside[0] else ends[::-1]
        pull_down = None
        if part.startswith("gate_"):
            partner = PULL_DOWNS.get(path[-1])
            partner_path = tuple(path[:-1] + [partner]) if partner else None
            if partner_path not in by_path or by_path[partner_path][0] not in MOS:
                raise NetlistError(f"{label} drives a gate and has no pull-down transistor in {cell}")
            partner_model, partner_terminals = by_path[partner_path]
            partner_ends = [partner_terminals[0], partner_terminals[2]]
            if outer not in partner_ends or partner_ends[0] == partner_ends[1]:
                raise NetlistError(f"the pull-down of {label} is not on its gate")
            other = partner_ends[1] if partner_ends[0] == outer else partner_ends[0]
            pull_down = (current_vector(list(partner_path), partner_model), voltage(outer), voltage(other))
        devices.append((current_vector(path, model), part, voltage(inner), voltage(outer), pull_down))
    return devices


def cell_files(folder):
    names = sorted(name for name in os.listdir(folder) if name.endswith(".spice"))
    if not names:
        raise NetlistError(f"{folder} holds no .spice files")
    return [os.path.join(folder, name) for name in names]


def saved_vectors(devices):
    names = []
    for current, _, inner, outer, pull_down in devices:
        for entry in (current, inner, outer) + (pull_down or ()):
            if entry and entry not in names:
                names.append(entry)
    return names


def patch_deck(text, deck_folder, out_folder, names):
    """The doubler deck with the channel currents saved and written to consumption.txt."""
    lines = text.splitlines()
    out = []
    controls = writes = 0
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if number > 0 and keyword in (".include", ".lib") and len(words) > 1:
            path = words[1].strip("'\"")
            if not os.path.isabs(path):
                path = os.path.relpath(os.path.join(deck_folder, path), out_folder)
            line = " ".join([words[0], path] + words[2:])
        if keyword == ".control":
            controls += 1
            out.extend(f".save {name}" for name in names)
        out.append(line)
        if keyword == "wrdata" and len(words) > 1 and words[1] == "doubler.txt":
            writes += 1
            out.append("wrdata consumption.txt " + " ".join(names))
    if controls != 1 or writes != 1:
        raise NetlistError(f"the deck has {controls} .control sections and {writes} wrdata lines "
                           "for doubler.txt, one of each expected")
    return "\n".join(out) + "\n"


def _flow(data, current, high, low):
    zero = np.zeros_like(data["time"])
    difference = (data[high] if high else zero) - (data[low] if low else zero)
    return np.abs(data[current]) * np.sign(difference)


def split(data, devices, start, stop):
    """Mean current drawn from the supply region by each part over [start, stop], in A."""
    time = data["time"]
    totals = dict.fromkeys(FIGURES + (PASS,), 0.0)
    for current, part, inner, outer, pull_down in devices:
        drawn = _flow(data, current, inner, outer)
        if pull_down is None:
            totals[part] += measure.mean(time, drawn, start, stop)
            continue
        through = _flow(data, *pull_down)
        crowbar = measure.mean(time, np.minimum(np.maximum(drawn, 0.0), np.maximum(through, 0.0)), start, stop)
        totals[part] += measure.mean(time, drawn, start, stop) - crowbar
        totals[CROWBAR] += crowbar
    return totals


def run_post(deck, folder, cells_folder="cells"):
    setup = post.read_setup(os.path.join(folder, "doubler_setup.txt"), ["vdd", "iload", "cycles_window"])
    data = post.read_wrdata(os.path.join(folder, "doubler.txt"), post.DOUBLER_COLUMNS)
    with open(deck) as handle:
        devices = supply_devices(read_cells(cell_files(cells_folder)), handle.read())
    currents = post.read_wrdata(os.path.join(folder, "consumption.txt"), ["time"] + saved_vectors(devices))
    if len(currents["time"]) != len(data["time"]) or np.any(currents["time"] != data["time"]):
        raise post.InputError("consumption.txt and doubler.txt have different time points")

    bounds = post.steady_state(setup, data)
    if bounds is None:
        print("no consumption figures: the window is not a steady state")
        return 0
    totals = split(currents, devices, bounds[0], bounds[-1])
    total = sum(totals[part] for part in FIGURES)
    for part in FIGURES:
        post.figure(f"{part}_ua", 1e6 * totals[part], 2)
    post.figure("total_ua", 1e6 * total, 2)
    post.figure("balance_ua", 1e6 * (-totals[PASS] - setup["iload"] - total), 2)
    return 0


def write_deck(deck, out):
    with open(deck) as handle:
        text = handle.read()
    names = saved_vectors(supply_devices(read_cells(cell_files("cells")), text))
    patched = patch_deck(text, os.path.dirname(os.path.abspath(deck)), os.path.dirname(os.path.abspath(out)), names)
    with open(out, "w") as handle:
        handle.write(patched)
    return 0


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "deck":
            return write_deck(arguments[1], arguments[2])
        if len(arguments) in (2, 3) and arguments[0] == "post":
            folder = arguments[2] if len(arguments) == 3 else os.environ.get("SIGNOFF_DIR")
            if not folder:
                print("SIGNOFF_DIR is not set", file=sys.stderr)
                return 2
            return run_post(arguments[1], folder)
    except (NetlistError, OSError, post.InputError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m kobnfc.consumption deck DECK OUT | post DECK [FOLDER]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
