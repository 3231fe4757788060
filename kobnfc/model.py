import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from kobnfc.post import figure

# tank and doubler
FREQUENCY = 13.56e6
OMEGA = 2.0 * math.pi * FREQUENCY
PERIOD = 1.0 / FREQUENCY
L_COIL = 1e-6
Q_COIL = 20.0
R_COIL = OMEGA * L_COIL / Q_COIL
C_COIL = 1e-12
C_TUNED = 1.0 / (OMEGA * OMEGA * L_COIL)
DETUNING = 10e-12
# the pump capacitor of the ideal checks; the running doubler takes c_pump_pf
C_PUMP = 1.0e-9
C_OUT = 1e-9

OVERDRIVES = ("5", "20", "100", "250")
CODES = ("00", "01", "10", "11")
DEFAULT_CODE = "01"
# vd beyond the turn-off level in the hold-off and lockout runs of the block simulations
HOLDOFF_OVERDRIVE = 0.1
# a comparator whose blind time ends with vd past its level trips at once. the
# margin keeps a switch that turns on or off exactly at a level, such as an
# ideal diode with no blind time, from tripping back at the same instant
LEVEL_MARGIN = 1e-6
GROUPS = ("on_n", "off_n", "on_p", "off_p")

# start-up bench
STARTUP_VDD = 1.2
STARTUP_LOAD = 10e3

# state vector
COIL, CURRENT, VIN, PUMP, VOUT, SINE, COSINE, UNIT = range(8)
SIZE = 8


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Delay:
    """Comparator delay against overdrive, interpolated in log overdrive and flat outside the table."""

    overdrives: tuple = (0.005, 0.020, 0.100, 0.250)
    delays: tuple = (0.0, 0.0, 0.0, 0.0)

    def at(self, overdrive):
        overdrive = max(overdrive, self.overdrives[0])
        return float(np.interp(math.log(overdrive), np.log(self.overdrives), self.delays))

    def after_trip(self, slope, excess=0.0):
        """Delay from the trip, with the overdrive that VD reaches by the time the gate switches.

        The overdrive is the excess over the trip level at the trip plus the slope times
        the delay itself, so it solves overdrive = excess + slope * delay(overdrive).
        """
        slope = abs(slope)
        longest = max(self.delays)
        if longest == 0.0:
            return 0.0
        low, high = excess, excess + slope * longest
        if high - low < 1e-12:
            return self.at(max(excess, 1e-12))
        balance = lambda overdrive: excess + slope * self.at(max(overdrive, 1e-12)) - overdrive
        return self.at(max(brentq(balance, low, high, xtol=1e-7), 1e-12))


@dataclass(frozen=True)
class Switch:
    """A pass device with its two comparators, in terms of its forward drive.

    The forward drive is -VD for N1 and VD - VOUT for P1. The on comparator trips when
    the drive rises through on_level and the off comparator when it falls through
    off_level. The forward current is (drive - drop) / resistance while on.
    """

    on_level: float
    off_level: float
    resistance: float
    drop: float = 0.0
    leak: float = 0.0
    on_delay: Delay = Delay()
    off_delay: Delay = Delay()
    holdoff: float = 0.0
    lockout: float = 0.0
    charge_on: float = 0.0
    charge_off: float = 0.0


@dataclass(frozen=True)
class Doubler:
    """The tank, C_IN, N1, P1 and the output, with a constant current and a conductance on VOUT."""

    switch_n: Switch
    switch_p: Switch
    c_tune: float = C_TUNED - DETUNING
    c_vin: float = 0.0
    c_pump: float = C_PUMP
    i_dc: float = 0.0
    g_load: float = 0.0
    i_internal: float = 0.0

    def matrix(self, n_on, p_on):
        """State matrix for one pair of switch states; PUMP is vin - vd, so vd = vin - PUMP."""
        unit = np.eye(SIZE)
        vd = unit[VIN] - unit[PUMP]
        forward_p = vd - unit[VOUT]

        # switch currents out of vd
        i_n = self.switch_n.leak * vd
        if n_on:
            i_n = i_n + (vd + self.switch_n.drop * unit[UNIT]) / self.switch_n.resistance
        i_p = self.switch_p.leak * forward_p
        if p_on:
            i_p = i_p + (forward_p - self.switch_p.drop * unit[UNIT]) / self.switch_p.resistance
        i_pump = i_n + i_p

        # node equations, the emf held in the sine state
        rows = np.zeros((SIZE, SIZE))
        rows[COIL] = (unit[SINE] - unit[COIL]) / (R_COIL * C_COIL) - unit[CURRENT] / C_COIL
        rows[CURRENT] = (unit[COIL] - unit[VIN]) / L_COIL
        rows[VIN] = (unit[CURRENT] - i_pump) / (self.c_tune + self.c_vin)
        rows[PUMP] = i_pump / self.c_pump
        rows[VOUT] = (i_p - self.i_dc * unit[UNIT] - self.g_load * unit[VOUT]) / C_OUT
        rows[SINE, COSINE] = OMEGA
        rows[COSINE, SINE] = -OMEGA
        return rows


