import json
import math
import os
from dataclasses import replace

import numpy as np
import pytest

from kobnfc import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
PROVISIONAL = os.path.join(CASES, "model_tt.json")
GARBLED = os.path.join(CASES, "model_garbled.json")


@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(PROVISIONAL)


@pytest.fixture(scope="module")
def running(parameters):
    doubler = model.active_doubler(parameters, iload=1e-3)
    return model.steady_state(doubler, vdd=1.4, iload=1e-3)[0]


@pytest.fixture(scope="module")
def ideal():
    doubler = replace(model.ideal_doubler(g_load=0.0), i_dc=1e-3)
    return model.steady_state(doubler, vdd=1.4, iload=1e-3)[0]


# lossless start-up on the bench coil

def test_lossless_t90_detuned():
    assert model.lossless_t90(model.C_TUNED - model.DETUNING) == pytest.approx(12.2e-6, rel=0.03)


def test_lossless_t90_tuned():
    assert model.lossless_t90(model.C_TUNED) == pytest.approx(16.4e-6, rel=0.03)


# ideal diodes, no loss, 1 mA sink

def test_ideal_doubler_levels_vin(ideal):
    assert ideal.vin_peak == pytest.approx(1.4, rel=1e-4)


def test_ideal_doubler_is_lossless(ideal):
    assert ideal.pce_pct == pytest.approx(100.0, abs=0.1)


def test_ideal_doubler_carries_the_load_charge(ideal):
    charge = 1e-3 / model.FREQUENCY
    assert ideal.charge_p == pytest.approx(charge, rel=0.005)
    assert ideal.charge_n == pytest.approx(charge, rel=0.005)
    assert ideal.reverse_pct == 0.0


def test_ideal_doubler_droop_and_ripple(ideal):
    # c_in gives up the load charge once a cycle and cout carries the load between pulses
    charge = 1e-3 / model.FREQUENCY
    droop = charge / model.C_PUMP + charge / (2.0 * model.C_OUT)
    assert 2.0 * 1.4 - ideal.vout == pytest.approx(droop, rel=0.1)
    assert 0.75 * charge / model.C_OUT < ideal.ripple < charge / model.C_OUT


# running doubler on the provisional parameters

def test_loss_breakdown_closes(running):
    losses = sum(running.losses.values())
    assert losses == pytest.approx(running.power_in - running.power_load, rel=1e-3)
    assert abs(running.balance) < 5e-4 * running.power_in


def test_quiescent_and_gate_losses(parameters, running):
    assert running.losses["quiescent"] == pytest.approx(parameters.iq * running.vout, rel=1e-3)
    gate = (parameters.qgate_n + parameters.qgate_p) * model.FREQUENCY * running.vout
    assert running.losses["gate"] == pytest.approx(gate, rel=0.01)


def test_output_charge_balance(parameters, running):
    # p1 carries the load, the static current and both gate charges from vout
    charge = (1e-3 + parameters.iq) / model.FREQUENCY + parameters.qgate_n + parameters.qgate_p
    assert running.charge_p - running.reverse_p == pytest.approx(charge, rel=1e-3)
    assert running.reverse_pct == pytest.approx(
        100.0 * max(running.reverse_n / running.charge_n, running.reverse_p / running.charge_p))
    assert 0.0 <= running.losses["conduction"] and 0.0 <= running.losses["reverse"]


def test_input_capacitance_takes_no_real_power(running):
    assert abs(running.losses["input_capacitance"]) < 1e-4 * running.power_in


# start-up on the provisional parameters

def test_passive_plateau(parameters):
    doubler = model.passive_doubler(parameters, model.Passive())
    plateau = model.steady_state(doubler, emf=0.1911, steps=256)[0]
    assert plateau.vout == pytest.approx(2.49, rel=0.01)


def test_startup_releases_before_t90(parameters):
    run = model.startup(parameters)
    assert 0.0 < run.release_time < run.t90 < 30e-6
    assert run.internal == pytest.approx(parameters.iq + (parameters.qgate_n + parameters.qgate_p) * model.FREQUENCY)


# comparator delay against overdrive

def test_delay_at_the_table_points():
    delay = model.Delay((0.005, 0.020, 0.100), (4e-9, 3e-9, 2e-9))
    assert delay.at(0.020) == pytest.approx(3e-9)
    assert delay.at(0.001) == pytest.approx(4e-9)
    assert delay.at(0.5) == pytest.approx(2e-9)


