import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from characterize import library, supply
from conftest import make_targets

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supply"
SETTINGS = ROOT / "characterize" / "settings.toml"
SEARCH = supply.search_settings(SETTINGS)
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50", "sf_n40C_0v50", "fs_n40C_0v50", "sf_100C_0v50",
           "fs_100C_0v50"]


def inverter():
    return library.cell(CASES / "cards" / "inv" / "card.toml")


def three_state():
    return library.cell(CASES / "cards" / "ts_buf" / "card.toml")


def printed(cell, steps, level=lambda vdd, expected: expected * vdd, stuck=None, delay=1e-8):
    """The figures that a run of the deck prints, for supplies down to the last of steps."""
    found = {}
    for number, vdd in enumerate(steps):
        tag = f"s{number}"
        if number == stuck:
            found[f"{tag}_stuck"] = 1e-3
            break
        found.update({f"{tag}_delay": delay, f"{tag}_slot": 30 * delay, f"{tag}_ramp": delay,
                      f"{tag}_tries": 0})
        for vector in supply.vectors(cell):
            for index, output in enumerate(cell.outputs):
                if vector.expected[output] is not None:
                    found[f"{tag}_l{vector.number}_{index}"] = level(vdd, vector.expected[output])
    return found


def searched(cell, figures, steps):
    return supply.lowest("tt_025C_0v50", supply.read_steps(cell, steps, figures, SEARCH, "test"))


STEPS = supply.supplies(0.5, SEARCH)


# settings and steps

def test_steps_from_the_corner_supply_to_the_floor():
    assert STEPS[:3] == [0.5, 0.49, 0.48]
    assert STEPS[-1] == pytest.approx(SEARCH.floor)
    assert len(STEPS) == 46


def test_floor_above_the_supply_is_refused():
    with pytest.raises(supply.SupplyError, match="not below"):
        supply.supplies(0.04, SEARCH)


@pytest.mark.parametrize("edit, message", [
    (("[supply]", "[elsewhere]"), "no \\[supply\\] table"),
    (("level_share = 0.1", "level_share = 0.5"), "level_share"),
    (("window_delays = 20", "window_delays = 0"), "window_delays"),
    (("next_slot_delays = 30", "next_slot_delays = 19"), "next_slot_delays"),
    (("load_ff = 3.0\n", ""), "no load_ff"),
])
def test_garbled_settings(tmp_path, edit, message):
    path = tmp_path / "settings.toml"
    path.write_text(SETTINGS.read_text().replace(*edit))
    with pytest.raises(supply.SupplyError, match=message):
        supply.search_settings(path)


# vectors

def test_gray_walk_of_a_three_input_cell():
    cell = library.cell(ROOT / "tests" / "cases" / "characterize" / "cards" / "tg_mux2" / "card.toml")
    found = supply.vectors(cell)
    assert len(found) == 14
    walk = [found[-1].state] + [vector.state for vector in found]
    for before, after in zip(walk, walk[1:]):
        assert sum(before[name] != after[name] for name in before) == 1
    assert len({tuple(sorted(state.items())) for state in walk}) == 8
    directions = [direction for vector in found for direction in vector.timed.values()]
    assert directions.count("rise") == directions.count("fall") > 0


def test_three_state_output_judged_only_while_driven():
    found = supply.vectors(three_state())
    assert [vector.expected["Z"] for vector in found] == [0, 1, None, 1, 0, None]
    assert [vector.timed for vector in found] == [{}, {"Z": "rise"}, {}, {}, {"Z": "fall"}, {}]


def test_cell_without_a_driven_edge_is_refused(tmp_path):
    card = tmp_path / "card.toml"
    card.write_text((CASES / "cards" / "ts_buf" / "card.toml").read_text().replace('function = "A"', 'function = "1"'))
    with pytest.raises(supply.SupplyError, match="no driven output edge"):
        supply.vectors(library.cell(card))


# the search