def drives(z):
    """Forward drive of N1 and P1."""
    vd = z[..., VIN] - z[..., PUMP]
    return -vd, vd - z[..., VOUT]


def exponential(matrix):
    """Matrix exponential by a Taylor series with scaling and squaring.

    scipy.linalg.expm took about 4 ms for these 8 x 8 matrices on the shared machine, as
    its BLAS calls start threads, against 0.05 ms here with the same result to 1e-12.
    """
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for order in range(1, 11):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


@dataclass
class Comparator:
    switch: Switch
    on: bool = False
    pending: float = None
    turned_on: float = -1.0
    expiry_checked: bool = True
    blocked_until: float = -1.0
    block_checked: bool = True


@dataclass
class Cycle:
    """Samples of one carrier period; flags hold the switch states from each sample on."""

    time: np.ndarray
    state: np.ndarray
    flags: np.ndarray
    gate_energy: float
    gate_charge: float


class Transient:
    """Exact propagation of the piecewise-linear circuit with located switching events."""

    def __init__(self, doubler, emf, state, time=0.0, steps=512, jitter=0.0, seed=1):
        self.doubler = doubler
        self.jitter = jitter
        self.random = np.random.default_rng(seed)
        self.step = PERIOD / steps
        self.time = time
        self.z = np.array(state, dtype=float)
        self.z[UNIT] = 1.0
        phase = OMEGA * time
        self.z[SINE], self.z[COSINE] = emf * math.sin(phase), emf * math.cos(phase)
        self.comparators = [Comparator(doubler.switch_n), Comparator(doubler.switch_p)]
        self._matrices = {}
        self._steps = {}

    @property
    def emf(self):
        return math.hypot(self.z[SINE], self.z[COSINE])

    def scale_emf(self, factor):
        self.z[SINE] *= factor
        self.z[COSINE] *= factor

    def set_doubler(self, doubler, block=0.0):
        """Swap the circuit, with both switches off and their on comparators blocked for `block`."""
        self.doubler = doubler
        self._matrices, self._steps = {}, {}
        self.comparators = [Comparator(doubler.switch_n, blocked_until=self.time + block, block_checked=False),
                            Comparator(doubler.switch_p, blocked_until=self.time + block, block_checked=False)]

    def flags(self):
        return (self.comparators[0].on, self.comparators[1].on)

    def _matrix(self, flags):
        if flags not in self._matrices:
            self._matrices[flags] = self.doubler.matrix(*flags)
        return self._matrices[flags]

    def _propagate(self, z, interval, flags):
        if abs(interval - self.step) < 1e-18:
            if flags not in self._steps:
                self._steps[flags] = exponential(self._matrix(flags) * self.step)
            return self._steps[flags] @ z
        return exponential(self._matrix(flags) * interval) @ z

    @staticmethod
    def _drives(z):
        vd = z[VIN] - z[PUMP]
        return -vd, vd - z[VOUT]

    def _switching(self, trip, delay):
        if self.jitter <= 0.0:
            return trip + delay
        return trip + max(delay + self.random.normal(0.0, self.jitter), 0.0)

    def _trips(self, t0, t1, f0, f1):
        """Trip times and switching times found over one step, per comparator."""
        found = []
        length = t1 - t0
        for index, comparator in enumerate(self.comparators):
            if comparator.pending is not None:
                continue
            switch = comparator.switch
            a, b = f0[index], f1[index]
            slope = (b - a) / length
            if not comparator.on:
                level = switch.on_level
                if t1 < comparator.blocked_until:
                    continue
                start = max(t0, comparator.blocked_until)
                if not comparator.block_checked:
                    comparator.block_checked = True
                    drive = a + slope * (start - t0)
                    if drive > level + LEVEL_MARGIN:
                        found.append((index, start,
                                      self._switching(start, switch.on_delay.after_trip(max(slope, 0.0), drive - level))))
                        continue
                if a < level <= b:
                    trip = t0 + length * (level - a) / (b - a)
                    if trip >= start:
                        found.append((index, trip, self._switching(trip, switch.on_delay.after_trip(slope))))
                continue
            level = switch.off_level
            expiry = comparator.turned_on + switch.holdoff
            if t1 < expiry:
                continue
            start = max(t0, expiry)
            # at the end of a blind time vd may be moving back toward the level, which
            # adds no overdrive, so only a slope toward the trip side counts
            if not comparator.expiry_checked:
                comparator.expiry_checked = True
                drive = a + slope * (start - t0)
                if drive < level - LEVEL_MARGIN:
                    found.append((index, start, self._switching(start, switch.off_delay.after_trip(min(slope, 0.0), level - drive))))
                    continue
            if a > level >= b:
                trip = t0 + length * (a - level) / (a - b)
                if trip >= start:
                    found.append((index, trip, self._switching(trip, switch.off_delay.after_trip(slope))))
        return found

    def run(self, stop, samples=None, vout_limit=None):
        """Advance to `stop`; samples, if given, is a list that gets (time, state, flags) tuples.

        With vout_limit given the run ends at the first step whose end has vout at or above
        it, and `reached` holds the time at which vout crossed the limit within that step.
        """
        gate_energy = gate_charge = 0.0
        self.reached = None
        previous = self.time
        while self.time < stop - 1e-15:
            flags = self.flags()
            pending = [c.pending for c in self.comparators if c.pending is not None]
            t1 = min(self.time + self.step, stop, *pending) if pending else min(self.time + self.step, stop)
            z1 = self._propagate(self.z, t1 - self.time, flags)

            trips = self._trips(self.time, t1, self._drives(self.z), self._drives(z1))
            if trips:
                earliest = min(moment for _, _, moment in trips)
                if earliest < t1:
                    t1 = max(earliest, self.time)
                    z1 = self._propagate(self.z, t1 - self.time, flags)
                for index, trip, moment in trips:
                    if trip <= t1:
                        self.comparators[index].pending = moment
                    elif self.comparators[index].on:
                        self.comparators[index].expiry_checked = False
                    else:
                        self.comparators[index].block_checked = False

            before = self.z[VOUT]
            self.time, self.z = t1, z1
            if samples is not None:
                samples.append((t1, z1.copy(), flags))

            changed = False
            for comparator in self.comparators:
                if comparator.pending is not None and comparator.pending <= self.time + 1e-15:
                    comparator.pending = None
                    comparator.on = not comparator.on
                    if comparator.on:
                        comparator.turned_on = self.time
                        comparator.expiry_checked = False
                        charge = comparator.switch.charge_on
                    else:
                        comparator.blocked_until = self.time + comparator.switch.lockout
                        comparator.block_checked = False
                        charge = comparator.switch.charge_off
                    if charge:
                        level = self.z[VOUT]
                        self.z[VOUT] -= charge / C_OUT
                        gate_energy += charge * 0.5 * (level + self.z[VOUT])
                        gate_charge += charge
                    changed = True
            if changed and samples is not None:
                samples.append((self.time, self.z.copy(), self.flags()))
            if vout_limit is not None and z1[VOUT] >= vout_limit:
                fraction = (vout_limit - before) / (z1[VOUT] - before) if z1[VOUT] > before else 1.0
                self.reached = t1 - (1.0 - fraction) * (t1 - previous)
                break
            previous = t1
        return gate_energy, gate_charge

    def cycle(self):
        samples = [(self.time, self.z.copy(), self.flags())]
        energy, charge = self.run(self.time + PERIOD, samples)
        return Cycle(np.array([s[0] for s in samples]), np.array([s[1] for s in samples]),
                     np.array([s[2] for s in samples], dtype=bool), energy, charge)


