import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "kit"))

import compare  # noqa: E402
import supply  # noqa: E402
from characterize import fo4, kit  # noqa: E402
from conftest import make_targets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kit"
OUT = ROOT / "build" / "kit"
TT, SS = compare.CORNERS
KIT = "sky130_fd_sc_hd__inv_1"
PATH = "A>Y"


def side(name, area, leakage, delay, energy, path=PATH):
    """A side with the same figures at both corners."""
    return compare.Side(name, area, {corner: dict(leakage) for corner in compare.CORNERS},
                        {corner: {path: delay} for corner in compare.CORNERS},
                        {corner: {path: energy} for corner in compare.CORNERS},
                        runs={"area": "a", "leakage": "l", "fo4": "f"})


def by_name(rows, corner):
    return {row.figure: row for row in rows if row.corner in (corner, "all")}


# ratios

def test_ratios_against_a_hand_calculation():
    """ours: 0.1 and 0.2 pW average 0.15 pW, FO4 (300 + 500) / 2 = 400 ns, so 0.15 pW x 400 ns = 6e-5 fJ.
    kit: 0.01 and 0.03 pW average 0.02 pW, FO4 (1000 + 3000) / 2 = 2000 ns, so 4e-5 fJ. Ratio 1.5."""
    ours = side("ours", 6.0, {"!A": 0.1, "A": 0.2}, (300.0, 500.0), 3.0)
    theirs = side("theirs", 4.0, {"!A": 0.01, "A": 0.03}, (1000.0, 3000.0), 2.0)
    for corner in compare.CORNERS:
        rows = by_name(compare.rows(ours, theirs, [PATH]), corner)
        expected = {
            "area": (6.0, 4.0, 1.5),
            "FO4 delay, mean of rise and fall": (400.0, 2000.0, 0.2),
            "FO4 delay, output rising": (300.0, 1000.0, 0.3),
            "FO4 delay, output falling": (500.0, 3000.0, 1 / 6),
            "energy per cycle": (3.0, 2.0, 1.5),
            "leakage, average over input states": (0.15, 0.02, 7.5),
            "leakage energy per FO4 delay": (6e-5, 4e-5, 1.5),
        }
        assert sorted(rows) == sorted(expected)
        for figure, (mine, kits, ratio) in expected.items():
            row = rows[figure]
            assert (row.ours, row.kit, row.ratio) == pytest.approx((mine, kits, ratio), rel=1e-12), figure
        assert rows["leakage energy per FO4 delay"].unit == "fJ"


@pytest.mark.parametrize("rise, fall", [(300.0, 500.0), (500.0, 300.0)])
def test_each_edge_keeps_its_own_row(rise, fall):
    ours = side("ours", 6.0, {"A": 0.1}, (rise, fall), 3.0)
    theirs = side("theirs", 4.0, {"A": 0.1}, (1000.0, 1000.0), 2.0)
    rows = by_name(compare.rows(ours, theirs, [PATH]), TT)
    assert rows["FO4 delay, output rising"].ours == rise
    assert rows["FO4 delay, output falling"].ours == fall


@pytest.mark.parametrize("mine, kits", [(2.0, 8.0), (8.0, 2.0)])
def test_ratio_is_ours_over_the_kits(mine, kits):
    ours = side("ours", mine, {"A": mine}, (mine, mine), mine)
    theirs = side("theirs", kits, {"A": kits}, (kits, kits), kits)
    for row in compare.rows(ours, theirs, [PATH]):
        expected = mine / kits if row.figure != "leakage energy per FO4 delay" else (mine / kits) ** 2
        assert row.ratio == pytest.approx(expected), row.figure


# unswitched kit cells

def test_unswitched_kit_cell_read_from_the_record():
    theirs = compare.kit_side(KIT, CASES, {KIT: 3.7536})
    assert theirs.leakage == {TT: {"!A": 0.0125, "A": 0.0009}}
    assert theirs.unswitched == {SS: "does not switch within 12 doublings (last window 2.048e+05 ns)"}


