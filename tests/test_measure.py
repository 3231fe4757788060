import math
import os
import re
import shutil

import numpy as np
import pytest

from kobnfc import measure, post

FREQUENCY = 13.56e6
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
CASES = os.path.join(os.path.dirname(__file__), "cases")
LOGS = os.path.join(CASES, "logs")


def grid(start_cycles, stop_cycles, points=1000):
    count = int(round((stop_cycles - start_cycles) * points))
    return PERIOD * (start_cycles + np.arange(count + 1) / points)


def trapezoids(time, pulses, edge=0.002):
    """Sum of trapezoidal pulses repeated every period.

    Each pulse is (start, stop, amplitude), with start and stop as fractions of
    the period at which the plateau begins and ends; amplitude may be a list
    with one value per cycle. The area of one pulse is amplitude times
    (stop - start + edge) periods.
    """
    phase = time / PERIOD
    cycle = np.floor(phase).astype(int)
    fraction = phase - cycle
    total = np.zeros_like(time)
    for start, stop, amplitude in pulses:
        shape = np.interp(fraction, [start - edge, start, stop, stop + edge], [0, 1, 1, 0],
                          left=0, right=0)
        if np.ndim(amplitude):
            amplitude = np.asarray(amplitude, dtype=float)[np.clip(cycle, 0, len(amplitude) - 1)]
        total += amplitude * shape
    return total


def pulse_charge(start, stop, amplitude, edge=0.002):
    return amplitude * (stop - start + edge) * PERIOD


# crossings and cycles

def test_rising_crossings_of_a_shifted_sine():
    time = grid(0, 5)
    shift = 0.3
    signal = np.sin(OMEGA * time - shift)
    crossings = measure.rising_crossings(time, signal)
    expected = shift / OMEGA + PERIOD * np.arange(5)
    assert crossings == pytest.approx(expected, abs=1e-4 * PERIOD)


def test_falling_crossings_lie_half_a_period_later():
    time = grid(-0.5, 5)
    signal = np.sin(OMEGA * time - 0.3)
    rising = measure.rising_crossings(time, signal, hysteresis=0.5)
    falling = measure.falling_crossings(time, signal, hysteresis=0.5)
    assert falling[: len(rising)] - rising[: len(falling)] == pytest.approx(
        np.full(min(len(rising), len(falling)), 0.5 * PERIOD), abs=1e-4 * PERIOD)


def test_hysteresis_ignores_ripple_at_the_crossing():
    time = grid(-0.5, 4.5, points=2000)
    signal = np.sin(OMEGA * time) + 0.1 * np.sin(40 * OMEGA * time + 1.0)
    assert len(measure.rising_crossings(time, signal)) > 5
    crossings = measure.rising_crossings(time, signal, hysteresis=0.5)
    assert crossings == pytest.approx(PERIOD * np.arange(5), abs=0.01 * PERIOD)


def test_cycle_bounds_take_the_last_whole_cycles():
    time = grid(-0.5, 22.25)
    vin = 1.4 * np.sin(OMEGA * time)
    bounds = measure.cycle_bounds(time, vin, 20, 0.7)
    assert len(bounds) == 21
    assert bounds[0] == pytest.approx(2 * PERIOD, abs=1e-4 * PERIOD)
    assert bounds[-1] == pytest.approx(22 * PERIOD, abs=1e-4 * PERIOD)


def test_cycle_bounds_fail_when_cycles_are_short():
    time = grid(-0.5, 10.25)
    vin = 1.4 * np.sin(OMEGA * time)
    with pytest.raises(measure.MeasureError):
        measure.cycle_bounds(time, vin, 20, 0.7)


# means and power

def test_mean_over_whole_cycles_removes_the_carrier():
    time = grid(0, 10, points=97)
    signal = 2.0 + np.sin(OMEGA * time + 0.4)
    assert measure.mean(time, signal, 2 * PERIOD, 7 * PERIOD) == pytest.approx(2.0, rel=1e-4)


def test_integrate_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 1.0, 2.0])
    assert measure.integrate(time, ramp, 0.5, 1.5) == pytest.approx(1.0)


def test_pce_of_an_in_phase_current():
    time = grid(0, 20)
    vin = 1.4 * np.sin(OMEGA * time)
    iin = 5e-3 * np.sin(OMEGA * time) + 20e-3 * np.cos(OMEGA * time)
    vout = np.full_like(time, 2.5)
    pce = measure.pce_percent(time, vin, iin, vout, 1e-3, 0.0, 20 * PERIOD)
    assert pce == pytest.approx(100 * 1e-3 * 2.5 / (1.4 * 5e-3 / 2), rel=1e-4)


def test_pce_fails_when_power_flows_out_of_the_pin():
    time = grid(0, 20)
    vin = 1.4 * np.sin(OMEGA * time)
    with pytest.raises(measure.MeasureError):
        measure.pce_percent(time, vin, -5e-3 * np.sin(OMEGA * time), np.full_like(time, 2.5),
                            1e-3, 0.0, 20 * PERIOD)


# conduction windows and reverse charge

VOUT = 2.5
P_WINDOW = (0.15, 0.35)
N_WINDOW = (0.65, 0.85)


def gates(time, skip_n=(), extra_p=()):
    cycles = int(np.ceil(time[-1] / PERIOD)) + 1
    n_height = [0.0 if k in skip_n else VOUT for k in range(cycles)]
    extra = [VOUT if k in extra_p else 0.0 for k in range(cycles)]
    gn = trapezoids(time, [(N_WINDOW[0], N_WINDOW[1], n_height)])
    gp = VOUT - trapezoids(time, [(P_WINDOW[0], P_WINDOW[1], VOUT), (0.45, 0.5, extra)])
    return gn, gp


def pin_current(time, forward_p=4e-3, reverse_p=1e-3, forward_n=6e-3, reverse_n=0.5e-3):
    return trapezoids(time, [
        (0.18, 0.30, forward_p), (0.31, 0.33, -np.asarray(reverse_p)),
        (0.68, 0.80, -np.asarray(forward_n)), (0.81, 0.83, reverse_n),
        (0.40, 0.60, 9e-3), (0.90, 0.95, -7e-3)])