def worst_reverse(forward, reverse):
    """Reverse over forward charge of the worse switch, in percent; NaN if a switch carried none forward."""
    if len(forward) == 0 or len(forward) != len(reverse):
        raise ModelError("forward and reverse charges do not pair up")
    if min(forward) <= 0.0:
        return float("nan")
    return max(100.0 * r / f for f, r in zip(forward, reverse))


def _trapezoid(time, left, right):
    return np.sum(0.5 * (left + right) * np.diff(time))


@dataclass
class Result:
    vdd: float
    emf: float
    cycles: int
    vout: float
    vin_peak: float
    vout_ratio: float
    pce_pct: float
    ripple: float
    reverse_pct: float
    charge_n: float
    charge_p: float
    reverse_n: float
    reverse_p: float
    vin_capacitance: float
    power_in: float
    power_load: float
    losses: dict = field(default_factory=dict)
    balance: float = 0.0
    period: int = 1


def combine(results, cycles):
    """Figures of a periodic state that repeats every len(results) cycles, from those of its cycles."""
    count = len(results)

    def mean(name):
        return sum(getattr(result, name) for result in results) / count

    power_in, power_load, vout = mean("power_in"), mean("power_load"), mean("vout")
    levels = np.concatenate([cycle.state[:, VOUT] for cycle in cycles])
    forward = [sum(result.charge_n for result in results), sum(result.charge_p for result in results)]
    reverse = [sum(result.reverse_n for result in results), sum(result.reverse_p for result in results)]
    return Result(vdd=results[0].vdd, emf=results[0].emf, cycles=results[-1].cycles, vout=vout,
                  vin_peak=mean("vin_peak"), vout_ratio=vout / (2.0 * results[0].vdd),
                  pce_pct=100.0 * power_load / power_in if power_in > 0 else float("nan"),
                  ripple=float(levels.max() - levels.min()), reverse_pct=worst_reverse(forward, reverse),
                  charge_n=mean("charge_n"), charge_p=mean("charge_p"), reverse_n=mean("reverse_n"),
                  reverse_p=mean("reverse_p"), vin_capacitance=mean("vin_capacitance"), power_in=power_in,
                  power_load=power_load, losses={name: sum(result.losses[name] for result in results) / count
                                                 for name in results[0].losses},
                  balance=mean("balance"), period=count)


