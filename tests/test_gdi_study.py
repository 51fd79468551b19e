from pathlib import Path

import pytest
from conftest import gdi_study

from characterize import ngspice

ROOT = Path(__file__).resolve().parents[1]
study = gdi_study()

CASES = ROOT / "tests" / "cases" / "gdi"
SCRATCH = ROOT / "build" / "scratch" / "gdi"
TYPICAL = "tt_025C_0v50"
SPREAD = 3e-3


# crossings

def test_single_crossing_is_interpolated():
    assert study.crossing([0.0, 0.001, 0.002], [2.0, 1.0, -1.0], SPREAD, "case") == pytest.approx(0.0015)


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_within_the_spread_averages(sign):
    xs = [0.000, 0.001, 0.002, 0.003, 0.004]
    ys = [sign * value for value in (3.0, 1.0, -1.0, 1.0, -3.0)]
    assert study.crossing(xs, ys, SPREAD, "case") == pytest.approx((1.5 + 2.5 + 3.25) / 3e3)


def test_crossings_just_past_the_spread_are_undecided():
    xs = [0.000, 0.001, 0.002, 0.003, 0.004, 0.005]
    ys = [1.0, -1.0, -1.0, -1.0, -1.0, 1.0]
    with pytest.raises(study.StudyError, match="more than 3.99 mV apart"):
        study.crossing(xs, ys, 3.99e-3, "case")
    assert study.crossing(xs, ys, 4.01e-3, "case") == pytest.approx(0.0025)


def test_no_crossing_is_an_error():
    with pytest.raises(study.StudyError, match="no crossing"):
        study.crossing([0.0, 0.001], [1.0, 2.0], SPREAD, "case")


def test_a_point_exactly_at_zero_counts_once():
    assert study.crossing([0.0, 0.001, 0.002], [1.0, 0.0, -1.0], SPREAD, "case") == pytest.approx(0.001)


# margins and the worst of them

def test_margins_are_positive_when_read_right():
    found = {"weak0": 0.10, "strong1": 0.50, "weak1": 0.40, "strong0": 0.0, "vm0": 0.30, "vm1": 0.20}
    assert study.margins(found) == pytest.approx({"m_weak0": 0.20, "m_strong1": 0.20, "m_weak1": 0.20,
                                                  "m_strong0": 0.20})
    found["weak0"] = 0.31
    assert study.margins(found)["m_weak0"] == pytest.approx(-0.01)


def test_worst_takes_the_least_in_either_order():
    low = {"m_weak0": 0.030, "m_strong1": 0.2, "m_weak1": 0.2, "m_strong0": 0.2}
    high = {"m_weak0": 0.2, "m_strong1": 0.2, "m_weak1": 0.040, "m_strong0": 0.2}
    assert study.worst({"a": low, "b": high})[:2] == (pytest.approx(0.030), "a")
    assert study.worst({"b": high, "a": low})[:2] == (pytest.approx(0.030), "a")
    assert study.worst({"a": high, "b": low})[:2] == (pytest.approx(0.030), "b")


def test_worst_of_nothing_is_an_error():
    with pytest.raises(study.StudyError):
        study.worst({})


# inputs

def test_garbled_sweep_is_refused():
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_columns(CASES / "garbled.txt", ["i(a)", "v(b)"])


def test_short_sweep_line_is_refused():
    with pytest.raises(study.StudyError, match="columns"):
        study.read_columns(CASES / "short.txt", ["i(a)", "v(b)"])


def test_missing_sweep_is_refused():
    with pytest.raises(study.StudyError):
        study.read_columns(CASES / "absent.txt", ["i(a)"])


@pytest.mark.parametrize("case, message", [("no_gdi", "GDI stage"), ("pfet_body", "body on VGND"),
                                           ("unknown_corner", "ss_n55C_0v50")])
