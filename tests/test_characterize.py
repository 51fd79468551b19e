import copy
import os
import re
import subprocess
import sys
import tomllib

import pytest

from characterize import cli, deck, library, ngspice, results
from characterize.logic import Function, LogicError, arcs
from conftest import make_targets

CASES = "tests/cases/characterize_cli"
SETTINGS = f"{CASES}/settings.toml"


def characterize(root, tmp_path, *cells, corners=("tt_025C_0v50",), path=None, settings=SETTINGS, unswitched=None):
    arguments = ["--settings", settings, "--cards", f"{CASES}/cards", "--netlists", f"{CASES}/netlists",
                 "--lef", f"{CASES}/cells.lef", "--cells", *cells, "--corners", *corners,
                 "--out", tmp_path / "lib", "--cards-out", tmp_path / "cards", "--runs", tmp_path / "runs"]
    if unswitched:
        arguments += ["--unswitched", unswitched]
    environment = {**os.environ, "PYTHONPATH": str(root)}
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "characterize", *map(str, arguments)], cwd=root,
                          capture_output=True, text=True, env=environment)


# functions and arcs

def test_function_precedence():
    mux = Function("A0&!S | A1&S")
    assert [mux({"A0": a0, "A1": a1, "S": s}) for s in (0, 1) for a0 in (0, 1) for a1 in (0, 1)] == \
        [0, 0, 1, 1, 0, 1, 0, 1]
    assert Function("!A^B")({"A": 0, "B": 1}) == 0


@pytest.mark.parametrize("text", ["A*B", "(A&B", "A&", "", "A B)"])
def test_function_garbled(text):
    with pytest.raises(LogicError):
        Function(text)


def test_arcs_of_a_mux_and_a_three_state_inverter():
    found = {(arc.related, arc.kind): arc for arc in arcs(["A0", "A1", "S"], {"Y": (Function("A0&!S|A1&S"), None)})}
    assert found[("A0", "combinational")].sense == "positive_unate"
    assert found[("S", "combinational")].sense == "non_unate"
    assert len(found[("S", "combinational")].edges) == 4

    found = {(arc.related, arc.kind): arc for arc in arcs(["A", "EN"], {"Z": (Function("!A"), Function("!EN"))})}
    assert found[("A", "combinational")].sense == "negative_unate"
    assert found[("EN", "three_state_enable")].sense == "positive_unate"
    assert found[("EN", "three_state_disable")].sense == "negative_unate"


def test_arc_on_a_pin_that_is_not_an_input():
    with pytest.raises(LogicError, match="B"):
        arcs(["A"], {"Y": (Function("A&B"), None)})


# the slowest side state

@pytest.mark.parametrize("candidates", [[("high", 2.0), ("low", 3.0)], [("low", 3.0), ("high", 2.0)]])
def test_slowest_picks_the_longer_delay_in_either_order(candidates):
    assert results.slowest(candidates) == "low"


@pytest.mark.parametrize("candidates", [[("b", 1.0), ("a", 1.0)], [("a", 1.0), ("b", 1.0)]])
def test_slowest_breaks_a_tie_by_name(candidates):
    assert results.slowest(candidates) == "a"


def test_slowest_of_nothing():
    with pytest.raises(results.ResultError):
        results.slowest([])


# the gmin repeat

@pytest.fixture
def settings(root):
    return library.settings(root / SETTINGS)


@pytest.mark.parametrize("first, listed, verdict", [
    (1.0099, set(), "agrees"),
    (1.0101, set(), "error"),
    (1.0101, {cli.PENDING_KEY}, "open"),
    (0.9901, {cli.PENDING_KEY}, "error"),
])
def test_gmin_repeat_limit(settings, first, listed, verdict):
    again = 1.0
    check = [("probe at ss", (first, again, results.repeat_difference(first, again)))]
    if verdict == "error":
        with pytest.raises(cli.RunError):
            cli.gmin_verdict(check, settings, listed)
        return
    lines, missed = cli.gmin_verdict(check, settings, listed)
    assert missed == (verdict == "open")
    assert "apart" in lines[0]


