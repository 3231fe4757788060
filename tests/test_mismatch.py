import math
import os
import shutil

import numpy as np
import pytest

from kobnfc import measure, mismatch

PERIOD = 1.0 / 13.56e6
CASES = os.path.join(os.path.dirname(__file__), "cases", "mismatch")
ROOT = os.path.dirname(os.path.dirname(__file__))
LIMITS = os.path.join(ROOT, "signoff", "kobnfc_doubler.limits.toml")
VOUT = 2.6
EDGE = 0.2e-9


def gate_pulse(time, start, end, high, low):
    """A gate that leaves low at start and is back at low at end, with linear edges of EDGE."""
    phase = np.mod(time, PERIOD)
    points = [0.0, start, start + EDGE, end - EDGE, end, PERIOD]
    return np.interp(phase, points, [low, low, high, high, low, low])


def lobe(time, start, length, tail, amplitude):
    """A half sine from start that crosses zero at start + length and runs negative for tail."""
    phase = np.mod(time, PERIOD)
    inside = (phase >= start) & (phase <= start + length + tail)
    return np.where(inside, amplitude * np.sin(math.pi * (phase - start) / length), 0.0)


def waveform(cycles, n_late, p_late, points=4000):
    """Time, vin, pin current, vout, gn and gp of a doubler run with known turn-off lateness."""
    time = PERIOD * np.arange(cycles * points + 1) / points
    vin = 1.4 * np.sin(2.0 * math.pi * time / PERIOD)
    p_start, p_length = 0.05 * PERIOD, 0.25 * PERIOD
    n_start, n_length = 0.55 * PERIOD, 0.25 * PERIOD
    current = lobe(time, p_start, p_length, 0.03 * PERIOD, 0.012) - lobe(time, n_start, n_length, 0.03 * PERIOD, 0.012)

    # the window ends where the gate crosses CONDUCTION_MARGIN on its edge
    margin = measure.CONDUCTION_MARGIN
    n_end = n_start + n_length + n_late + EDGE * margin / VOUT
    p_end = p_start + p_length + p_late + EDGE * margin / VOUT
    gn = gate_pulse(time, n_start - 0.02 * PERIOD, n_end, VOUT, 0.0)
    gp = gate_pulse(time, p_start - 0.02 * PERIOD, p_end, 0.0, VOUT)
    vout = np.full_like(time, VOUT)
    return time, vin, current, vout, gn, gp


def bounds_of(time, vin, cycles):
    return measure.cycle_bounds(time, vin, cycles, 0.7)


@pytest.mark.parametrize("n_late, p_late", [(1.0e-9, -2.0e-9), (-0.5e-9, 0.3e-9)])
def test_lateness_known_answer(n_late, p_late):
    time, vin, current, vout, gn, gp = waveform(6, n_late, p_late)
    bounds = bounds_of(time, vin, 4)
    late_n = mismatch.turn_off_lateness(time, current, gn, vout, bounds, "n")
    late_p = mismatch.turn_off_lateness(time, current, gp, vout, bounds, "p")
    assert len(late_n) == 4 and len(late_p) == 4
    assert np.allclose(late_n, n_late, atol=0.02e-9)
    assert np.allclose(late_p, p_late, atol=0.02e-9)


def test_lateness_needs_one_window_a_cycle():
    time, vin, current, vout, gn, gp = waveform(6, 1.0e-9, 1.0e-9)
    bounds = bounds_of(time, vin, 4)
    with pytest.raises(measure.MeasureError, match="ends 0 times"):
        mismatch.turn_off_lateness(time, current, np.zeros_like(gn), vout, bounds, "n")
    with pytest.raises(measure.MeasureError, match="does not reverse"):
        mismatch.turn_off_lateness(time, np.abs(current) + 1e-3, gp, vout, bounds, "p")
    with pytest.raises(measure.MeasureError, match="unknown switch"):
        mismatch.turn_off_lateness(time, current, gp, vout, bounds, "q")


FIGURES = "vout_ratio = {vout}\npce_pct = {pce}\nmissed_cycles = 0\nreverse_pct = {reverse}\nreverse_pc = 0.440\n"


def write_run(folder, name, post_text, n_late=1.0e-9, p_late=0.5e-9):
    run = folder / "spec" / "doubler" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(post_text)
    (run / "doubler_setup.txt").write_text("vdd 1.4\niload 0.001\ncycles_window 4\n")
    columns = waveform(6, n_late, p_late, points=2000)
    time, vin, current, vout, gn, gp = columns
    names = ["time", "v(vin)", "i(vpin)", "v(vout)", "v(xdut.xcore.gn)", "v(xdut.xcore.gp)", "v(xdut.su)", "v(amplitude)"]
    rows = np.column_stack([time, vin, current, vout, gn, gp, np.zeros_like(time), np.full_like(time, 0.46)])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (run / "doubler.txt").write_text("\n".join(lines) + "\n")
    return run