def test_bad_candidates_are_refused(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.load(CASES / f"{case}.toml", ROOT)


def test_the_study_file_reads():
    found = study.load(root=ROOT)
    assert [candidate.name for candidate in found.candidates][:3] == ["plain", "branches", "steered"]


def test_site_estimate_of_an_inverter_is_the_drawn_cell():
    found = study.load(root=ROOT)
    inverter = study.Candidate("inverter", (
        study.Device("XP", "Y", "A", "VPWR", "VPWR", "pfet_01v8", 1.5, 0.18),
        study.Device("XN", "Y", "A", "VGND", "VGND", "nfet_01v8_lvt", 0.42, 0.35)))
    assert study.sites(found, inverter) == 3


# levels against a second method

@pytest.fixture(scope="module")
def typical():
    found = study.load(root=ROOT, corners=[TYPICAL])
    return found, found.corners[0]


def op_deck(found, corner, candidate):
    """N left free in each DC state, and the restorer's input tied to its output in each S state; A0 and A1
    sit on N too, so the GDI stage carries no current there."""
    lines = [study.header(corner, found.settings.leakage_options, "second method"),
             study.subcircuit(candidate, found.diffusion), f"vpwr vpwr 0 {corner.vdd:g}"]
    rail = {0: "0", 1: "vpwr"}
    for state, (s, a0, a1, _) in study.STATES.items():
        lines.append(f"x_{state} {rail[a0]} {rail[a1]} {rail[s]} 0 vpwr x_{state} n_{state} nb_{state} "
                     f"gdi_{candidate.name}")
    for s in (0, 1):
        lines.append(f"x_tied{s} t{s} t{s} {rail[s]} 0 vpwr x_tied{s} t{s} t{s} gdi_{candidate.name}")
    lines += [".control", "op"] + [f"print v(n_{state})" for state in study.STATES] + \
        ["print v(t0)", "print v(t1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_levels_against_free_operating_points(typical):
    found, corner = typical
    candidate = next(item for item in found.candidates if item.name == "steered")
    levels = study.levels(found, corner, candidate, SCRATCH / "levels")
    text, log = ngspice.run_log(op_deck(found, corner, candidate), SCRATCH / "op", corner.models, "op")
    ngspice.trouble(text, log)
    printed = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("v("):
            printed[parts[0]] = float(parts[1])
    for state in study.STATES:
        assert printed[f"v(n_{state})"] == pytest.approx(levels[state], abs=1e-3), state
    assert printed["v(t0)"] == pytest.approx(levels["vm0"], abs=1e-3)
    assert printed["v(t1)"] == pytest.approx(levels["vm1"], abs=1e-3)
    assert levels["vm0"] - levels["vm1"] > 0.1


# weak arcs

def ramp(times, start, end, low, high):
    return [low if t <= start else high if t >= end else low + (high - low) * (t - start) / (end - start)
            for t in times]


TIMES = [index * 1e-6 for index in range(1001)]
VDD = 0.5


def test_arc_delay_and_level_at_twenty_delays():
    moving = ramp(TIMES, 9e-6, 11e-6, 0.0, VDD)
    output = ramp(TIMES, 10e-6, 30e-6, 0.0, VDD)
    node = ramp(TIMES, 10e-6, 500e-6, 0.0, 0.4)
    figures = study.arc_figures(TIMES, moving, output, node, VDD, True, 20, 0.1)
    assert figures["delay"] == pytest.approx(10e-6, rel=1e-3)
    assert figures["n"] == pytest.approx(0.4 * 200e-6 / 490e-6, rel=1e-3)


def test_falling_arc_is_not_read_as_rising():
    moving = ramp(TIMES, 9e-6, 11e-6, VDD, 0.0)
    output = ramp(TIMES, 10e-6, 30e-6, VDD, 0.0)
    node = [0.2] * len(TIMES)
    assert study.arc_figures(TIMES, moving, output, node, VDD, False, 20, 0.1)["delay"] == pytest.approx(10e-6,
                                                                                                       rel=1e-3)
    with pytest.raises(study.StudyError, match="input edge"):
        study.arc_figures(TIMES, moving, output, node, VDD, True, 20, 0.1)


def test_window_short_of_twenty_delays_asks_for_more():
    moving = ramp(TIMES, 9e-6, 11e-6, 0.0, VDD)
    output = ramp(TIMES, 10e-6, 110e-6, 0.0, VDD)
    node = [0.3] * len(TIMES)
    assert study.arc_figures(TIMES, moving, output, node, VDD, True, 20, 0.1) is None
    assert study.arc_figures(TIMES, moving, output, node, VDD, True, 9, 0.1) is not None


def test_output_that_has_not_crossed_asks_for_more():
    moving = ramp(TIMES, 9e-6, 11e-6, 0.0, VDD)
    output = ramp(TIMES, 10e-6, 5e-3, 0.0, VDD)
    assert study.arc_figures(TIMES, moving, output, output, VDD, True, 20, 0.1) is None


def test_output_short_of_its_rail_is_an_error():
    moving = ramp(TIMES, 9e-6, 11e-6, 0.0, VDD)
    output = ramp(TIMES, 10e-6, 30e-6, 0.0, 0.44)
    with pytest.raises(study.StudyError, match="delays after the edge"):
        study.arc_figures(TIMES, moving, output, output, VDD, True, 20, 0.1)
    output = ramp(TIMES, 10e-6, 30e-6, 0.0, 0.46)
    assert study.arc_figures(TIMES, moving, output, output, VDD, True, 20, 0.1) is not None
