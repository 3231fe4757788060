import json
import os

import klayout.db as db
import numpy as np
import pytest

from kobnfc import power_path

CASES = os.path.join(os.path.dirname(__file__), "cases", "power_path")


def layer_of(name):
    table = {**power_path.CONDUCTORS, **power_path.VIAS, "cont": power_path.CONTACT, "nwell": {"gds": power_path.NWELL}}
    return table[name]["gds"]


def write_case(name, folder, order=None):
    """The case's GDS and paths file in folder, with its paths in the given order."""
    with open(os.path.join(CASES, f"{name}.json")) as handle:
        case = json.load(handle)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in case["shapes"].items():
        index = layout.layer(*layer_of(layer))
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for pin in case["pins"]:
        number = layer_of(pin["layer"])[0]
        box = db.DBox(*pin["box"])
        top.shapes(layout.layer(number, power_path.PIN_PURPOSE)).insert(box)
        top.shapes(layout.layer(number, power_path.TEXT_PURPOSE)).insert(db.DText(pin["label"], box.center().x, box.center().y))
    gds = os.path.join(folder, f"{name}.gds")
    layout.write(gds)
    paths = case["paths"] if order is None else [case["paths"][k] for k in order]
    with open(os.path.join(folder, f"{name}.paths.json"), "w") as handle:
        json.dump({"paths": paths}, handle)
    return gds


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def run(capsys, arguments):
    code = power_path.main(arguments)
    return code, figures(capsys.readouterr().out)


def test_strap_of_known_squares_and_vias(tmp_path):
    # 4 vias of 9 ohm in parallel and 19.5 squares of metal2 at 0.088 ohm, both 25 % hot
    layout = power_path.Layout(write_case("strap", tmp_path))
    path = json.load(open(tmp_path / "strap.paths.json"))["paths"][0]
    resistance, (ratio, where) = power_path.solve(layout, path)
    expected = (9.0 / 4 + 19.5 * 0.088) * 1.25
    assert resistance == pytest.approx(expected, rel=0.03)

    # 40 mA in 4 contacts of 0.3 mA each is the worst
    assert ratio == pytest.approx(40 / 4 / 0.3, rel=1e-6)
    assert where == "contacts"


def test_current_density_of_a_strip(tmp_path):
    # 40 mA along 1 um of metal2 at 2 mA/um, with contacts and vias to spare
    layout = power_path.Layout(write_case("wide", tmp_path))
    path = json.load(open(tmp_path / "wide.paths.json"))["paths"][0]
    _, (ratio, where) = power_path.solve(layout, path)
    assert ratio == pytest.approx(20.0, rel=0.03)
    assert where.startswith("m2")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_resistance_is_picked_in_either_order(tmp_path, capsys, order):
    gds = write_case("pair", tmp_path, order)
    code, found = run(capsys, [gds, "--report", str(tmp_path / "report.txt")])
    assert code == 0
    assert found["short_ohm"] == pytest.approx((9.0 / 4 + 19.5 * 0.088) * 1.25, rel=0.03)
    assert found["long_ohm"] == pytest.approx((9.0 / 4 + 39.5 * 0.088) * 1.25, rel=0.03)
    assert found["terminal_ohm"] == found["long_ohm"]
    rows = [line.split()[0] for line in (tmp_path / "report.txt").read_text().splitlines() if line.split()[1:2] == ["power"]]
    assert sorted(rows) == ["long", "short"]


def test_missing_gds_fails(tmp_path, capsys):
    write_case("strap", tmp_path)
    os.remove(tmp_path / "strap.gds")
    code, found = run(capsys, [str(tmp_path / "strap.gds"), "--paths", str(tmp_path / "strap.paths.json"),
                               "--report", str(tmp_path / "report.txt")])
    assert code != 0
    assert found == {}


