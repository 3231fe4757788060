import os
import pathlib
import shutil

import pytest

from kobnfc import model
from kobnfc import model_sweep

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_sweep")

# model figures of the tt case by (vdd, iload), each a known step from the transistor figures
MODEL = {
    (1.2, 0.0001): {"vout_ratio": 0.93257, "pce_pct": 33.516, "reverse_pct": 37.236, "ripple_mv": 7.40},
    (1.2, 0.001): {"vout_ratio": 0.89990, "pce_pct": 80.199, "reverse_pct": 0.940, "ripple_mv": 73.80},
    (1.2, 0.002): {"vout_ratio": 0.83888, "pce_pct": 79.474, "reverse_pct": 0.558, "ripple_mv": 147.20, "period": 2},
    (1.4, 0.0001): {"vout_ratio": 0.93338, "pce_pct": 33.063, "reverse_pct": 4.397, "ripple_mv": 7.40},
    (1.4, 0.001): {"vout_ratio": 0.91162, "pce_pct": 77.653, "reverse_pct": 0.500, "ripple_mv": 73.82},
    (1.4, 0.002): {"vout_ratio": 0.85788, "pce_pct": 81.342, "reverse_pct": 0.261, "ripple_mv": 147.30},
    (1.6, 0.0001): {"vout_ratio": 0.96910, "pce_pct": 29.668, "reverse_pct": 49.760, "ripple_mv": 7.40},
    (1.6, 0.001): {"vout_ratio": 0.94248, "pce_pct": 76.350, "reverse_pct": 0.589, "ripple_mv": 73.90},
    (1.6, 0.002): {"vout_ratio": 0.88478, "pce_pct": 76.256, "reverse_pct": 0.583, "ripple_mv": 147.40},
}
STARTUP = {"emf_mv": 197.625, "final_v": 2.2258, "release_us": 9.254, "t90_us": 9.403}


def fake_model(parameters, vdd, iload):
    return dict(MODEL[(vdd, iload)])


def compared(run=fake_model):
    blocks = model_sweep.read_blocks(os.path.join(CASES, "blocks"), ["tt"], ["tt"])
    points = model_sweep.read_range(os.path.join(CASES, "range"), ["tt"], model_sweep.LIMITS)
    return model_sweep.compare(blocks, points, run)


def at(points, vdd, iload):
    return next(point for point in points if (point.vdd, point.iload) == (vdd, iload))


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(model_sweep, "model_figures", fake_model)
    monkeypatch.setattr(model_sweep, "model_startup", lambda parameters: dict(STARTUP))
    monkeypatch.setattr(model_sweep, "lossless", lambda: (12.125, 16.336))


@pytest.fixture
def cases(tmp_path):
    return shutil.copytree(CASES, tmp_path / "cases")


def run_main(folder, capsys, *options):
    code = model_sweep.main([str(folder / "blocks"), str(folder / "range"), str(folder / "startup"), *options])
    output = capsys.readouterr()
    return code, output.out, output.err


# differences, model less transistor

def test_differences_sign_and_size():
    points = compared()
    assert at(points, 1.2, 0.001).difference("pce_pct") == pytest.approx(3.0, abs=1e-9)
    assert at(points, 1.6, 0.002).difference("pce_pct") == pytest.approx(-4.5, abs=1e-9)
    assert at(points, 1.2, 0.001).difference("vout_ratio") == pytest.approx(0.005, abs=1e-9)
    assert at(points, 1.4, 0.0001).difference("vout_ratio") == pytest.approx(-0.03, abs=1e-9)
    assert at(points, 1.4, 0.0001).difference("reverse_pct") == pytest.approx(-1.0, abs=1e-9)


def test_points_without_transistor_figures():
    points = compared()
    drift = at(points, 1.2, 0.0001)
    assert drift.difference("pce_pct") is None and drift.remark == "vout drifts -0.129% across the window"
    assert at(points, 1.4, 0.002).remark.startswith("su is not low over the whole window")
    no_reverse = at(points, 1.6, 0.0001)
    assert no_reverse.difference("reverse_pct") is None
    assert no_reverse.difference("pce_pct") == pytest.approx(1.0, abs=1e-9)


def test_repeating_state_named():
    points = compared()
    assert at(points, 1.2, 0.002).remark == "model: the state repeats every 2 cycles"
    assert at(points, 1.2, 0.001).remark == ""


