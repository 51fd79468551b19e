import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.types import select_pin
from liberty_tables import related, table

from characterize import datasheet, library, liberty, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gdi_hold"
SCRATCH = ROOT / "build" / "scratch" / "hold_test"
BENCH = ROOT / "benches" / "gdi" / "hold.py"
TYPICAL = "tt_025C_0v50"


def bench_module():
    if "gdi_hold" not in sys.modules:
        spec = importlib.util.spec_from_file_location("gdi_hold", BENCH)
        module = importlib.util.module_from_spec(spec)
        sys.modules["gdi_hold"] = module
        spec.loader.exec_module(module)
    return sys.modules["gdi_hold"]


hold = bench_module()


def run_bench(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


# the table's CSV, read back

def test_hold_table_read_by_corner():
    found = datasheet.read_hold(CASES / "hold.csv")
    assert list(found) == ["tt_025C_0v50", "ss_n40C_0v50"]
    assert [hold for hold, _, _ in found["tt_025C_0v50"]] == ["dc", "10", "100"]
    assert found["tt_025C_0v50"][0][1] is None
    assert found["tt_025C_0v50"][1][1] == 38333.8
    assert found["ss_n40C_0v50"][1][2] == {"delay_ns": 5.19e6, "n_mv": 372.364, "share": 0.957963}


@pytest.mark.parametrize("case, message", [
    ("missing", "hold 10, delay_ns reads ''"), ("garbled", "delay_ns reads '3O42.44'"),
    ("nan", "hold 100, delay_ns reads 'nan'"), ("short", "short of a column"),
    ("no_dc", "no DC point at ss_n40C_0v50"), ("uneven", "ss_n40C_0v50 has holds 10, not 10, 100"),
    ("twice", "hold 10 is given twice"), ("dc_hold", "the DC point has no hold time"),
    ("hold_name", "whole number of DC-point delays"), ("zero", "hold 0: a hold is a whole number"),
    ("columns", "no corner, delay_ns"),
    ("absent", "No such file")])
def test_bad_hold_table_is_refused(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_hold(CASES / f"{case}.csv")


def test_hold_of_one_delay_is_read():
    found = datasheet.read_hold(CASES / "one.csv")
    assert [hold for hold, _, _ in found["ss_n40C_0v50"]] == ["dc", "1", "100"]


def test_hold_table_rows():
    text = datasheet.hold_table(datasheet.read_hold(CASES / "hold.csv"))
    assert text.count("   * - tt_025C_0v50") == 3
    assert "     - from its DC point\n     - 432.7\n     - 3833\n     - 1.000\n" in text
    assert "     - 10 delays (3.833e+04 ns)\n     - 340.2\n     - 3042\n     - 0.794\n" in text


def test_hold_table_needs_the_gdi_mux():
    found = datasheet.read_hold(CASES / "hold.csv")
    with pytest.raises(datasheet.DatasheetError, match="not among the cells"):
        datasheet.write({}, ["on12_inv_1"], {}, [], {}, {}, 3.0, hold=found)


# the bench's CSV writer

def rows():
    return hold.rows({"tt_025C_0v50": {None: {"delay": 4e-6, "slew": 4.5e-7, "n": 0.43, "hold": None},
                                       10: {"delay": 3e-6, "slew": 4.4e-7, "n": 0.34, "hold": 4e-5}}})


def test_written_table_reads_back(tmp_path):
    hold.write_csv(tmp_path / "hold.csv", rows())
    found = datasheet.read_hold(tmp_path / "hold.csv")["tt_025C_0v50"]
    assert [(entry[0], entry[1]) for entry in found] == [("dc", None), ("10", 40000.0)]
    assert found[1][2] == {"delay_ns": 3000.0, "n_mv": 340.0, "share": 0.75}


@pytest.mark.parametrize("column", ["delay_ns", "n_mv", "share", "hold_ns"])
def test_writer_refuses_a_missing_figure(tmp_path, column):
    table = rows()
    del table[1][column]
    with pytest.raises(hold.BenchError, match=f"hold 10: no {column}"):
        hold.write_csv(tmp_path / "hold.csv", table)
    assert not (tmp_path / "hold.csv").exists()


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "3000", True])
def test_writer_refuses_a_garbled_figure(tmp_path, value):
    table = rows()
    table[1]["delay_ns"] = value
    with pytest.raises(hold.BenchError, match="delay_ns reads"):
        hold.write_csv(tmp_path / "hold.csv", table)
    assert not (tmp_path / "hold.csv").exists()


def test_rows_need_the_dc_point():
    with pytest.raises(hold.BenchError, match="no DC-point run"):
        hold.rows({TYPICAL: {10: {"delay": 3e-6, "slew": 4.4e-7, "n": 0.34, "hold": 4e-5}}})


# figures of one corner's log

def log(**changes):
    found = {"s0_delay": 4e-6, "s0_slew": 4.5e-7, "s0_n": 0.43, "s10_delay": 3e-6, "s10_slew": 4.4e-7,
             "s10_n": 0.34, "s10_risen": 6e-6, "s10_fall": 4.01e-5, "s10_hold": 4e-5}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_results_of_a_log():
    found = hold.results(log(), (10,))
    assert found[None] == {"delay": 4e-6, "slew": 4.5e-7, "n": 0.43, "hold": None}
    assert found[10]["hold"] == 4e-5