BETTER = dict(vout=0.91, pce=76.0, reverse=2.0, n_late=1.5e-9, p_late=0.5e-9)
WORSE = dict(vout=0.89, pce=74.0, reverse=3.0, n_late=0.5e-9, p_late=-1.0e-9)


def sample_folder(folder, first=BETTER, second=WORSE):
    point = "ss_cold_iload_0.001_vdd_1.4"
    write_run(folder, point, FIGURES.format(vout=0.9, pce=75.0, reverse=1.0))
    for number, figures in ((1, first), (2, second)):
        write_run(folder, f"{point}_sample_{number}", FIGURES.format(**figures), figures["n_late"], figures["p_late"])
    return folder


def rows_of(text):
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - "):
            current.append(line[7:])
    return rows


def test_table_known_answer(tmp_path):
    folder = sample_folder(tmp_path)
    text = mismatch.document(mismatch.collect(str(folder)), LIMITS)
    assert text.startswith("ss_cold, 1.4 V peak, 1 mA, 2 samples\n")
    rows = rows_of(text)
    assert rows[0][:6] == ["Sample", "vout_ratio", "pce_pct (%)", "reverse_pct (%)", "N1 off late (ns)", "P1 off late (ns)"]
    assert rows[1][:6] == ["nominal", "0.90000", "75.000", "1.000", "1.000", "0.500"]
    assert rows[2][:6] == ["1", "0.91000", "76.000", "2.000", "1.500", "0.500"]
    assert rows[3][:6] == ["2", "0.89000", "74.000", "3.000", "0.500", "-1.000"]
    assert rows[4][:6] == ["mean", "0.90000", "75.000", "2.500", "1.000", "-0.250"]
    assert rows[5][:4] == ["sigma", "0.01414", "1.414", "0.707"]
    assert rows[6][:4] == ["3 sigma", "0.04243", "4.243", "2.121"]
    assert rows[7][:6] == ["worst", "0.89000", "74.000", "3.000", "1.500", "0.500"]
    assert rows[7][6] == "samples vout_ratio 2, pce_pct 2, reverse_pct 2, late_n_ns 1, late_p_ns 1"


def test_worst_in_the_other_order(tmp_path):
    folder = sample_folder(tmp_path, WORSE, BETTER)
    rows = rows_of(mismatch.document(mismatch.collect(str(folder)), LIMITS))
    assert rows[7][:6] == ["worst", "0.89000", "74.000", "3.000", "1.500", "0.500"]
    assert rows[7][6] == "samples vout_ratio 1, pce_pct 1, reverse_pct 1, late_n_ns 2, late_p_ns 2"


def test_refused_window_is_listed_and_left_out(tmp_path):
    folder = sample_folder(tmp_path)
    write_run(folder, "ss_cold_iload_0.001_vdd_1.4_sample_3",
              "no figures, the window is not a steady state: vout drifts +0.120% across the window\n")
    rows = rows_of(mismatch.document(mismatch.collect(str(folder)), LIMITS))
    assert rows[4][0] == "3" and rows[4][1:6] == ["none"] * 5
    assert rows[4][6] == "no figures, the window is not a steady state: vout drifts +0.120% across the window"
    assert rows[5][:3] == ["mean", "0.90000", "75.000"]
    assert rows[5][6].startswith("vout_ratio from 2")


def test_missing_post_log_fails(tmp_path):
    folder = sample_folder(tmp_path)
    os.remove(folder / "spec" / "doubler" / "ss_cold_iload_0.001_vdd_1.4_sample_2" / "post.log")
    with pytest.raises(mismatch.MismatchError, match="post.log is missing"):
        mismatch.collect(str(folder))
    assert mismatch.main([str(folder)]) == 1


@pytest.mark.parametrize("case, message", [("garbled_value_post.log", "has the value"),
                                           ("unknown_line_post.log", "neither a figure nor a remark"),
                                           ("empty_post.log", "is empty")])
def test_garbled_post_log_fails(tmp_path, case, message):
    folder = sample_folder(tmp_path)
    shutil.copy(os.path.join(CASES, case), folder / "spec" / "doubler" / "ss_cold_iload_0.001_vdd_1.4_sample_1" / "post.log")
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.collect(str(folder))


def test_missing_waveform_gives_no_timing(tmp_path):
    folder = sample_folder(tmp_path)
    os.remove(folder / "spec" / "doubler" / "ss_cold_iload_0.001_vdd_1.4_sample_2" / "doubler.txt")
    rows = rows_of(mismatch.document(mismatch.collect(str(folder)), LIMITS))
    assert rows[3][4:6] == ["none", "none"]
    assert rows[3][6].startswith("no timing: ") and "doubler.txt is missing" in rows[3][6]


def test_folder_without_samples_fails(tmp_path):
    write_run(tmp_path, "tt_iload_0.001_vdd_1.4", FIGURES.format(vout=0.9, pce=75.0, reverse=1.0))
    with pytest.raises(mismatch.MismatchError, match="no mismatch samples"):
        mismatch.collect(str(tmp_path))
    assert mismatch.main([str(tmp_path / "absent")]) == 1
