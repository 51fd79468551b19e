import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "inverters"))

import study  # noqa: E402
from characterize import fo4  # noqa: E402
from liberty_tables import chain_figures  # noqa: E402
from conftest import make_targets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "inverters"
OUT = ROOT / "build" / "inverters"
AIMS = {"leakage_tt": 0.2, "leakage_ff": 0.2, "delay_tt": 3.0, "energy": 1.5, "levels": 0.1}
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"]


def figures(name, leakage_tt=1.0, leakage_ff=1.0, delay=1.0, energy=1.0, level=0.0):
    """A row whose figures are the given ratios to a baseline of ones."""
    row = study.Figures(name, 5.0)
    row.leakage = {"tt_025C_0v50": {"A": leakage_tt, "!A": leakage_tt},
                   "ff_100C_0v50": {"A": leakage_ff, "!A": leakage_ff}}
    row.delay = {"tt_025C_0v50": (delay, delay)}
    row.energy = {"tt_025C_0v50": energy}
    row.levels = {corner: (0.5 * (1 - level), 0.0) for corner in CORNERS}
    return row


BASE = figures("base")


# aims, one step either side

@pytest.mark.parametrize("key, inside, outside", [
    ("leakage_tt", 0.1999, 0.2001), ("leakage_ff", 0.1999, 0.2001), ("delay", 2.999, 3.001),
    ("energy", 1.499, 1.501), ("level", 0.0999, 0.1001)])
def test_aim_just_past_its_limit(key, inside, outside):
    good = {"leakage_tt": 0.1, "leakage_ff": 0.1}
    assert study.misses(figures("row", **{**good, key: inside}), BASE, AIMS) == []
    missed = study.misses(figures("row", **{**good, key: outside}), BASE, AIMS)
    assert missed == [{"delay": "delay_tt", "level": "levels"}.get(key, key)]


def test_level_error_takes_the_worst_rail_and_corner():
    row = figures("row")
    row.levels = {"tt_025C_0v50": (0.49, 0.004), "ff_100C_0v50": (0.48, 0.001), "ss_n40C_0v50": (0.5, 0.006)}
    assert study.level_error(row) == pytest.approx(0.04)
    row.levels["ss_n40C_0v50"] = (0.5, 0.03)
    assert study.level_error(row) == pytest.approx(0.06)


# the pick, each key in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_pick_prefers_the_lower_leakage(order):
    rows = [figures("lower", 0.05, 0.1, 2.0, 1.2), figures("higher", 0.1, 0.1, 1.5, 1.1)][::order]
    assert study.pick(rows, BASE, AIMS, {"lower": 3, "higher": 3}).name == "lower"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_prefers_fewer_misses_over_leakage(order):
    rows = [figures("meets", 0.15, 0.15, 2.0), figures("slow", 0.01, 0.01, 3.5)][::order]
    assert study.pick(rows, BASE, AIMS, {"meets": 3, "slow": 3}).name == "meets"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_prefers_fewer_sites(order):
    rows = [figures("narrow", 0.15, 0.15), figures("wide", 0.05, 0.05)][::order]
    assert study.pick(rows, BASE, AIMS, {"narrow": 3, "wide": 4}).name == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_breaks_a_tie_by_name(order):
    rows = [figures("b", 0.1, 0.1), figures("a", 0.1, 0.1)][::order]
    assert study.pick(rows, BASE, AIMS, {"a": 3, "b": 3}).name == "a"


def test_pick_of_nothing():
    with pytest.raises(study.StudyError):
        study.pick([], BASE, AIMS, {})


# candidates file and cards