@pytest.mark.parametrize("name", ["s0_delay", "s10_n", "s10_risen", "s10_hold"])
def test_results_need_every_figure(name):
    with pytest.raises(hold.BenchError, match=f"no {name}"):
        hold.results(log(**{name: None}), (10,))


def test_results_refuse_a_figure_that_is_not_a_number():
    with pytest.raises(hold.BenchError, match="s10_slew reads nan"):
        hold.results(log(s10_slew=float("nan")), (10,))


@pytest.mark.parametrize("name", ["s0_delay", "s10_slew"])
def test_results_need_x_to_fall_after_s(name):
    assert hold.results(log(**{name: 1e-15}), (10,))
    with pytest.raises(hold.BenchError, match=f"{name} is 0 s"):
        hold.results(log(**{name: 0.0}), (10,))


def test_x_must_have_risen_before_s_fell():
    assert hold.results(log(s10_risen=4.01e-5 - 1e-12), (10,))
    with pytest.raises(hold.BenchError, match="X rose at 4.01e-05 s, not before S fell"):
        hold.results(log(s10_risen=4.01e-5), (10,))


# the Liberty's point and the options

@pytest.mark.parametrize("case", ["ascending", "descending"])
def test_least_slew_and_load_in_either_order(case):
    point = hold.table_point(CASES / f"{case}.lib", TYPICAL)
    assert point == pytest.approx({"slew": 50e-9, "load": 0.5e-15, "delay": 2000e-9, "transition": 600e-9},
                                  rel=1e-9, abs=0)


@pytest.mark.parametrize("case, message", [("no_transition", "no fall_transition"), ("no_arc", "0 timing groups")])
def test_liberty_without_the_arc_is_refused(case, message):
    with pytest.raises(hold.BenchError, match=message):
        hold.table_point(CASES / f"{case}.lib", TYPICAL)


def test_bench_refuses_a_missing_netlist(tmp_path):
    result = run_bench("--out", tmp_path, "--netlist", tmp_path / "absent.spice")
    assert result.returncode == 1 and "no such netlist" in result.stderr


@pytest.mark.parametrize("holds", [["100", "10"], ["0", "10"], ["10", "10"]])
def test_bench_refuses_holds_out_of_order_or_under_one(tmp_path, holds):
    result = run_bench("--out", tmp_path, "--holds", *holds)
    assert result.returncode == 1 and "from 1 up, rising" in result.stderr


# on the extracted netlist at tt

@pytest.fixture(scope="module")
def typical():
    result = run_bench("--out", SCRATCH / "bench", "--corners", TYPICAL, "--holds", "10", "100", "--jobs", "1")
    assert result.returncode == 0, result.stderr
    return datasheet.read_hold(SCRATCH / "bench" / "hold.csv")[TYPICAL]


def test_a_short_hold_is_faster_and_shares_rise_with_the_hold(typical):
    """N has not crept up to its DC level after a short hold, so X falls sooner; a swapped sense or a
    hold taken from the wrong edge would break the order."""
    (_, _, dc), (_, _, ten), (_, _, hundred) = typical
    assert ten["delay_ns"] < dc["delay_ns"]
    assert ten["share"] < hundred["share"] < dc["share"] == 1.0
    assert ten["n_mv"] < hundred["n_mv"] < dc["n_mv"]


def test_dc_point_agrees_with_a_separate_transient(typical):
    """A plain deck of its own: a pulse on S from its op, one .tran and one .meas."""
    settings = library.settings(hold.SETTINGS)
    corner = library.chosen(settings.config, [TYPICAL], ROOT)[0]
    cell = liberty.cell_group(liberty.read(hold.LIBERTY / f"{settings.library}_{TYPICAL}.lib"), hold.CELL, TYPICAL)
    timing = related(select_pin(cell, "X"), "timing", "S")
    slews, loads, delays = table(timing, "cell_fall")
    transition = table(timing, "fall_transition")[2][0][0] * 1e-9
    ramp = slews[0] * 1e-9 / (settings.slew_high - settings.slew_low)
    start = ramp
    deck = (CASES / "dc_point.sp").read_text().format(
        models=corner.models, process=corner.process, temp=corner.temp, netlist=hold.NETLIST, vdd=corner.vdd,
        start=start, ramp=ramp, load=loads[0] * 1e-15, step=transition / 40,
        stop=start + ramp + 5 * (delays[0][0] * 1e-9 + transition), half=corner.vdd / 2)
    figures = ngspice.run(deck, SCRATCH / "separate", corner.models, "dc_point")
    assert math.isfinite(figures["f0_delay"])
    assert typical[0][2]["delay_ns"] == pytest.approx(figures["f0_delay"] * 1e9, rel=0.02)


def test_a_run_that_never_crosses_is_an_error():
    """The window after the DC-point edge cut to the input ramp, so X never reaches half its swing."""
    settings = library.settings(hold.SETTINGS)
    cell = library.cell(hold.CARD)
    corner = library.chosen(settings.config, [TYPICAL], ROOT)[0]
    with pytest.raises(ngspice.SimulationError, match="measure  s0_delay"):
        hold.measure(corner, hold.NETLIST, settings, cell, SCRATCH / "never", holds=(), span=0)
