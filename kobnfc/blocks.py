import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kobnfc import measure
from kobnfc.post import InputError, read_setup, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

FREQUENCY = 13.56e6
CODES = ("00", "01", "10", "11")
DEFAULT_CODE = "01"
# the doubler drives vd past the turn-on levels at up to about 100 mV/ns, so
# its overdrives reach 250 mV and more within the delay
OVERDRIVES_MV = (5, 20, 100, 250)
EDGES = ("on_n", "off_n", "on_p", "off_p")
COMPARATOR_COLUMNS = ["time", "v(vd)", "v(xcore.gn)", "v(xcore.gp)", "i(vsupply)", "i(vvd)"]
RON_COLUMNS = ["time", "v(vd)", "i(vvd)"]
# a command bench with cell core is given the core alone, so the decks take
# these from their schematics where the netlist lacks them
SURROUNDING_CELLS = ("bias", "startup", "power_good")
TOP_CELL = os.path.join(ROOT, "cells", "kobnfc_doubler.spice")

# switching node levels, beyond every trip level of every code
N_HIGH = 0.5
N_LOW = -0.3
P_BELOW = 0.5
P_ABOVE = 0.3

# trip level ramps, slow enough that the delay adds well under 10 mV
OFFSET_SLOPE = 0.5e6
FINE_SLOPE = 0.1e6
FINE_SPAN = 0.025

# ramps for the delays, from 0.25 to 200 mV/ns
DELAY_SLOPES = (0.25e6, 0.5e6, 0.7e6, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 2e8)
LONGEST_DELAY = 40e-9
RAMP_REACH = 0.6

RESET = 200e-9
# longer than the blanking after a turn-on, so the off comparator is armed before its ramp
ARMED = 150e-9
JUMP = 2e-9
HOLDOFF_OVERDRIVE = 0.1

# gate charge events, vd moving at about the slope of the doubler's vd. each
# is the shortest on time, with vd between the trip levels, and vd is taken
# back before the switch may turn on again
CHARGE_WINDOW = 300e-9
CHARGE_SLOPE = 1e8
PULSE_DWELL = 20e-9

NOISE_LOW_FREQUENCY = 100e3


class SimulationError(Exception):
    pass


