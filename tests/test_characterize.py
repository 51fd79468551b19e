import copy
import os
import stat
import subprocess
import sys

import pytest

from characterize import cli, deck, library, ngspice, results
from characterize.logic import Function, LogicError, arcs

CASES = "tests/cases/characterize_cli"
SETTINGS = f"{CASES}/settings.toml"


def characterize(root, tmp_path, *cells, corners=("tt_025C_0v50",), path=None):
    arguments = ["--settings", SETTINGS, "--cards", f"{CASES}/cards", "--netlists", f"{CASES}/netlists",
                 "--lef", f"{CASES}/cells.lef", "--cells", *cells, "--corners", *corners,
                 "--out", tmp_path / "lib", "--cards-out", tmp_path / "cards", "--runs", tmp_path / "runs"]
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
    check = [("probe at ss", (first, again, abs(first - again) / again))]
    if verdict == "error":
        with pytest.raises(cli.RunError):
            cli.gmin_verdict(check, settings, listed)
        return
    lines, missed = cli.gmin_verdict(check, settings, listed)
    assert missed == (verdict == "open")
    assert "apart" in lines[0]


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

def test_pilot_crosses_at_the_last_doubling(root, tmp_path):
    result = characterize(root, tmp_path, "rc_buf")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lib" / "probe_tt_025C_0v50.lib").is_file()
    card = (tmp_path / "cards" / "rc_buf" / "card.toml").read_text()
    assert 'tt_025C_0v50 = 4096' in card


def test_pilot_that_needs_a_thirteenth_doubling(root, tmp_path):
    result = characterize(root, tmp_path, "rc_slow")
    assert result.returncode == 1
    assert "rc_slow at tt_025C_0v50" in result.stderr
    assert "A>Y" in result.stderr and "12 doublings" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_ngspice_error_writes_no_table(root, tmp_path):
    result = characterize(root, tmp_path, "bad_model")
    assert result.returncode == 1
    assert "unknown subckt" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_garbled_measure_line_writes_no_table(root, tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\necho 'p0_window = 4.0e-06garbled'\necho 'p0_crossed = 1'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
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
    subprocess.run(["make", "-s", "extract"], cwd=root, check=True, capture_output=True)
    cell = library.cell(root / "cells" / "on12_inv_1" / "card.toml", root / "build" / "extracted" / "on12_inv_1.spice")
    experiments, text = deck.write(cell, corner, settings)
    figures = ngspice.run(text, tmp_path_factory.mktemp("inverter"), corner.models)
    return cell, corner, settings, experiments, figures


def test_inverter_run_collects(inverter_run):
    result = results.collect(*inverter_run)
    table = result.arcs[0].tables["cell_fall"]
    assert len(table.values) == 2 and len(table.values[0]) == 2
    assert table.values[0][0] < table.values[0][1]
    assert set(result.capacitance) == {"A"}


@pytest.mark.parametrize("name, value, message", [
    ("p0_crossed", 0.0, "did not settle within 12 doublings"),
    ("g0_01_1_v", 0.0501, "not near 0 V"),
    ("g0_01_2_v", 0.4499, "not near 0.5 V"),
    ("l1_vpwr", 1e-30, "negative leakage"),
    ("g0_00_1_c", 1e-16, "pin A takes"),
])
def test_spoiled_figure(inverter_run, name, value, message):
    cell, corner, settings, experiments, figures = inverter_run
    spoiled = copy.deepcopy(figures)
    assert name in spoiled
    spoiled[name] = value
    with pytest.raises(results.ResultError, match=message):
        results.collect(cell, corner, settings, experiments, spoiled)


@pytest.mark.parametrize("name, value", [("g0_01_1_v", 0.0499), ("g0_01_2_v", 0.4501)])
def test_settled_just_inside(inverter_run, name, value):
    cell, corner, settings, experiments, figures = inverter_run
    spoiled = {**figures, name: value}
    results.collect(cell, corner, settings, experiments, spoiled)


def test_missing_figure(inverter_run):
    cell, corner, settings, experiments, figures = inverter_run
    spoiled = {name: value for name, value in figures.items() if name != "f0_slew"}
    with pytest.raises(results.ResultError, match="printed no f0_slew"):
        results.collect(cell, corner, settings, experiments, spoiled)


def test_card_windows_replace_the_old_ones(root, tmp_path):
    cell = library.cell(root / CASES / "cards" / "rc_buf" / "card.toml")
    first = cli.card_with_windows(cell, {"A>Y": [("tt_025C_0v50", 1e-6)]})
    (tmp_path / "card.toml").write_text(first)
    cell.card = tmp_path / "card.toml"
    second = cli.card_with_windows(cell, {"A>Y": [("tt_025C_0v50", 2e-6)]})
    assert second.count(cli.WINDOWS) == 1
    assert "tt_025C_0v50 = 2000" in second and "= 1000" not in second
