import os
import shutil
import struct

import pytest

from kobnfc import measure, plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")
PERIOD = 1.0 / 13.56e6


def arguments(root, outdir):
    return [os.path.join(root, "range"), os.path.join(root, "startup"), os.path.join(root, "doubler"), str(outdir)]


def copy_cases(tmp_path):
    root = tmp_path / "cases"
    shutil.copytree(CASES, root)
    return root


def test_plots_of_the_cases(tmp_path):
    assert plots.main(arguments(CASES, tmp_path)) == 0
    for name in plots.FILES:
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert len(data) < 60000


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
    model = {1.4: ([0.1, 1.0, 2.0], [40.0, 76.0, 79.0], [0.96, 0.91, 0.86])}
    plots.plot_range(corners, points, tmp_path / "plain.png")
    plots.plot_range(corners, points, tmp_path / "model.png", model)
    assert (tmp_path / "plain.png").read_bytes() != (tmp_path / "model.png").read_bytes()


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