def evaluate(doubler, cycle, vdd, emf, cycles, iload):
    """Figures of one steady cycle, with the power balance of the IP from its pin to its load."""
    time, z, flags = cycle.time, cycle.state, cycle.flags
    left, right = z[:-1], z[1:]
    segment_flags = flags[:-1]

    def per_segment(function):
        values_left = np.empty(len(left))
        values_right = np.empty(len(left))
        for key in {tuple(f) for f in segment_flags}:
            where = np.all(segment_flags == key, axis=1)
            values_left[where] = function(left[where], key)
            values_right[where] = function(right[where], key)
        return values_left, values_right

    def derivative(states, key):
        return states @ doubler.matrix(*key).T

    def pin_current(states, key):
        slope = derivative(states, key)[:, VIN]
        return states[:, CURRENT] - doubler.c_tune * slope

    def forward_current(states, key, index):
        switch = (doubler.switch_n, doubler.switch_p)[index]
        drive = drives(states)[index]
        return key[index] * (drive - switch.drop) / switch.resistance

    def integral(function):
        a, b = per_segment(function)
        return float(_trapezoid(time, a, b))

    vin, vout = z[:, VIN], z[:, VOUT]
    power_in = integral(lambda s, k: s[:, VIN] * pin_current(s, k)) / PERIOD
    mean_vout = integral(lambda s, k: s[:, VOUT]) / PERIOD
    power_load = (iload * integral(lambda s, k: s[:, VOUT])
                  + doubler.g_load * integral(lambda s, k: s[:, VOUT] ** 2)) / PERIOD

    losses = {"conduction": 0.0, "reverse": 0.0}
    forward_charge, reverse_charge = [], []
    for index, switch in enumerate((doubler.switch_n, doubler.switch_p)):
        current = lambda s, k, i=index: forward_current(s, k, i)
        power = lambda s, k, i=index: forward_current(s, k, i) * drives(s)[i]
        losses["conduction"] += integral(lambda s, k: np.where(current(s, k) > 0, power(s, k), 0.0)) / PERIOD
        losses["reverse"] += integral(lambda s, k: np.where(current(s, k) < 0, power(s, k), 0.0)) / PERIOD
        losses["conduction"] += switch.leak * integral(lambda s, k, i=index: drives(s)[i] ** 2) / PERIOD
        forward_charge.append(integral(lambda s, k: np.maximum(current(s, k), 0.0)))
        reverse_charge.append(integral(lambda s, k: np.maximum(-current(s, k), 0.0)))
    losses["gate"] = cycle.gate_energy / PERIOD
    losses["quiescent"] = doubler.i_internal * integral(lambda s, k: s[:, VOUT]) / PERIOD
    losses["input_capacitance"] = doubler.c_vin * integral(
        lambda s, k: s[:, VIN] * derivative(s, k)[:, VIN]) / PERIOD

    def stored(state):
        return 0.5 * (doubler.c_pump * state[PUMP] ** 2 + C_OUT * state[VOUT] ** 2)

    storage = (stored(z[-1]) - stored(z[0])) / PERIOD
    balance = power_in - power_load - sum(losses.values()) - storage

    reverse_pct = worst_reverse(forward_charge, reverse_charge)

    rotation = np.exp(-1j * OMEGA * (time - time[0]))
    current_left, current_right = per_segment(pin_current)
    current_phasor = _trapezoid(time, current_left * rotation[:-1], current_right * rotation[1:])
    voltage_phasor = _trapezoid(time, vin[:-1] * rotation[:-1], vin[1:] * rotation[1:])
    vin_capacitance = float((current_phasor / voltage_phasor).imag / OMEGA)

    return Result(vdd=vdd, emf=emf, cycles=cycles, vout=mean_vout, vin_peak=float(vin.max()),
                  vout_ratio=mean_vout / (2.0 * vdd),
                  pce_pct=100.0 * power_load / power_in if power_in > 0 else float("nan"),
                  ripple=float(np.ptp(vout)), reverse_pct=reverse_pct,
                  charge_n=forward_charge[0], charge_p=forward_charge[1],
                  reverse_n=reverse_charge[0], reverse_p=reverse_charge[1],
                  vin_capacitance=vin_capacitance, power_in=power_in, power_load=power_load,
                  losses=losses, balance=balance)


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temp: float
    ron_n: float
    ron_p: float
    qgate_n: float
    qgate_p: float
    delay_off_n: Delay
    delay_on_n: Delay
    delay_off_p: Delay
    delay_on_p: Delay
    offsets: dict
    holdoff_n: float
    holdoff_p: float
    lockout_n: float
    lockout_p: float
    iq: float
    jitter: float
    cin: float
    c_pump: float


def _number(data, key, positive=False):
    if key not in data:
        raise ParameterError(f"{key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key} is not a number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{key} must be positive, not {value}")
    return float(value)


def _table(data, key, keys, positive=False):
    if not isinstance(data.get(key), dict):
        raise ParameterError(f"{key} is missing or not a table")
    return [_number(data[key], name, positive) for name in keys]


def _delay(data, key):
    return Delay(tuple(1e-3 * float(v) for v in OVERDRIVES),
                 tuple(1e-9 * d for d in _table(data, key, OVERDRIVES, positive=True)))


