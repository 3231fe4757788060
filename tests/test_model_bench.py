import os

import pytest

from kobnfc import model, model_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(CASES, "model_bench")
PROVISIONAL = os.path.join(CASES, "model_tt.json")


# doubler deck

@pytest.fixture(scope="module")
def deck():
    return model_bench.doubler_deck(os.path.join(BENCH, "header.spice"), os.path.join(BENCH, "core.spice"),
                                    1.4, 0.001).splitlines()


def test_deck_starts_with_title_header_and_cells(deck):
    assert deck[0].startswith("kobnfc_doubler doubler testbench")
    includes = [line.split()[1] for line in deck if line.startswith(".include")]
    names = [os.path.basename(path) for path in includes]
    assert names[:2] == ["header.spice", "core.spice"]
    assert set(names[2:6]) == {"bias.spice", "startup.spice", "power_good.spice", "kobnfc_doubler.spice"}
    assert all(os.path.isabs(path) for path in includes)
    assert os.path.join("benches", "tank.inc") in includes[-1]


def test_deck_drops_its_own_cell_include(deck):
    assert not any("../cells" in line for line in deck)


def test_deck_sets_the_operating_point_last(deck):
    assert deck[-3:] == [".param vdd=1.4", ".param iload=0.001", ".end"]
    assert sum(line.strip() == ".end" for line in deck) == 1
    assert any(line.startswith("xdut vin vout 0 pg") for line in deck)


# post step figures

def test_post_figures_read():
    with open(os.path.join(BENCH, "post.log")) as handle:
        figures = model_bench.post_figures(handle.read())
    assert figures["pce_pct"] == pytest.approx(76.653)
    assert figures["vout_ratio"] == pytest.approx(0.91162)
    assert figures["ripple_mv"] == pytest.approx(73.09)


@pytest.mark.parametrize("text", [
    "vout_ratio = 0.9\nreverse_pct = 0.5\nripple_mv = 70\n",
    "pce_pct = 76.6\nvout_ratio = abc\nreverse_pct = 0.5\nripple_mv = 70\n",
    "pce_pct = nan\nvout_ratio = 0.9\nreverse_pct = 0.5\nripple_mv = 70\n",
    "",
])
def test_post_figures_refuse_missing_or_garbled(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.post_figures(text)


# model against the transistor run

@pytest.fixture(scope="module")
def nominal():
    return model_bench.compare(PROVISIONAL, {"pce_pct": 0.0})[0].pce_pct


@pytest.mark.parametrize("offset", [-2.5, 1.5])
def test_pce_error_is_the_distance_either_way(nominal, offset):
    error = model_bench.compare(PROVISIONAL, {"pce_pct": nominal + offset})[2]
    assert error == pytest.approx(abs(offset), abs=1e-6)


def test_missing_parameter_file_fails():
    with pytest.raises(model.ParameterError):
        model_bench.compare(os.path.join(CASES, "no_such_file.json"), {"pce_pct": 76.0})