def test_search_stops_at_the_first_failing_supply():
    """A level out at 0.30 V and back in below it: 0.31 V is the figure, and 0.29 V is never reported."""
    def level(vdd, expected):
        return 0.2 * vdd if abs(vdd - 0.30) < 1e-9 and expected else expected * vdd
    found = searched(inverter(), printed(inverter(), STEPS, level), STEPS)
    assert found.lowest == 0.31
    assert found.failure.vdd == 0.30
    assert [step.vdd for step in found.steps][-1] == 0.30
    assert "Y with !A is 60.0 mV" in found.failure.why


@pytest.mark.parametrize("distance, works", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("expected", [0, 1])
def test_level_just_inside_and_past_its_share(distance, works, expected):
    def level(vdd, value):
        if value != expected:
            return value * vdd
        return vdd * (1 - distance) if value else vdd * distance
    steps = supply.read_steps(inverter(), STEPS[:2], printed(inverter(), STEPS[:2], level), SEARCH, "test")
    assert steps[0].works is works


def test_cell_failing_at_its_own_supply_is_failing_and_not_zero():
    found = searched(inverter(), printed(inverter(), STEPS, lambda vdd, value: 0.25), STEPS)
    assert found.lowest is None
    assert found.failure.vdd == 0.5
    record, table = supply.report({"inv": {"tt_025C_0v50": found}}, ["tt_025C_0v50"])
    parsed = tomllib.loads(record)["inv"]
    assert parsed["fails"] is True and "highest_v" not in parsed
    assert "lowest_v" not in parsed["tt_025C_0v50"]
    assert "fails" in table and "0.00" not in table


def test_stuck_output_fails_its_supply():
    found = searched(inverter(), printed(inverter(), STEPS, stuck=5), STEPS)
    assert found.lowest == STEPS[4]
    assert "within 4 doublings" in found.failure.why


def test_working_at_the_floor_is_an_error():
    with pytest.raises(supply.SupplyError, match="floor"):
        searched(inverter(), printed(inverter(), STEPS), STEPS)


@pytest.mark.parametrize("drop", ["s3_delay", "s3_l1_0", "s3_l2_0"])
def test_missing_figure_is_an_error(drop):
    figures = printed(inverter(), STEPS)
    del figures[drop]
    with pytest.raises(supply.SupplyError, match="printed"):
        supply.read_steps(inverter(), STEPS, figures, SEARCH, "test")


def test_three_state_float_is_not_judged():
    figures = printed(three_state(), STEPS[:2])
    steps = supply.read_steps(three_state(), STEPS[:2], figures, SEARCH, "test")
    assert steps[0].works
    assert sorted(steps[0].levels) == [(1, "Z"), (2, "Z"), (4, "Z"), (5, "Z")]


# operating points that needed help

STEPPING = "Warning: Dynamic gmin stepping failed"


def test_troubled_supply_fails_and_ends_the_search():
    found = supply.lowest("tt_025C_0v50", supply.read_steps(inverter(), STEPS, printed(inverter(), STEPS), SEARCH,
                                                            "test", {4: STEPPING}))
    assert found.lowest == STEPS[3]
    assert "needed help" in found.failure.why and "gmin stepping" in found.failure.why


def test_troubled_transfer_curve_fails_its_supply():
    lowest, why = supply.read_transfer(STEPS, curve(STEPS), SEARCH, "test", {2: STEPPING})
    assert lowest == STEPS[1] and "needed help" in why


@pytest.mark.parametrize("log, steps, curves", [
    (f"point s3\n{STEPPING}\npoint done\n", {3: STEPPING}, {}),
    (f"point s3\npoint done\npoint s2_dc\n{STEPPING}\npoint done\n", {}, {2: STEPPING}),
])
def test_trouble_found_at_its_supply(log, steps, curves):
    assert supply.troubled_steps(log, {}, "test") == (steps, curves)


@pytest.mark.parametrize("log", [
    f"point s0\n{STEPPING}\npoint done\n",
    f"{STEPPING}\npoint s1\npoint done\n",
    f"point s1\npoint done\n{STEPPING}\n",
    "point levels\nNote: Transient op started\npoint done\n",
])
def test_trouble_elsewhere_is_an_error(log):
    with pytest.raises(supply.ngspice.SimulationError):
        supply.troubled_steps(log, {}, "test")


def test_troubled_point_left_out_of_the_figures():
    log = "point s1\ns1_delay = 1e-9\nWarning: Dynamic gmin stepping failed\npoint done\npoint s2\ns2_delay = 2e-9\npoint done\n"
    assert supply.ngspice.figures(supply.ngspice.without(log, ["s1"])) == {"s2_delay": 2e-9}


# the highest of the corners

def corner(name, lowest):
    return supply.Corner(name, [], lowest, supply.Step(0.0, False))


@pytest.mark.parametrize("order", [1, -1])
def test_highest_takes_the_greater_supply(order):
    corners = [corner("tt_025C_0v50", 0.12), corner("fs_100C_0v50", 0.27), corner("ss_n40C_0v50", 0.2)][::order]
    assert supply.highest(corners).name == "fs_100C_0v50"


@pytest.mark.parametrize("order", [1, -1])
def test_failing_corner_sets_the_figure(order):
    corners = [corner("tt_025C_0v50", 0.45), corner("fs_100C_0v50", None)][::order]
    assert supply.highest(corners).name == "fs_100C_0v50"


def test_highest_of_nothing():
    with pytest.raises(supply.SupplyError):
        supply.highest([])


# the transfer curve

def curve(steps, gain=5.0, low=None, high=None):
    found = {}
    for number, vdd in enumerate(steps):
        found[f"s{number}_gain"] = gain
        found[f"s{number}_low"] = vdd if low is None else low(vdd)
        found[f"s{number}_high"] = 0.0 if high is None else high(vdd)
    return found


@pytest.mark.parametrize("gain, works", [(1.001, True), (0.999, False)])
def test_transfer_gain_just_past_one(gain, works):
    figures = curve(STEPS, gain)
    if works:
        with pytest.raises(supply.SupplyError, match="floor"):
            supply.read_transfer(STEPS, figures, SEARCH, "test")
    else:
        assert supply.read_transfer(STEPS, figures, SEARCH, "test") == (None, "at 0.5 V its greatest gain is 0.999")


@pytest.mark.parametrize("share, lowest", [(0.0999, None), (0.1001, 0.41)])
def test_transfer_level_just_past_its_share(share, lowest):
    figures = curve(STEPS, high=lambda vdd: share * vdd if vdd < 0.405 else 0.0)
    if lowest is None:
        with pytest.raises(supply.SupplyError, match="floor"):
            supply.read_transfer(STEPS, figures, SEARCH, "test")
    else:
        assert supply.read_transfer(STEPS, figures, SEARCH, "test")[0] == lowest


def test_transfer_figure_missing():
    figures = curve(STEPS)
    del figures["s2_low"]
    with pytest.raises(supply.SupplyError, match="s2_low"):
        supply.read_transfer(STEPS, figures, SEARCH, "test")


# the deck

def test_deck_steps_the_supply_in_one_run():
    cell = library.cell(CASES / "cards" / "inv" / "card.toml", CASES / "netlists" / "inv.spice")
    tt = [item for item in library.corners("signoff/on12.toml", ROOT) if item.name == "tt_025C_0v50"][0]
    text = supply.Writer(cell, tt, SEARCH, cell.netlist, supply.start(cell, tt), dc=True).text()
    assert text.count(".lib ") == 1
    steps = [line.split("= ")[1] for line in text.splitlines() if line.startswith("alterparam vsupply")]
    assert steps == [f"{vdd:g}" for vdd in STEPS] * 2
    assert ".nodeset v(y)={vsupply}" in text
    assert "let slot = 1e-07" in text


def test_start_needs_a_window_at_the_corner():
    cell = inverter()
    ss = [item for item in library.corners("signoff/on12.toml", ROOT) if item.name == "ss_n40C_0v50"][0]
    with pytest.raises(supply.SupplyError, match="no pilot window"):
        supply.start(cell, ss)


# whole runs

def run(tmp_path, *arguments, path=None, cards=CASES / "cards", netlists=CASES / "netlists"):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "characterize.supply", "--cards", cards, "--netlists", netlists,
                           "--out", tmp_path / "out", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_whole_run_of_a_cell_failing_at_its_own_supply(tmp_path, fake_ngspice):
    lines = [f"{name} = {value:.6e}" for name, value in printed(inverter(), STEPS, stuck=0).items()]
    result = run(tmp_path, "--settings", SETTINGS, "--cells", "inv", "--corners", "tt_025C_0v50",
                 path=fake_ngspice(*lines))
    assert result.returncode == 0, result.stderr
    record = tomllib.loads((tmp_path / "out" / "lowest.toml").read_text())
    assert record["inv"]["fails"] is True
    assert record["inv"]["tt_025C_0v50"]["failing_v"] == 0.5
    assert "fails" in result.stdout


def test_whole_run_with_a_troubled_supply(tmp_path, fake_ngspice):
    lines = []
    for name, value in printed(inverter(), STEPS).items():
        number = int(name.split("_")[0][1:])
        if name.endswith("_delay"):
            lines += ["point done", f"point s{number}"] + ([STEPPING] if number == 4 else [])
        lines.append(f"{name} = {value:.6e}")
    result = run(tmp_path, "--settings", SETTINGS, "--cells", "inv", "--corners", "tt_025C_0v50",
                 path=fake_ngspice(*lines))
    assert result.returncode == 0, result.stderr
    record = tomllib.loads((tmp_path / "out" / "lowest.toml").read_text())["inv"]["tt_025C_0v50"]
    assert record["lowest_v"] == STEPS[3] and "needed help" in record["reason"]


def test_whole_run_with_a_garbled_figure(tmp_path, fake_ngspice):
    lines = [f"{name} = {value:.6e}" for name, value in printed(inverter(), STEPS).items()]
    lines[4] = lines[4] + "garbled"
    result = run(tmp_path, "--settings", SETTINGS, "--cells", "inv", "--corners", "tt_025C_0v50",
                 path=fake_ngspice(*lines))
    assert result.returncode == 1
    assert "cannot read the figure" in result.stderr
    assert not (tmp_path / "out" / "lowest.toml").exists()


def test_whole_run_of_an_unknown_cell(tmp_path):
    result = run(tmp_path, "--settings", SETTINGS, "--cells", "nocell")
    assert result.returncode == 1 and "nocell" in result.stderr


def test_three_state_buffer_in_ngspice(tmp_path):
    """ts_buf at tt in 50 mV steps: its float is never judged, and the run ends on a driven level."""
    result = run(tmp_path, "--settings", CASES / "settings.toml", "--cells", "ts_buf", "--corners", "tt_025C_0v50",
                 netlists=ROOT / "tests" / "cases" / "characterize" / "netlists")
    assert result.returncode == 0, result.stderr
    found = tomllib.loads((tmp_path / "out" / "lowest.toml").read_text())["ts_buf"]["tt_025C_0v50"]
    assert 0.05 < found["lowest_v"] < 0.5
    assert found["reason"].startswith("Z with ")


# the built library: the transient search against the transfer curve, and its first delay against the tables

@pytest.fixture(scope="module")
def built():
    result = make_targets("supply")
    assert result.returncode == 0, result.stdout + result.stderr
    return tomllib.loads((ROOT / "build" / "supply" / "lowest.toml").read_text())


@pytest.mark.parametrize("name", CORNERS)
def test_transfer_curve_agrees_with_the_search(built, name):
    found = built["on12_inv_1"][name]
    assert abs(found["lowest_v"] - found["transfer_v"]) <= 0.020 + 1e-9, found


def test_published_corner_is_the_highest(built):
    cell = built["on12_inv_1"]
    assert cell["highest_v"] == max(cell[name]["lowest_v"] for name in CORNERS)
    assert cell[cell["corner"]]["lowest_v"] == cell["highest_v"]