def parse_parameters(data):
    if not isinstance(data, dict):
        raise ParameterError("the parameter file does not hold an object")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner is missing")
    offsets = {group: dict(zip(CODES, (1e-3 * v for v in _table(data, f"offset_{group}_mv", CODES))))
               for group in GROUPS}
    return Parameters(
        corner=corner, vdd=_number(data, "vdd", True), temp=_number(data, "temp"),
        ron_n=_number(data, "ron_n_ohm", True), ron_p=_number(data, "ron_p_ohm", True),
        qgate_n=1e-12 * _number(data, "qgate_n_pc"), qgate_p=1e-12 * _number(data, "qgate_p_pc"),
        delay_off_n=_delay(data, "delay_off_n_ns"), delay_on_n=_delay(data, "delay_on_n_ns"),
        delay_off_p=_delay(data, "delay_off_p_ns"), delay_on_p=_delay(data, "delay_on_p_ns"),
        offsets=offsets,
        holdoff_n=1e-9 * _number(data, "holdoff_n_ns"), holdoff_p=1e-9 * _number(data, "holdoff_p_ns"),
        lockout_n=1e-9 * _number(data, "lockout_n_ns"), lockout_p=1e-9 * _number(data, "lockout_p_ns"),
        iq=1e-6 * _number(data, "iq_ua"), jitter=1e-12 * _number(data, "jitter_ps"),
        cin=1e-12 * _number(data, "cin_pf"), c_pump=1e-12 * _number(data, "c_pump_pf", True))


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    return parse_parameters(data)


def blind_times(parameters):
    """Hold-off and lockout of each switch as the times during which its comparator is blind.

    The block simulations measure both with vd held HOLDOFF_OVERDRIVE past the turn-off
    level at the default code, so the hold-off contains the off delay at that overdrive, and
    the lockout the on delay at the distance from there to the turn-on level.
    """
    times = {}
    for side in ("n", "p"):
        on_level = parameters.offsets[f"on_{side}"][DEFAULT_CODE]
        off_level = parameters.offsets[f"off_{side}"][DEFAULT_CODE]
        off_delay = getattr(parameters, f"delay_off_{side}").at(HOLDOFF_OVERDRIVE)
        on_delay = getattr(parameters, f"delay_on_{side}").at(abs(on_level - off_level) - HOLDOFF_OVERDRIVE)
        times[side] = (max(getattr(parameters, f"holdoff_{side}") - off_delay, 0.0),
                       max(getattr(parameters, f"lockout_{side}") - on_delay, 0.0))
    return times


def active_doubler(parameters, iload=0.0, g_load=0.0, codes=None):
    """The doubler with its comparators running, codes by pin group (default 01 everywhere)."""
    codes = {group: DEFAULT_CODE for group in GROUPS} | (codes or {})
    level = {group: parameters.offsets[group][codes[group]] for group in GROUPS}
    blind = blind_times(parameters)
    # n levels are vd with respect to vss, so the forward drive -vd takes them negated
    switch_n = Switch(on_level=-level["on_n"], off_level=-level["off_n"], resistance=parameters.ron_n,
                      on_delay=parameters.delay_on_n, off_delay=parameters.delay_off_n,
                      holdoff=blind["n"][0], lockout=blind["n"][1], charge_on=parameters.qgate_n)
    # the gate of p1 is charged from vout when p1 turns off
    switch_p = Switch(on_level=level["on_p"], off_level=level["off_p"], resistance=parameters.ron_p,
                      on_delay=parameters.delay_on_p, off_delay=parameters.delay_off_p,
                      holdoff=blind["p"][0], lockout=blind["p"][1], charge_off=parameters.qgate_p)
    return Doubler(switch_n, switch_p, c_vin=parameters.cin, c_pump=parameters.c_pump, i_dc=iload + parameters.iq,
                   g_load=g_load, i_internal=parameters.iq)


def ideal_doubler(c_tune=C_TUNED - DETUNING, g_load=1.0 / STARTUP_LOAD):
    """Two ideal diodes and no loss in the IP."""
    diode = Switch(on_level=0.0, off_level=0.0, resistance=1e-3)
    return Doubler(diode, diode, c_tune=c_tune, g_load=g_load)


def tank_phasors(doubler, emf, resistance):
    """Sinusoidal state of the tank with a resistance in place of the doubler at VIN, for emf * sin(wt)."""
    admittance = 1j * OMEGA * (doubler.c_tune + doubler.c_vin) + (1.0 / resistance if resistance else 0.0)
    inductor = 1j * OMEGA * L_COIL
    # coil node: (e - vc)/rc = jwcc vc + vc / (zl + 1/y)
    branch = inductor + 1.0 / admittance
    coil = (emf / R_COIL) / (1.0 / R_COIL + 1j * OMEGA * C_COIL + 1.0 / branch)
    current = coil / branch
    return coil, current, current / admittance


def warm_state(doubler, vpeak, emf=None):
    """Start near the periodic state: c_in charged to the peak, vout near 2 vpeak, the tank sinusoidal."""
    vout = 2.0 * vpeak * 0.95
    gates = sum(switch.charge_on + switch.charge_off for switch in (doubler.switch_n, doubler.switch_p))
    power = vout * (doubler.i_dc + gates * FREQUENCY) + vout * vout * doubler.g_load
    resistance = vpeak * vpeak / (2.0 * power) if power > 0 else 0.0
    coil, current, vin = tank_phasors(doubler, 1.0, resistance)
    if emf is None:
        emf = vpeak / abs(vin)
    state = np.zeros(SIZE)
    state[COIL], state[CURRENT], state[VIN] = (emf * x.imag for x in (coil, current, vin))
    state[PUMP] = -vpeak
    state[VOUT] = vout
    return state, emf