class Wave:
    """Piecewise-linear source built step by step."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def now(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def hold(self, duration):
        if duration > 0.0:
            self.points.append((self.now + duration, self.level))
        return self.now

    def move(self, level, duration):
        self.points.append((self.now + duration, level))
        return self.now

    def ramp(self, level, slope):
        return self.move(level, abs(level - self.level) / slope)

    def source(self, name, node):
        pairs = [f"{t:.12e} {v:.6f}" for t, v in self.points]
        lines = [f"{name} {node} 0 pwl("]
        for k in range(0, len(pairs), 4):
            lines.append("+ " + " ".join(pairs[k:k + 4]))
        lines.append("+ )")
        return "\n".join(lines)


def rest_levels(vrail):
    """Idle and conducting levels of vd for each switch: (off, on)."""
    return {"n": (N_HIGH, N_LOW), "p": (vrail - P_BELOW, vrail + P_ABOVE)}


def edge_direction(edge):
    """+1 where the edge is crossed with vd rising, -1 with vd falling."""
    return {"on_n": -1, "off_n": 1, "on_p": 1, "off_p": -1}[edge]


def gate_rises(edge):
    return edge in ("on_n", "off_p")


def offset_wave(vrail):
    """Slow ramps through the four trip levels, and the ramp spans in time for each edge."""
    rest = rest_levels(vrail)
    wave = Wave(rest["n"][0])
    spans = {}

    start = wave.hold(RESET)
    spans["on_n"] = (start, wave.ramp(-0.05, OFFSET_SLOPE))
    wave.move(rest["n"][1], JUMP)
    start = wave.hold(ARMED)
    spans["off_n"] = (start, wave.ramp(0.1, OFFSET_SLOPE))
    wave.move(rest["n"][0], JUMP)
    wave.hold(RESET)

    wave.move(rest["p"][0], JUMP)
    start = wave.hold(RESET)
    spans["on_p"] = (start, wave.ramp(vrail + 0.05, OFFSET_SLOPE))
    wave.move(rest["p"][1], JUMP)
    start = wave.hold(ARMED)
    spans["off_p"] = (start, wave.ramp(vrail - 0.1, OFFSET_SLOPE))
    wave.move(rest["p"][0], JUMP)
    wave.hold(RESET)
    return wave, spans


def _edge_pair(wave, rest, trips, side, slope, before, after):
    """One turn-on ramp and one turn-off ramp of a switch; their spans.

    A ramp that reaches its end sooner than LONGEST_DELAY after the trip level holds there
    until then, so a fast ramp's gate still switches within its span.
    """
    on, off = f"on_{side}", f"off_{side}"
    idle, conducting = rest[side]
    dwell = max(LONGEST_DELAY - after / slope, 0.0)
    spans = {}
    wave.hold(RESET)
    wave.move(trips[on] - edge_direction(on) * before, JUMP)
    start = wave.now
    wave.ramp(trips[on] + edge_direction(on) * after, slope)
    spans[on] = (start, wave.hold(dwell))
    wave.move(conducting, JUMP)
    wave.hold(ARMED)
    wave.move(trips[off] - edge_direction(off) * before, JUMP)
    start = wave.now
    wave.ramp(trips[off] + edge_direction(off) * after, slope)
    spans[off] = (start, wave.hold(dwell))
    wave.move(idle, JUMP)
    return spans


def delay_wave(vrail, trips):
    """Fine trip ramps, ramps at every delay slope, hold-off steps and gate charge events.

    trips holds a rough trip level for each edge, in volts. The events are listed with
    their kind, edge, slope and span.
    """
    rest = rest_levels(vrail)
    wave = Wave(rest["n"][0])
    events = []

    for side in ("n", "p"):
        wave.move(rest[side][0], JUMP)
        spans = _edge_pair(wave, rest, trips, side, FINE_SLOPE, FINE_SPAN, FINE_SPAN)
        events += [("fine", edge, FINE_SLOPE, span) for edge, span in spans.items()]
        for slope in DELAY_SLOPES:
            before = min(max(0.03, slope * 20e-9), 0.3)
            after = min(max(0.02, slope * LONGEST_DELAY), RAMP_REACH)
            spans = _edge_pair(wave, rest, trips, side, slope, before, after)
            events += [("delay", edge, slope, span) for edge, span in spans.items()]

        off = f"off_{side}"
        wave.hold(RESET)
        start = wave.move(trips[off] + edge_direction(off) * HOLDOFF_OVERDRIVE, JUMP / 2)
        events.append(("holdoff", side, None, (start - JUMP / 2, wave.hold(ARMED))))
        wave.move(rest[side][0], JUMP)

    for side in ("n", "p"):
        idle = rest[side][0]
        # p1 turns on with vd at vout, so no channel current reaches vout
        pulse = 0.0 if side == "n" else vrail
        wave.move(idle, JUMP)
        wave.hold(RESET)
        start = wave.hold(CHARGE_WINDOW)
        events.append(("static", side, None, (start - CHARGE_WINDOW, start)))
        wave.ramp(pulse, CHARGE_SLOPE)
        wave.hold(PULSE_DWELL)
        wave.ramp(idle, CHARGE_SLOPE)
        wave.move(idle, start + CHARGE_WINDOW - wave.now)
        events.append(("pulse", side, None, (start, start + CHARGE_WINDOW)))
    wave.hold(JUMP)
    return wave, events


def trip_level(time, vd, gate, half, span, rising):
    """vd at the first crossing of half by the gate within span."""
    moment = measure.first_crossing(time, gate, half, span[0], span[1], rising)
    if moment is None:
        raise measure.MeasureError(f"the gate did not {'rise' if rising else 'fall'} through "
                                   f"{half:.3f} V between {1e9 * span[0]:.1f} and {1e9 * span[1]:.1f} ns")
    return float(np.interp(moment, time, vd))


def ramp_delay(time, vd, gate, half, span, trip, direction, rising):
    """Delay from vd crossing trip (rising for direction +1) to the gate crossing half, and
    the overdrive of vd at that moment, both positive."""
    cross = measure.first_crossing(time, vd, trip, span[0], span[1], direction > 0)
    if cross is None:
        raise measure.MeasureError(f"vd did not cross {trip:.4f} V between {1e9 * span[0]:.1f} "
                                   f"and {1e9 * span[1]:.1f} ns")
    moment = measure.first_crossing(time, gate, half, span[0], span[1], rising)
    if moment is None:
        raise measure.MeasureError(f"the gate did not switch before the ramp ended at {1e9 * span[1]:.1f} ns")
    if moment <= cross:
        raise measure.MeasureError(f"the gate switched {1e9 * (cross - moment):.2f} ns before vd "
                                   f"reached the trip level {trip:.4f} V")
    overdrive = direction * (float(np.interp(moment, time, vd)) - trip)
    return moment - cross, overdrive


def delay_at(overdrives, delays, target):
    """Delay at the target overdrive, interpolated in log-log between the measured points."""
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or len(overdrives) < 2:
        raise measure.MeasureError("two or more pairs of overdrive and delay are needed")
    if np.any(overdrives <= 0.0) or np.any(delays <= 0.0):
        raise measure.MeasureError("overdrives and delays must be positive")
    order = np.argsort(overdrives)
    overdrives, delays = overdrives[order], delays[order]
    if not overdrives[0] <= target <= overdrives[-1]:
        raise measure.MeasureError(f"overdrive {1e3 * target:g} mV lies outside the measured "
                                   f"{1e3 * overdrives[0]:.2f} to {1e3 * overdrives[-1]:.2f} mV")
    return float(np.exp(np.interp(np.log(target), np.log(overdrives), np.log(delays))))


def switch_times(time, gate, half, span, turns_on_rising):
    """First turn-on crossing within span and the turn-off crossing after it."""
    on = measure.first_crossing(time, gate, half, span[0], span[1], turns_on_rising)
    if on is None:
        raise measure.MeasureError("the switch did not turn on")
    off = measure.first_crossing(time, gate, half, on, span[1], not turns_on_rising)
    if off is None:
        raise measure.MeasureError("the switch did not turn off within the window")
    return on, off


def gate_edges(time, gate, half, span):
    """Crossings of half by the gate within span, (rising, falling)."""
    time, gate = np.asarray(time, dtype=float), np.asarray(gate, dtype=float)
    inside = (time >= span[0]) & (time <= span[1])
    rises = measure.rising_crossings(time[inside], gate[inside], half)
    falls = measure.falling_crossings(time[inside], gate[inside], half)
    return len(rises), len(falls)


def drawn_charge(time, current, span):
    """Charge that a source delivers into the circuit over span, from its ngspice branch current."""
    return -measure.integrate(time, current, span[0], span[1])


def on_resistance(time, vd, current, low_span, high_span):
    """Resistance from the change of vd and of the vd source current between two plateaus."""
    delivered = -np.asarray(current, dtype=float)
    v_low = measure.mean(time, vd, *low_span)
    v_high = measure.mean(time, vd, *high_span)
    i_low = measure.mean(time, delivered, *low_span)
    i_high = measure.mean(time, delivered, *high_span)
    if i_high == i_low:
        raise measure.MeasureError("the current did not change between the plateaus")
    resistance = (v_high - v_low) / (i_high - i_low)
    if not resistance > 0.0:
        raise measure.MeasureError(f"resistance {resistance:g} ohm is not positive")
    return resistance


def vd_slope(trip, vrail, vdd):
    """Slope of vd through trip, with vd a sine of peak vdd at the carrier centred on vrail/2."""
    offset = trip - 0.5 * vrail
    if abs(offset) >= vdd:
        raise measure.MeasureError(f"trip level {trip:.3f} V lies outside the swing of vd")
    return 2.0 * math.pi * FREQUENCY * math.sqrt(vdd * vdd - offset * offset)


# ngspice lines that void a run
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"could not be simulated|^\s*\S+\s+failed!|undefined parameter|unable to open")


def log_fault(text):
    """The first line of an ngspice log that voids the run, or None."""
    found = ERRORS.search(text)
    return found.group(0).strip() if found else None


def missing_cells(netlist_text):
    """Schematic files of the blocks around the core that the netlist does not define."""
    return [os.path.join(ROOT, "cells", f"{cell}.spice") for cell in SURROUNDING_CELLS
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text)]


def write_deck(name, folder, header, netlist, stimulus=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    cells = []
    if netlist is not None:
        with open(netlist) as handle:
            cells = [netlist] + missing_cells(handle.read())
    text = text.replace("$SIGNOFF_HEADER", header)
    text = text.replace(".include $SIGNOFF_NETLIST", "\n".join(f".include {path}" for path in cells))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    if stimulus is not None:
        with open(os.path.join(folder, "stimulus.inc"), "w") as handle:
            handle.write(stimulus + "\n")
    return os.path.join(folder, name)


def simulate(deck):
    folder = os.path.dirname(deck)
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    reason = log_fault(text) or (f"exit status {done.returncode}" if done.returncode else None)
    if reason:
        raise SimulationError(f"{deck}: {reason} (see {log})")
    if "Transient op" in text:
        print(f"note: {os.path.basename(folder)}: the operating point came from ngspice's transient fallback")
    return folder


def code_parameters(code):
    return f".param code1={code[0]} code0={code[1]}"


def run_offsets(folder, header, netlist, vrail, code):
    wave, spans = offset_wave(vrail)
    stimulus = "\n".join([code_parameters(code), f".param t_step=1n t_stop={wave.now:.12e}",
                          wave.source("vvd", "vd")])
    run = simulate(write_deck("comparator.sp", os.path.join(folder, f"offset_{code}"), header, netlist, stimulus))
    data = read_wrdata(os.path.join(run, "comparator.txt"), COMPARATOR_COLUMNS)
    half = 0.5 * vrail
    levels = {}
    for edge in EDGES:
        gate = data["v(xcore.gn)"] if edge.endswith("n") else data["v(xcore.gp)"]
        levels[edge] = trip_level(data["time"], data["v(vd)"], gate, half, spans[edge], gate_rises(edge))
    return levels


def run_delays(folder, header, netlist, vrail, trips):
    wave, events = delay_wave(vrail, trips)
    stimulus = "\n".join([code_parameters(DEFAULT_CODE), f".param t_step=0.25n t_stop={wave.now:.12e}",
                          wave.source("vvd", "vd")])
    run = simulate(write_deck("comparator.sp", os.path.join(folder, "delay"), header, netlist, stimulus))
    data = read_wrdata(os.path.join(run, "comparator.txt"), COMPARATOR_COLUMNS)
    time, vd = data["time"], data["v(vd)"]
    gates = {"n": data["v(xcore.gn)"], "p": data["v(xcore.gp)"]}
    half = 0.5 * vrail

    fine = {}
    for kind, edge, _, span in events:
        if kind == "fine":
            fine[edge] = trip_level(time, vd, gates[edge[-1]], half, span, gate_rises(edge))

    # the p turn-on level moved by a few mV from ramp to ramp at tt, so a ramp
    # on which the gate switched before vd reached the fine level is left out
    # and named, and the others must still bracket every overdrive
    points = {edge: [] for edge in EDGES}
    for kind, edge, slope, span in events:
        if kind == "delay":
            try:
                points[edge].append(ramp_delay(time, vd, gates[edge[-1]], half, span, fine[edge],
                                               edge_direction(edge), gate_rises(edge)))
            except measure.MeasureError as error:
                if "before vd reached" not in str(error):
                    raise
                print(f"note: {edge} at {1e-6 * slope:g} mV/ns left out: {error}")
    delays = {}
    for edge in EDGES:
        if len(points[edge]) < 4:
            raise measure.MeasureError(f"{edge}: {len(points[edge])} ramps gave a delay, 4 needed")
        found, overdrives = zip(*points[edge])
        delays[edge] = {str(target): 1e9 * delay_at(overdrives, found, 1e-3 * target)
                        for target in OVERDRIVES_MV}

    holdoff = {}
    lockout = {}
    charge = {}
    for kind, side, _, span in events:
        gate = gates.get(side)
        if kind == "holdoff":
            on, off = switch_times(time, gate, half, span, side == "n")
            again, _ = switch_times(time, gate, half, (off, span[1]), side == "n")
            holdoff[side] = 1e9 * (off - on)
            lockout[side] = 1e9 * (again - off)
        elif kind in ("static", "pulse"):
            edges = gate_edges(time, gate, half, span)
            expected = (0, 0) if kind == "static" else (1, 1)
            if edges != expected:
                raise measure.MeasureError(f"{kind} window of {side}: the gate rose {edges[0]} and fell "
                                           f"{edges[1]} times, {expected[0]} each expected")
            charge[kind, side] = drawn_charge(time, data["i(vsupply)"], span)
    gate_charge = {side: 1e12 * (charge["pulse", side] - charge["static", side]) for side in ("n", "p")}
    return fine, delays, holdoff, lockout, gate_charge


def run_ron(folder, header, netlist):
    run = simulate(write_deck("ron.sp", os.path.join(folder, "ron"), header, netlist))
    data = read_wrdata(os.path.join(run, "ron.txt"), RON_COLUMNS)
    phase = 100e-9
    settled = 30e-9

    def plateau(k):
        return ((k + 1) * phase - settled, (k + 1) * phase - 1e-9)

    return {"n": on_resistance(data["time"], data["v(vd)"], data["i(vvd)"], plateau(0), plateau(1)),
            "p": on_resistance(data["time"], data["v(vd)"], data["i(vvd)"], plateau(2), plateau(3))}


def run_iq(folder, header, netlist, vrail):
    run = simulate(write_deck("iq.sp", os.path.join(folder, "iq"), header, netlist))
    values = read_setup(os.path.join(run, "iq_result.txt"), ["supply_current", "su_highest"])
    if values["su_highest"] >= 0.5 * vrail:
        raise SimulationError("su stays high over the quiescent current window")
    return -1e6 * values["supply_current"]


# arming loop nodes of each comparator, at their idle levels (1 at vout, 0 at vss)
IDLE_NODES = {"xcmpn": (("hold", 0), ("arm_on", 1), ("short", 0)),
              "xcmpp": (("hold_bar", 1), ("arm_on", 1), ("short", 0))}


def inner_node(netlist_text, comparator, node):
    """Name of a comparator node from the top level, in the extracted core or the schematic."""
    flat = f"{comparator}_{node}"
    if re.search(rf"(?m)\s{flat}(\s|$)", netlist_text):
        return f"xcore.{flat}"
    return f"xcore.{comparator}.{node}"


def noise_stimulus(netlist_text, trips):
    lines = [f".param vd_n={trips['on_n']:.6f} vd_p={trips['on_p']:.6f} f_low={NOISE_LOW_FREQUENCY:g}",
             f"eprobe_n sense_n 0 {inner_node(netlist_text, 'xcmpn', 'sense')} 0 1",
             f"eprobe_p sense_p 0 {inner_node(netlist_text, 'xcmpp', 'sense')} 0 1"]
    for comparator, nodes in IDLE_NODES.items():
        for node, high in nodes:
            lines.append(f"vidle_{comparator}_{node} {inner_node(netlist_text, comparator, node)} 0 "
                         f"{'{vrail}' if high else 0}")
    return "\n".join(lines)


def run_noise(folder, header, netlist, trips):
    with open(netlist) as handle:
        stimulus = noise_stimulus(handle.read(), trips)
    run = simulate(write_deck("noise.sp", os.path.join(folder, "noise"), header, netlist, stimulus))
    return read_setup(os.path.join(run, "noise_result.txt"),
                      ["n_total", "n_gain", "p_total", "p_gain", "r_test", "r_noise"])


def _farad(text, path):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnu]?)", text.lower())
    if not match:
        raise InputError(f"{path}: cannot read {text!r}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}[match[2]]


def top_capacitors(path=TOP_CELL):
    """The top cell's wire load on vin in farad, and its pump capacitors as (count, width, length) in metre."""
    wire, pump = 0.0, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or words[0].startswith("*"):
                continue
            nodes, model, settings = sorted(words[1:3]), words[3], dict(
                word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if model == "cparasitic" and nodes == ["vin", "vss"]:
                wire += _farad(settings.get("c", ""), path)
            elif model == "cap_cmim" and nodes == ["vd", "vin"]:
                pump.append((_farad(settings.get("w", ""), path) * 1e6, _farad(settings.get("l", ""), path) * 1e6))
    if wire <= 0.0:
        raise InputError(f"{path}: no cparasitic from vin to vss")
    if not pump or len(set(pump)) != 1:
        raise InputError(f"{path}: the pump capacitors from vd to vin are missing or not all of one size")
    return wire, (len(pump), *pump[0])


def vin_capacitance(path=TOP_CELL):
    """VIN's own capacitance to vss in farad, as drawn: the wire loads that the top cell puts on vin."""
    return top_capacitors(path)[0]


def run_capacitors(folder, header):
    """VIN's own capacitance and the pump capacitance at the corner, from the kit's models."""
    wire, (count, width, length) = top_capacitors()
    stimulus = f".param pump_w={width:g}u pump_l={length:g}u"
    deck = write_deck("capacitors.sp", os.path.join(folder, "capacitors"), header, None, stimulus)
    values = read_setup(os.path.join(simulate(deck), "capacitors_result.txt"), ["c_pump", "c_wire"])
    return {"cin": wire * values["c_wire"] / 1e-12, "pump": count * values["c_pump"]}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VRAIL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputError(f"{', '.join(missing)} not set")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def measure_blocks(setting, out):
    """Run every block simulation at the corner of `setting`, write the parameter file `out` and return it."""
    header = os.path.abspath(setting["header"])
    netlist = os.path.abspath(setting["netlist"])
    folder = os.path.join(os.path.abspath(setting["dir"]), "blocks")
    vdd, vrail, temp = float(setting["vdd"]), float(setting["vrail"]), float(setting["temp"])

    # the delay and noise runs need the trip levels at the default code, so
    # that code goes first and the others fill the second slot meanwhile
    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = {DEFAULT_CODE: pool.submit(run_offsets, folder, header, netlist, vrail, DEFAULT_CODE)}
        others = [code for code in CODES if code != DEFAULT_CODE]
        offsets[others[0]] = pool.submit(run_offsets, folder, header, netlist, vrail, others[0])
        trips = offsets[DEFAULT_CODE].result()
        delays = pool.submit(run_delays, folder, header, netlist, vrail, trips)
        noise = pool.submit(run_noise, folder, header, netlist, trips)
        for code in others[1:]:
            offsets[code] = pool.submit(run_offsets, folder, header, netlist, vrail, code)
        ron = pool.submit(run_ron, folder, header, netlist)
        iq = pool.submit(run_iq, folder, header, netlist, vrail)
        capacitors = pool.submit(run_capacitors, folder, header)
        offsets = {code: offsets[code].result() for code in CODES}
        fine, delay, holdoff, lockout, gate_charge = delays.result()
        ron, iq, noise, capacitors = ron.result(), iq.result(), noise.result(), capacitors.result()

    parameters = {"corner": setting["corner"], "vdd": vdd, "temp": temp,
                  "ron_n_ohm": ron["n"], "ron_p_ohm": ron["p"],
                  "qgate_n_pc": gate_charge["n"], "qgate_p_pc": gate_charge["p"]}
    for edge in EDGES:
        kind, side = edge.split("_")
        parameters[f"delay_{kind}_{side}_ns"] = delay[edge]
    for edge in EDGES:
        kind, side = edge.split("_")
        reference = 0.0 if side == "n" else vrail
        parameters[f"offset_{kind}_{side}_mv"] = {code: 1e3 * (offsets[code][edge] - reference) for code in CODES}
    for side in ("n", "p"):
        parameters[f"holdoff_{side}_ns"] = holdoff[side]
    for side in ("n", "p"):
        parameters[f"lockout_{side}_ns"] = lockout[side]
    parameters["iq_ua"] = iq

    thermal = math.sqrt(4.0 * 1.380649e-23 * (temp + 273.15) * noise["r_test"])
    if not 0.5 < noise["r_noise"] / thermal < 2.0:
        raise SimulationError(f"rppd of {noise['r_test']:.0f} ohm gives {noise['r_noise']:.3g} V/rtHz, "
                              f"thermal noise is {thermal:.3g} V/rtHz")
    jitter = []
    for side in ("n", "p"):
        input_noise = noise[f"{side}_total"] / abs(noise[f"{side}_gain"])
        jitter.append(input_noise / vd_slope(fine[f"on_{side}"], vrail, vdd))
    parameters["jitter_ps"] = 1e12 * max(jitter)
    parameters["cin_pf"] = 1e12 * capacitors["cin"]
    parameters["c_pump_pf"] = 1e12 * capacitors["pump"]

    with open(out, "w") as handle:
        json.dump(parameters, handle, indent=2)
        handle.write("\n")
    return parameters


def main(arguments):
    setting = environment()
    out = arguments[0] if arguments else os.path.join(os.path.abspath(setting["dir"]), "blocks.json")
    parameters = measure_blocks(setting, out)
    for key, value in parameters.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks: {used.ru_utime + used.ru_stime:.0f} s of simulator CPU, parameters in {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (InputError, SimulationError, measure.MeasureError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
