import math
import json
import os
import shutil
import struct
from types import SimpleNamespace

import pytest

from kobnfc import measure, model, plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")
PERIOD = 1.0 / 13.56e6


def arguments(root, outdir):
    return [os.path.join(root, "range"), os.path.join(root, "startup"), os.path.join(root, "doubler"),
            os.path.join(root, "blocks.json"), str(outdir)]


def result(power_in, power_load, pce=0.0, ratio=0.0, **losses):
    parts = {"conduction": 0.0, "gate": 0.0, "quiescent": 0.0, "reverse": 0.0, "input_capacitance": 0.0} | losses
    return SimpleNamespace(power_in=power_in, power_load=power_load, pce_pct=pce, vout_ratio=ratio, losses=parts)


@pytest.fixture
def short_grid(monkeypatch):
    # two loads keep the real model's six periodic states to a few seconds
    monkeypatch.setattr(plots, "MODEL_LOADS", (1.0,))
    monkeypatch.setattr(plots, "LOSS_LOADS", (1.0, 2.0))


def copy_cases(tmp_path):
    root = tmp_path / "cases"
    shutil.copytree(CASES, root)
    return root


def test_plots_of_the_cases(tmp_path, short_grid):
    assert plots.main(arguments(CASES, tmp_path)) == 0
    for name in plots.FILES:
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert len(data) < 100000


def test_range_points_by_input():
    corners, points = plots.read_range(os.path.join(CASES, "range"))
    assert corners[:4] == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert points[1.2] == [("tt", 1.0, 77.199, 0.8949)]
    assert points[1.4] == [("tt", 1.0, 76.653, 0.91162), ("ss_hot", 2.0, 77.047, 0.83301)]
    assert points[1.6] == [("tt", pytest.approx(0.1), 28.668, 0.9691)]


def test_an_input_without_figures_fails(tmp_path):
    root = copy_cases(tmp_path)
    shutil.rmtree(root / "range" / "spec" / "doubler" / "tt_iload_0.001_vdd_1.2")
    with pytest.raises(plots.PlotError, match="1.2 V"):
        plots.read_range(str(root / "range"))


def test_switching_window_is_two_cycles():
    waveforms = plots.read_switching(os.path.join(CASES, "doubler"))
    step = PERIOD / 40
    assert waveforms["time"][0] == pytest.approx(0.0, abs=step)
    assert waveforms["time"][-1] == pytest.approx(2 * PERIOD, abs=step)
    assert waveforms["v(vin)"][0] < 0.1 < waveforms["v(vin)"][1]


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError):
        plots.read_switching(os.path.join(CASES, "doubler"), cycles=3)


def test_model_lines_are_drawn(tmp_path):
    corners, points = plots.read_range(os.path.join(CASES, "range"))
    lines = {1.4: ([0.1, 1.0, 2.0], [40.0, 76.0, 79.0], [0.96, 0.91, 0.86])}
    plots.plot_range(corners, points, tmp_path / "plain.png")
    plots.plot_range(corners, points, tmp_path / "model.png", lines)
    assert (tmp_path / "plain.png").read_bytes() != (tmp_path / "model.png").read_bytes()


def test_model_points_take_the_load_in_amperes(monkeypatch, short_grid):
    seen = []

    def steady_state(doubler, vdd, iload):
        seen.append((vdd, iload, doubler.i_dc))
        return result(1.0, 0.5), None

    monkeypatch.setattr(model, "steady_state", steady_state)
    parameters = model.load_parameters(os.path.join(CASES, "blocks.json"))
    results = plots.model_points(parameters, inputs=(1.4,))
    assert sorted(results) == [(1.4, 1.0), (1.4, 2.0)]
    assert [(vdd, iload) for vdd, iload, _ in seen] == [(1.4, pytest.approx(1e-3)), (1.4, pytest.approx(2e-3))]
    for _, iload, i_dc in seen:
        assert i_dc == pytest.approx(iload + parameters.iq)