DYNAMIC = slice(COIL, VOUT + 1)
# longest pattern of cycles that the leveled state may repeat, and the cycles
# after which the leveling looks for one
MAX_PERIOD = 8
PATTERN_CYCLES = 400


def pattern_period(values, tolerance=1e-5):
    """Smallest period of 2 to MAX_PERIOD cycles that the last values repeat, or None."""
    for period in range(2, MAX_PERIOD + 1):
        if len(values) >= 3 * period and all(abs(values[-k] / values[-k - period] - 1.0) < tolerance
                                             for k in range(1, 2 * period + 1)):
            return period
    return None


def settle(transient, tolerance=1e-6, window=5, max_cycles=4000):
    """Run whole cycles at a fixed EMF until the periodic state holds; returns the last cycle.

    At a fixed EMF the slowest mode, vout against the resistance that the coil reflects to
    it, takes some hundred cycles and decays geometrically. Once two successive ratios of
    the changes of the cycle mean of vout agree, the state is moved on by r / (1 - r) times
    its last change. The state counts as periodic when, at least `window` cycles after the
    last such move, the last change plus the remaining change that the ratio predicts is
    under `tolerance` relative to mean vout.
    """
    means, boundaries, ratios = [], [transient.z.copy()], []
    quiet = 0
    for count in range(1, max_cycles + 1):
        cycle = transient.cycle()
        vout = cycle.state[:, VOUT]
        means.append(float(_trapezoid(cycle.time, vout[:-1], vout[1:])) / PERIOD)
        boundaries.append(transient.z.copy())
        quiet += 1
        if len(means) < 3 or quiet < 3:
            continue
        last, before = means[-1] - means[-2], means[-2] - means[-3]
        ratio = last / before if before != 0.0 else 0.0
        ratios.append(ratio)
        remaining = abs(last) * min(max(ratio, 0.0), 0.999) / (1.0 - min(max(ratio, 0.0), 0.999))
        if quiet >= window and abs(last) + remaining < tolerance * abs(means[-1]):
            return cycle, count
        if len(ratios) >= 2 and 0.3 < ratio < 0.999 and abs(ratio - ratios[-2]) < 0.01 * (1.0 - ratio) + 1e-4:
            step = boundaries[-1] - boundaries[-2]
            factor = ratio / (1.0 - ratio)
            # a move of more than a tenth of vout leaves the region where the mode is linear
            if abs(factor * step[VOUT]) > 0.1 * abs(means[-1]):
                factor = 0.1 * abs(means[-1]) / abs(step[VOUT])
            transient.z[DYNAMIC] += factor * step[DYNAMIC]
            quiet, ratios = 0, []
    raise ModelError(f"no periodic state after {max_cycles} cycles")


def steady_state(doubler, vdd=None, emf=None, iload=0.0, tolerance=1e-6, peak_tolerance=2e-5, window=5,
                 max_cycles=4000, steps=512):
    """Periodic state at a fixed EMF, or with vdd given at the EMF that puts the VIN peak at vdd.

    The leveling is proportional and integral once a cycle on the relative error of the VIN
    peak, as the benches' leveling loop does. It holds VIN and so makes the source stiff,
    which removes the slow mode of vout. The state counts as periodic when the cycle mean of
    vout moved by less than `tolerance` relative in each of the last `window` cycles and the
    VIN peak is within `peak_tolerance` of vdd.
    """
    if (vdd is None) == (emf is None):
        raise ModelError("give exactly one of vdd and emf")
    # a rough peak for a fixed emf, since the warm start only needs to be near
    state, start = warm_state(doubler, vdd if vdd is not None else emf * Q_COIL / 4.0, emf)
    transient = Transient(doubler, start, state, steps=steps)
    if vdd is None:
        cycle, count = settle(transient, tolerance, window, max_cycles)
        peak = float(cycle.state[:, VIN].max())
        return evaluate(doubler, cycle, peak, transient.emf, count, iload), transient

    # leveling gains, a third of those at which 1.2 V and 1 mA rang without end
    proportional, integral_gain = 2.0, 0.5
    integral = start
    means, peaks = [], []
    period, since, count = 1, 0, 0
    while count < max_cycles:
        used = transient.emf
        block = []
        for _ in range(period):
            cycle = transient.cycle()
            vout = cycle.state[:, VOUT]
            means.append(float(_trapezoid(cycle.time, vout[:-1], vout[1:])) / PERIOD)
            peaks.append(float(cycle.state[:, VIN].max()))
            block.append(cycle)
        count += period
        since += period
        peak = sum(peaks[-period:]) / period
        error = vdd / peak - 1.0 if peak > 0.0 else 1.0
        span = window * period
        steady = len(means) >= span + period and all(
            abs(means[-k] / means[-k - period] - 1.0) < tolerance for k in range(1, span + 1))
        if steady and abs(peak / vdd - 1.0) < peak_tolerance:
            results = [evaluate(doubler, cycle, vdd, used, count, iload) for cycle in block]
            return (results[0] if period == 1 else combine(results, block)), transient
        integral *= 1.0 + integral_gain * error
        transient.scale_emf(integral * (1.0 + proportional * error) / transient.emf)

        # a state that repeats only every few cycles is leveled on the mean peak of the
        # pattern, once a pattern, so that the leveling does not move the emf within it
        if since >= PATTERN_CYCLES:
            period, since = pattern_period(means) or period, 0
    raise ModelError(f"the leveled doubler found no periodic state in {max_cycles} cycles")