@pytest.mark.parametrize("first, again, apart", [
    (1.0, 1.0102, True), (1.0102, 1.0, True), (1.0, 0.9898, True), (0.9898, 1.0, True),
    (1.0, 1.0098, False), (1.0098, 1.0, False), (1.0, 0.9902, False), (0.9902, 1.0, False),
])
def test_gmin_repeat_apart_in_either_direction(settings, first, again, apart):
    """The repeat reads above and below the first figure, just past and just inside the limit."""
    difference = results.repeat_difference(first, again)
    assert difference >= 0, f"the repeat of {first} at {again} reads {difference:.4f} apart, a negative share"
    assert (difference > settings.gmin_agreement) == apart, difference
    check = [("probe at ss", (first, again, difference))]
    if apart:
        with pytest.raises(cli.RunError, match="repeated leakage points disagree"):
            cli.gmin_verdict(check, settings, set())
    else:
        cli.gmin_verdict(check, settings, set())


def test_gmin_repeat_of_nothing_is_no_agreement():
    assert results.repeat_difference(1e-17, 0.0) == float("inf")


# set-up errors

def test_kit_nokit_refused(root):
    with pytest.raises(library.SetupError, match="nokit"):
        library.corners(root / CASES / "nokit.toml")


def test_missing_netlist(root, tmp_path):
    with pytest.raises(library.SetupError, match="no netlist"):
        library.cell(root / CASES / "cards" / "rc_buf" / "card.toml", tmp_path / "rc_buf.spice")


def test_settings_with_a_falling_load_refused(root, tmp_path):
    text = (root / SETTINGS).read_text().replace("loads_ff = [1.0, 2.0]", "loads_ff = [2.0, 1.0]")
    (tmp_path / "settings.toml").write_text(text)
    with pytest.raises(library.SetupError, match="must rise"):
        library.settings(tmp_path / "settings.toml")


def test_settings_missing_a_key(root, tmp_path):
    text = (root / SETTINGS).read_text().replace("settle_share = 0.1\n", "")
    (tmp_path / "settings.toml").write_text(text)
    with pytest.raises(library.SetupError, match="settle_share"):
        library.settings(tmp_path / "settings.toml")


# measure lines

def test_figures_read():
    text = "p0_1_d              =  2.45e-08 targ=  3.5e-08 trig=  1.05e-08\nl0_vpwr = -2.2781e-13\nx = 3\n"
    assert ngspice.figures(text) == {"p0_1_d": 2.45e-08, "l0_vpwr": -2.2781e-13}


@pytest.mark.parametrize("line", ["p0_1_d = 2.45e-08x", "p0_1_d = nan", "p0_1_d = ", "p0_1_d = 1e-9 garbage",
                                  "p0_1_d = 1\np0_1_d = 2"])