def test_delay_overdrive_from_slope():
    # at 20 mV / 3 ns, vd has moved on by exactly 20 mV when the gate switches
    delay = model.Delay((0.005, 0.020, 0.100), (4e-9, 3e-9, 2e-9))
    assert delay.after_trip(0.020 / 3e-9) == pytest.approx(3e-9, rel=1e-4)
    assert delay.after_trip(-0.020 / 3e-9) == pytest.approx(3e-9, rel=1e-4)
    assert delay.after_trip(0.0, excess=0.100) == pytest.approx(2e-9)


# worse switch

def test_worst_reverse_in_both_orders():
    assert model.worst_reverse([10.0, 20.0], [1.0, 1.0]) == pytest.approx(10.0)
    assert model.worst_reverse([20.0, 10.0], [1.0, 1.0]) == pytest.approx(10.0)
    assert math.isnan(model.worst_reverse([10.0, 0.0], [1.0, 0.0]))


# offset codes and their signs

def test_offset_levels_by_code(parameters):
    doubler = model.active_doubler(parameters)
    assert doubler.switch_n.on_level == pytest.approx(-0.208)
    assert doubler.switch_n.off_level == pytest.approx(0.040)
    assert doubler.switch_p.on_level == pytest.approx(-0.208)
    assert doubler.switch_p.off_level == pytest.approx(0.040)
    coded = model.active_doubler(parameters, codes={"on_n": "11", "off_p": "00"})
    assert coded.switch_n.on_level == pytest.approx(-0.312)
    assert coded.switch_p.off_level == pytest.approx(0.036)


# parameter file

def test_missing_file_fails():
    with pytest.raises(model.ParameterError):
        model.load_parameters(os.path.join(CASES, "no_such_file.json"))


def test_garbled_file_fails():
    with pytest.raises(model.ParameterError):
        model.load_parameters(GARBLED)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("ron_n_ohm"),
    lambda data: data.update(ron_p_ohm="16"),
    lambda data: data.update(holdoff_n_ns=float("nan")),
    lambda data: data["delay_on_p_ns"].pop("20"),
    lambda data: data["offset_off_n_mv"].pop("01"),
    lambda data: data.update(delay_off_n_ns=[4.0, 3.0, 2.0]),
    lambda data: data.pop("corner"),
    lambda data: data.pop("lockout_p_ns"),
    lambda data: data.pop("cin_pf"),
    lambda data: data.update(c_pump_pf=0.0),
])
def test_incomplete_parameters_fail(change):
    with open(PROVISIONAL) as handle:
        data = json.load(handle)
    change(data)
    with pytest.raises(model.ParameterError):
        model.parse_parameters(data)


def test_command_line_fails_on_bad_files(capsys):
    assert model.main([os.path.join(CASES, "no_such_file.json")]) != 0
    assert model.main([GARBLED]) != 0
    assert "error" in capsys.readouterr().err