def jittered(doubler, transient, vdd, iload, jitter, cycles=100, seed=1):
    """Figures over `cycles` cycles from a periodic state, each switching instant moved by a normal draw.

    The EMF stays where the leveling left it and the draws come from a fixed seed. PCE is
    the load power over the input power of all the cycles together.
    """
    run = Transient(doubler, transient.emf, transient.z, transient.time, steps=round(PERIOD / transient.step),
                    jitter=jitter, seed=seed)
    run.comparators = [replace(comparator) for comparator in transient.comparators]
    results = [evaluate(doubler, run.cycle(), vdd, run.emf, count, iload) for count in range(1, cycles + 1)]
    power_in = sum(result.power_in for result in results)
    power_load = sum(result.power_load for result in results)
    return {"pce_pct": 100.0 * power_load / power_in,
            "vout_ratio": float(np.mean([result.vout_ratio for result in results]))}


@dataclass(frozen=True)
class Passive:
    """N1 and P1 as replica-biased diodes while su is high, and the start-up block's own current."""

    # forward drops at tt with the gates near threshold (Design failures, Start-up slower
    # after the consumption cut)
    drop_n: float = 0.34
    drop_p: float = 0.42
    # series resistance of each diode, an estimate
    resistance: float = 20.0
    # reverse conduction of each device, set so that the passive output is 2.49 V at tt
    # at the start-up bench's emf of 191.1 mV (Start-up levels, Passive output)
    leak: float = 2.35e-5
    # replica feeds and the level detector, estimated from their rppd lengths
    current: float = 15e-6
    # release_v of the start-up bench at tt
    release: float = 1.957


@dataclass
class Startup:
    emf: float
    final: float
    release_time: float
    t90: float
    internal: float


def passive_doubler(parameters, passive, g_load=1.0 / STARTUP_LOAD):
    def diode(drop):
        return Switch(on_level=drop, off_level=drop, resistance=passive.resistance, drop=drop, leak=passive.leak)
    return Doubler(diode(passive.drop_n), diode(passive.drop_p), c_vin=parameters.cin, c_pump=parameters.c_pump,
                   i_dc=passive.current, g_load=g_load, i_internal=passive.current)


def internal_current(parameters):
    """Mean current the running IP draws from vout: its static current and both gate charges."""
    return parameters.iq + (parameters.qgate_n + parameters.qgate_p) * FREQUENCY


def cold_t90(doubler, emf, final, steps=256, limit=60e-6, after=None):
    """Time at which vout first reaches 90 % of `final` from a cold start at a frozen EMF.

    With `after` = (level, doubler, block) the circuit is swapped for the second doubler
    once vout reaches level, its comparators blocked for `block`; the swap time is returned too.
    """
    transient = Transient(doubler, emf, np.zeros(SIZE), steps=steps)
    target = 0.9 * final
    t90 = swapped = None

    def reach(level, what):
        transient.run(limit, vout_limit=level)
        if transient.reached is None:
            raise ModelError(f"vout did not reach {what} ({level:.4f} V) in {1e6 * limit:g} us")
        return float(transient.reached)

    if after is not None:
        level, second, block = after
        if target < level:
            t90 = reach(target, "90 % of its final output")
        swapped = reach(level, "the release level")
        transient.set_doubler(second, block)
    if t90 is None:
        t90 = reach(target, "90 % of its final output")
    return t90, swapped


def lossless_t90(c_tune, emf=0.2, steps=256):
    """t90 of two ideal diodes on the coil, tuning capacitor, 1 nF and 10 kohm."""
    doubler = ideal_doubler(c_tune)
    final = steady_state(doubler, emf=emf, steps=steps)[0].vout
    return cold_t90(doubler, emf, final, steps)[0]


def startup(parameters, passive=Passive(), scale=1.0, emf=None, steps=256):
    """Start-up from cold at a frozen EMF, passive up to the release level, then running.

    `scale` multiplies the running IP's static current and gate charges. Without `emf` the
    EMF is the one that puts the VIN peak of the running doubler at 1.2 V into 10 kohm, as on
    the start-up bench. The final output is the periodic state of the running doubler at that EMF.
    """
    scaled = replace(parameters, iq=scale * parameters.iq, qgate_n=scale * parameters.qgate_n,
                     qgate_p=scale * parameters.qgate_p)
    active = active_doubler(scaled, g_load=1.0 / STARTUP_LOAD)
    if emf is None:
        final = steady_state(active, vdd=STARTUP_VDD, steps=steps)[0]
    else:
        final = steady_state(active, emf=emf, steps=steps)[0]
    # release is held low in start-up, so after su falls each comparator waits as after a turn-off
    block = max(lockout for _, lockout in blind_times(parameters).values())
    t90, release = cold_t90(passive_doubler(parameters, passive), final.emf, final.vout, steps,
                            after=(passive.release, active, block))
    return Startup(emf=final.emf, final=final.vout, release_time=float(release), t90=float(t90),
                   internal=internal_current(scaled))


