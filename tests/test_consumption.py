import os

import numpy as np
import pytest

from kobnfc import consumption, post
from test_measure import PERIOD, doubler_columns, figures, grid, pulse_charge, trapezoids, write_setup, write_wrdata

CASE = os.path.join(os.path.dirname(__file__), "cases", "consumption")
DECK = os.path.join(CASE, "deck.sp")

P1 = "@n.xdut.xcore.xp1.nsg13_hv_pmos[ids]"
DIODE = "@n.xdut.xcore.xcmpp.xdiode.nsg13_hv_pmos[ids]"
PREDRIVER = "@n.xdut.xcore.xcmpp.xpull_up_p1.nsg13_hv_pmos[ids]"
PULL_UP = "@n.xdut.xcore.xcmpp.xout_p.nsg13_hv_pmos[ids]"
PULL_DOWN = "@n.xdut.xcore.xcmpp.xout_n.nsg13_hv_nmos[ids]"
MIRROR = "@n.xdut.xbias.xmirror1.nsg13_hv_pmos[ids]"


def case_cells():
    return consumption.read_cells([os.path.join(CASE, "cells.spice")])


def deck_text():
    with open(DECK) as handle:
        return handle.read()


def devices(cells=None):
    return consumption.supply_devices(cells or case_cells(), deck_text())


