import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from characterize import deck, library, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = "on12_gdimux2_1"
CORNER = "sf_n40C_0v50"
SETTINGS = library.settings(ROOT / "characterize" / "settings.toml")
SCRATCH = ROOT / "build" / "scratch" / "steps" / os.environ.get("PYTEST_XDIST_WORKER", "main")
# the specification's agreement of Liberty with a new simulation
SHARE, FLOOR = 0.05, 2e-12
FINE_RELTOL = 1e-4
# a tenth of the step that the segment and the arc's slowest output transition allow
SEGMENT_STEPS, SLEW_STEPS, FINER = 200, 20, 10

# A1 to X with S high: the least slew at every load of cell_fall, and the largest slew at 3 fF of cell_rise
POINTS = [("cell_fall", 0, 0), ("cell_fall", 0, 1), ("cell_fall", 0, 2), ("cell_rise", 2, 1)]
SIDES = (0, 1)


def timing():
    text = (ROOT / "lib" / f"on12_{CORNER}.lib").read_text()
    pin = select_pin(select_cell(parse_liberty(text), CELL), "X")
    return next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == "A1")


def table(group, name):
    found = group.get_groups(name)[0]
    return ([value * 1e-9 for value in found.get_array("index_1")[0].tolist()],
            [value * 1e-15 for value in found.get_array("index_2")[0].tolist()],
            [[value * 1e-9 for value in row] for row in found.get_array("values").tolist()])


def window():
    card = tomllib.loads((ROOT / "cells" / CELL / "card.toml").read_text())
    return card["window"]["A1>X"][CORNER] * 1e-9