def test_unswitched_kit_cell_reported_in_place_of_its_figures():
    ours = side("ours", 6.0, {"A": 0.1}, (300.0, 500.0), 3.0)
    theirs = side(KIT, 4.0, {"A": 0.01}, (1000.0, 3000.0), 2.0)
    note = "does not switch within 12 doublings (last window 2.048e+05 ns)"
    theirs.unswitched = {SS: note}
    del theirs.leakage[SS], theirs.delay[SS], theirs.energy[SS]
    rows = compare.rows(ours, theirs, [PATH])

    at_ss = [row for row in rows if row.corner == SS]
    assert len(at_ss) == 6
    for row in at_ss:
        assert row.kit == note and row.ratio is None
        assert row.ours not in (0, None)
    assert all(row.ratio for row in rows if row.corner != SS)

    counterparts = compare.Counterparts([], [])
    runs = {"f": ("make kit", "runs")}
    text = compare.rst([((ours, theirs), rows)], counterparts, runs)
    assert text.count(f"     - {note}") == 6
    table = tomllib.loads(compare.toml([((ours, theirs), rows)], counterparts, runs))
    figures = [figure for figure in table["pair"][0]["figure"] if figure["corner"] == SS]
    assert len(figures) == 6
    for figure in figures:
        assert figure["kit_unswitched"] == note
        assert "kit" not in figure and "ratio" not in figure


def test_kit_cell_whose_operating_point_needed_stepping(tmp_path):
    (tmp_path / "unswitched.toml").write_text(
        f'[[unswitched]]\ncell = "{KIT}"\ncorner = "{SS}"\n'
        'trouble = "Warning: Dynamic gmin stepping failed at the operating point of leakage with !A"\n')
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"on12_{TT}.lib").write_text((CASES / "lib" / f"on12_{TT}.lib").read_text())
    theirs = compare.kit_side(KIT, tmp_path, {KIT: 3.7536})
    assert theirs.unswitched == {SS: "not characterised: an operating point needed stepping"}
    assert TT in theirs.leakage


@pytest.mark.parametrize("folder, message", [
    ("missing", "unswitched.toml"),
    ("garbled", "an entry has no 'last_window_ns'"),
])
def test_unswitched_record_refused(tmp_path, folder, message):
    if folder == "garbled":
        (tmp_path / "unswitched.toml").write_text((CASES / "unswitched_garbled.toml").read_text())
    with pytest.raises(compare.CompareError, match=message):
        compare.kit_side(KIT, tmp_path, {KIT: 3.7536})


def test_kit_cell_missing_from_the_liberty_without_a_record(tmp_path):
    """At ss the case Liberty holds no kit cell; without its record that is an error, not a blank."""
    (tmp_path / "lib").mkdir()
    for corner in compare.CORNERS:
        name = f"on12_{corner}.lib"
        (tmp_path / "lib" / name).write_text((CASES / "lib" / name).read_text())
    (tmp_path / "unswitched.toml").write_text("# none\n")
    with pytest.raises(compare.CompareError, match=f"on12_{SS}.lib: no cell {KIT}"):
        compare.kit_side(KIT, tmp_path, {KIT: 3.7536})


# inputs refused