def cells_from(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return consumption.read_cells([str(path)])


# netlist

def test_devices_that_leave_the_supply_region():
    found = {current: (part, inner, outer, pull_down) for current, part, inner, outer, pull_down in devices()}
    assert set(found) == {P1, DIODE, PREDRIVER, PULL_UP, MIRROR}
    assert found[P1] == ("pass", "v(vout)", "v(xdut.vd)", None)
    assert found[DIODE] == ("mirrors", "v(xdut.xcore.xcmpp.rail)", "v(xdut.xcore.xcmpp.bias)", None)
    assert found[PULL_UP] == ("gate_p1", "v(vout)", "v(xdut.xcore.gp)", (PULL_DOWN, "v(xdut.xcore.gp)", None))
    assert found[MIRROR] == ("bias", "v(vout)", "v(xdut.xbias.a)", None)


def test_the_present_cells_fall_into_parts():
    root = os.path.dirname(os.path.dirname(__file__))
    cells = consumption.read_cells(consumption.cell_files(os.path.join(root, "cells")))
    with open(os.path.join(root, "benches", "doubler.sp")) as handle:
        found = consumption.supply_devices(cells, handle.read())
    parts = {part for _, part, _, _, _ in found}
    assert {"gate_n1", "gate_p1", "predrivers", "decision", "blanking", "mirrors", "bias", "startup"} <= parts


def test_a_device_in_no_part_fails(tmp_path):
    text = open(os.path.join(CASE, "cells.spice")).read().replace("xpull_up_p1 ", "xspare ")
    with pytest.raises(consumption.NetlistError, match="matches no part"):
        devices(cells_from(tmp_path, text))


def test_a_resistor_leaving_the_supply_region_fails(tmp_path):
    text = open(os.path.join(CASE, "cells.spice")).read().replace("xdegen a vss", "xdegen vout a")
    with pytest.raises(consumption.NetlistError, match="resistor"):
        devices(cells_from(tmp_path, text))


def test_an_output_stage_without_its_pull_down_fails(tmp_path):
    text = open(os.path.join(CASE, "cells.spice")).read().replace("xout_n ", "xout_m ")
    with pytest.raises(consumption.NetlistError, match="pull-down"):
        devices(cells_from(tmp_path, text))


def test_an_unknown_model_fails(tmp_path):
    text = open(os.path.join(CASE, "cells.spice")).read().replace("xbias vout vss bias", "xbias vout vss bias_x")
    with pytest.raises(consumption.NetlistError, match="bias_x"):
        devices(cells_from(tmp_path, text))


def test_the_bench_must_instantiate_the_ip():
    with pytest.raises(consumption.NetlistError, match="xdut"):
        consumption.supply_devices(case_cells(), deck_text().replace("xdut ", "xother "))


# deck

def test_the_deck_saves_and_writes_the_vectors(tmp_path):
    names = consumption.saved_vectors(devices())
    patched = consumption.patch_deck(deck_text(), CASE, str(tmp_path / "build"), names)
    lines = patched.splitlines()
    assert lines[0] == "kobnfc_doubler consumption test deck"
    assert f".include {os.path.relpath(os.path.join(CASE, '../cells/kobnfc_doubler.spice'), tmp_path / 'build')}" in lines
    assert lines.index(f".save {PULL_DOWN}") < lines.index(".control")
    written = lines[lines.index("wrdata doubler.txt v(vin) v(vout)") + 1].split()
    assert written[:2] == ["wrdata", "consumption.txt"] and set(written[2:]) == set(names)


def test_a_deck_without_its_data_file_fails(tmp_path):
    with pytest.raises(consumption.NetlistError, match="wrdata"):
        consumption.patch_deck(deck_text().replace("doubler.txt", "other.txt"), CASE, str(tmp_path), [P1])


# split

def window_currents(time):
    """Channel currents with known means, and the voltages that set their directions."""
    vout = np.full_like(time, 2.5)
    return {
        "time": time,
        "v(vout)": vout,
        "v(xdut.vd)": 2.5 + 0.5 * np.sin(2 * np.pi * time / PERIOD),
        "v(xdut.xcore.gp)": np.full_like(time, 1.0),
        "v(xdut.xcore.xcmpp.rail)": vout - 0.01,
        "v(xdut.xcore.xcmpp.bias)": np.full_like(time, 1.5),
        "v(xdut.xcore.xcmpp.pull_up)": np.full_like(time, 2.7),
        "v(xdut.xbias.a)": np.full_like(time, 1.2),
        P1: trapezoids(time, [(0.10, 0.30, 5e-3)]),
        DIODE: np.full_like(time, 2e-6),
        PREDRIVER: np.full_like(time, 1e-6),
        PULL_UP: trapezoids(time, [(0.10, 0.20, 10e-3)]),
        PULL_DOWN: trapezoids(time, [(0.15, 0.50, 4e-3)]),
        MIRROR: np.full_like(time, 3e-6),
    }


def test_split_gives_each_part_its_mean_current():
    time = grid(0, 4)
    totals = consumption.split(window_currents(time), devices(), time[0], time[-1])
    # the pull-down's rising edge, the overlap, and the pull-up's falling edge down to 4 mA and below
    crowbar = 4e-3 * (0.5 * 0.002 + 0.05 + 0.0012 + 0.5 * 0.0008)
    assert totals["drivers"] == pytest.approx(crowbar, rel=5e-3)
    assert totals["gate_p1"] == pytest.approx(pulse_charge(0.10, 0.20, 10e-3) / PERIOD - crowbar, rel=1e-3)
    assert totals["mirrors"] == pytest.approx(2e-6, rel=1e-9)
    assert totals["bias"] == pytest.approx(3e-6, rel=1e-9)
    # pull_up above vout, so the predriver returns current to the supply
    assert totals["predrivers"] == pytest.approx(-1e-6, rel=1e-9)
    # vd above vout, so p1 delivers current
    assert totals["pass"] == pytest.approx(-pulse_charge(0.10, 0.30, 5e-3) / PERIOD, rel=1e-3)


def test_split_swaps_gate_charge_and_crowbar_with_the_output_devices():
    time = grid(0, 4)
    data = window_currents(time)
    data[PULL_UP], data[PULL_DOWN] = data[PULL_DOWN], data[PULL_UP]
    totals = consumption.split(data, devices(), time[0], time[-1])
    crowbar = 4e-3 * (0.5 * 0.002 + 0.05 + 0.0012 + 0.5 * 0.0008)
    assert totals["drivers"] == pytest.approx(crowbar, rel=5e-3)
    assert totals["gate_p1"] == pytest.approx(pulse_charge(0.15, 0.50, 4e-3) / PERIOD - crowbar, rel=1e-3)


# post

def post_folder(folder, drop=None):
    columns = doubler_columns()
    write_wrdata(folder / "doubler.txt", columns)
    write_setup(folder / "doubler_setup.txt", {"vdd": 1.4, "iload": 0.001, "cycles_window": 20})
    currents = window_currents(columns["time"])
    currents["v(vout)"] = columns["v(vout)"]
    if drop:
        del currents[drop]
    write_wrdata(folder / "consumption.txt", currents)
    return folder


def test_post_prints_every_part_and_the_total(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(consumption, "cell_files", lambda folder: [os.path.join(CASE, "cells.spice")])
    post_folder(tmp_path)
    assert consumption.main(["post", DECK, str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["vout_ratio"] == pytest.approx(2.5 / 2.8, rel=1e-5)
    parts = [f"{part}_ua" for part in consumption.FIGURES]
    assert set(parts) <= set(printed)
    assert printed["mirrors_ua"] == pytest.approx(2.0, abs=0.006)
    assert printed["bias_ua"] == pytest.approx(3.0, abs=0.006)
    assert printed["total_ua"] == pytest.approx(sum(printed[part] for part in parts), abs=0.05)
    assert printed["gate_p1_ua"] > 700


def test_post_fails_on_a_missing_vector(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(consumption, "cell_files", lambda folder: [os.path.join(CASE, "cells.spice")])
    post_folder(tmp_path, drop=MIRROR)
    assert consumption.main(["post", DECK, str(tmp_path)]) == 1
    assert "xmirror1" in capsys.readouterr().err


def test_post_fails_without_the_current_file(tmp_path, monkeypatch):
    monkeypatch.setattr(consumption, "cell_files", lambda folder: [os.path.join(CASE, "cells.spice")])
    post_folder(tmp_path)
    os.remove(tmp_path / "consumption.txt")
    assert consumption.main(["post", DECK, str(tmp_path)]) == 1