def test_figures_garbled(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures(line)


# whole runs of the command

def settings_with(root, tmp_path, **values):
    """The test settings with some keys replaced, written to tmp_path."""
    text = (root / SETTINGS).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "settings.toml"
    path.write_text(text)
    return path


def log_figure(path, name):
    return float(re.search(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.M).group(1))


# 650 Mohm from A, and the largest load of the test settings
RC_OHMS = 650e6
RC_LOAD = 2e-15


@pytest.mark.parametrize("doublings, recorded", [(3, True), (2, False), (2, True)])
def test_pilot_of_an_rc_starts_at_r_times_c(root, tmp_path, doublings, recorded):
    """The pilot starts at C V/2 over (V/2)/R, which is RC, and 99% of the swing needs 4.6 RC of 2.1 fF,
    so the window that settles is the third doubling, and a limit of two doublings fails. Where the caller
    records unswitched cells, that cell is listed with its last window and left out of the Liberty."""
    settings = settings_with(root, tmp_path, pilot_doublings=doublings)
    record = tmp_path / "unswitched.toml" if recorded else None
    result = characterize(root, tmp_path, "rc_buf", settings=settings, unswitched=record)
    log = tmp_path / "runs" / "rc_buf" / "tt_025C_0v50" / "deck.log"
    assert log_figure(log, "p0_start") == pytest.approx(RC_OHMS * RC_LOAD, rel=1e-3)
    if doublings == 2 and not recorded:
        assert result.returncode == 1
        assert "rc_buf at tt_025C_0v50" in result.stderr and "within 2 doublings of 1300 ns" in result.stderr
        assert "(last window 5200 ns)" in result.stderr
        assert not (tmp_path / "lib").exists()
        return
    assert result.returncode == 0, result.stderr
    found = tomllib.loads(record.read_text()).get("unswitched", []) if recorded else []
    liberty = (tmp_path / "lib" / "probe_tt_025C_0v50.lib").read_text()
    if doublings == 2:
        assert found == [{"cell": "rc_buf", "corner": "tt_025C_0v50", "arc": "A>Y", "doublings": 2,
                          "last_window_ns": pytest.approx(4 * RC_OHMS * RC_LOAD * 1e9, rel=1e-3)}]
        assert "cell (rc_buf)" not in liberty
        return
    assert found == []
    assert "cell (rc_buf)" in liberty
    card = (tmp_path / "cards" / "rc_buf" / "card.toml").read_text()
    window = float(re.search(r"^tt_025C_0v50 = (\S+)$", card, re.M).group(1))
    assert window == pytest.approx(8 * RC_OHMS * RC_LOAD * 1e9, rel=1e-3), card


def test_pilot_against_its_path_has_no_start(root, tmp_path):
    result = characterize(root, tmp_path, "wrong_sense")
    assert result.returncode == 1
    assert "wrong_sense at tt_025C_0v50: with A the path to Y drives -" in result.stderr
    assert "has no start" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_ngspice_error_writes_no_table(root, tmp_path):
    result = characterize(root, tmp_path, "bad_model")
    assert result.returncode == 1
    assert "unknown subckt" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_garbled_measure_line_writes_no_table(root, tmp_path, fake_ngspice):
    fake = fake_ngspice("p0_window = 4.0e-06garbled", "p0_crossed = 1")
    result = characterize(root, tmp_path, "rc_buf", path=fake)
    assert result.returncode == 1
    assert "cannot read the figure" in result.stderr and "p0_window" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_refused(root, tmp_path):
    result = characterize(root, tmp_path, "rc_buf", corners=("nokit_corner",))
    assert result.returncode == 1
    assert "no corner nokit_corner" in result.stderr


# the figures of one run, spoiled one at a time

@pytest.fixture(scope="module")
def inverter_run(root, tmp_path_factory):
    settings = library.settings(root / SETTINGS)
    corner = next(item for item in library.corners(root / settings.config, root) if item.name == "tt_025C_0v50")
    assert make_targets("extract").returncode == 0
    cell = library.cell(root / "cells" / "on12_inv_1" / "card.toml", root / "build" / "extracted" / "on12_inv_1.spice")
    experiments, points, text, described = deck.write(cell, corner, settings)
    figures = ngspice.run(text, tmp_path_factory.mktemp("inverter"), corner.models, points=described)
    return cell, corner, settings, experiments, points, figures


def collect(cell, corner, settings, experiments, points, figures):
    readings = results.operating_points(cell, corner, points, figures)
    return results.collect(cell, corner, settings, experiments, figures, points, readings)


def test_inverter_run_collects(inverter_run):
    result = collect(*inverter_run)
    table = result.arcs[0].tables["cell_fall"]
    assert len(table.values) == 2 and len(table.values[0]) == 2
    assert table.values[0][0] < table.values[0][1]
    assert set(result.capacitance) == {"A"}


@pytest.mark.parametrize("name, value, message", [
    ("p0_crossed", 0.0, "did not settle within 12 doublings"),
    ("g0_01_1_v", 0.00501, "not within 1% of VDD of its settled"),
    ("g1_01_1_v", 0.49499, "not within 1% of VDD of its settled"),
    ("p0_level", 0.0501, "Y after A rises with A settles at 50.1 mV, not within 10% of 0 V"),
    ("p1_level", 0.4499, "Y after A falls with !A settles at 449.9 mV, not within 10% of 0.5 V"),
    ("l1_vpwr", 1e-30, "negative leakage"),
    ("g0_00_1_c", 1e-16, "pin A takes"),
    ("p0_1_on", 0.0, "drives 0.000e[+]00 A toward its fall at VDD/2"),
    ("p1_1_on", -1e-15, "drives -1.000e-15 A toward its rise at VDD/2"),
])
def test_spoiled_figure(inverter_run, name, value, message):
    """An edge's end is judged against its own settled level, which the inverter holds within a millivolt
    of its rail, so the ends here are set that far from the level."""
    cell, corner, settings, experiments, points, figures = inverter_run
    spoiled = copy.deepcopy(figures)
    assert name in spoiled
    spoiled[name] = value + (figures[f"p{name[1]}_level"] - round(figures[f"p{name[1]}_level"] * 2) / 2
                             if name.endswith("_v") else 0.0)
    with pytest.raises(results.ResultError, match=message):
        collect(cell, corner, settings, experiments, points, spoiled)


@pytest.mark.parametrize("name, value", [("g0_01_1_v", 0.00499), ("g1_01_1_v", 0.49501), ("p0_1_on", 1e-30),
                                         ("p0_level", 0.0499), ("p1_level", 0.4501)])
def test_settled_just_inside(inverter_run, name, value):
    cell, corner, settings, experiments, points, figures = inverter_run
    if name.endswith("_v"):
        value += figures[f"p{name[1]}_level"] - round(figures[f"p{name[1]}_level"] * 2) / 2
    spoiled = {**figures, name: value}
    if name.endswith("_level"):
        # the edge ends where its level now is
        for key in [key for key in figures if re.fullmatch(rf"g{name[1]}_\d\d_1_v", key)]:
            spoiled[key] = value
    collect(cell, corner, settings, experiments, points, spoiled)


def test_missing_figure(inverter_run):
    cell, corner, settings, experiments, points, figures = inverter_run
    spoiled = {name: value for name, value in figures.items() if name != "f0_slew"}
    with pytest.raises(results.ResultError, match="printed no f0_slew"):
        collect(cell, corner, settings, experiments, points, spoiled)


# step against delay

@pytest.mark.parametrize("delay", [4e-6, -4e-6])
@pytest.mark.parametrize("share, refused", [(0.999999, False), (1.00001, True)])
def test_step_against_its_delay(delay, share, refused):
    """A step just inside and just past the delay's allowance, for a delay of either sign."""
    allowed = deck.DELAY_SLACK * abs(delay) / deck.STEPS_PER_DELAY
    if refused:
        with pytest.raises(results.ResultError, match="after 2 refinements"):
            results.step_judged("probe", delay, 1e-5, allowed * share)
    else:
        results.step_judged("probe", delay, 1e-5, allowed * share)


@pytest.mark.parametrize("delay", [0.0, 1e-12, -1e-12])
@pytest.mark.parametrize("share, refused", [(0.999999, False), (1.00001, True)])
def test_step_of_a_delay_near_zero_against_the_finest(delay, share, refused):
    """A delay near zero leaves the first step over FINEST as the bound."""
    coarse = 1e-5
    step = coarse / deck.FINEST * share
    if refused:
        with pytest.raises(results.ResultError, match="stepped"):
            results.step_judged("probe", delay, coarse, step)
    else:
        results.step_judged("probe", delay, coarse, step)


@pytest.mark.parametrize("step", [0.0, -1e-9, float("nan")])
def test_garbled_step_refused(step):
    with pytest.raises(results.ResultError, match="stepped"):
        results.step_judged("probe", 4e-6, 1e-5, step)


def test_refinement_of_two_delays_refused(inverter_run):
    cell, corner, settings, experiments, points, figures = inverter_run
    rise, fall = [experiment for experiment in experiments if deck.timed(experiment)][:2]
    both = deck.Experiment(0, rise.family, rise.output, rise.initial, rise.initial_clamps,
                           rise.segments + fall.segments)
    with pytest.raises(ValueError, match="one delay"):
        deck.Writer(cell, corner, settings, [both]).refine("g0_00", both)


def test_grid_point_stepped_long_refused(inverter_run):
    cell, corner, settings, experiments, points, figures = inverter_run
    allowed = max(deck.DELAY_SLACK * abs(figures["g0_01_1_d"]) / deck.STEPS_PER_DELAY,
                  figures["g0_01_coarse"] / deck.FINEST)
    collect(cell, corner, settings, experiments, points, {**figures, "g0_01_step": allowed * 0.999})
    with pytest.raises(results.ResultError, match="g0_01 stepped"):
        collect(cell, corner, settings, experiments, points, {**figures, "g0_01_step": allowed * 1.001})


@pytest.mark.parametrize("name", ["g0_01_step", "g1_00_coarse"])
def test_grid_point_without_its_step_refused(inverter_run, name):
    cell, corner, settings, experiments, points, figures = inverter_run
    spoiled = {key: value for key, value in figures.items() if key != name}
    with pytest.raises(results.ResultError, match=f"printed no {name}"):
        collect(cell, corner, settings, experiments, points, spoiled)


# leakage in parallel

def test_parallel_reading_agrees_with_single(inverter_run, tmp_path):
    """Both states of on12_inv_1 at tt resolve on one instance, so eight in parallel must read the same."""
    cell, corner, settings, experiments, points, figures = inverter_run
    single = results.operating_points(cell, corner, points, figures)
    text, described = deck.parallel(cell, corner, settings, points, 8)
    assert text.count(f" {cell.name}\n") == 8
    found = results.operating_points(cell, corner, points, ngspice.run(text, tmp_path, corner.models, points=described), 8)
    for point in points:
        assert found[point.tag].total == pytest.approx(single[point.tag].total, rel=0.01, abs=0), point.what
        assert found[point.tag].instances == 8


# on12_inv_1 at tt: A low draws 1.7677e-13 A and A high 2.0e-13 A
@pytest.mark.parametrize("resolved, parallel", [(1.77e-13, ["l0"]), (1.76e-13, []), (1e-11, ["l0", "l1"])])
def test_points_below_the_resolved_current_go_parallel(inverter_run, tmp_path, resolved, parallel):
    cell, corner, settings, experiments, points, figures = inverter_run
    settings = copy.deepcopy(settings)
    settings.resolved = resolved
    readings = results.operating_points(cell, corner, points, figures)
    found = cli.resolve(cell, corner, settings, points, readings, tmp_path)
    assert sorted(found) == parallel
    for tag in parallel:
        assert found[tag].total * found[tag].instances / corner.vdd >= resolved
        assert found[tag].total == pytest.approx(readings[tag].total, rel=0.01, abs=0)


def test_parallel_limited_by_instances(inverter_run, tmp_path):
    cell, corner, settings, experiments, points, figures = inverter_run
    settings = copy.deepcopy(settings)
    settings.resolved, settings.instances = 1e-11, 2
    readings = results.operating_points(cell, corner, points, figures)
    with pytest.raises(results.ResultError, match="leakage with !A sums to .* A on 2 instances, below the 1e-11 A"):
        cli.resolve(cell, corner, settings, points, readings, tmp_path)


@pytest.mark.parametrize("current, instances, expected", [
    (1e-19, 1, 60),             # twice 3e-18 over the reading
    (1e-20, 1, 200),            # under a hundredth of the limit counts as that hundredth
    (0.0, 1, 200),
    (1e-21, 600, 2000),         # never past the most
    (1e-17, 1, 2),              # always one more than before
])
def test_instances_for(settings, current, instances, expected):
    assert cli.instances_for(settings, current, instances) == expected


# operating points refused from the log

POINTS = {"l1_h0": "leakage with A&!EN, Z held at 0 V"}


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                                  "Note: Transient op started", "True gmin stepping failed"])
def test_operating_point_trouble_names_the_point(line):
    text = f"point l1_h0\n{line}\npoint done\n"
    with pytest.raises(ngspice.SimulationError, match="at the operating point of leakage with A&!EN, Z held at 0 V"):
        ngspice.trouble(text, "deck.log", POINTS)


