import re

import numpy as np
import pytest

from kobnfc import measure, post

RAIL = 2.6
SHORT, LONG, QUIET = 8e-6, 150e-6, 5e-6
EDGE = 10e-9
FIRST = 20e-6
FIRST_RISE = FIRST + LONG
SHORT_FALL = FIRST_RISE + 5e-6
SECOND = SHORT_FALL + SHORT + 5e-6
STOP = SECOND + LONG


def ramp(points, start, duration, low, high):
    points += [(start, low), (start + duration, high)]


def power_good_run(delays=(30e-6, 35e-6), rise=10e-9, fall=6e-9, powerup=0.05, short_peak=0.0,
                   currents=(0.2e-6, 0.35e-6), short=SHORT):
    """Piecewise-linear vout, su, pg and supply current of the bench's schedule.

    Delays and fall are measured from su crossing half of vout; rise is the whole
    linear edge of pg, so its 10 to 90% time is 0.8 of it.
    """
    short_fall = SHORT_FALL
    second = short_fall + short + 5e-6
    state = [(0.0, 1.0)]
    for moment, level in ((FIRST, 0.0), (FIRST_RISE, 1.0), (short_fall, 0.0),
                          (short_fall + short, 1.0), (second, 0.0)):
        ramp(state, moment, EDGE, 1.0 - level, level)
    pg = [(0.0, 0.0), (4e-6, 0.0), (5e-6, powerup), (6e-6, 0.0)]
    first_up = FIRST + EDGE / 2 + delays[0]
    ramp(pg, first_up - rise / 2, rise, 0.0, RAIL)
    fall_start = FIRST_RISE + EDGE / 2 + fall - 0.9 * 4e-9
    ramp(pg, fall_start, 4e-9, RAIL, 0.0)
    pg += [(short_fall + 1e-6, 0.0), (short_fall + 2e-6, short_peak), (short_fall + 3e-6, 0.0)]
    second_up = second + EDGE / 2 + delays[1]
    if second_up + rise < STOP:
        ramp(pg, second_up - rise / 2, rise, 0.0, RAIL)
    spikes = [(0.0, currents[0]), (first_up - 1e-6, currents[0]), (first_up, currents[1])]
    for moment in (FIRST_RISE, short_fall):
        spikes += [(moment - 1e-9, currents[1] if moment == FIRST_RISE else currents[0]),
                   (moment, 50e-6), (moment + EDGE, 50e-6), (moment + 2 * EDGE, currents[0])]

    breaks = np.array([p for p, _ in state + pg + spikes] + [10e-6])
    # on a 1 ps grid, so that no two samples print alike
    time = 1e-12 * np.unique(np.round(np.concatenate([np.arange(0.0, STOP, 20e-9), breaks[breaks < STOP]]) / 1e-12))
    vout = np.interp(time, [0.0, 10e-6], [0.0, RAIL])
    su = vout * np.interp(time, *zip(*state))
    return {"time": time, "v(vout)": vout, "v(su)": su, "v(pg)": np.interp(time, *zip(*pg)),
            "i(vsense)": np.interp(time, *zip(*spikes))}


def write_bench(folder, stem, columns, setup):
    names = list(columns)
    with open(folder / f"{stem}.txt", "w") as handle:
        handle.write(" ".join(f"{name:<15s}" for name in names) + " \n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value: .10e}" for value in row) + " \n")
    with open(folder / f"{stem}_setup.txt", "w") as handle:
        for name, value in setup.items():
            handle.write(f"{name} {value}\n")
    return folder


def write_run(folder, columns, setup=None):
    setup = setup if setup is not None else {"short_low": SHORT, "long_low": LONG, "quiet": QUIET}
    return write_bench(folder, "power_good", columns, setup)


def printed(text):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        values.setdefault(name, []).append(float(value))
    return values


def run_post(folder, capsys):
    code = post.main(["power_good", str(folder)])
    return code, capsys.readouterr().out


# measurement

def test_low_spans_end_open_when_the_data_end_low():
    time = np.linspace(0.0, 10.0, 1001)
    vout = np.full_like(time, 2.0)
    su = np.where((time > 2.0) & (time < 4.0), 0.0, 2.0)
    su = np.where(time > 7.0, 0.0, su)
    spans = measure.low_spans(time, su, vout)
    assert [start for start, _ in spans] == pytest.approx([2.005, 7.005], abs=1e-3)
    assert spans[0][1] == pytest.approx(3.995, abs=1e-3)
    assert spans[1][1] is None