def fine_deck(where, side, points):
    """Every point's A1 edge with S high and A0 at side, each its own transient from the DC point."""
    vdd = where.vdd
    half = SETTINGS.delay_share * vdd
    options = re.sub(r"\breltol=\S+", f"reltol={FINE_RELTOL:g}", SETTINGS.options)
    lines = [f"* {CELL} A1 to X at {CORNER}, A0 at {side}, fine steps",
             f'.lib "{where.models}" {where.process}', f".temp {where.temp:g}", f".option {options}",
             f'.include "{ROOT / "build" / "extracted" / f"{CELL}.spice"}"',
             f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0", f"va0 a0 0 {side * vdd:g}", f"vs s 0 {vdd:g}",
             "va1 a1 0 pwl(0 0 1 0)", f"cx x 0 {SETTINGS.loads[0]:g}",
             f"xdut a0 a1 s vgnd vpwr x {CELL}", ".control", "set noaskquit"]
    for name, point in points.items():
        rising = point["edge"] == "rise"
        before, after = (0, vdd) if rising else (vdd, 0)
        start, end = point["ramp"], 2 * point["ramp"]
        lines += [f"alter @va1[pwl] = [ 0 {before:g} {start:.6g} {before:g} {end:.6g} {after:g} ]",
                  f"alter cx = {point['load']:.6g}",
                  f"tran {point['step']:.6g} {end + point['window']:.6g} 0 {point['step']:.6g}",
                  f"meas tran s{side}_{name} trig v(a1) val={half:g} {point['edge']}=1 "
                  f"targ v(x) val={half:g} {point['edge']}=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(where, side, points):
    """The delays of one side state; ngspice's dynamic gmin stepping may fail where true gmin stepping then
    finds the operating point, but never a transient op."""
    text, log = ngspice.run_log(fine_deck(where, side, points), SCRATCH / f"a0_{side}", where.models)
    trouble = [line for tag, line in ngspice.troubled(text) if "dynamic gmin stepping failed" not in line.lower()]
    if trouble:
        raise ngspice.SimulationError(f"{trouble[0].strip()} ({log})")
    return ngspice.figures(text, log)


@pytest.fixture(scope="module")
def fine():
    """Each point's Liberty delay and its slower side state's delay from the fine transients."""
    where = next(item for item in library.corners(ROOT / SETTINGS.config, ROOT) if item.name == CORNER)
    group = timing()
    length = window()
    points, written = {}, {}
    for name, slew, load in POINTS:
        slews, loads, values = table(group, name)
        transitions = table(group, name.replace("cell_", "") + "_transition")[2]
        ramp = slews[slew] / (SETTINGS.slew_high - SETTINGS.slew_low)
        bound = min((length + 2 * ramp) / SEGMENT_STEPS, max(map(max, transitions)) / SLEW_STEPS)
        key = f"{name}_{slew}{load}"
        points[key] = {"edge": name.replace("cell_", ""), "ramp": ramp, "load": loads[load], "window": length,
                       "step": bound / FINER}
        written[key] = values[slew][load]
    with ThreadPoolExecutor(max_workers=len(SIDES)) as pool:
        found = dict(zip(SIDES, pool.map(lambda side: simulate(where, side, points), SIDES)))
    return {key: (written[key], max(found[side][f"s{side}_{key}"] for side in SIDES)) for key in points}


@pytest.mark.parametrize("point", [f"{name}_{slew}{load}" for name, slew, load in POINTS])
def test_gdi_a1_delay_against_fine_steps(fine, point):
    """The committed A1 to X delays of on12_gdimux2_1 at sf_n40C, where the output waits on the slow
    restoring node, against transients at reltol 1e-4 and a tenth of the characteriser's step bound."""
    written, simulated = fine[point]
    assert abs(written - simulated) <= max(SHARE * abs(simulated), FLOOR), \
        f"{point}: Liberty gives {written * 1e9:.6g} ns, the fine transient {simulated * 1e9:.6g} ns " \
        f"({written / simulated - 1:+.1%})"


# half the characteriser's step at one point

def half_step(where, side, slew, load, length, step):
    """The least-slew A1 fall as the characteriser writes its grid point, at half the given step."""
    cell = library.cell(ROOT / "cells" / CELL / "card.toml", ROOT / "build" / "extracted" / f"{CELL}.spice")
    experiment = next(item for item in deck.experiments(cell)
                      if item.family == "A1>X" and item.initial == {"A0": side, "A1": 1, "S": 1})
    writer = deck.Writer(cell, where, SETTINGS, [experiment])
    ramp = slew / (SETTINGS.slew_high - SETTINGS.slew_low)
    writer.line(f"let ramp = {ramp:.6g}")
    writer.line(f"let w = {length + ramp:.6g}")
    writer.line(f"let gpull = {SETTINGS.loads[-1]:.6g} / (2 * {length:.6g})")
    writer.run(experiment, load, [f"{step / 2:.6g}"])
    writer.refine("s0", experiment)
    writer.edges("s0", experiment, ())
    text = "\n".join(writer.deck("one grid point at half its step")) + "\n"
    return ngspice.run(text, SCRATCH / f"half_{side}", where.models)["s0_1_d"]


def test_half_the_step_moves_the_gdi_fall_by_under_one_percent():
    """The committed cell_fall of A1 at the least slew and load, where the input ramp sets the step,
    against the same grid point at half that step in both side states."""
    where = next(item for item in library.corners(ROOT / SETTINGS.config, ROOT) if item.name == CORNER)
    group = timing()
    slews, loads, values = table(group, "cell_fall")
    transitions = table(group, "fall_transition")[2]
    length = window()
    ramp = slews[0] / (SETTINGS.slew_high - SETTINGS.slew_low)
    step = ramp / deck.STEPS_PER_RAMP
    # the pilot's own slew is not in the Liberty, so the table's slowest transition stands for it
    assert step < min((length + 2 * ramp) / deck.STEPS_PER_SEGMENT,
                      max(map(max, transitions)) / deck.STEPS_PER_SLEW), "the ramp does not set this point's step"
    with ThreadPoolExecutor(max_workers=len(SIDES)) as pool:
        halved = max(pool.map(lambda side: half_step(where, side, slews[0], loads[0], length, step), SIDES))
    written = values[0][0]
    assert abs(written - halved) < 0.01 * halved, \
        f"Liberty gives {written * 1e9:.6g} ns, half its step {halved * 1e9:.6g} ns ({written / halved - 1:+.2%})"