@pytest.mark.parametrize("case, message", [
    ("absent.toml", "absent.toml"),
    ("garbled.toml", "garbled.toml"),
    ("no_kit.toml", "a pair has no 'kit'"),
    ("none_made.toml", "no pair is made"),
    ("twice.toml", "paired twice"),
    ("made_unclear.toml", "made of on12_inv_1 is not true or false"),
    ("no_paths.toml", "a pair has no 'paths'"),
    ("paths_not_a_list.toml", "the paths of on12_inv_1 are not a list"),
    ("path_off_our_card.toml", "on12_inv_1: the path B>X starts at B, which is not an input of the cell"),
    ("path_off_kit_outputs.toml", "sky130_fd_sc_hd__mux2_1: the path A0>Y ends at Y, which is not an output"),
    ("kit_outputs_differ.toml", "sky130_fd_sc_hd__mux2_1 has other outputs for on12_gdimux2_1 than for on12_mux2_1"),
])
def test_counterparts_refused(case, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.load(CASES / case)


def test_counterparts_of_the_library():
    counterparts = compare.load(ROOT / "benches" / "kit" / "counterparts.toml")
    assert [(pair.ours, pair.kit, pair.paths) for pair in counterparts.made] == [
        ("on12_inv_1", KIT, [PATH]), ("on12_mux2_1", "sky130_fd_sc_hd__mux2_1", ["A0>X", "S>X"]),
        ("on12_gdimux2_1", "sky130_fd_sc_hd__mux2_1", ["A0>X", "S>X"])]
    assert {pair.ours for pair in counterparts.waiting} == {"on12_rdtg_1", "on12_buf_2", "on12_conb_1"}
    muxes = [pair for pair in counterparts.made + counterparts.waiting if pair.kit == "sky130_fd_sc_hd__mux2_1"]
    assert len(muxes) == 2
    for pair in muxes:
        assert pair.paths == ["A0>X", "S>X"] and pair.outputs == {"X": "(A0&!S)|(A1&S)"}


def made(tmp_path, *names):
    """The library's counterparts with the named pairs made, in a folder of their own."""
    text = (ROOT / "benches" / "kit" / "counterparts.toml").read_text()
    for name in names:
        marker = f'ours = "{name}"\nkit = "sky130_fd_sc_hd__mux2_1"\nmade = '
        assert text.count(marker) == 1, name
        text = text.replace(marker + "false", marker + "true")
    path = tmp_path / "counterparts.toml"
    path.write_text(text)
    return path


@pytest.fixture
def cells(tmp_path):
    """Our inverter's card, and the test mux's card as on12_mux2_1 with its output named X."""
    folder = tmp_path / "cells"
    for name in ("on12_inv_1", "on12_mux2_1"):
        (folder / name).mkdir(parents=True)
    (folder / "on12_inv_1" / "card.toml").write_text((ROOT / "cells" / "on12_inv_1" / "card.toml").read_text())
    card = (ROOT / "tests" / "cases" / "characterize" / "cards" / "tg_mux2" / "card.toml").read_text()
    (folder / "on12_mux2_1" / "card.toml").write_text(card.replace('"tg_mux2"', '"on12_mux2_1"').replace("Y", "X"))
    return folder


def test_mux_pair_made_once_its_cell_has_a_card(tmp_path, cells):
    (cells / "on12_gdimux2_1").mkdir()
    (cells / "on12_gdimux2_1" / "card.toml").write_text(
        (cells / "on12_mux2_1" / "card.toml").read_text().replace('"on12_mux2_1"', '"on12_gdimux2_1"'))
    counterparts = compare.load(made(tmp_path, "on12_gdimux2_1"), cells)
    assert [(pair.ours, pair.paths) for pair in counterparts.made] == [
        ("on12_inv_1", [PATH]), ("on12_mux2_1", ["A0>X", "S>X"]), ("on12_gdimux2_1", ["A0>X", "S>X"])]


def test_mux_pair_made_without_a_card(tmp_path, cells):
    with pytest.raises(compare.CompareError, match="on12_gdimux2_1/card.toml: no such file"):
        compare.load(made(tmp_path, "on12_gdimux2_1"), cells)


def test_every_waiting_pair_stands_in_the_pending_list():
    counterparts = compare.load(ROOT / "benches" / "kit" / "counterparts.toml")
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    listed = {row.rsplit(":", 1)[1] for row in rows if row.startswith("characteriser:kit_compare:")}
    assert listed == {pair.ours for pair in counterparts.waiting}
    corners = {row.split(":", 2)[2] for row in rows if row.startswith("characteriser:kit_compare_at:")}
    assert corners == {f"{pair.ours}/{corner}" for pair in counterparts.made for corner in pair.not_compared}


def test_a_corner_left_out_needs_its_reason(tmp_path, cells):
    text = (ROOT / "benches" / "kit" / "counterparts.toml").read_text().replace(
        'not_compared = { ss_n40C_0v50 = "', 'not_compared = { ss_n55C_0v50 = "')
    (tmp_path / "counterparts.toml").write_text(text)
    with pytest.raises(compare.CompareError, match="needs a reason"):
        compare.load(tmp_path / "counterparts.toml", cells)


@pytest.mark.parametrize("path, name, message", [
    (CASES / "lib" / f"on12_{SS}.lib", KIT, f"no cell {KIT}"),
    (CASES / "garbled.lib", KIT, "not readable as Liberty"),
    (CASES / "absent.lib", KIT, "absent.lib"),
])
def test_liberty_refused(path, name, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.liberty_cell(path, name)


def test_kit_cell_without_a_size():
    with pytest.raises(compare.CompareError, match="no SIZE of nokit_inv_1"):
        compare.kit_side("nokit_inv_1", CASES, {KIT: 3.7536})


def test_compare_stops_on_a_refused_file(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "benches" / "kit" / "compare.py", "compare",
                             "--counterparts", CASES / "garbled.toml", "--out", tmp_path],
                            capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "compare:" in result.stderr and "garbled.toml" in result.stderr
    assert not (tmp_path / "comparison.rst").exists()


def test_kit_card_refuses_an_output_that_is_no_port():
    with pytest.raises(kit.KitError, match="output X is not among its ports"):
        kit.card(KIT, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"X": "!A"}, "tests")


def test_extraction_of_a_cell_the_kit_does_not_have(tmp_path):
    config = kit.config(tmp_path / "signoff.toml", ROOT, "tests/test_kit.py")
    with pytest.raises(kit.KitError, match="extracting nokit_inv_1 failed"):
        kit.extract(ROOT, config, ["nokit_inv_1"])


# paths through a cell

MUX = ROOT / "tests" / "cases" / "characterize" / "cards" / "tg_mux2" / "card.toml"


@pytest.mark.parametrize("order", [1, -1])
def test_side_state_with_fewer_inputs_high_is_picked(order):
    candidates = [{"A1": 1, "S": 0}, {"A1": 0, "S": 0}][::order]
    assert fo4.pick(candidates) == {"A1": 0, "S": 0}


@pytest.mark.parametrize("order", [1, -1])
def test_side_state_tie_goes_to_counting_order(order):
    candidates = [{"A1": 0, "A0": 1}, {"A0": 0, "A1": 1}][::order]
    assert fo4.pick(candidates) == {"A0": 0, "A1": 1}


@pytest.mark.parametrize("family, side, inverting", [
    ("A0>Y", {"A1": 0, "S": 0}, False),
    ("S>Y", {"A0": 0, "A1": 1}, False),
    ("A1>Y", {"A0": 0, "S": 1}, False),
])
def test_mux_paths_from_its_card(family, side, inverting):
    _, path = fo4.card_path(MUX, family)
    assert (path.side, path.inverting) == (side, inverting)


def test_inverter_path_inverts():
    _, path = fo4.card_path(ROOT / "cells" / "on12_inv_1" / "card.toml", PATH)
    assert (path.side, path.inverting) == ({}, True)


@pytest.mark.parametrize("card, family, message", [
    (CASES / "cards" / "held" / "card.toml", "B>Y", "held: Y does not follow B in any side state"),
    (MUX, "A0>X", "tg_mux2: the path A0>X ends at X, which is not an output of the cell"),
    (MUX, "B>Y", "tg_mux2: the path B>Y starts at B, which is not an input of the cell"),
    (MUX, "A0Y", "tg_mux2: the path 'A0Y' is not written INPUT>OUTPUT"),
])
def test_path_refused(card, family, message):
    with pytest.raises(fo4.BenchError, match=message):
        fo4.card_path(card, family)


def test_missing_window_names_its_path():
    card = CASES / "windows" / "tg_mux2" / "card.toml"
    assert fo4.window(card, TT, "A0>Y") == pytest.approx(320e-9)
    with pytest.raises(fo4.BenchError, match="no pilot window of S>Y at tt_025C_0v50"):
        fo4.window(card, TT, "S>Y")


def test_non_inverting_chain(tmp_path):
    """The input and the measures rise first, the side inputs sit at their levels, and the cell under test's
    high side input is on its own supply."""
    netlist = tmp_path / "tg_mux2.spice"
    netlist.write_text("* stands in for the netlist\n")
    item = fo4.chain("tg_mux2", MUX, netlist, "S>Y")
    lines = fo4.stages(0, item, "0.5")
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert instances["xdut0"] == ["vgnd", "dut0", "a0", "vgnd", "dut0", "y0", "tg_mux2"]
    assert instances["xdrive0"] == ["vgnd", "vpwr", "s0", "vgnd", "vpwr", "a0", "tg_mux2"]
    assert instances["xload0_3"] == ["vgnd", "vpwr", "y0", "vgnd", "vpwr", "load0_3", "tg_mux2"]
    assert len(instances) == 2 + 3 + 3 + 1 + 4

    times = {"rise": "1", "rise_end": "2", "fall": "10", "fall_end": "11", "step": "0.1", "stop": "20"}
    assert fo4.stimulus(0, 0.5, times, inverting=False)[0] == "alter @vin0[pwl] = [ 0 0 1 0 2 0.5 10 0.5 11 0 ]"
    assert fo4.stimulus(0, 0.5, times)[0] == "alter @vin0[pwl] = [ 0 0.5 1 0.5 2 0 10 0 11 0.5 ]"
    rise, fall = fo4.delays("f0", 0, 0.5, inverting=False)
    assert "trig v(a0) val=0.25 rise=1 targ v(y0) val=0.25 rise=1" in rise
    assert "trig v(a0) val=0.25 fall=1 targ v(y0) val=0.25 fall=1" in fall


# the supply sweep

def test_supplies_from_the_top_in_steps():
    levels = supply.supplies()
    assert levels[0] == 0.5 and levels[-1] == 0.2 and len(levels) == 13
    assert all(high - low == pytest.approx(0.025) for high, low in zip(levels, levels[1:]))


def test_sweep_results_read_and_unswitched():
    printed = {"f0_0_window": 4e-6, "f0_0_crossed": 1, "f0_0_doublings": 0, "f0_0_rise": 1e-7, "f0_0_fall": 3e-7,
               "f0_1_window": 8e-6, "f0_1_crossed": 0, "f0_1_doublings": 13}
    rows = supply.results(["cell"], [0.5, 0.475], printed, 12)
    assert rows[0]["rise_ns"] == "100" and rows[0]["fall_ns"] == "300" and rows[0]["fo4_ns"] == "200"
    assert rows[1]["fo4_ns"] == "" and rows[1]["note"] == "does not switch within 12 doublings (last window 8000 ns)"
    del printed["f0_0_fall"]
    with pytest.raises(fo4.BenchError, match="printed no f0_0_fall"):
        supply.results(["cell"], [0.5, 0.475], printed, 12)


@pytest.fixture(scope="module")
def built():
    result = make_targets("kit", "fo4-supply")
    assert result.returncode == 0, result.stdout + result.stderr
    with open(OUT / "fo4_supply.csv", newline="") as handle:
        sweep = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return sweep, tomllib.loads((OUT / "comparison.toml").read_text())


def bench_figure(table, name, corner, side):
    pair = table["pair"][0]
    found = [figure for figure in pair["figure"] if figure["name"] == name and figure["corner"] == corner]
    assert len(found) == 1, (name, corner)
    return found[0][side]


@pytest.mark.parametrize("side, cell", [("ours", "on12_inv_1"), ("kit", KIT)])
def test_sweep_at_the_top_supply_against_the_fo4_bench(built, side, cell):
    """The sweep's first supply is the corner's own VDD, so each edge must match the FO4 bench's within a few
    percent, and lie nearer its own edge than the other, so that a swap of edges or a factor of 2 is caught."""
    sweep, table = built
    row = next(row for row in sweep if row["cell"] == cell and float(row["supply_v"]) == 0.5)
    rise = bench_figure(table, "FO4 delay, output rising", TT, side)
    fall = bench_figure(table, "FO4 delay, output falling", TT, side)
    assert float(row["rise_ns"]) == pytest.approx(rise, rel=0.03)
    assert float(row["fall_ns"]) == pytest.approx(fall, rel=0.03)
    assert abs(float(row["rise_ns"]) - rise) < abs(float(row["rise_ns"]) - fall)
    assert abs(float(row["fall_ns"]) - fall) < abs(float(row["fall_ns"]) - rise)
    assert float(row["fo4_ns"]) == pytest.approx(bench_figure(table, "FO4 delay, mean of rise and fall", TT, side),
                                                 rel=0.03)


def test_sweep_covers_every_supply_and_slows_down(built):
    sweep, _ = built
    for cell in ("on12_inv_1", KIT):
        rows = [row for row in sweep if row["cell"] == cell]
        assert [float(row["supply_v"]) for row in rows] == supply.supplies()
        delays = [float(row["fo4_ns"]) for row in rows if row["fo4_ns"]]
        assert delays == sorted(delays), cell


def test_a_corner_where_neither_side_runs_makes_no_bench(tmp_path):
    pair = compare.Pair("on12_gdimux2_1", "sky130_fd_sc_hd__mux2_1", paths=["A0>X"])
    sides = {name: compare.Side(name, unswitched={"ss_n40C_0v50": "not compared: a probe"})
             for name in (pair.ours, pair.kit)}
    corner = type("Corner", (), {"name": "ss_n40C_0v50"})()
    compare.fo4_figures(pair, sides, {}, {}, {}, [corner], tmp_path, 1)
    assert all(not side.delay and not side.energy for side in sides.values())
