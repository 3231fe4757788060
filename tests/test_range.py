import os

import pytest

from kobnfc import range as sweep

ROOT = os.path.dirname(os.path.dirname(__file__))
LIMITS = os.path.join(ROOT, "signoff", "kobnfc_doubler.limits.toml")

HEADER = "row,where,value,unit,netlist\n"


def point(folder, name, vdd, iload, post_text):
    run = folder / "spec" / "doubler" / name
    run.mkdir(parents=True)
    (run / "doubler_setup.txt").write_text(f"vdd {vdd}\niload {iload}\ncycles_window 20\n")
    (run / "post.log").write_text(post_text)


def sweep_folder(folder, valley=True):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text(
        HEADER
        + "pce,ss_cold iload=0.001 vdd=1.4,71.25,%,extracted\n"
        + "vout,ss_cold iload=0.001 vdd=1.4,0.8911,,extracted\n"
        + "reverse_charge,ss_cold iload=0.001 vdd=1.4,2.5,%,extracted\n"
        + "function,ss_cold iload=0.001 vdd=1.4,1.0,,extracted\n"
        + "pce,tt iload=0.0001 vdd=1.6,60.5,%,extracted\n"
        + "vout,tt iload=0.0001 vdd=1.6,0.95,,extracted\n"
        + "function_tt,tt iload=0.0001 vdd=1.6,0.95,,extracted\n")
    figures = "vout_ratio = 0.8911\npce_pct = 71.250\nmissed_cycles = 1\nreverse_pct = 2.500\n"
    point(folder, "ss_cold_iload_0.001_vdd_1.4", 1.4, 0.001,
          figures + ("reverse_pc = 2.125\nvalley_v = 1.9148\n" if valley else ""))
    point(folder, "tt_iload_0.0001_vdd_1.6", 1.6, 0.0001,
          "vout_ratio = 0.95\npce_pct = 60.5\nmissed_cycles = 0\nno reverse charge figure: no forward charge\n")
    point(folder, "tt_iload_0.002_vdd_1.2", 1.2, 0.002,
          "no figures, the window is not a steady state: su is not low over the whole window\n")
    point(folder, "ss_hot_iload_0.002_vdd_1.2", 1.2, 0.002,
          "no figures, the window is not a steady state: vout drifts +0.891% across the window\n")
    point(folder, "ff_hot_iload_0.001_vdd_1.6", 1.6, 0.001, "error: doubler.txt is missing\n")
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


def test_table_of_a_sweep(tmp_path):
    text = sweep.table(*sweep.collect(str(sweep_folder(tmp_path)), LIMITS))
    rows = rows_of(text)
    assert rows[0] == ["Corner", "vdd (V)", "iload (mA)", "vout_ratio", "pce_pct (%)", "reverse_pct (%)",
                       "missed_cycles", "reverse_pc (pC)", "valley_v (V)", "su", "Netlist", "Remark"]
    assert rows[1] == ["tt", "1.2", "2", "none", "none", "none", "none", "none", "none", "high", "extracted",
                       "su is not low over the whole window"]
    assert rows[2] == ["tt", "1.6", "0.1", "0.95000", "60.500", "none", "0", "none", "none", "low", "extracted", ""]
    assert rows[3] == ["ss_cold", "1.4", "1", "0.89110", "71.250", "2.500", "1", "2.125", "1.9148", "low",
                       "extracted", ""]
    assert rows[4][0] == "ss_hot" and rows[4][-3:] == ["low", "extracted", "vout drifts +0.891% across the window"]
    assert rows[5][0] == "ff_hot" and rows[5][-3:] == ["unknown", "extracted", "error: doubler.txt is missing"]


def test_rows_figures_before_printed_ones(tmp_path):
    folder = sweep_folder(tmp_path)
    point(folder, "tt_iload_0.0001_vdd_1.2", 1.2, 0.0001,
          "vout_ratio = 0.95413\npce_pct = 35.829\nmissed_cycles = 0\nreverse_pct = 14.970\n")
    post = folder / "spec" / "doubler" / "ss_cold_iload_0.001_vdd_1.4" / "post.log"
    post.write_text(post.read_text().replace("pce_pct = 71.250", "pce_pct = 17.125"))
    rows = rows_of(sweep.table(*sweep.collect(str(folder), LIMITS)))
    assert rows[1][:7] == ["tt", "1.2", "0.1", "0.95413", "35.829", "14.970", "0"]
    assert rows[4][:5] == ["ss_cold", "1.4", "1", "0.89110", "71.250"]


def test_printed_columns_only_when_printed(tmp_path):
    text = sweep.table(*sweep.collect(str(sweep_folder(tmp_path, valley=False)), LIMITS))
    assert "valley_v" not in text and "reverse_pc (pC)" not in text


def test_missing_values_fail(tmp_path):
    sweep_folder(tmp_path)
    os.remove(tmp_path / "spec" / "values.csv")
    assert sweep.main([str(tmp_path)]) == 1


def test_garbled_values_fail(tmp_path):
    sweep_folder(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("71.25", "seventy"))
    with pytest.raises(sweep.RangeError, match="seventy"):
        sweep.collect(str(tmp_path), LIMITS)


def test_a_point_without_its_run_fails(tmp_path):
    sweep_folder(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text() + "pce,ss_hot iload=0.001 vdd=1.6,70.0,%,extracted\n")
    with pytest.raises(sweep.RangeError, match="ss_hot_iload_0.001"):
        sweep.collect(str(tmp_path), LIMITS)


def test_a_run_without_its_post_log_fails(tmp_path):
    sweep_folder(tmp_path)
    os.remove(tmp_path / "spec" / "doubler" / "tt_iload_0.002_vdd_1.2" / "post.log")
    assert sweep.main([str(tmp_path)]) == 1
