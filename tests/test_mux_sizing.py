import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mux2"))

import sizing  # noqa: E402
from characterize import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mux2"
CELL = ROOT / "cells" / "on12_mux2_1"
SCRATCH = ROOT / "build" / "scratch" / "mux2"
TYPICAL = "tt_025C_0v50"

# The lone devices are the same two models with the same junctions at the same bias, so only the
# off gate's own drive (SB a few uV off its rail) and the solver separate the two figures.
OFF_TOLERANCE = 0.03


def row(name, area=1.0, delay=1e-6, levels=0.0):
    return sizing.Row(name, area, delay, levels)


# pick rule

@pytest.mark.parametrize("order", [1, -1])
def test_pick_passes_over_a_candidate_the_layout_cannot_draw(order):
    undrawn = sizing.Row("undrawn", 1.0, 1e-6, 0.0, drawn=False)
    drawn = sizing.Row("drawn", 2.0, 1.1e-6, 0.0)
    assert sizing.pick([undrawn, drawn][::order], 0.1, 1.25).name == "drawn"


def test_nothing_drawable_is_refused():
    with pytest.raises(sizing.BenchError, match="can draw no candidate"):
        sizing.pick([sizing.Row("undrawn", 1.0, 1e-6, 0.0, drawn=False)], 0.1, 1.25)


def test_drawable_needs_equal_buffer_widths():
    candidate = sizing.load(ROOT / "benches" / "mux2" / "candidates.toml").candidates
    found = {item.name: sizing.drawable(item) for item in candidate}
    assert found["inverters15"] and found["minimum"]
    assert not found["first10_out15"]

def test_pick_takes_less_area_in_either_order():
    small, large = row("small", area=1.0), row("large", area=1.5)
    assert sizing.pick([small, large], 0.1, 1.25).name == "small"
    assert sizing.pick([large, small], 0.1, 1.25).name == "small"
    small, large = row("small", area=1.5), row("large", area=1.0)
    assert sizing.pick([small, large], 0.1, 1.25).name == "large"
    assert sizing.pick([large, small], 0.1, 1.25).name == "large"


def test_pick_breaks_an_area_tie_on_delay_then_name():
    fast, slow = row("b", delay=1e-6), row("a", delay=1.1e-6)
    assert sizing.pick([fast, slow], 0.1, 1.25).name == "b"
    assert sizing.pick([slow, fast], 0.1, 1.25).name == "b"
    assert sizing.pick([row("b"), row("a")], 0.1, 1.25).name == "a"


def test_pick_holds_the_delay_bound():
    # delays in us, so that the bound is exact in binary
    fastest = row("fastest", area=2.0, delay=1.0)
    inside = row("inside", area=1.0, delay=1.25)
    past = row("past", area=1.0, delay=1.25 * (1 + 1e-9))
    assert sizing.pick([fastest, inside], 0.1, 1.25).name == "inside"
    assert sizing.pick([past, fastest], 0.1, 1.25).name == "fastest"
    assert sizing.pick([fastest, past], 0.1, 1.25).name == "fastest"


def test_pick_holds_the_level_share():
    # the fastest row misses its levels, so the bound is taken from the next
    missing = row("missing", area=0.5, delay=1e-7, levels=0.1 + 1e-9)
    meets = row("meets", area=2.0, delay=1e-6, levels=0.1)
    slower = row("slower", area=1.0, delay=1.2e-6, levels=0.0)
    assert sizing.pick([missing, meets, slower], 0.1, 1.25).name == "slower"
    with pytest.raises(sizing.BenchError, match="no candidate holds its levels"):
        sizing.pick([missing], 0.1, 1.25)
    with pytest.raises(sizing.BenchError):
        sizing.pick([], 0.1, 1.25)


def results_with(bench, x_error, m_error):
    """One candidate's levels at every corner, X and M off their targets by the given shares of VDD."""
    found = {}
    for corner in bench.corners:
        figures = sizing.Figures()
        for state in sizing.STATES:
            target = sizing.expected(state) * corner.vdd
            sense = -1 if target else 1
            figures.levels[state] = (target + sense * x_error * corner.vdd, target + sense * m_error * corner.vdd)
        found[corner.name] = {bench.candidates[0].name: figures}
    return found


@pytest.mark.parametrize("x_error, m_error, meets", [(0.0999, 0.0, True), (0.1001, 0.0, False),
                                                     (0.0, 0.0999, True), (0.0, 0.1001, False)])
def test_level_share_of_x_and_m(x_error, m_error, meets):
    bench = sizing.load(CASES / "one.toml")
    name = bench.candidates[0].name
    share = sizing.level_error(bench, results_with(bench, x_error, m_error), name)
    assert share == pytest.approx(max(x_error, m_error))
    assert (share <= bench.level_share) is meets


# candidates file

@pytest.mark.parametrize("case, message", [
    ("absent.toml", "No such file"),
    ("garbled.toml", "garbled.toml"),
    ("no_bound.toml", "no delay_bound"),
    ("twice.toml", "named twice"),
    ("wide_nfet.toml", "gates nfet W = 0.885 um is outside 0.42 to 0.88 um"),
    ("one_width.toml", "needs an nfet and a pfet width"),
])
def test_candidates_file_refused(case, message):
    with pytest.raises(sizing.BenchError, match=message):
        sizing.load(CASES / case)