def test_conduction_charge_splits_forward_and_reverse_per_switch():
    time = grid(0, 4)
    gn, gp = gates(time)
    current = pin_current(time)
    vout = np.full_like(time, VOUT)
    bounds = PERIOD * np.arange(5)
    forward_n, reverse_n = measure.conduction_charge(time, current, gn, vout, bounds, "n")
    forward_p, reverse_p = measure.conduction_charge(time, current, gp, vout, bounds, "p")
    assert forward_n == pytest.approx(np.full(4, pulse_charge(0.68, 0.80, 6e-3)), rel=1e-6)
    assert reverse_n == pytest.approx(np.full(4, pulse_charge(0.81, 0.83, 0.5e-3)), rel=1e-6)
    assert forward_p == pytest.approx(np.full(4, pulse_charge(0.18, 0.30, 4e-3)), rel=1e-6)
    assert reverse_p == pytest.approx(np.full(4, pulse_charge(0.31, 0.33, 1e-3)), rel=1e-6)


def test_conduction_charge_splits_a_window_edge_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    gate = np.array([0.0, 0.0, 4.0, 4.0, 0.0])
    vout = np.full(5, 2.0)
    forward, reverse = measure.conduction_charge(time, -current, gate, vout, np.array([0.0, 4.0]), "n")
    assert forward == pytest.approx([2.8])
    assert reverse == pytest.approx([0.0])
    forward, reverse = measure.conduction_charge(time, current, vout - gate, vout, np.array([0.0, 4.0]), "p")
    assert forward == pytest.approx([2.8])
    assert reverse == pytest.approx([0.0])


def test_conduction_window_opens_below_mid_rail():
    time = grid(0, 4)
    gn, gp = gates(time)
    vout = np.full_like(time, VOUT)
    bounds = PERIOD * np.arange(5)
    current = pin_current(time)
    low_n = 0.4 * gn
    low_p = VOUT - 0.4 * (VOUT - gp)
    assert np.max(low_n) < 0.5 * VOUT
    assert np.min(low_p) > 0.5 * VOUT
    assert measure.conduction_charge(time, current, low_n, vout, bounds, "n")[0] == pytest.approx(
        np.full(4, pulse_charge(0.68, 0.80, 6e-3)), rel=1e-6)
    assert measure.conduction_charge(time, current, low_p, vout, bounds, "p")[1] == pytest.approx(
        np.full(4, pulse_charge(0.31, 0.33, 1e-3)), rel=1e-6)
    nearly_off = 0.12 * gn
    assert np.all(measure.conduction_charge(time, current, nearly_off, vout, bounds, "n")[0] == 0.0)


def test_conduction_charge_splits_a_sign_change_between_samples():
    time = np.array([0.0, 1.0])
    current = np.array([-1.0, 3.0])
    gate = np.zeros(2)
    vout = np.full(2, 2.0)
    forward, reverse = measure.conduction_charge(time, current, gate, vout, np.array([0.0, 1.0]), "p")
    assert forward == pytest.approx([1.125])
    assert reverse == pytest.approx([0.125])


def test_reverse_percent_picks_the_worse_switch_in_either_order():
    n = (np.array([100.0, 100.0]), np.array([2.0, 3.0]))
    p = (np.array([100.0, 100.0]), np.array([4.0, 1.0]))
    assert measure.reverse_percent(n, p) == pytest.approx(4.0)
    assert measure.reverse_percent(p, n) == pytest.approx(4.0)
    n_worse = (n[0], np.array([6.0, 3.0]))
    assert measure.reverse_percent(n_worse, p) == pytest.approx(6.0)
    assert measure.reverse_percent(p, n_worse) == pytest.approx(6.0)


def test_reverse_percent_picks_the_worst_cycle_first_or_last():
    forward = np.array([80.0, 100.0, 100.0])
    assert measure.reverse_percent((forward, np.array([4.0, 1.0, 1.0]))) == pytest.approx(5.0)
    assert measure.reverse_percent((forward[::-1], np.array([1.0, 1.0, 4.0]))) == pytest.approx(5.0)


def test_reverse_percent_of_waveforms_with_one_bad_cycle():
    time = grid(0, 4)
    gn, gp = gates(time)
    vout = np.full_like(time, VOUT)
    bounds = PERIOD * np.arange(5)
    for bad in (0, 3):
        reverse_n = [0.5e-3] * 4
        reverse_n[bad] = 2e-3
        current = pin_current(time, reverse_n=reverse_n)
        n = measure.conduction_charge(time, current, gn, vout, bounds, "n")
        p = measure.conduction_charge(time, current, gp, vout, bounds, "p")
        expected = 100 * pulse_charge(0.81, 0.83, 2e-3) / pulse_charge(0.68, 0.80, 6e-3)
        assert measure.reverse_percent(n, p) == pytest.approx(expected, rel=1e-6)


def test_reverse_percent_fails_without_forward_charge():
    with pytest.raises(measure.MeasureError):
        measure.reverse_percent((np.array([100.0, 0.0]), np.array([1.0, 0.0])))


def test_missed_cycles_counts_missing_and_extra_pulses():
    time = grid(0, 5)
    vout = np.full_like(time, VOUT)
    bounds = PERIOD * np.arange(6)
    gn, gp = gates(time)
    assert measure.missed_cycles(time, gn, gp, vout, bounds) == 0
    gn, gp = gates(time, skip_n=(1,))
    assert measure.missed_cycles(time, gn, gp, vout, bounds) == 1
    gn, gp = gates(time, skip_n=(1,), extra_p=(3,))
    assert measure.missed_cycles(time, gn, gp, vout, bounds) == 2
    gn, gp = gates(time, skip_n=(3,), extra_p=(3,))
    assert measure.missed_cycles(time, gn, gp, vout, bounds) == 1


def test_missed_cycles_sees_a_retrigger_under_mid_rail():
    time = grid(0, 5)
    vout = np.full_like(time, VOUT)
    bounds = PERIOD * np.arange(6)
    gn, gp = gates(time)
    retrigger = trapezoids(time, [(0.40, 0.45, [0.0, 0.0, 1.0, 0.0, 0.0, 0.0])])
    assert measure.missed_cycles(time, gn + retrigger, gp, vout, bounds) == 1
    assert measure.missed_cycles(time, gn, gp - retrigger, vout, bounds) == 1
    assert measure.missed_cycles(time, gn + 0.3 * retrigger, gp, vout, bounds) == 0