def test_trouble_after_a_point_is_not_laid_on_it():
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.trouble("point l1_h0\npoint done\nError: timestep too small\n", "deck.log", POINTS)
    assert "operating point" not in str(error.value)


def test_clean_points_pass():
    ngspice.trouble("point l1_h0\nDynamic gmin stepping completed\npoint done\n", "deck.log", POINTS)


def test_stepping_failure_refused_with_cell_state_and_corner(root, tmp_path, fake_ngspice):
    fake = fake_ngspice("point l0", "Warning: Dynamic gmin stepping failed")
    result = characterize(root, tmp_path, "rc_buf", path=fake)
    assert result.returncode == 1
    assert "rc_buf at tt_025C_0v50: Warning: Dynamic gmin stepping failed at the operating point of leakage " \
        "with !A" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_stepping_failure_recorded_for_a_kit_cell(root, tmp_path, fake_ngspice):
    fake = fake_ngspice("point l0", "Warning: Dynamic gmin stepping failed")
    record = tmp_path / "unswitched.toml"
    result = characterize(root, tmp_path, "rc_buf", path=fake, unswitched=record)
    assert result.returncode == 0, result.stderr
    found = tomllib.loads(record.read_text())["unswitched"]
    assert [(entry["cell"], entry["corner"]) for entry in found] == [("rc_buf", "tt_025C_0v50")]
    assert "Dynamic gmin stepping failed at the operating point of leakage with !A" in found[0]["trouble"]
    assert "cell (rc_buf)" not in (tmp_path / "lib" / "probe_tt_025C_0v50.lib").read_text()