def startup_sweep(parameters, scales=(0.5, 1.0, 1.5), drop_scales=(0.5, 1.0, 1.5), passive=Passive()):
    """t90 against the running IP's internal current and against the passive forward drops.

    The internal current is swept twice, once with the EMF leveled again for each point as
    the start-up bench does, and once at the EMF of the unscaled circuit. The drops are
    swept at the leveled EMF, which they do not change. Each row is (kind, scale, internal
    current, Startup or the reason that the point has none).
    """
    nominal = startup(parameters, passive)

    def attempt(kind, scale, changed=passive, emf=None):
        scaled = scale if kind != "drop" else 1.0
        internal = internal_current(replace(parameters, iq=scaled * parameters.iq,
                                            qgate_n=scaled * parameters.qgate_n,
                                            qgate_p=scaled * parameters.qgate_p))
        try:
            return kind, scale, internal, startup(parameters, changed, scale=scaled, emf=emf)
        except ModelError as error:
            return kind, scale, internal, str(error)

    rows = [attempt("leveled", scale) for scale in scales]
    rows += [attempt("fixed_emf", scale, emf=nominal.emf) for scale in scales]
    for scale in drop_scales:
        changed = replace(passive, drop_n=scale * passive.drop_n, drop_p=scale * passive.drop_p)
        rows.append(attempt("drop", scale, changed, nominal.emf))
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kobnfc.model")
    parser.add_argument("parameters", help="parameter file of one corner (JSON)")
    parser.add_argument("--vdd", type=float, help="VIN peak, V (default: the file's vdd)")
    parser.add_argument("--iload", type=float, default=0.001, help="load current, A")
    parser.add_argument("--code", action="append", default=[], metavar="GROUP=CODE",
                        help="offset code of a pin group, for example off_p=10")
    parser.add_argument("--startup", action="store_true", help="also run the start-up and print t90")
    parser.add_argument("--sweep", action="store_true",
                        help="t90 against the internal current and the passive forward drops")
    options = parser.parse_args(arguments)

    try:
        parameters = load_parameters(options.parameters)
        codes = {}
        for text in options.code:
            group, _, code = text.partition("=")
            if group not in GROUPS or code not in CODES:
                raise ParameterError(f"bad code {text!r}, expected one of {', '.join(GROUPS)} = one of "
                                     f"{', '.join(CODES)}")
            codes[group] = code
        vdd = options.vdd if options.vdd is not None else parameters.vdd
        doubler = active_doubler(parameters, iload=options.iload, codes=codes)
        result, transient = steady_state(doubler, vdd=vdd, iload=options.iload)
        spread = jittered(doubler, transient, vdd, options.iload, parameters.jitter)

        print(f"corner = {parameters.corner}")
        figure("vdd", vdd, 3)
        figure("iload_ma", 1e3 * options.iload, 4)
        figure("cycles", result.cycles, 0)
        figure("period_cycles", result.period, 0)
        figure("emf_mv", 1e3 * result.emf, 3)
        figure("vout_v", result.vout, 5)
        figure("vout_ratio", result.vout_ratio, 5)
        figure("pce_pct", result.pce_pct, 3)
        figure("ripple_mv", 1e3 * result.ripple, 2)
        figure("reverse_pct", result.reverse_pct, 3)
        figure("charge_n_pc", 1e12 * result.charge_n, 2)
        figure("charge_p_pc", 1e12 * result.charge_p, 2)
        figure("vin_capacitance_pf", 1e12 * result.vin_capacitance, 2)
        figure("power_in_uw", 1e6 * result.power_in, 2)
        figure("power_load_uw", 1e6 * result.power_load, 2)
        for name in ("conduction", "gate", "quiescent", "reverse", "input_capacitance"):
            figure(f"loss_{name}_uw", 1e6 * result.losses[name], 2)
        figure("balance_uw", 1e6 * result.balance, 3)
        figure("jitter_ps", 1e12 * parameters.jitter, 2)
        figure("jitter_pce_pct", spread["pce_pct"], 3)
        figure("jitter_vout_ratio", spread["vout_ratio"], 5)

        if options.startup:
            run = startup(parameters)
            figure("startup_emf_mv", 1e3 * run.emf, 3)
            figure("final_v", run.final, 4)
            figure("release_us", 1e6 * run.release_time, 3)
            figure("t90_us", 1e6 * run.t90, 3)
        if options.sweep:
            for kind, scale, internal, run in startup_sweep(parameters):
                if kind == "drop":
                    label = f"drop_x{scale:g}"
                else:
                    label = f"{kind}_internal_{1e6 * internal:.1f}ua"
                if isinstance(run, Startup):
                    figure(f"t90_us_{label}", 1e6 * run.t90, 3)
                else:
                    print(f"note: t90_us_{label}: {run}")
    except (ParameterError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
