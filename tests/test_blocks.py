import math
import os

import numpy as np
import pytest

from kobnfc import blocks, measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases", "blocks")
VRAIL = 2.6
HALF = 0.5 * VRAIL


def ramp_and_step(start, slope, switch_time, rising_gate, stop=200e-9, step=0.05e-9):
    """vd ramping from start at slope (V/s), and a gate that switches at switch_time in 0.1 ns."""
    time = np.arange(0.0, stop + step / 2, step)
    vd = start + slope * time
    low, high = (0.0, VRAIL) if rising_gate else (VRAIL, 0.0)
    gate = np.interp(time, [switch_time - 0.05e-9, switch_time + 0.05e-9], [low, high])
    return time, vd, gate


def test_wave_ramp_takes_level_over_slope():
    wave = blocks.Wave(0.5)
    wave.hold(100e-9)
    end = wave.ramp(0.3, 1e6)
    assert end == pytest.approx(300e-9)
    assert wave.level == 0.3
    text = wave.source("vvd", "vd")
    assert text.startswith("vvd vd 0 pwl(")
    assert "3.000000000000e-07 0.300000" in text


def test_trip_level_of_falling_ramp():
    time, vd, gate = ramp_and_step(0.5, -5e6, 60e-9, True)
    assert blocks.trip_level(time, vd, gate, HALF, (0.0, 200e-9), True) == pytest.approx(0.2, abs=1e-4)


def test_trip_level_wrong_gate_edge_fails():
    time, vd, gate = ramp_and_step(0.5, -5e6, 60e-9, True)
    with pytest.raises(measure.MeasureError):
        blocks.trip_level(time, vd, gate, HALF, (0.0, 200e-9), False)


def test_ramp_delay_and_overdrive():
    # vd falls through 0.2 V at 40 ns, the gate rises 5 ns later
    time, vd, gate = ramp_and_step(0.4, -5e6, 45e-9, True)
    delay, overdrive = blocks.ramp_delay(time, vd, gate, HALF, (0.0, 200e-9), 0.2, -1, True)
    assert delay == pytest.approx(5e-9, abs=0.02e-9)
    assert overdrive == pytest.approx(0.025, abs=1e-4)


def test_ramp_delay_rising_vd():
    time, vd, gate = ramp_and_step(-0.2, 2e6, 70e-9, False)
    delay, overdrive = blocks.ramp_delay(time, vd, gate, HALF, (0.0, 200e-9), -0.1, 1, False)
    assert delay == pytest.approx(20e-9, abs=0.02e-9)
    assert overdrive == pytest.approx(0.04, abs=1e-4)


def test_ramp_delay_gate_before_trip_fails():
    time, vd, gate = ramp_and_step(0.4, -5e6, 30e-9, True)
    with pytest.raises(measure.MeasureError):
        blocks.ramp_delay(time, vd, gate, HALF, (0.0, 200e-9), 0.2, -1, True)


def test_ramp_delay_swapped_vd_direction_fails():
    time, vd, gate = ramp_and_step(0.4, -5e6, 45e-9, True)
    with pytest.raises(measure.MeasureError):
        blocks.ramp_delay(time, vd, gate, HALF, (0.0, 200e-9), 0.2, 1, True)


def test_delay_at_power_law_either_order():
    overdrives = np.array([0.002, 0.01, 0.05, 0.3])
    delays = 1e-9 * (overdrives / 0.01) ** -0.5
    assert blocks.delay_at(overdrives, delays, 0.02) == pytest.approx(1e-9 / math.sqrt(2.0), rel=1e-9)
    assert blocks.delay_at(overdrives[::-1], delays[::-1], 0.02) == pytest.approx(1e-9 / math.sqrt(2.0), rel=1e-9)


def test_delay_at_outside_range_fails():
    with pytest.raises(measure.MeasureError):
        blocks.delay_at([0.01, 0.05], [2e-9, 1e-9], 0.005)
    with pytest.raises(measure.MeasureError):
        blocks.delay_at([0.01], [2e-9], 0.01)


def test_switch_times_and_gate_edges():
    time = np.linspace(0.0, 100e-9, 2001)
    gate = np.interp(time, [10e-9, 11e-9, 30e-9, 31e-9], [0.0, VRAIL, VRAIL, 0.0])
    on, off = blocks.switch_times(time, gate, HALF, (0.0, 100e-9), True)
    assert on == pytest.approx(10.5e-9, abs=0.01e-9)
    assert off == pytest.approx(30.5e-9, abs=0.01e-9)
    assert blocks.gate_edges(time, gate, HALF, (0.0, 100e-9)) == (1, 1)
    with pytest.raises(measure.MeasureError):
        blocks.switch_times(time, gate, HALF, (0.0, 100e-9), False)