# settling, ripple and drift

def steady(cycles=20, peak=1.4, drift=0.0, ripple=0.04):
    time = grid(0, cycles)
    vin = peak * np.sin(OMEGA * time)
    vout = 2.5 * (1 + drift * time / time[-1]) + 0.5 * ripple * np.cos(OMEGA * time)
    su = np.zeros_like(time)
    return time, vin, vout, su, PERIOD * np.arange(cycles + 1)


def test_settle_faults_pass_a_steady_window():
    time, vin, vout, su, bounds = steady()
    assert measure.settle_faults(time, vin, vout, su, bounds, 1.4) == []


@pytest.mark.parametrize("peak, failing", [(1.4 * 1.006, True), (1.4 * 1.004, False),
                                           (1.4 * 0.994, True), (1.4 * 0.996, False)])
def test_settle_faults_on_the_vin_peak(peak, failing):
    time, vin, vout, su, bounds = steady(peak=peak)
    faults = measure.settle_faults(time, vin, vout, su, bounds, 1.4)
    assert bool(faults) == failing


@pytest.mark.parametrize("drift, failing", [(0.0006, True), (-0.0006, True), (0.0004, False),
                                            (-0.0004, False)])
def test_settle_faults_on_vout_drift(drift, failing):
    time, vin, vout, su, bounds = steady(drift=drift)
    faults = measure.settle_faults(time, vin, vout, su, bounds, 1.4)
    assert bool(faults) == failing