def test_other_trouble_fails_even_for_a_kit_cell(root, tmp_path, fake_ngspice):
    fake = fake_ngspice("point l0", "Error: unknown subckt: x1")
    result = characterize(root, tmp_path, "rc_buf", path=fake, unswitched=tmp_path / "unswitched.toml")
    assert result.returncode == 1
    assert "unknown subckt" in result.stderr


def test_card_windows_replace_the_old_ones(root, tmp_path):
    cell = library.cell(root / CASES / "cards" / "rc_buf" / "card.toml")
    first = cli.card_with_windows(cell, {"A>Y": [("tt_025C_0v50", 1e-6)]})
    (tmp_path / "card.toml").write_text(first)
    cell.card = tmp_path / "card.toml"
    second = cli.card_with_windows(cell, {"A>Y": [("tt_025C_0v50", 2e-6)]})
    assert second.count(cli.WINDOWS) == 1
    assert "tt_025C_0v50 = 2000" in second and "= 1000" not in second


# pilot starts on the inverter

@pytest.mark.parametrize("corner_name", ["sf_n40C_0v50", "fs_100C_0v50"])
def test_inverter_start_within_one_doubling_of_its_crossing(root, tmp_path, corner_name):
    """The start estimates the 50% delay at the library's largest load, so it must lie within a factor of 2
    of the pilot's slowest delay at two corners whose speeds differ by about 5,000 times."""
    settings = library.settings(root / "characterize" / "settings.toml")
    corner = next(item for item in library.corners(root / settings.config, root) if item.name == corner_name)
    assert make_targets("extract").returncode == 0
    cell = library.cell(root / "cells" / "on12_inv_1" / "card.toml", root / "build" / "extracted" / "on12_inv_1.spice")
    experiments, points, text, described = deck.write(cell, corner, settings)
    figures = ngspice.run(text, tmp_path, corner.models, points=described)
    slowest = max(figures["p0_1_d"], figures["p1_1_d"])
    assert 0.5 < figures["p0_start"] / slowest < 2.0, (figures["p0_start"], slowest)
    assert figures["p0_doublings"] <= 2

    # both edges start from the slower of their own starts: the rise at sf_n40C, the fall at fs_100C
    charge = settings.loads[-1] * corner.vdd * settings.delay_share
    own = {"fall": charge / figures["p0_1_on"], "rise": charge / figures["p1_1_on"]}
    slower = {"sf_n40C_0v50": "rise", "fs_100C_0v50": "fall"}[corner_name]
    assert max(own, key=own.get) == slower, own
    assert figures["p0_start"] == figures["p1_start"] == pytest.approx(own[slower], rel=1e-5, abs=0), (own, figures)