def test_committed_candidates_load():
    bench = sizing.load()
    assert len(bench.corners) == 7
    assert len({candidate.name for candidate in bench.candidates}) == len(bench.candidates)


# printed figures

def printed_case():
    bench = sizing.load(CASES / "one.toml", corners=[TYPICAL])
    text = (CASES / "printed_tt.txt").read_text()
    return bench, text


def test_printed_figures_read():
    bench, text = printed_case()
    found = sizing.read(bench, bench.corners[0], ngspice.figures(text))
    figures = found["probe"]
    assert len(figures.delays) == 6 and len(figures.levels) == 8 and len(figures.off) == 4
    assert all(delay > 0 for delay in figures.delays.values())


@pytest.mark.parametrize("name", ["f0_s_fall", "l0_5_m", "l0_3_ia1", "s0_a1_high", "p0_window"])
def test_missing_figure_fails(name):
    bench, text = printed_case()
    cut = re.sub(rf"^{name}\s*=.*\n", "", text, flags=re.M)
    assert cut != text
    with pytest.raises(sizing.BenchError, match=f"printed no {name}"):
        sizing.read(bench, bench.corners[0], ngspice.figures(cut))


def test_unsettled_pilot_fails():
    bench, text = printed_case()
    cut = re.sub(r"^p0_crossed\s*=.*$", "p0_crossed = 0.000000e+00", text, flags=re.M)
    with pytest.raises(sizing.BenchError, match="did not settle"):
        sizing.read(bench, bench.corners[0], ngspice.figures(cut))


def test_off_current_against_its_bias_fails():
    bench, text = printed_case()
    cut = re.sub(r"^(s0_a0_high\s*=\s*)(\S+)", r"\1-\2", text, flags=re.M)
    with pytest.raises(sizing.BenchError, match="against its bias"):
        sizing.read(bench, bench.corners[0], ngspice.figures(cut))


# second simulation

def lone_gate(bench, corner, off, held):
    """The off gate of A0 alone: its nfet and pfet with A0's drains, at the bench's bias."""
    nfet, pfet = bench.candidates[0].gates
    lines = [f"* lone off transmission gate at {corner.name}, written by tests/test_mux_sizing.py",
             f'.lib "{corner.models}" {corner.process}', f".temp {corner.temp:g}",
             f".option {bench.settings.options}",
             f"vpwr vpwr 0 {corner.vdd:g}", f"vin a 0 {off:g}", f"vm m 0 {held:g}",
             sizing.device_line(("xn", "a", "0", "m", "0", sizing.NFET, nfet, bench.nfet_length),
                                bench.junctions(nfet)),
             sizing.device_line(("xp", "a", "vpwr", "m", "vpwr", sizing.PFET, pfet, bench.pfet_length),
                                bench.junctions(pfet)),
             ".control", "set noaskquit", f"option {bench.settings.leakage_options}",
             "echo point lone", "op", "echo point done", "let l0_in = -i(vin)", "print l0_in", ".endc", ".end", ""]
    return "\n".join(lines)


def test_off_current_against_lone_devices():
    bench = sizing.load(CASES / "one.toml", corners=[TYPICAL])
    corner = bench.corners[0]
    _, found = sizing.simulate((bench, corner, SCRATCH / "bench"))
    figures = found["probe"]
    for bias, (off, held) in sizing.BIASES.items():
        printed = ngspice.run(lone_gate(bench, corner, off * corner.vdd, held * corner.vdd),
                              SCRATCH / f"lone_{bias}", corner.models, name="lone", points={"lone": bias})
        lone = abs(printed["l0_in"])
        assert figures.off[("a0", bias)] == pytest.approx(lone, rel=OFF_TOLERANCE), bias


# committed cell

def chosen():
    text = (ROOT / "benches" / "mux2" / "results.md").read_text()
    names = re.findall(r"^\| (\w+) \|.*\| chosen \|$", text, flags=re.M)
    assert len(names) == 1, "benches/mux2/results.md names no single chosen candidate"
    return names[0]


def test_schematic_is_the_chosen_candidate():
    bench = sizing.load()
    candidate = next(item for item in bench.candidates if item.name == chosen())
    committed = [line for line in (CELL / "on12_mux2_1.spice").read_text().splitlines()
                 if line and not line.startswith("*")]
    written = [line for line in sizing.schematic(bench, candidate).splitlines() if line and not line.startswith("*")]
    assert committed == written


def test_card_devices_match_the_schematic():
    card = tomllib.loads((CELL / "card.toml").read_text())
    devices = {entry["name"]: (f"sky130_fd_pr__{entry['model']}", entry["w"], entry["l"]) for entry in card["device"]}
    schematic = {}
    for line in (CELL / "on12_mux2_1.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:])
            schematic[fields[0]] = (fields[5], float(sizes["w"]), float(sizes["l"]))
    assert devices == schematic
    assert card["ports"].split() == ["A0", "A1", "S", "VGND", "VPWR", "X"]