def test_settle_faults_when_su_rises_inside_the_window():
    time, vin, vout, su, bounds = steady()
    su[len(su) // 2] = 2.5
    assert any("su" in fault for fault in measure.settle_faults(time, vin, vout, su, bounds, 1.4))


def test_drift_size_and_sign():
    for drift in (0.002, -0.002):
        time, vin, vout, su, bounds = steady(drift=drift)
        assert measure.drift(time, vout, bounds) == pytest.approx(drift, rel=0.02)


def window_amplitude(change=0.0, swing=0.0, step_at=None, cycles=20):
    """An emf amplitude of 0.45 V over a window, ramped by change, with a slow swing of
    relative amplitude swing, or stepped by change at step_at cycles."""
    time = grid(0, cycles)
    amplitude = 0.45 * (1 + swing * np.cos(2 * np.pi * time / (cycles * PERIOD)))
    if step_at is None:
        amplitude = amplitude * (1 + change * time / time[-1])
    else:
        amplitude = amplitude * (1 + change * (time >= step_at * PERIOD))
    return time, amplitude, PERIOD * np.arange(cycles + 1)


def test_amplitude_faults_pass_a_still_emf():
    time, amplitude, bounds = window_amplitude()
    assert measure.amplitude_faults(time, amplitude, bounds) == []


@pytest.mark.parametrize("change, failing", [(0.0006, True), (-0.0006, True), (0.0004, False),
                                             (-0.0004, False)])
def test_amplitude_faults_on_a_ramp_of_either_sign(change, failing):
    time, amplitude, bounds = window_amplitude(change=change)
    faults = measure.amplitude_faults(time, amplitude, bounds)
    assert bool(faults) == failing
    if failing:
        assert "0.060%" in faults[0]


def test_amplitude_faults_see_a_swing_that_a_line_fit_misses():
    time, amplitude, bounds = window_amplitude(swing=0.0004)
    assert abs(measure.drift(time, amplitude, bounds)) < 0.0005
    assert measure.amplitude_faults(time, amplitude, bounds) != []
    time, amplitude, bounds = window_amplitude(swing=0.0002)
    assert measure.amplitude_faults(time, amplitude, bounds) == []


@pytest.mark.parametrize("step_at", [1.5, 18.5])
def test_amplitude_faults_see_a_step_early_or_late(step_at):
    time, amplitude, bounds = window_amplitude(change=-0.001, step_at=step_at)
    assert measure.amplitude_faults(time, amplitude, bounds) != []


def test_amplitude_faults_look_inside_the_window_only():
    time, amplitude, bounds = window_amplitude(change=0.01, step_at=0.5)
    assert measure.amplitude_faults(time, amplitude, bounds[1:]) == []
    assert measure.amplitude_faults(time, amplitude, bounds) != []


def test_ripple_is_the_largest_peak_to_peak_of_a_cycle():
    time = grid(0, 4)
    bounds = PERIOD * np.arange(5)
    for swings in ([0.09, 0.05, 0.05, 0.05], [0.05, 0.05, 0.05, 0.09]):
        vout = 2.5 + trapezoids(time, [(0.3, 0.6, swings)])
        assert measure.ripple(time, vout, bounds) == pytest.approx(0.09, rel=1e-9)


def test_values_at_moments_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.values_at(time, np.array([0.0, 2.0, 6.0]), [0.25, 1.5]) == pytest.approx([0.5, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, np.zeros(3), [2.5])
    with pytest.raises(measure.MeasureError):
        measure.values_at(time, np.zeros(3), [])


@pytest.mark.parametrize("phase", [0.3, -0.3, 3.1, -3.1])
def test_phase_at_the_moments_of_a_cosine(phase):
    moments = PERIOD * np.arange(10) + 0.05 * PERIOD
    expected = math.remainder(phase + 2 * math.pi * 0.05, 2 * math.pi)
    assert measure.phase_at(moments, FREQUENCY, phase) == pytest.approx(expected, abs=1e-9)


def test_phase_at_averages_on_the_circle_and_refuses_a_spread():
    moments = np.array([0.49, 0.51]) * PERIOD
    assert abs(measure.phase_at(moments, FREQUENCY)) == pytest.approx(math.pi, abs=1e-9)
    assert measure.phase_at(np.array([-0.01, 0.01]) * PERIOD, FREQUENCY) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_at(np.array([0.0, 0.5]) * PERIOD, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        measure.phase_at([], FREQUENCY)


def test_cycle_peaks_follow_each_cycle():
    time = grid(0, 3)
    bounds = PERIOD * np.arange(4)
    envelope = np.array([1.0, 1.2, 1.1])[np.clip(np.floor(time / PERIOD).astype(int), 0, 2)]
    vin = envelope * np.sin(OMEGA * time)
    assert measure.cycle_peaks(time, vin, bounds) == pytest.approx([1.0, 1.2, 1.1], rel=1e-3)


# input capacitance

@pytest.mark.parametrize("capacitance", [12e-12, -12e-12])
def test_input_capacitance_from_the_fundamental(capacitance):
    time = grid(0, 20)
    vin = 1.4 * np.sin(OMEGA * time)
    iin = (vin / 300.0 + capacitance * 1.4 * OMEGA * np.cos(OMEGA * time)
           + 2e-3 * np.sin(3 * OMEGA * time + 0.5))
    bounds = PERIOD * np.arange(21)
    assert measure.input_capacitance(time, vin, iin, bounds) == pytest.approx(capacitance, rel=1e-3)


# start-up

def test_t90_of_an_exponential_rise():
    time = np.linspace(0, 40e-6, 20001)
    vout = 2.2 * (1 - np.exp(-time / 3.5e-6))
    assert measure.t90(time, vout, 2.2) == pytest.approx(3.5e-6 * math.log(10), rel=1e-4)


def test_t90_is_none_when_vout_stays_short():
    time = np.linspace(0, 10e-6, 1001)
    vout = 2.2 * (1 - np.exp(-time / 10e-6))
    assert measure.t90(time, vout, 2.2) is None


def startup_waveforms(release_at=12e-6, high_at_end=False, chatter=False):
    time = np.linspace(0, 20e-6, 40001)
    vout = 2.2 * (1 - np.exp(-time / 3.5e-6))
    if high_at_end:
        return time, vout.copy(), vout
    fall = np.interp(time, [release_at, release_at + 5e-9], [1.0, 0.0])
    if chatter:
        fall = np.maximum(fall, np.interp(time, [14e-6, 14e-6 + 5e-9, 15e-6, 15e-6 + 5e-9],
                                          [0.0, 1.0, 1.0, 0.0], left=0, right=0))
    return time, vout * fall, vout


def test_release_time_and_level():
    time, su, vout = startup_waveforms()
    moment, level = measure.release(time, su, vout)
    assert moment == pytest.approx(12e-6 + 2.5e-9, abs=1e-9)
    assert level == pytest.approx(2.2 * (1 - math.exp(-12 / 3.5)), rel=1e-3)


def test_release_is_the_first_fall_of_su():
    time, su, vout = startup_waveforms(chatter=True)
    moment, _ = measure.release(time, su, vout)
    assert moment == pytest.approx(12e-6 + 2.5e-9, abs=1e-9)


def test_release_ignores_su_before_it_has_risen():
    time, su, vout = startup_waveforms()
    su = np.where(time < 1e-6, 0.0, su)
    moment, _ = measure.release(time, su, vout)
    assert moment == pytest.approx(12e-6 + 2.5e-9, abs=1e-9)


def test_release_is_none_while_su_stays_high():
    time, su, vout = startup_waveforms(high_at_end=True)
    assert measure.release(time, su, vout) is None


def test_release_is_none_when_su_never_rose():
    time, _, vout = startup_waveforms()
    assert measure.release(time, np.zeros_like(time), vout) is None


def test_relapse_finds_su_rising_again():
    time, su, vout = startup_waveforms(chatter=True)
    assert measure.relapse(time, su, vout, 12.1e-6) == pytest.approx(14e-6 + 2.5e-9, abs=1e-9)
    time, su, vout = startup_waveforms()
    assert measure.relapse(time, su, vout, 12.1e-6) is None


@pytest.mark.parametrize("first, second, largest", [(-0.045, 0.030, -0.045), (0.030, -0.045, -0.045),
                                                    (0.045, -0.030, 0.045), (-0.030, 0.045, 0.045)])
def test_largest_cycle_gap_keeps_its_sign_in_either_order(first, second, largest):
    time = grid(0, 10)
    cycle = np.floor(time / PERIOD)
    gap = (0.1 * np.sin(OMEGA * time) + first * (cycle == 3) + second * (cycle == 5)
           + 0.3 * (cycle == 0))
    reference = np.full_like(time, 0.6)
    bounds = PERIOD * np.arange(2, 9)
    assert measure.largest_cycle_gap(time, reference + gap, reference, bounds) == pytest.approx(largest, rel=1e-3)


def test_cycles_between_take_the_crossings_inside():
    time = grid(0, 10)
    bounds = measure.cycles_between(time, np.sin(OMEGA * time), 2.5 * PERIOD, 7.5 * PERIOD, 0.1)
    assert bounds == pytest.approx(PERIOD * np.arange(3, 8), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(time, np.sin(OMEGA * time), 2.5 * PERIOD, 3.5 * PERIOD, 0.1)


def bump(time, centre, width=0.5e-6):
    return np.exp(-((time - centre) / width) ** 2)


def cold_run(release_at=12e-6, chatter=False, final=2.2, skip_n=(), stop=20e-6):
    """A cold run that rises to final with time constant 3.5 us and switches after release."""
    time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    vout = final * (1 - np.exp(-time / 3.5e-6))
    if release_at is None:
        su = vout.copy()
    else:
        su = vout * np.interp(time, [release_at, release_at + 5e-9], [1.0, 0.0])
    if chatter:
        su = np.maximum(su, vout * np.interp(time, [14e-6, 14e-6 + 5e-9, 15e-6, 15e-6 + 5e-9],
                                             [0.0, 1.0, 1.0, 0.0], left=0, right=0))
    switched = time >= (release_at + 2.5e-9 if release_at is not None else np.inf)
    gn, gp = gates(time, skip_n=skip_n)
    carrier = 0.08 * np.sin(OMEGA * time)
    gap_n = carrier + 0.3 * bump(time, 0.5e-6) - 0.045 * bump(time, 6e-6) + 0.030 * bump(time, 9e-6)
    gap_p = carrier + 0.3 * bump(time, 0.5e-6) - 0.030 * bump(time, 6e-6) + 0.045 * bump(time, 9e-6)
    return {"time": time, "v(vin)": 1.2 * np.sin(OMEGA * time), "v(vout)": vout, "v(xdut.su)": su,
            "v(xdut.xcore.gn)": np.where(switched, gn, 0.55), "v(xdut.xcore.gp)": np.where(switched, gp, 1.4),
            "v(xdut.vgnr)": 0.55 - gap_n, "v(xdut.vgpr)": 1.4 - gap_p}


def end_bounds(columns, cycles=5):
    return measure.cycle_bounds(columns["time"], columns["v(vin)"], cycles, 0.6)


def fault_list(columns, final=2.2, released=None, check_end=True):
    if released is None:
        released = measure.release(columns["time"], columns["v(xdut.su)"], columns["v(vout)"])
    return measure.startup_faults(columns["time"], columns["v(vout)"], columns["v(xdut.su)"],
                                  columns["v(xdut.xcore.gn)"], columns["v(xdut.xcore.gp)"], final,
                                  end_bounds(columns), released, check_end=check_end)


def test_startup_faults_pass_a_clean_start():
    assert fault_list(cold_run()) == []


@pytest.mark.parametrize("columns, final, reason", [
    (cold_run(release_at=None), 2.2, "did not release"),
    (cold_run(chatter=True), 2.2, "rose again at 14.00"),
    (cold_run(final=2.0), 2.2, "-9.4"),
    (cold_run(final=2.2), 2.0, "+9.6"),
    (cold_run(final=1.9), 2.2, "never reached 90%"),
    (cold_run(skip_n=(268,)), 2.2, "missed 1 of the last 5"),
], ids=["no release", "su rises again", "ends low", "ends high", "short of 90%", "gate misses a cycle"])
def test_startup_faults_name_the_reason(columns, final, reason):
    faults = fault_list(columns, final)
    assert any(reason in fault for fault in faults), faults


@pytest.mark.parametrize("final", [2.0, 2.3])
def test_startup_faults_leave_the_end_to_a_long_run(final):
    columns = cold_run(final=2.2, stop=13e-6)
    assert any("vout ends at" in fault for fault in fault_list(columns, final))
    assert fault_list(columns, final, check_end=False) == []


@pytest.mark.parametrize("run, reason", [({"chatter": True}, "rose again at 14.00"),
                                         ({"skip_n": (268,)}, "missed 1 of the last 5"),
                                         ({"final": 1.9}, "never reached 90%")])
def test_startup_faults_without_the_end_check_keep_the_others(run, reason):
    assert any(reason in fault for fault in fault_list(cold_run(**run), check_end=False))


def test_startup_faults_take_the_release_they_are_given(monkeypatch):
    columns = cold_run(chatter=True)
    found = measure.release(columns["time"], columns["v(xdut.su)"], columns["v(vout)"])

    def refused(*arguments):
        raise AssertionError("release() called inside startup_faults")

    monkeypatch.setattr(measure, "release", refused)
    assert any("rose again at 14.00" in fault for fault in fault_list(columns, released=found))
    assert fault_list(columns, released=(15.5e-6, 2.0)) == []


def test_startup_post_finds_the_release_once(tmp_path, monkeypatch):
    startup_folder(tmp_path)
    calls = []
    original = measure.release

    def counted(*arguments, **keywords):
        calls.append(1)
        return original(*arguments, **keywords)

    monkeypatch.setattr(measure, "release", counted)
    assert post.main(["startup", str(tmp_path)]) == 0
    assert len(calls) == 1


# start-up levels

def level_ramps(release=1.9, back=1.7, down_first=False, chatter=False):
    """vout ramped from 0 to 2.6 V and down to 1.2 V, or from 2.6 V down to 1.2 V and back,
    with su at vout while start-up holds."""
    time = np.linspace(0.0, 820e-6, 82001)
    if down_first:
        vout = np.interp(time, [0.0, 280e-6, 300e-6, 580e-6], [2.6, 1.2, 1.2, 2.6])
        up = time > 290e-6
    else:
        vout = np.interp(time, [0.0, 520e-6, 540e-6, 820e-6], [0.0, 2.6, 2.6, 1.2])
        up = time < 530e-6
    held = np.where(up, vout < release, vout < back)
    if chatter:
        held |= (vout > 2.2) & (vout < 2.25) & up
    return time, vout, np.where(held, vout, 0.0)


@pytest.mark.parametrize("down_first", [False, True], ids=["up first", "down first"])
def test_trip_levels_of_a_slow_ramp(down_first):
    time, vout, su = level_ramps(down_first=down_first)
    release, back = measure.trip_levels(time, vout, su)
    assert release == pytest.approx(1.9, abs=1e-3)
    assert back == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("release, back", [(1.95, 1.65), (1.65, 1.62)])
def test_trip_levels_keep_release_and_return_apart(release, back):
    time, vout, su = level_ramps(release=release, back=back)
    assert measure.trip_levels(time, vout, su) == pytest.approx((release, back), abs=1e-3)


def test_trip_levels_fail_on_chatter_or_no_release():
    time, vout, su = level_ramps(chatter=True)
    with pytest.raises(measure.MeasureError):
        measure.trip_levels(time, vout, su)
    with pytest.raises(measure.MeasureError):
        measure.trip_levels(time, vout, vout.copy())


def test_trip_levels_fail_when_su_falls_on_the_way_down():
    time, vout, su = level_ramps()
    late = np.where(time > 600e-6, 0.0, vout)
    with pytest.raises(measure.MeasureError):
        measure.trip_levels(time, vout, np.where(time < 530e-6, vout, late))


def levels_folder(folder, **ramps):
    time, vout, su = level_ramps(**ramps)
    write_wrdata(folder / "levels.txt", {"time": time, "v(vout)": vout, "v(su)": su})
    return folder


def test_levels_post_prints_both_levels(tmp_path, capsys):
    levels_folder(tmp_path)
    assert post.main(["levels", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["release_v"] == pytest.approx(1.9, abs=1e-3)
    assert printed["return_v"] == pytest.approx(1.7, abs=1e-3)
    assert printed["hysteresis_mv"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("transform", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("v(su)", "v(sub)")] + lines[1:],
    lambda lines: lines[:900] + [lines[900].replace("e", "x", 1)] + lines[901:],
    lambda lines: lines[:1] + lines[1:40000],
], ids=["no rows", "missing column", "not numeric", "cut before the return"])
def test_levels_post_fails_on_garbled_data(tmp_path, transform):
    levels_folder(tmp_path)
    path = tmp_path / "levels.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(transform(lines)))
    assert post.main(["levels", str(tmp_path)]) == 1


def test_levels_post_fails_without_data(tmp_path):
    assert post.main(["levels", str(tmp_path)]) == 1


def test_nan_input_fails():
    time = grid(0, 2)
    signal = np.sin(OMEGA * time)
    signal[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.rising_crossings(time, signal)


# reading and post-processing

def test_reader_takes_genuine_ngspice_output():
    # written by ngspice from tests/cases/wrdata_sample.sp
    data = post.read_wrdata(os.path.join(CASES, "wrdata_sample.txt"),
                            ["time", "v(vin)", "i(vpin)", "v(xdut.su)"])
    assert len(data["time"]) > 10
    assert data["v(vin)"].max() == pytest.approx(1.4, rel=1e-3)
    assert data["i(vpin)"] == pytest.approx(data["v(vin)"] / 2e3, rel=1e-6, abs=1e-12)
    assert data["v(xdut.su)"] == pytest.approx(data["v(vin)"] / 2, rel=1e-6, abs=1e-12)


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15s}" for name in names) + " \n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")


def write_setup(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")


def doubler_columns(peak=1.4, cycles=22.25, lag=0.0):
    time = grid(-0.5, cycles)
    vin = peak * np.sin(OMEGA * time - lag)
    vout = 2.5 + 0.03 * np.cos(OMEGA * time)
    gn, gp = gates(time)
    gn = gn * vout / VOUT
    gp = gp * vout / VOUT
    current = pin_current(time)
    return {"time": time, "v(vin)": vin, "i(vpin)": current, "v(vout)": vout,
            "v(xdut.xcore.gn)": gn, "v(xdut.xcore.gp)": gp, "v(xdut.su)": np.zeros_like(time),
            "v(amplitude)": np.full_like(time, 0.42), "v(xdut.vd)": 1.3 + 0.5 * np.sin(OMEGA * time - lag),
            "i(lcoil)": 0.02 * np.cos(OMEGA * time - lag) + 1e-3 * np.sin(OMEGA * time - lag),
            "v(start_phase)": np.full_like(time, 0.2)}


def copy_log(folder, case="clean.log", name="run.log"):
    shutil.copy(os.path.join(LOGS, case), folder / name)


def doubler_folder(folder, columns=None, setup=None, log="clean.log"):
    copy_log(folder, log)
    write_wrdata(folder / "doubler.txt", columns if columns is not None else doubler_columns())
    write_setup(folder / "doubler_setup.txt",
                setup if setup is not None else {"vdd": 1.4, "iload": 0.001, "cycles_window": 20})
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_doubler_post_prints_every_figure(tmp_path, capsys):
    doubler_folder(tmp_path)
    assert post.main(["doubler", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    columns = doubler_columns()
    time = columns["time"]
    window = (time >= 2 * PERIOD - 1e-15) & (time <= 22 * PERIOD + 1e-15)
    power = np.trapezoid((columns["v(vin)"] * columns["i(vpin)"])[window], time[window]) / (20 * PERIOD)
    assert printed["vout_ratio"] == pytest.approx(2.5 / 2.8, rel=1e-5)
    assert printed["pce_pct"] == pytest.approx(100 * 1e-3 * 2.5 / power, rel=1e-4)
    assert printed["missed_cycles"] == 0
    reverse_p = pulse_charge(0.31, 0.33, 1e-3) / pulse_charge(0.18, 0.30, 4e-3)
    reverse_n = pulse_charge(0.81, 0.83, 0.5e-3) / pulse_charge(0.68, 0.80, 6e-3)
    assert printed["reverse_pct"] == pytest.approx(100 * max(reverse_p, reverse_n), rel=1e-4)
    assert printed["reverse_pc"] == pytest.approx(1e12 * pulse_charge(0.31, 0.33, 1e-3), abs=1e-3)
    assert printed["qn_pc"] == pytest.approx(1e12 * pulse_charge(0.68, 0.80, 6e-3), rel=1e-4)
    assert printed["qp_pc"] == pytest.approx(1e12 * pulse_charge(0.18, 0.30, 4e-3), rel=1e-4)
    assert printed["ripple_mv"] == pytest.approx(60.0, rel=1e-3)
    assert printed["valley_v"] == pytest.approx(2.47, rel=1e-5)
    assert printed["vin_peak"] == pytest.approx(1.4, rel=1e-4)
    assert printed["emf_mv"] == pytest.approx(420.0, rel=1e-6)
    assert printed["vout_drift_pct"] == pytest.approx(0.0, abs=1e-4)
    phase = np.exp(-1j * OMEGA * time[window])
    admittance = (np.sum(columns["i(vpin)"][window] * phase)
                  / np.sum(columns["v(vin)"][window] * phase))
    assert printed["cin_pf"] == pytest.approx(1e12 * admittance.imag / OMEGA, rel=1e-2)
    assert printed["start_vout_v"] == pytest.approx(2.53, abs=1e-4)
    assert printed["start_vd_v"] == pytest.approx(1.3, abs=1e-4)
    assert printed["start_coil_ma"] == pytest.approx(20.0, abs=1e-3)
    assert printed["start_phase_deg"] == pytest.approx(math.degrees(0.2), abs=0.01)


@pytest.mark.parametrize("lag", [0.1, -0.1])
def test_doubler_post_gives_the_phase_by_which_vin_lags_the_emf(tmp_path, capsys, lag):
    doubler_folder(tmp_path, columns=doubler_columns(lag=lag))
    assert post.main(["doubler", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["start_phase_deg"] == pytest.approx(math.degrees(0.2 + lag), abs=0.01)
    assert printed["start_vd_v"] == pytest.approx(1.3, abs=1e-4)


def test_core_post_prints_the_window_figures_without_an_emf(tmp_path, capsys):
    columns = {name: value for name, value in doubler_columns().items() if name in post.CORE_COLUMNS}
    columns["v(source)"] = columns["v(vin)"]
    write_wrdata(tmp_path / "core.txt", columns)
    write_setup(tmp_path / "core_setup.txt", {"vdd": 1.4, "iload": 0.001, "cycles_window": 20})
    copy_log(tmp_path)
    assert post.main(["core", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    reverse_p = pulse_charge(0.31, 0.33, 1e-3) / pulse_charge(0.18, 0.30, 4e-3)
    reverse_n = pulse_charge(0.81, 0.83, 0.5e-3) / pulse_charge(0.68, 0.80, 6e-3)
    assert printed["reverse_pct"] == pytest.approx(100 * max(reverse_p, reverse_n), rel=1e-4)
    assert printed["vout_ratio"] == pytest.approx(2.5 / 2.8, rel=1e-5)
    assert "emf_mv" not in printed
    os.remove(tmp_path / "core.txt")
    assert post.main(["core", str(tmp_path)]) == 1


def test_doubler_post_withholds_figures_off_the_vin_target(tmp_path, capsys):
    doubler_folder(tmp_path, columns=doubler_columns(peak=1.42))
    assert post.main(["doubler", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {}
    assert "vin peak" in output


def test_doubler_post_withholds_figures_while_su_is_high(tmp_path, capsys):
    columns = doubler_columns()
    columns["v(xdut.su)"] = columns["v(vout)"].copy()
    doubler_folder(tmp_path, columns=columns)
    assert post.main(["doubler", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {}


def garble(folder, transform):
    path = folder / "doubler.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(transform(lines)))


@pytest.mark.parametrize("transform", [
    lambda lines: lines[:1],
    lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:],
    lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1]) + "\n"] + lines[501:],
    lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1] + ["nan"]) + "\n"] + lines[501:],
    lambda lines: [lines[0].replace("v(xdut.xcore.gp)", "v(xdut.xcore.gq)")] + lines[1:],
    lambda lines: [lines[0].replace("v(start_phase)", "v(start_phasf)")] + lines[1:],
    lambda lines: lines[:1] + lines[1:3000],
    lambda lines: lines[:1] + lines[1:500][::-1] + lines[500:],
], ids=["no rows", "not numeric", "short row", "nan", "missing column", "missing start column",
        "too few cycles", "time runs back"])
def test_doubler_post_fails_on_garbled_data(tmp_path, transform):
    doubler_folder(tmp_path)
    garble(tmp_path, transform)
    assert post.main(["doubler", str(tmp_path)]) == 1


def test_reader_rejects_nan(tmp_path):
    columns = doubler_columns()
    columns["v(vout)"][100] = np.nan
    write_wrdata(tmp_path / "doubler.txt", columns)
    with pytest.raises(post.InputError):
        post.read_wrdata(str(tmp_path / "doubler.txt"), post.DOUBLER_COLUMNS)


def test_doubler_post_fails_on_missing_files(tmp_path):
    assert post.main(["doubler", str(tmp_path)]) == 1
    doubler_folder(tmp_path)
    os.remove(tmp_path / "doubler.txt")
    assert post.main(["doubler", str(tmp_path)]) == 1


@pytest.mark.parametrize("setup", [{"vdd": 1.4, "iload": 0.001},
                                   {"vdd": "1.4x", "iload": 0.001, "cycles_window": 20}])
def test_doubler_post_fails_on_a_bad_setup(tmp_path, setup):
    doubler_folder(tmp_path, setup=setup)
    assert post.main(["doubler", str(tmp_path)]) == 1


def test_post_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["doubler"]) != 0
    assert post.main(["unknown", "."]) != 0


def startup_folder(folder, peak=1.2, passive=0, emf_change=0.0, log="clean.log", check_end=1, **run):
    time = grid(-0.5, 22.25)
    copy_log(folder, log)
    write_wrdata(folder / "startup_level.txt", {
        "time": time, "v(vin)": peak * np.sin(OMEGA * time),
        "v(vout)": 2.2 + 0.005 * np.cos(OMEGA * time), "v(xdut.su)": np.zeros_like(time),
        "v(amplitude)": 0.16 * (1 + emf_change * time / time[-1]),
        "v(xdut.vd)": 1.1 + 0.4 * np.sin(OMEGA * time), "i(lcoil)": 0.015 * np.cos(OMEGA * time),
        "v(start_phase)": np.full_like(time, -0.02)})
    write_wrdata(folder / "startup_run.txt", cold_run(**run))
    write_setup(folder / "startup_setup.txt",
                {"vdd": 1.2, "cycles_window": 20, "cycles_check": 5, "passive": passive,
                 "check_end": check_end})
    return folder


def test_startup_post_prints_t90_and_release(tmp_path, capsys):
    startup_folder(tmp_path)
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["final_v"] == pytest.approx(2.2, rel=1e-5)
    assert printed["t90_us"] == pytest.approx(3.5 * math.log(10), rel=1e-3)
    assert printed["release_us"] == pytest.approx(12.0025, rel=1e-4)
    assert printed["release_v"] == pytest.approx(2.2 * (1 - math.exp(-12 / 3.5)), rel=1e-3)
    assert printed["gn_track_mv"] == pytest.approx(-45.0, rel=0.01)
    assert printed["gp_track_mv"] == pytest.approx(45.0, rel=0.01)
    assert printed["end_v"] == pytest.approx(2.2 * (1 - math.exp(-19.8 / 3.5)), rel=1e-3)
    assert printed["vin_peak"] == pytest.approx(1.2, rel=1e-4)
    assert printed["emf_mv"] == pytest.approx(160.0, rel=1e-6)
    assert printed["start_vout_v"] == pytest.approx(2.205, abs=1e-4)
    assert printed["start_vd_v"] == pytest.approx(1.1, abs=1e-4)
    assert printed["start_coil_ma"] == pytest.approx(15.0, abs=1e-3)
    assert printed["start_phase_deg"] == pytest.approx(math.degrees(-0.02), abs=0.01)


def test_startup_post_withholds_t90_without_release(tmp_path, capsys):
    startup_folder(tmp_path, release_at=None)
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert "t90_us" not in printed and "release_us" not in printed


@pytest.mark.parametrize("run", [{"chatter": True}, {"final": 2.0}, {"skip_n": (268,)}],
                         ids=["su rises again", "ends low", "gate misses a cycle"])
def test_startup_post_withholds_t90_after_a_faulty_start(tmp_path, capsys, run):
    startup_folder(tmp_path, **run)
    assert post.main(["startup", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "release_us" in figures(output) and "t90_us" not in figures(output)
    assert "no t90 figure" in output


def test_startup_post_withholds_figures_off_the_vin_target(tmp_path, capsys):
    startup_folder(tmp_path, peak=1.23)
    assert post.main(["startup", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {}


def test_startup_post_fails_on_a_missing_run(tmp_path):
    startup_folder(tmp_path)
    os.remove(tmp_path / "startup_run.txt")
    assert post.main(["startup", str(tmp_path)]) == 1


def test_startup_post_fails_without_the_replica_columns(tmp_path):
    startup_folder(tmp_path)
    path = tmp_path / "startup_run.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0].replace("v(xdut.vgpr)", "v(xdut.vgpx)") + "".join(lines[1:]))
    assert post.main(["startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("left_out", ["cycles_check", "passive", "check_end"])
def test_startup_post_fails_on_a_setup_without_a_key(tmp_path, left_out):
    startup_folder(tmp_path)
    setup = {"vdd": 1.2, "cycles_window": 20, "cycles_check": 5, "passive": 0, "check_end": 1}
    del setup[left_out]
    write_setup(tmp_path / "startup_setup.txt", setup)
    assert post.main(["startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("check_end, printed", [(0, True), (1, False)])
def test_startup_post_checks_the_end_of_a_long_run_only(tmp_path, capsys, check_end, printed):
    startup_folder(tmp_path, check_end=check_end, stop=13e-6)
    assert post.main(["startup", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert ("t90_us" in figures(output)) == printed
    if printed:
        assert figures(output)["t90_us"] == pytest.approx(3.5 * math.log(10), rel=1e-3)
    else:
        assert "vout ends at" in output


def test_startup_post_prints_the_passive_plateau(tmp_path, capsys):
    startup_folder(tmp_path, passive=1, release_at=None, stop=60e-6)
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["passive_v"] == pytest.approx(2.2 * (1 - math.exp(-58.9 / 3.5)), rel=1e-4)
    assert abs(printed["passive_drift_pct"]) < 0.001
    assert "t90_us" not in printed and "release_us" not in printed


def test_startup_post_withholds_a_passive_figure_off_the_plateau(tmp_path, capsys):
    startup_folder(tmp_path, passive=1, release_at=None, stop=20e-6)
    assert post.main(["startup", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "passive_v" not in figures(output) and "drifts" in output


def test_startup_post_fails_when_su_falls_in_a_passive_run(tmp_path):
    startup_folder(tmp_path, passive=1, stop=60e-6)
    assert post.main(["startup", str(tmp_path)]) == 1


# refused windows and operating points

def test_doubler_post_withholds_figures_while_the_emf_moves(tmp_path, capsys):
    columns = doubler_columns()
    time = columns["time"]
    columns["v(amplitude)"] = 0.42 * (1 - 0.001 * time / time[-1])
    doubler_folder(tmp_path, columns=columns)
    assert post.main(["doubler", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {}
    assert "emf amplitude moves" in output


def test_startup_post_withholds_figures_while_the_emf_moves(tmp_path, capsys):
    startup_folder(tmp_path, emf_change=0.001)
    assert post.main(["startup", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {}
    assert "emf amplitude moves" in output


def test_logs_of_genuine_ngspice_runs():
    # written by ngspice from the decks beside them in tests/cases/logs
    clean = post.read_log(os.path.join(LOGS, "clean.log"))
    assert post.operating_point_faults(clean) == []
    assert post.operating_point_faults(post.read_log(os.path.join(LOGS, "fallback.log"))) == [
        "the operating point came from ngspice's transient fallback"]
    assert post.operating_point_faults(post.read_log(os.path.join(LOGS, "no_operating_point.log"))) == [
        "ngspice found no operating point"]


def core_folder(folder, log="clean.log"):
    columns = {name: value for name, value in doubler_columns().items() if name in post.CORE_COLUMNS}
    columns["v(source)"] = columns["v(vin)"]
    write_wrdata(folder / "core.txt", columns)
    write_setup(folder / "core_setup.txt", {"vdd": 1.4, "iload": 0.001, "cycles_window": 20})
    copy_log(folder, log)
    return folder


FOLDERS = {"doubler": doubler_folder, "core": core_folder, "startup": startup_folder}


@pytest.mark.parametrize("bench", sorted(FOLDERS))
@pytest.mark.parametrize("log", ["fallback.log", "no_operating_point.log"])
def test_post_refuses_a_run_without_its_own_operating_point(tmp_path, capsys, bench, log):
    FOLDERS[bench](tmp_path, log=log)
    assert post.main([bench, str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {}
    assert output.startswith("no figures: ")


@pytest.mark.parametrize("bench", sorted(FOLDERS))
def test_post_passes_a_clean_log(tmp_path, capsys, bench):
    FOLDERS[bench](tmp_path)
    assert post.main([bench, str(tmp_path)]) == 0
    assert "reverse_pct" in figures(capsys.readouterr().out) or bench == "startup"


@pytest.mark.parametrize("bench", sorted(FOLDERS))
@pytest.mark.parametrize("damage", ["missing", "empty", "not ngspice", "a folder"])
def test_post_fails_on_a_missing_or_unreadable_log(tmp_path, capsys, bench, damage):
    FOLDERS[bench](tmp_path)
    log = tmp_path / "run.log"
    os.remove(log)
    if damage == "empty":
        log.write_text("")
    elif damage == "not ngspice":
        log.write_text("stdbuf: failed to run command 'ngspice': No such file or directory\n")
    elif damage == "a folder":
        log.mkdir()
    assert post.main([bench, str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_post_reads_a_named_log(tmp_path, capsys):
    doubler_folder(tmp_path, log="fallback.log")
    copy_log(tmp_path, "clean.log", "ngspice.log")
    assert post.main(["doubler", str(tmp_path), str(tmp_path / "ngspice.log")]) == 0
    assert "pce_pct" in figures(capsys.readouterr().out)
    assert post.main(["doubler", str(tmp_path), str(tmp_path / "other.log")]) == 1
    assert post.main(["levels", str(tmp_path), str(tmp_path / "ngspice.log")]) == 2