@pytest.mark.parametrize("case, message", [
    ("no_aim.toml", "no aim levels"),
    ("baseline_missing.toml", "the baseline inv_gone is no candidate"),
    ("twice.toml", "named twice"),
    ("garbled.toml", "garbled.toml"),
    ("absent.toml", "absent.toml"),
])
def test_refused_candidates(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.load(CASES / case)


def test_card_takes_the_candidate_sizes():
    text = study.card_text(study.Candidate("inv_probe", (0.5, 0.25), (1.2, 0.2), 3))
    assert 'name = "inv_probe"' in text
    assert re.search(r'name = "MN"\nmodel = "nfet_01v8_lvt"\nw = 0.5\nl = 0.25', text)
    assert re.search(r'name = "MP"\nmodel = "pfet_01v8"\nw = 1.2\nl = 0.2', text)
    assert "[window" not in text


def test_length_outside_the_models_is_refused(tmp_path):
    card = tmp_path / "card.toml"
    card.write_text(study.card_text(study.Candidate("inv_short", (0.42, 0.14), (1.0, 0.18), 3)))
    result = subprocess.run([sys.executable, str(study.GENERATOR), str(tmp_path / "out.gds"), "--card", str(card)],
                            capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert "length 0.14 um is outside the model range" in result.stderr


# FO4 figures read from the bench

FO4 = {"f0_rise": 1e-7, "f0_fall": 1.2e-7, "f0_high": 0.499, "f0_low": 0.001, "f0_charge": -4.4e-15,
       "f0_steadyhigh": -1e-13, "f0_steadylow": -2e-11}
WINDOW = 1e-6 / fo4.SEGMENT


class Corner:
    name = "tt_025C_0v50"
    vdd = 0.5


def test_fo4_figures_read():
    found = fo4.figures(["cell"], Corner, FO4, {"cell": WINDOW})
    (rise, fall), energy = found["cell"]
    assert (rise, fall) == pytest.approx((100.0, 120.0))
    assert energy == pytest.approx((4.4e-15 - 2.01e-11 * 1e-6) * 0.5 * 1e15)


@pytest.mark.parametrize("name, value, message", [
    ("f0_high", 0.449, "not within 10% of its rails"),
    ("f0_low", 0.051, "not within 10% of its rails"),
    ("f0_charge", 1e-15, "draws"),
    ("f0_steadylow", -2.2e-10, "not yet steady"),
])
def test_fo4_figures_refused(name, value, message):
    with pytest.raises(fo4.BenchError, match=message):
        fo4.figures(["cell"], Corner, {**FO4, name: value}, {"cell": WINDOW})


def test_fo4_steady_current_just_inside():
    """A twentieth of the cycle's charge carried by the steady currents, less a little, still passes."""
    fo4.figures(["cell"], Corner, {**FO4, "f0_steadylow": -2.0e-10}, {"cell": WINDOW})


def test_levels_read_and_missing():
    assert study.levels_figures(["cell"], Corner, {"l0_low": 0.499, "l0_high": 0.001}) == {"cell": (0.499, 0.001)}
    with pytest.raises(study.StudyError, match="printed no l0_high"):
        study.levels_figures(["cell"], Corner, {"l0_low": 0.499})


def test_fo4_figure_missing():
    spoiled = {key: value for key, value in FO4.items() if key != "f0_fall"}
    with pytest.raises(fo4.BenchError, match="printed no f0_fall"):
        fo4.figures(["cell"], Corner, spoiled, {"cell": WINDOW})


# the study's figures against the characteriser's tables and a settled transient

@pytest.fixture(scope="module")
def built():
    result = make_targets("inverters")
    assert result.returncode == 0, result.stdout + result.stderr
    report = (OUT / "candidates.rst").read_text()
    chosen = re.search(r"^   \* - (\S+) \(chosen\)$", report, re.M).group(1)
    return chosen


def fo4_log(corner):
    text = (OUT / "runs" / f"fo4_{corner}" / "fo4.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(f\d+_\w+)\s*=\s*(\S+)", text, re.M)}


def against_the_tables(name):
    """FO4 delay and energy of the bench, and the same figures from the tt Liberty at four times the cell's
    own input capacitance, with the input slews taken where the chain's slews repeat themselves."""
    candidates = study.load(ROOT / "benches" / "inverters" / "candidates.toml")
    names = [candidate.name for candidate in candidates.candidates] + [candidates.kit]
    number = names.index(name)
    library = parse_liberty((OUT / "lib" / "on12_tt_025C_0v50.lib").read_text())
    rise, fall, energy = chain_figures(select_cell(library, name), "A", "Y", inverting=True)

    bench = fo4_log("tt_025C_0v50")
    windows = study.windows_of(OUT, [name], "tt_025C_0v50")
    ours = {key.replace(f"f{number}_", "f0_"): value for key, value in bench.items() if key.startswith(f"f{number}_")}
    (bench_rise, bench_fall), bench_energy = fo4.figures([name], Corner, ours, {name: windows[name]})[name]
    return (bench_rise, rise), (bench_fall, fall), (bench_energy, energy)


@pytest.mark.parametrize("which", ["chosen", "kit"])
def test_fo4_within_a_factor_of_the_tables(built, which):
    """A factor of 2 in either figure lies far outside these tolerances. The delays differ by up to a
    fifth, because the chain's edges are not the characteriser's ramps at 0.5 V."""
    name = built if which == "chosen" else study.load(ROOT / "benches" / "inverters" / "candidates.toml").kit
    rise, fall, energy = against_the_tables(name)
    assert rise[0] == pytest.approx(rise[1], rel=0.3), rise
    assert fall[0] == pytest.approx(fall[1], rel=0.3), fall
    assert energy[0] == pytest.approx(energy[1], rel=0.1), energy


@pytest.mark.parametrize("which", ["chosen", "kit"])
def test_fo4_edges_tell_apart_against_the_tables(built, which):
    """Each edge of the bench nearer its own edge of the tables than the other edge, so that a swap of
    rise and fall is caught."""
    name = built if which == "chosen" else study.load(ROOT / "benches" / "inverters" / "candidates.toml").kit
    rise, fall, _ = against_the_tables(name)
    assert abs(rise[0] - rise[1]) < abs(rise[0] - fall[1]), (rise, fall)
    assert abs(fall[0] - fall[1]) < abs(fall[0] - rise[1]), (rise, fall)


def test_levels_against_the_settled_fo4_output(built):
    """The DC levels of the chosen cell at tt against its FO4 output at the end of each half cycle."""
    candidates = study.load(ROOT / "benches" / "inverters" / "candidates.toml")
    names = [candidate.name for candidate in candidates.candidates]
    number = names.index(built)
    text = (OUT / "runs" / "levels_tt_025C_0v50" / "levels.log").read_text()
    levels = {name: float(value) for name, value in re.findall(r"^(l\d+_\w+)\s*=\s*(\S+)", text, re.M)}
    bench = fo4_log("tt_025C_0v50")
    assert bench[f"f{number}_high"] == pytest.approx(levels[f"l{number}_low"], abs=0.002)
    assert bench[f"f{number}_low"] == pytest.approx(levels[f"l{number}_high"], abs=0.002)
    assert levels[f"l{number}_low"] > 0.45 and levels[f"l{number}_high"] < 0.05