def test_model_lines_follow_the_load():
    results = {(1.4, 2.0): result(1.0, 0.8, pce=80.0, ratio=0.86),
               (1.4, 0.1): result(1.0, 0.3, pce=30.0, ratio=0.96),
               (1.2, 1.0): result(1.0, 0.7, pce=77.0, ratio=0.89)}
    lines = plots.model_lines(results)
    assert sorted(lines) == [1.2, 1.4]
    loads, pce, ratio = lines[1.4]
    assert list(loads) == [0.1, 2.0]
    assert list(pce) == [30.0, 80.0]
    assert list(ratio) == [0.96, 0.86]


def test_model_lines_leave_a_gap_at_a_missing_point():
    results = {(1.4, 0.1): result(1.0, 0.3, pce=30.0, ratio=0.96), (1.4, 0.2): None,
               (1.4, 1.0): result(1.0, 0.7, pce=77.0, ratio=0.89)}
    loads, pce, ratio = plots.model_lines(results)[1.4]
    assert list(loads) == [0.1, 0.2, 1.0]
    assert pce[0] == 30.0 and math.isnan(pce[1]) and pce[2] == 77.0
    assert math.isnan(ratio[1])


def test_loss_shares_refuse_a_missing_point(monkeypatch):
    monkeypatch.setattr(plots, "LOSS_LOADS", (0.5,))
    with pytest.raises(plots.PlotError):
        plots.loss_shares({(1.4, 0.5): None})


def test_loss_shares_of_the_input_power(monkeypatch):
    monkeypatch.setattr(plots, "LOSS_LOADS", (0.5, 2.0))
    results = {(1.4, 2.0): result(4e-3, 3e-3, conduction=6e-4, gate=2e-4, quiescent=1.2e-4, reverse=8e-5),
               (1.4, 0.5): result(2e-3, 1e-3, conduction=1e-4, gate=6e-4, quiescent=2e-4, reverse=1e-4),
               (1.2, 0.5): result(1e-3, 1e-3)}
    rows = plots.loss_shares(results)
    assert [(load, power_in) for load, power_in, _ in rows] == [(0.5, 2e-3), (2.0, 4e-3)]
    assert rows[0][2] == pytest.approx([50.0, 5.0, 30.0, 10.0, 5.0, 0.0])
    assert rows[1][2] == pytest.approx([75.0, 15.0, 5.0, 3.0, 2.0, 0.0])
    assert [name for name, _, _ in plots.PARTS][:3] == ["load", "conduction", "gate"]


def test_loss_shares_need_every_load_and_input_power(monkeypatch):
    monkeypatch.setattr(plots, "LOSS_LOADS", (0.5, 2.0))
    with pytest.raises(plots.PlotError, match="2 mA"):
        plots.loss_shares({(1.4, 0.5): result(1e-3, 5e-4)})
    with pytest.raises(plots.PlotError, match="no input power"):
        plots.loss_shares({(1.4, 0.5): result(1e-3, 5e-4), (1.4, 2.0): result(0.0, 0.0)})


def test_a_missing_parameter_file_fails_and_writes_nothing(tmp_path):
    root = copy_cases(tmp_path)
    os.remove(root / "blocks.json")
    outdir = tmp_path / "out"
    assert plots.main(arguments(root, outdir)) == 1
    assert not outdir.exists() or not os.listdir(outdir)


def test_a_garbled_parameter_file_fails(tmp_path):
    root = copy_cases(tmp_path)
    path = root / "blocks.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert plots.main(arguments(root, tmp_path / "out")) == 1
    data = json.loads(text)
    data["ron_n_ohm"] = "8.93 ohm"
    path.write_text(json.dumps(data))
    assert plots.main(arguments(root, tmp_path / "out")) == 1


def test_a_missing_input_fails_and_writes_nothing(tmp_path):
    root = copy_cases(tmp_path)
    os.remove(root / "startup" / "startup_run.txt")
    outdir = tmp_path / "out"
    assert plots.main(arguments(root, outdir)) == 1
    assert not outdir.exists() or not os.listdir(outdir)


def test_a_garbled_input_fails(tmp_path):
    root = copy_cases(tmp_path)
    path = root / "doubler" / "doubler.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main(arguments(root, tmp_path / "out")) == 1


def test_a_missing_range_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "none")] + arguments(CASES, tmp_path)[1:]) == 1