# parallel rounds, on readings of our own

@pytest.mark.parametrize("current, low", [(3e-18, []), (2.99e-18, ["a"])])
def test_rounds_take_only_currents_below_the_limit(settings, current, low):
    seen = []
    left = cli.rounds(settings, ["a"], lambda key: current, lambda key: 1, lambda number, keys: seen.append(keys))
    assert seen == [low] * settings.rounds if low else seen == []
    assert left == low


def test_rounds_stop_at_the_most_instances(settings):
    counts = {"a": 1}

    def measure(number, keys):
        counts["a"] = settings.instances

    left = cli.rounds(settings, ["a"], lambda key: 0.0, lambda key: counts[key], measure)
    assert left == ["a"] and counts["a"] == settings.instances


def test_rounds_stop_once_resolved(settings):
    readings = {"a": 1e-20, "b": 1e-19}
    calls = []

    def measure(number, keys):
        calls.append(list(keys))
        readings["a"] = 1e-17

    left = cli.rounds(settings, ["b", "a"], lambda key: readings[key], lambda key: 1, measure)
    assert calls[0] == ["b", "a"] and left == ["b"]


@pytest.mark.parametrize("value, refused", [("0.0", True), ("1e-9", False), ("0.1", False), ("0.1001", True),
                                            ('"one"', True)])
