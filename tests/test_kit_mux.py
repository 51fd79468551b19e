import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "kit"))

import compare  # noqa: E402
from characterize import cli, kit, library  # noqa: E402
from liberty_tables import chain_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "characterize"
TT = "tt_025C_0v50"
OURS = "tg_mux2"
KIT = "sky130_fd_sc_hd__mux2_1"
OUTPUTS = {OURS: "Y", KIT: "X"}


@dataclass
class Bench:
    pair: compare.Pair
    sides: dict
    libraries: dict
    rows: list


def characterise(folder, cards, netlists, lef, name, *extra):
    command = [sys.executable, "-m", "characterize", "--settings", ROOT / "characterize" / "settings.toml",
               "--cards", cards, "--netlists", netlists, "--lef", lef, "--cells", name, "--corners", TT,
               "--out", folder / "lib", "--cards-out", folder / "windows", "--runs", folder / "runs",
               "--jobs", "1", *extra]
    return subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The test mux against the kit's mux2_1 at tt along the paths of on12_mux2_1's pair, each cell
    characterised here for its windows and tables. The test mux's output is Y, so its paths are renamed."""
    out = tmp_path_factory.mktemp("mux")
    counterparts = compare.load(ROOT / "benches" / "kit" / "counterparts.toml")
    mux = next(pair for pair in counterparts.made + counterparts.waiting if pair.ours == "on12_mux2_1")
    pair = compare.Pair(OURS, mux.kit, mux.outputs, mux.paths)
    assert pair.kit == KIT

    config = kit.config(out / "signoff.toml", ROOT, "tests/test_kit_mux.py")
    netlist = kit.extract(ROOT, config, [KIT])[KIT]
    (out / "cards" / KIT).mkdir(parents=True)
    (out / "cards" / KIT / "card.toml").write_text(kit.card(KIT, kit.ports(netlist, KIT), pair.outputs,
                                                            "tests/test_kit_mux.py"))

    # one core each
    runs = [characterise(out / "ours", CASES / "cards", CASES / "netlists", CASES / "cells.lef", OURS),
            characterise(out / "kit", out / "cards", netlist.parent, kit.lef(), KIT,
                         "--unswitched", out / "kit" / "unswitched.toml")]
    for run in runs:
        log = run.communicate()[0]
        assert run.returncode == 0, log

    corner = next(item for item in library.corners(ROOT / "signoff" / "on12.toml", ROOT) if item.name == TT)
    sides = {OURS: compare.ours_side(OURS, out / "ours" / "lib", [TT]),
             KIT: compare.kit_side(KIT, out / "kit", cli.areas([kit.lef()]), [TT])}
    assert sides[KIT].unswitched == {}
    cards = {OURS: CASES / "cards" / OURS / "card.toml", KIT: out / "cards" / KIT / "card.toml"}
    windows = {OURS: out / "ours" / "windows" / OURS / "card.toml", KIT: out / "kit" / "windows" / KIT / "card.toml"}
    netlists = {OURS: CASES / "netlists" / f"{OURS}.spice", KIT: netlist}
    renamed = {OURS: {path: path.replace(">X", ">Y") for path in pair.paths}}
    compare.fo4_figures(pair, sides, cards, windows, netlists, [corner], out, 2, renamed)

    libraries = {OURS: out / "ours" / "lib" / f"on12_{TT}.lib", KIT: out / "kit" / "lib" / f"on12_{TT}.lib"}
    return Bench(pair, sides, libraries, compare.rows(sides[OURS], sides[KIT], pair.paths, [TT]))


def against_the_tables(bench, name, path):
    """The bench's rise, fall and energy against the same figures from the cell's tt tables at four times
    its own input capacitance, with the input slews taken where the chain's slews repeat themselves."""
    cell = select_cell(parse_liberty(bench.libraries[name].read_text()), name)
    rise, fall, energy = chain_figures(cell, path.split(">")[0], OUTPUTS[name], inverting=False)
    (bench_rise, bench_fall), bench_energy = bench.sides[name].delay[TT][path], bench.sides[name].energy[TT][path]
    return (bench_rise, rise), (bench_fall, fall), (bench_energy, energy)


CASES_OF_BENCH = [(OURS, "A0>X"), (OURS, "S>X"), (KIT, "A0>X"), (KIT, "S>X")]


@pytest.mark.parametrize("name, path", CASES_OF_BENCH)
def test_mux_fo4_within_a_factor_of_the_tables(bench, name, path):
    rise, fall, _ = against_the_tables(bench, name, path)
    assert rise[0] == pytest.approx(rise[1], rel=0.3), rise
    assert fall[0] == pytest.approx(fall[1], rel=0.3), fall


@pytest.mark.parametrize("name, path", CASES_OF_BENCH)
def test_mux_fo4_edges_tell_apart_against_the_tables(bench, name, path):
    rise, fall, _ = against_the_tables(bench, name, path)
    assert abs(rise[0] - rise[1]) < abs(rise[0] - fall[1]), (rise, fall)
    assert abs(fall[0] - fall[1]) < abs(fall[0] - rise[1]), (rise, fall)


@pytest.mark.parametrize("name, path", [(OURS, "A0>X"), (KIT, "A0>X"), (KIT, "S>X")])
def test_mux_fo4_energy_against_the_tables(bench, name, path):
    """Where no side input carries charge into the cell under test, its energy a cycle is the tables'."""
    _, _, energy = against_the_tables(bench, name, path)
    assert energy[0] == pytest.approx(energy[1], rel=0.1), energy


def test_mux_select_energy_counts_the_side_input(bench):
    """Along S the test mux's A1 is held high on the cell's own supply and charges its internal node through
    the pass gate, which the tables leave to A1's driver, so the bench's energy is the larger."""
    _, _, energy = against_the_tables(bench, OURS, "S>X")
    assert 1.05 * energy[1] < energy[0] < 1.5 * energy[1], energy


def test_mux_rows_of_each_path(bench):
    rows = {(row.figure, row.path): row for row in bench.rows}
    assert len(rows) == len(bench.rows) == 2 + 5 * len(bench.pair.paths)
    for path in bench.pair.paths:
        mean = rows[("FO4 delay, mean of rise and fall", path)]
        rise, fall = (rows[(f"FO4 delay, output {edge}", path)] for edge in ("rising", "falling"))
        assert mean.ours == pytest.approx((rise.ours + fall.ours) / 2)
        assert mean.kit == pytest.approx((rise.kit + fall.kit) / 2)
        leakage = rows[("leakage, average over input states", None)]
        per_delay = rows[("leakage energy per FO4 delay", path)]
        assert per_delay.ours == pytest.approx(leakage.ours * mean.ours * 1e-6)
        assert per_delay.ratio == pytest.approx(leakage.ratio * mean.ratio)
        assert rows[("energy per cycle", path)].ratio > 0
    text = compare.rst([((bench.sides[OURS], bench.sides[KIT]), bench.rows)], compare.Counterparts([], []), {})
    for label in ("FO4 delay from A0 to X, output rising (ns)", "FO4 delay from S to X, mean of rise and fall (ns)",
                  "energy per cycle from S to X (fJ)", "leakage energy per FO4 delay from A0 to X (fJ)"):
        assert f"   * - {label}\n" in text, label