def test_garbled_gds_fails(tmp_path, capsys):
    write_case("strap", tmp_path)
    code, found = run(capsys, [os.path.join(CASES, "garbled.gds"), "--paths", str(tmp_path / "strap.paths.json"),
                               "--report", str(tmp_path / "report.txt")])
    assert code != 0
    assert found == {}
    assert not (tmp_path / "report.txt").exists()


def test_open_path_fails(tmp_path, capsys):
    # the pin's label is moved to a net that the source never reaches
    gds = write_case("pair", tmp_path)
    paths = json.load(open(tmp_path / "pair.paths.json"))
    paths["paths"][0]["pin"] = "long"
    json.dump(paths, open(tmp_path / "pair.paths.json", "w"))
    code, found = run(capsys, [gds, "--report", str(tmp_path / "report.txt")])
    assert code != 0
    assert found == {}


def write_run(path, n1_ma, p1_ma, cycles=25, swap=False):
    """A doubler run whose pin current is a sine, n1_ma peak while gn is high and p1_ma while gp is low."""
    time = np.linspace(0, cycles / power_path.CARRIER_HZ, cycles * 400 + 1)
    phase = np.sin(2 * np.pi * power_path.CARRIER_HZ * time)
    current = np.where(phase < 0, n1_ma, p1_ma) * 1e-3 * phase
    vout = np.full_like(time, 2.6)
    gn = np.where(phase < 0, 2.6, 0.0)
    gp = np.where(phase > 0, 0.0, 2.6)
    if swap:
        gn, gp = 2.6 - gp, 2.6 - gn
    columns = [time, np.zeros_like(time), current, vout, gn, gp]
    with open(path, "w") as handle:
        handle.write(" time v(vin) i(vpin) v(vout) v(xdut.xcore.gn) v(xdut.xcore.gp)\n")
        np.savetxt(handle, np.column_stack(columns))


def test_switch_rms_of_half_sines(tmp_path):
    # a half sine of peak a over a whole cycle has an rms of a / 2
    write_run(tmp_path / "doubler.txt", 12.0, 8.0)
    found = power_path.switch_rms(tmp_path / "doubler.txt")
    assert found["n1"] == pytest.approx(6.0, rel=0.01)
    assert found["p1"] == pytest.approx(4.0, rel=0.01)

    # with the gates exchanged each switch takes the other half
    write_run(tmp_path / "swapped.txt", 12.0, 8.0, swap=True)
    found = power_path.switch_rms(tmp_path / "swapped.txt")
    assert found["n1"] == pytest.approx(4.0, rel=0.01)
    assert found["p1"] == pytest.approx(6.0, rel=0.01)


def test_switch_rms_refuses_short_missing_and_garbled_runs(tmp_path, capsys):
    write_run(tmp_path / "short.txt", 12.0, 8.0, cycles=10)
    with pytest.raises(power_path.PowerPathError):
        power_path.switch_rms(tmp_path / "short.txt")
    code, found = run(capsys, [str(tmp_path / "none.txt"), "--rms"])
    assert code != 0 and found == {}
    write_run(tmp_path / "garbled.txt", 12.0, 8.0)
    text = (tmp_path / "garbled.txt").read_text().splitlines()
    text[50] = text[50].rsplit(" ", 2)[0]
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    code, found = run(capsys, [str(tmp_path / "garbled.txt"), "--rms"])
    assert code != 0 and found == {}


def test_well_junction_of_a_square(tmp_path):
    # 100 um2 and 40 um of well, with the corner term
    gds = write_case("well", tmp_path)
    layout = power_path.Layout(gds)
    capacitance, area, perimeter = power_path.well_capacitance(layout, {"name": "nw", "probe": [5, 5]})
    assert (area, perimeter) == pytest.approx((100.0, 40.0))
    assert capacitance == pytest.approx((100 * 70.13 + 40 * 471.3) * 1e-6 + 5.6e-3, rel=1e-6)
    with pytest.raises(power_path.PowerPathError):
        power_path.well_capacitance(layout, {"name": "nw", "probe": [15, 5]})