def test_command_line_prints_figures(capsys):
    assert model.main([PROVISIONAL, "--vdd", "1.4", "--iload", "0.001"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("pce_pct", "vout_ratio", "ripple_mv", "reverse_pct", "loss_conduction_uw", "loss_gate_uw",
                 "loss_quiescent_uw", "loss_reverse_uw", "loss_input_capacitance_uw"):
        assert math.isfinite(float(printed[name]))


# hold-off and lockout as blind times

def test_blind_times_take_off_the_measured_delays(parameters):
    blind = model.blind_times(parameters)
    # hold-off less the off delay at 100 mV
    assert blind["n"][0] == pytest.approx(12e-9 - 2.0e-9)
    assert blind["p"][0] == pytest.approx(12e-9 - 2.2e-9)
    # lockout less the on delay at 208 + 40 - 100 mV, which the file holds flat from 100 to 250 mV
    assert blind["n"][1] == pytest.approx(45e-9 - 2.2e-9)
    assert blind["p"][1] == pytest.approx(45e-9 - 2.4e-9)


def _turn_ons(doubler, cycles=20):
    state, emf = model.warm_state(doubler, 1.4)
    transient = model.Transient(doubler, emf, state)
    count = 0
    for _ in range(cycles):
        flags = transient.cycle().flags[:, 0]
        count += int(((flags[1:]) & ~flags[:-1]).sum())
    return count


def test_lockout_skips_turn_ons(parameters):
    free = model.active_doubler(parameters, iload=1e-3)
    locked = replace(free, switch_n=replace(free.switch_n, lockout=1.5 * model.PERIOD))
    assert _turn_ons(free) >= 19
    assert 8 <= _turn_ons(locked) <= 12


# switching-instant jitter

def test_jitter_draws_have_the_given_spread(parameters):
    doubler = model.active_doubler(parameters, iload=1e-3)
    state, emf = model.warm_state(doubler, 1.4)
    transient = model.Transient(doubler, emf, state, jitter=20e-12, seed=3)
    moments = [transient._switching(0.0, 3e-9) for _ in range(4000)]
    assert sum(moments) / len(moments) == pytest.approx(3e-9, rel=1e-3)
    spread = (sum((m - 3e-9) ** 2 for m in moments) / len(moments)) ** 0.5
    assert spread == pytest.approx(20e-12, rel=0.1)


def test_no_jitter_repeats_the_periodic_state(parameters):
    doubler = model.active_doubler(parameters, iload=1e-3)
    result, transient = model.steady_state(doubler, vdd=1.4, iload=1e-3)
    spread = model.jittered(doubler, transient, 1.4, 1e-3, 0.0, cycles=10)
    assert spread["pce_pct"] == pytest.approx(result.pce_pct, abs=0.01)
    assert spread["vout_ratio"] == pytest.approx(result.vout_ratio, rel=1e-4)


def test_startup_sweep_keeps_the_reason_of_a_failed_point(parameters, monkeypatch):
    real = model.startup

    def startup(parameters, passive=model.Passive(), scale=1.0, emf=None, steps=256):
        if scale > 1.2:
            raise model.ModelError("no periodic state")
        return real(parameters, passive, scale=scale, emf=emf, steps=steps)

    monkeypatch.setattr(model, "startup", startup)
    rows = model.startup_sweep(parameters, scales=(1.0, 1.5), drop_scales=())
    assert [(kind, scale) for kind, scale, _, _ in rows] == [
        ("leveled", 1.0), ("leveled", 1.5), ("fixed_emf", 1.0), ("fixed_emf", 1.5)]
    assert rows[1][3] == "no periodic state" and isinstance(rows[0][3], model.Startup)
    assert rows[1][2] == pytest.approx(1.5 * rows[0][2])


# states that repeat over a few cycles

def test_pattern_period_takes_the_shortest():
    assert model.pattern_period([1.0, 2.0, 3.0] * 8) == 3
    assert model.pattern_period([1.0, 2.0, 3.0, 4.0] * 8) == 4
    assert model.pattern_period([1.0, 2.0] * 12) == 2
    assert model.pattern_period([1.0 + 0.01 * k for k in range(30)]) is None


def _cycle_with_vout(levels):
    state = np.zeros((len(levels), model.SIZE))
    state[:, model.VOUT] = levels
    return model.Cycle(np.arange(len(levels), dtype=float), state, np.zeros((len(levels), 2), dtype=bool), 0.0, 0.0)


def test_combine_adds_powers_and_charges():
    def result(power_in, power_load, vout, charge_n, reverse_n, charge_p, reverse_p):
        return model.Result(vdd=1.4, emf=0.4, cycles=10, vout=vout, vin_peak=1.4, vout_ratio=vout / 2.8,
                            pce_pct=100.0 * power_load / power_in, ripple=0.0, reverse_pct=0.0,
                            charge_n=charge_n, charge_p=charge_p, reverse_n=reverse_n, reverse_p=reverse_p,
                            vin_capacitance=1e-11, power_in=power_in, power_load=power_load,
                            losses={"gate": power_in - power_load}, balance=0.0)

    first = result(4.0, 3.0, 2.5, 10.0, 1.0, 10.0, 0.0)
    second = result(2.0, 0.0, 2.7, 10.0, 0.0, 30.0, 3.0)
    cycles = [_cycle_with_vout([2.4, 2.6]), _cycle_with_vout([2.65, 2.75])]
    for order in ((first, second), (second, first)):
        combined = model.combine(list(order), cycles)
        assert combined.pce_pct == pytest.approx(50.0)
        assert combined.vout == pytest.approx(2.6)
        assert combined.ripple == pytest.approx(0.35)
        # n: 1 of 20 pC back, p: 3 of 40 pC back
        assert combined.reverse_pct == pytest.approx(7.5)
        assert combined.losses["gate"] == pytest.approx(1.5)
        assert combined.period == 2