def test_energy_share_limits(root, tmp_path, value, refused):
    """The energy's settling share lies above zero and no wider than the share that settles a pilot."""
    path = settings_with(root, tmp_path, energy_share=value)
    if refused:
        with pytest.raises(library.SetupError):
            library.settings(path)
    else:
        assert library.settings(path).energy_share == float(value)


@pytest.mark.parametrize("key, value, refused", [
    ("resolved_a", "0.0", True), ("resolved_a", "1e-30", False),
    ("parallel_instances", "1", True), ("parallel_instances", "2", False),
    ("parallel_rounds", "0", True), ("parallel_rounds", "1", False),
])
def test_parallel_settings_limits(root, tmp_path, key, value, refused):
    path = settings_with(root, tmp_path, **{key: value})
    if refused:
        with pytest.raises(library.SetupError, match="must be positive"):
            library.settings(path)
    else:
        library.settings(path)


# operating points at their own reltol

def test_every_operating_point_runs_at_its_reltol_and_restores_the_transients(root, settings):
    cell = library.cell(root / CASES / "cards" / "rc_buf" / "card.toml", root / CASES / "netlists" / "rc_buf.spice")
    corner = next(item for item in library.corners(root / settings.config, root) if item.name == "tt_025C_0v50")
    lines = deck.write(cell, corner, settings)[2].splitlines()
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert ops
    for index in ops:
        assert lines[index - 1] == "option reltol=0.001"
        assert lines[index + 1] == "option reltol=0.0001"


def test_settings_whose_options_lack_reltol_refused(root, tmp_path):
    settings_with(root, tmp_path, options='"gmin=1e-18 abstol=1e-18 chgtol=1e-18 method=trap"')
    with pytest.raises(library.SetupError, match="must set reltol"):
        library.settings(tmp_path / "settings.toml")


def test_a_cards_own_options_follow_the_librarys(root, settings, tmp_path):
    card = (root / CASES / "cards" / "rc_buf" / "card.toml").read_text()
    (tmp_path / "card.toml").write_text(card + '\n[spice]\noptions = "reltol=1e-3 gminsteps=0"\nreason = "a probe"\n')
    cell = library.cell(tmp_path / "card.toml", root / CASES / "netlists" / "rc_buf.spice")
    corner = next(item for item in library.corners(root / settings.config, root) if item.name == "tt_025C_0v50")
    lines = deck.write(cell, corner, settings)[2].splitlines()
    assert ".option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-3 method=trap gminsteps=0" in lines
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert ops and all(lines[index + 1] == "option reltol=0.001" for index in ops)


@pytest.mark.parametrize("table", ['options = "reltol=1e-3"\n', 'reason = "a probe"\n',
                                   'options = "reltol=1e-3"\nreason = "a probe"\nextra = 1\n'])
def test_a_cards_options_need_their_reason(root, tmp_path, table):
    card = (root / CASES / "cards" / "rc_buf" / "card.toml").read_text()
    (tmp_path / "card.toml").write_text(card + "\n[spice]\n" + table)
    with pytest.raises(library.SetupError, match="reason"):
        library.cell(tmp_path / "card.toml", root / CASES / "netlists" / "rc_buf.spice")