def test_largest_difference_in_both_orders():
    points = compared()
    for order in (points, points[::-1]):
        worst = model_sweep.largest(order, "pce_pct")
        assert (worst.vdd, worst.iload) == (1.6, 0.002)
        worst = model_sweep.largest(order, "vout_ratio")
        assert (worst.vdd, worst.iload) == (1.4, 0.0001)

    def swapped(parameters, vdd, iload):
        figures = fake_model(parameters, vdd, iload)
        if (vdd, iload) == (1.2, 0.001):
            figures["pce_pct"] = 77.199 + 4.5
        if (vdd, iload) == (1.6, 0.002):
            figures["pce_pct"] = 80.756 - 3.0
        return figures

    points = compared(swapped)
    for order in (points, points[::-1]):
        worst = model_sweep.largest(order, "pce_pct")
        assert (worst.vdd, worst.iload) == (1.2, 0.001)
        assert worst.difference("pce_pct") == pytest.approx(4.5, abs=1e-9)


def test_report(fake, capsys):
    code, out, err = run_main(pathlib.Path(CASES), capsys, "--corners", "tt")
    assert code == 0, err
    assert "Largest pce_pct difference: -4.500 pp (tt, 1.6 V, 2 mA), over 7 points with both figures." in out
    assert "Largest vout_ratio difference: -0.03000 (tt, 1.4 V, 0.1 mA), over 7 points with both figures." in out
    assert "- tt, 1.2 V, 0.1 mA: vout drifts -0.129% across the window" in out
    assert "- tt, 1.4 V, 2 mA: su is not low over the whole window; vout drifts +0.435% across the window" in out
    assert "     - 10.361\n     - -0.958\n" in out
    assert "12.125 us with the tuning capacitor less 10 pF, 16.336 us tuned exactly" in out


def test_ripple_in_millivolt():
    parameters = model.load_parameters(os.path.join(CASES, "blocks", "tt", "blocks.json"))
    figures = model_sweep.model_figures(parameters, 1.4, 0.001)
    # 1 mA taken from 1 nF over one carrier period
    assert figures["ripple_mv"] == pytest.approx(73.7, rel=0.1)
    assert 0.85 < figures["vout_ratio"] < 1.0


def test_model_failure_fails(fake, monkeypatch, cases, capsys):
    def failing(parameters, vdd, iload):
        if (vdd, iload) == (1.4, 0.001):
            raise model.ModelError("no periodic state")
        return fake_model(parameters, vdd, iload)

    monkeypatch.setattr(model_sweep, "model_figures", failing)
    code, out, err = run_main(cases, capsys)
    assert code == 1 and err.strip().endswith("model failed at tt, 1.4 V, 1 mA")
    assert "model: no periodic state" in out


def test_model_startup_failure_fails(fake, monkeypatch, cases, capsys):
    def failing(parameters):
        raise model.ModelError("vout did not reach the release level (1.9570 V) in 60 us")

    monkeypatch.setattr(model_sweep, "model_startup", failing)
    code, out, err = run_main(cases, capsys)
    assert code == 1 and "model failed at tt start-up" in err
    assert "model: vout did not reach the release level" in out


# inputs that must fail

@pytest.mark.parametrize("path", [
    "blocks/tt/blocks.json",
    "range/spec/values.csv",
    "range/spec/doubler/tt_iload_0.001_vdd_1.6/post.log",
    "range/spec/doubler/tt_iload_0.002_vdd_1.2",
    "startup/tt_vdd_1.2/post.log",
])
def test_missing_file_fails(fake, cases, capsys, path):
    target = cases / path
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    code, out, err = run_main(cases, capsys, "--corners", "tt")
    assert code == 1 and err.startswith("error: ") and out == ""


@pytest.mark.parametrize("garbled, path", [
    ("garbled_blocks.json", "blocks/tt/blocks.json"),
    ("garbled_values.csv", "range/spec/values.csv"),
    ("garbled_startup.log", "startup/tt_vdd_1.2/post.log"),
])
def test_garbled_file_fails(fake, cases, capsys, garbled, path):
    shutil.copy(cases / garbled, cases / path)
    code, out, err = run_main(cases, capsys, "--corners", "tt")
    assert code == 1 and err.startswith("error: ") and out == ""


def test_no_parameter_file_fails(fake, cases, capsys):
    shutil.rmtree(cases / "blocks" / "tt")
    code, out, err = run_main(cases, capsys)
    assert code == 1 and "no blocks.json" in err


def test_wrong_corner_in_parameter_file_fails(fake, cases, capsys):
    path = cases / "blocks" / "tt" / "blocks.json"
    path.write_text(path.read_text().replace('"corner": "tt"', '"corner": "ss_hot"'))
    code, out, err = run_main(cases, capsys)
    assert code == 1 and "corner ss_hot" in err