def test_drawn_charge_sign():
    time = np.linspace(0.0, 200e-9, 401)
    current = np.where(time < 100e-9, -1e-3, 0.0)
    assert blocks.drawn_charge(time, current, (0.0, 200e-9)) == pytest.approx(100e-12, rel=1e-2)


def test_on_resistance_both_switches():
    time = np.linspace(0.0, 200e-9, 401)
    first = time < 100e-9
    # n1: vd below vss, the current runs out of vd into the source
    vd = np.where(first, -0.01, -0.03)
    current = np.where(first, 1e-3, 3e-3) + 20e-6
    spans = ((70e-9, 99e-9), (170e-9, 199e-9))
    assert blocks.on_resistance(time, vd, current, *spans) == pytest.approx(10.0, rel=1e-6)
    # p1: vd above vout, the source drives current into vd
    vd = np.where(first, 2.61, 2.63)
    current = -np.where(first, 0.5e-3, 1.5e-3)
    assert blocks.on_resistance(time, vd, current, *spans) == pytest.approx(20.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        blocks.on_resistance(time, vd, -current, *spans)


def test_vd_slope():
    omega = 2.0 * math.pi * blocks.FREQUENCY
    assert blocks.vd_slope(1.3, 2.6, 1.4) == pytest.approx(omega * 1.4)
    assert blocks.vd_slope(1.3 + 0.6 * 1.4, 2.6, 1.4) == pytest.approx(omega * 1.4 * 0.8)
    with pytest.raises(measure.MeasureError):
        blocks.vd_slope(2.8, 2.6, 1.4)


def test_log_fault():
    assert blocks.log_fault("Doing analysis at TEMP = 27\nNo. of Data Rows : 12\n") is None
    assert blocks.log_fault("doAnalyses: TRAN:  Timestep too small\n")
    assert blocks.log_fault("tran simulation(s) aborted\n")
    assert blocks.log_fault("Error: RHS \"onoise_total\" invalid\n")


def test_inner_node_names():
    assert blocks.inner_node("X1 xcmpn_sense ibn vout vout sg13_hv_pmos\n", "xcmpn", "sense") == "xcore.xcmpn_sense"
    assert blocks.inner_node("xload sense ib rail vout sg13_hv_pmos\n", "xcmpn", "sense") == "xcore.xcmpn.sense"


def test_truncated_wrdata_fails():
    with pytest.raises(post.InputError):
        post.read_wrdata(os.path.join(CASES, "truncated_row.txt"), blocks.COMPARATOR_COLUMNS)


def test_missing_wrdata_fails():
    with pytest.raises(post.InputError):
        post.read_wrdata(os.path.join(CASES, "absent.txt"), blocks.COMPARATOR_COLUMNS)


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VRAIL", raising=False)
    with pytest.raises(post.InputError):
        blocks.environment()


def test_missing_cells():
    text = ".subckt core vd vout vss\n.ends core\n.SUBCKT bias vout vss ibn ibp isu bok ipg\n.ends bias\n"
    names = [os.path.basename(path) for path in blocks.missing_cells(text)]
    assert names == ["startup.spice", "power_good.spice"]


# vin's own capacitance

def test_vin_capacitance_adds_both_node_orders():
    path = os.path.join(os.path.dirname(__file__), "cases", "blocks", "top_cell.spice")
    assert blocks.vin_capacitance(path) == pytest.approx(5.0e-12)


def test_vin_capacitance_needs_a_wire_load():
    path = os.path.join(os.path.dirname(__file__), "cases", "blocks", "top_cell_bare.spice")
    with pytest.raises(post.InputError):
        blocks.vin_capacitance(path)


def test_vin_capacitance_of_the_product():
    assert blocks.vin_capacitance() == pytest.approx(4.9e-12)


def test_vin_capacitance_refuses_a_garbled_value():
    path = os.path.join(os.path.dirname(__file__), "cases", "blocks", "top_cell_garbled.spice")
    with pytest.raises(post.InputError):
        blocks.vin_capacitance(path)


def test_pump_capacitors_of_the_top_cell():
    path = os.path.join(os.path.dirname(__file__), "cases", "blocks", "top_cell.spice")
    assert blocks.top_capacitors(path)[1] == (1, pytest.approx(75.0), pytest.approx(75.0))
    assert blocks.top_capacitors()[1] == (119, pytest.approx(75.0), pytest.approx(75.0))