def test_first_crossing_keeps_its_direction_and_bounds():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.interp(time, [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.first_crossing(time, signal, 1.0, 0.0) == pytest.approx(0.5)
    assert measure.first_crossing(time, signal, 1.0, 0.0, rising=False) == pytest.approx(2.5)
    assert measure.first_crossing(time, signal, 0.5, 0.0, rising=False) == pytest.approx(2.75)
    assert measure.first_crossing(time, signal, 1.0, 0.0, 0.4) is None
    assert measure.first_crossing(time, signal, 1.0, 0.6) is None


def test_transition_time_of_both_edges():
    time = np.linspace(0.0, 10.0, 10001)
    signal = np.interp(time, [0.0, 1.0, 3.0, 5.0, 5.5, 10.0], [0.0, 0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.transition_time(time, signal, 0.2, 1.8, 0.0) == pytest.approx(1.6, rel=1e-6)
    assert measure.transition_time(time, signal, 0.2, 1.8, 0.0, rising=False) == pytest.approx(0.4, rel=1e-6)
    assert measure.transition_time(time, signal, 0.2, 1.8, 0.0, 2.5) is None


def test_largest_mean_in_either_order():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.where(time < 2.0, 1.0, 3.0)
    windows = [(0.5, 1.5), (2.5, 3.5)]
    assert measure.largest_mean(time, signal, windows) == pytest.approx(3.0)
    assert measure.largest_mean(time, signal, windows[::-1]) == pytest.approx(3.0)
    assert measure.largest_mean(time, 4.0 - signal, windows) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_mean(time, signal, [])


# post-processing

def test_power_good_post_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, power_good_run())
    code, output = run_post(tmp_path, capsys)
    assert code == 0
    values = printed(output)
    assert values["pg_delay_us"] == pytest.approx([30.0, 35.0], abs=2e-3)
    assert values["pg_rise_ns"] == pytest.approx([8.0, 8.0], abs=0.01)
    assert values["pg_fall_ns"] == pytest.approx([6.0], abs=0.01)
    assert values["pg_powerup_v"] == pytest.approx([0.05], abs=1e-4)
    assert values["pg_short_v"] == pytest.approx([0.0], abs=1e-4)
    assert values["pg_iq_ua"] == pytest.approx([0.35], abs=1e-3)


def test_power_good_post_keeps_the_order_of_the_delays(tmp_path, capsys):
    write_run(tmp_path, power_good_run(delays=(35e-6, 30e-6)))
    values = printed(run_post(tmp_path, capsys)[1])
    assert values["pg_delay_us"] == pytest.approx([35.0, 30.0], abs=2e-3)


@pytest.mark.parametrize("currents, worst", [((0.2e-6, 0.35e-6), 0.35), ((0.35e-6, 0.2e-6), 0.35)],
                         ids=["higher with pg high", "higher in start-up"])
def test_power_good_post_takes_the_larger_static_current(tmp_path, capsys, currents, worst):
    write_run(tmp_path, power_good_run(currents=currents))
    assert printed(run_post(tmp_path, capsys)[1])["pg_iq_ua"] == pytest.approx([worst], abs=1e-3)


def test_power_good_post_shows_pg_raised_by_a_short_low(tmp_path, capsys):
    write_run(tmp_path, power_good_run(short_peak=RAIL))
    assert printed(run_post(tmp_path, capsys)[1])["pg_short_v"] == pytest.approx([RAIL], abs=1e-4)


def test_power_good_post_withholds_delays_when_pg_stays_low(tmp_path, capsys):
    write_run(tmp_path, power_good_run(delays=(30e-6, 160e-6)))
    code, output = run_post(tmp_path, capsys)
    assert code == 0
    assert "pg_delay_us" not in printed(output)
    assert "pg did not rise" in output


def test_power_good_post_refuses_another_schedule(tmp_path, capsys):
    write_run(tmp_path, power_good_run(short=12e-6))
    assert run_post(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("damage", ["missing column", "nan", "not numeric", "missing setup key", "no data"])
def test_power_good_post_fails_on_garbled_input(tmp_path, capsys, damage):
    columns = power_good_run()
    setup = None
    if damage == "missing column":
        columns["i(vsensx)"] = columns.pop("i(vsense)")
    elif damage == "nan":
        columns["v(pg)"][500] = np.nan
    elif damage == "missing setup key":
        setup = {"short_low": SHORT, "long_low": LONG}
    write_run(tmp_path, columns, setup)
    path = tmp_path / "power_good.txt"
    if damage == "not numeric":
        lines = path.read_text().splitlines(keepends=True)
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("".join(lines))
    elif damage == "no data":
        path.write_text(path.read_text().splitlines(keepends=True)[0])
    assert run_post(tmp_path, capsys)[0] == 1


def test_power_good_post_fails_on_a_missing_file(tmp_path, capsys):
    write_run(tmp_path, power_good_run())
    (tmp_path / "power_good.txt").unlink()
    assert run_post(tmp_path, capsys)[0] == 1


# brown-out

DIP, RESTORE, END = 7e-6, 57e-6, 157e-6


def test_rises_between_counts_once_per_swing():
    time = np.linspace(0.0, 10.0, 10001)
    swing = np.sin(2 * np.pi * time / 2.0) + 0.1 * np.sin(2 * np.pi * 40 * time)
    assert measure.rises_between(time, swing, 0.5, 9.5, 0.5) == 4
    assert measure.rises_between(time, swing, 0.5, 5.5, 0.5) == 2
    assert measure.rises_between(time, swing, 0.5, 9.5, 0.0) > 4


def brownout_run(drop=1e-6, pulses=((30e-6, 31e-6),), recovery=45e-6):
    """pg high until drop after the dip, high again over each pulse (from, to) after the dip,
    and back up recovery after the restore; None keeps it low, and drop None keeps it high."""
    time = 1e-12 * np.round(np.arange(0.0, END, 10e-9) / 1e-12)
    vout = 2.2 - 0.8 * ((time > DIP) & (time < RESTORE + 20e-6))
    high = np.ones_like(time, dtype=bool)
    if drop is not None:
        high &= ~((time >= DIP + drop) & (time < RESTORE + (recovery if recovery is not None else END)))
        for start, stop in pulses:
            high |= (time >= DIP + start) & (time < DIP + stop)
    pg = np.where(high, vout, 0.0)
    return {"time": time, "v(peak_hold)": np.full_like(time, 1.2), "v(vout)": vout, "v(pg)": pg,
            "v(xdut.su)": np.where(high, 0.0, vout), "v(emf_scale)": np.where((time > DIP) & (time < RESTORE), 0.5, 1.0),
            "v(amplitude)": np.full_like(time, 0.44)}


def write_brownout(folder, columns, setup=None):
    setup = setup if setup is not None else {"vdd": 1.2, "t_dip": DIP, "t_restore": RESTORE}
    return write_bench(folder, "brownout", columns, setup)


def run_brownout(folder, capsys):
    code = post.main(["brownout", str(folder)])
    return code, capsys.readouterr().out


def test_brownout_post_prints_every_figure(tmp_path, capsys):
    write_brownout(tmp_path, brownout_run())
    code, output = run_brownout(tmp_path, capsys)
    assert code == 0
    values = printed(output)
    assert values["recovery_us"] == pytest.approx([45.0], abs=0.02)
    assert values["pg_edges_dip"] == [1.0]
    assert values["pg_drop_us"] == pytest.approx([1.0], abs=0.02)
    assert values["vin_peak"] == pytest.approx([1.2])
    assert values["emf_mv"] == pytest.approx([440.0])
    assert values["vout_max_v"] == pytest.approx([2.2])


def test_brownout_post_counts_each_edge_in_the_dip(tmp_path, capsys):
    write_brownout(tmp_path, brownout_run(pulses=((20e-6, 21e-6), (40e-6, 41e-6)), recovery=12e-6))
    values = printed(run_brownout(tmp_path, capsys)[1])
    assert values["pg_edges_dip"] == [2.0]
    assert values["recovery_us"] == pytest.approx([12.0], abs=0.02)


def test_brownout_post_when_pg_holds_through_the_dip(tmp_path, capsys):
    write_brownout(tmp_path, brownout_run(drop=None))
    code, output = run_brownout(tmp_path, capsys)
    values = printed(output)
    assert code == 0 and "stays high" in output
    assert values["pg_edges_dip"] == [0.0] and values["recovery_us"] == [0.0]
    assert "pg_drop_us" not in values


def test_brownout_post_withholds_recovery_when_pg_stays_low(tmp_path, capsys):
    write_brownout(tmp_path, brownout_run(recovery=None))
    code, output = run_brownout(tmp_path, capsys)
    assert code == 0
    assert "recovery_us" not in printed(output) and "still low" in output


@pytest.mark.parametrize("damage", ["missing column", "missing setup key", "dip outside the data", "nan"])
def test_brownout_post_fails_on_garbled_input(tmp_path, capsys, damage):
    columns = brownout_run()
    setup = {"vdd": 1.2, "t_dip": DIP, "t_restore": RESTORE}
    if damage == "missing column":
        del columns["v(xdut.su)"]
    elif damage == "missing setup key":
        del setup["t_restore"]
    elif damage == "dip outside the data":
        setup["t_restore"] = 2 * END
    elif damage == "nan":
        columns["v(pg)"][2000] = np.nan
    write_brownout(tmp_path, columns, setup)
    assert run_brownout(tmp_path, capsys)[0] == 1
