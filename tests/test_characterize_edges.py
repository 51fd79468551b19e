import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from characterize import deck, library, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterize_cli"
SETTINGS = library.settings(CASES / "settings.toml")
TYPICAL = "tt_025C_0v50"
SCRATCH = ROOT / "build" / "scratch" / "edges" / os.environ.get("PYTEST_XDIST_WORKER", "main")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.e]+)", re.M)


def corner(name, settings=SETTINGS):
    return next(item for item in library.corners(ROOT / settings.config, ROOT) if item.name == name)


def characterise(folder, cell, settings=CASES / "settings.toml", cards=CASES / "cards", netlists=CASES / "netlists",
                 lef=CASES / "cells.lef"):
    """The characteriser at the typical corner alone; its Liberty and the cell's pilot window in s."""
    command = [sys.executable, "-m", "characterize", "--settings", settings, "--cards", cards, "--netlists", netlists,
               "--lef", lef, "--cells", cell, "--corners", TYPICAL, "--out", folder / "lib",
               "--cards-out", folder / "cards", "--runs", folder / "runs"]
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    name = library.settings(settings).library
    text = (folder / "lib" / f"{name}_{TYPICAL}.lib").read_text()
    card = (folder / "cards" / cell / "card.toml").read_text()
    window = float(re.search(rf"^{TYPICAL} = (\S+)$", card, re.M).group(1)) * 1e-9
    return select_cell(parse_liberty(text), cell), window


def table(cell, pin, related, name):
    timing = next(group for group in select_pin(cell, pin).get_groups("timing")
                  if str(group["related_pin"]).strip('"') == related)
    found = timing.get_groups(name)[0]
    return (found.get_array("index_1")[0].tolist(), found.get_array("index_2")[0].tolist(),
            found.get_array("values").tolist())


def simulate(lines, folder, models):
    """One deck of our own; every 'name = value' it prints."""
    text, log = ngspice.run_log("\n".join(lines) + "\n", folder, models)
    ngspice.trouble(text, log)
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def header(where, title, netlist, options):
    return [f"* {title}", f'.lib "{where.models}" {where.process}', f".temp {where.temp:g}", f".option {options}",
            f'.include "{netlist}"']


# an edge after a long hold, against one straight after the last

def creep_bench(where, ramp, load, window, folder):
    """creep_inv's rise from the DC point of A high, and the same rise one segment after A rose."""
    vdd, start = where.vdd, 10e-9
    second = start + window + 2 * ramp
    stop = second + window + 2 * ramp
    lines = header(where, "creep_inv rise after a long hold and after a short one", CASES / "netlists" /
                   "creep_inv.spice", SETTINGS.options)
    lines += [f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0",
              f"va_held a_held 0 pwl(0 {vdd:g} {second:.6g} {vdd:g} {second + ramp:.6g} 0)",
              f"va_short a_short 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g} {second:.6g} {vdd:g} "
              f"{second + ramp:.6g} 0)",
              "x_held a_held vgnd vpwr y_held creep_inv", "x_short a_short vgnd vpwr y_short creep_inv",
              f"c_held y_held 0 {load:g}", f"c_short y_short 0 {load:g}",
              ".control", f"tran {ramp / 50:.6g} {stop:.6g} 0 {ramp / 50:.6g}"]
    for name in ("held", "short"):
        lines.append(f"meas tran {name} trig v(a_{name}) val={vdd / 2:g} fall=1 targ v(y_{name}) val={vdd / 2:g} "
                     f"rise=1 td={second:.6g}")
    lines += [".endc", ".end"]
    return simulate(lines, folder, where.models)


def test_edge_starts_from_the_state_before_it(tmp_path):
    """The rise of creep_inv is slower once its inner node has followed A high, which takes 100 us. Taken as
    the second edge of one transient it reads more than 10% fast; the Liberty equals the DC start within 2%."""
    cell, window = characterise(tmp_path, "creep_inv")
    slews, loads, values = table(cell, "Y", "A", "cell_rise")
    ramp = slews[0] * 1e-9 / (SETTINGS.slew_high - SETTINGS.slew_low)
    found = creep_bench(corner(TYPICAL), ramp, loads[0] * 1e-15, window, SCRATCH / "creep")
    written = values[0][0] * 1e-9
    assert found["short"] < 0.9 * found["held"], found
    assert written == pytest.approx(found["held"], rel=0.02, abs=0), (written, found)
    assert written != pytest.approx(found["short"], rel=0.02, abs=0)


# a fast output edge in a long window

GDI = "on12_gdimux2_1"
SLOW = "ss_n40C_0v50"


def gdi_point():
    """A0 rising with S low at the cold corner: the third slew and the least load of the committed tables,
    whose output edge is tens of times shorter than its window."""
    liberty = select_cell(parse_liberty((ROOT / "lib" / f"on12_{SLOW}.lib").read_text()), GDI)
    slews, loads, delays = table(liberty, "X", "A0", "cell_rise")
    slews, loads, transitions = table(liberty, "X", "A0", "rise_transition")
    card = (ROOT / "cells" / GDI / "card.toml").read_text()
    window = float(re.search(rf'\[window."A0>X"\][^\[]*?^{SLOW} = (\S+)$', card, re.M | re.S).group(1)) * 1e-9
    # the bound comes from the pilot's slew, the slowest of the edge at the largest load
    pilot = max(row[-1] for row in transitions) * 1e-9
    return slews[2] * 1e-9, loads[0] * 1e-15, window, pilot, transitions[2][0] * 1e-9


def gdi_run(folder, share, point):
    """One grid point as the characteriser writes it, from A0, A1 and S low, with the characteriser's bounds
    by the pilot's slew and the input ramp times share, or with the segment's bound alone."""
    settings = library.settings(ROOT / "characterize" / "settings.toml")
    where = corner(SLOW, settings)
    cell = library.cell(ROOT / "cells" / GDI / "card.toml", ROOT / "build" / "extracted" / f"{GDI}.spice")
    experiment = next(item for item in deck.experiments(cell)
                      if item.family == "A0>X" and item.initial == {"A0": 0, "A1": 0, "S": 0})
    slew, load, window, pilot, _ = point
    writer = deck.Writer(cell, where, settings, [experiment])
    ramp = slew / (settings.slew_high - settings.slew_low)
    writer.kept += ["slew"]
    writer.line(f"let ramp = {ramp:.6g}")
    writer.line(f"let w = {window + ramp:.6g}")
    writer.line(f"let gpull = {settings.loads[-1]:.6g} / (2 * {window:.6g})")
    writer.line(f"let slew = {pilot:.6g}")
    bounds = [f"slew / {deck.STEPS_PER_SLEW} * {share:g}", f"ramp / {deck.STEPS_PER_RAMP} * {share:g}"] \
        if share else []
    writer.run(experiment, load, bounds)
    writer.edges("s0", experiment, ())
    figures = ngspice.run("\n".join(writer.deck("one grid point")) + "\n", folder, where.models)
    return figures["s0_1_t"]


def test_fast_edge_in_a_long_window():
    """The committed slew, a run at the characteriser's bounds and one at a tenth of them agree within 2%;
    the old bound of a two-hundredth of the segment steps across the output edge and reads at least twice."""
    point = gdi_point()
    written = point[4]
    with ThreadPoolExecutor(max_workers=3) as pool:
        old, new, fine = pool.map(lambda pair: gdi_run(SCRATCH / f"gdi_{pair[0]}", pair[1], point),
                                  [("old", None), ("new", 1), ("fine", 0.1)])
    assert new == pytest.approx(fine, rel=0.02, abs=0), (new, fine)
    assert written == pytest.approx(fine, rel=0.02, abs=0), (written, fine)
    assert old >= 2 * fine, (old, fine)


# every option once

def test_every_option_once_in_every_deck(root):
    settings = library.settings(root / "characterize" / "settings.toml")
    names = re.findall(r'"([^"]+)"', re.search(r"^cells = \[(.*)\]$", (root / "signoff" / "on12.toml").read_text(),
                                               re.M).group(1))
    written = 0
    for name in names:
        cell = library.cell(root / "cells" / name / "card.toml")
        if not cell.logic:
            continue
        cell.netlist = root / "build" / "extracted" / f"{name}.spice"
        for where in library.corners(root / settings.config, root):
            experiments, points, text, _ = deck.write(cell, where, settings)
            texts = [text, deck.parallel(cell, where, settings, points, 2)[0]]
            for lines in (item.splitlines() for item in texts):
                assert sum(line.startswith(".option") for line in lines) == 1
                for line in lines:
                    if line.startswith((".option ", "option ")):
                        keys = [word.split("=")[0].lower() for word in line.split()[1:]]
                        assert len(keys) == len(set(keys)), f"{name} at {where.name}: {line}"
                written += 1
    assert written > 7


@pytest.mark.parametrize("parts, merged", [
    (("reltol=1e-4 gmin=1e-18", "reltol=1e-3"), "reltol=1e-3 gmin=1e-18"),
    (("gmin=1e-18 RELTOL=1e-4", "reltol=1e-3 gminsteps=0"), "gmin=1e-18 reltol=1e-3 gminsteps=0"),
    (("reltol=1e-4", ""), "reltol=1e-4"),
])
def test_merged_options(parts, merged):
    assert library.merged_options(*parts) == merged


@pytest.mark.parametrize("text", ["reltol", "reltol=", "=1e-3", "method trap"])
def test_garbled_option_refused(text):
    with pytest.raises(library.SetupError, match="KEY=VALUE"):
        library.merged_options("reltol=1e-4", text)


# an input whose two edges take different charges

def charge_bench(where, ramp, load, window, folder):
    """Charge into A over each edge of asym_inv from its DC point, in a window ten times the pilot's."""
    vdd, start = where.vdd, 10e-9
    stop = start + 10 * window
    lines = header(where, "asym_inv input charge", CASES / "netlists" / "asym_inv.spice", SETTINGS.options)
    lines += [f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0",
              f"va_rise a_rise 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g})",
              f"va_fall a_fall 0 pwl(0 {vdd:g} {start:.6g} {vdd:g} {start + ramp:.6g} 0)",
              "x_rise a_rise vgnd vpwr y_rise asym_inv", "x_fall a_fall vgnd vpwr y_fall asym_inv",
              f"c_rise y_rise 0 {load:g}", f"c_fall y_fall 0 {load:g}",
              ".control", f"tran {ramp / 50:.6g} {stop:.6g} 0 {ramp / 50:.6g}"]
    for name in ("rise", "fall"):
        lines.append(f"meas tran {name} integ i(va_{name}) from={start:.6g} to={stop:.6g}")
    lines += [".endc", ".end"]
    found = simulate(lines, folder, where.models)
    return {"rise": -found["rise"] / vdd, "fall": found["fall"] / vdd}


def test_rise_and_fall_capacitance_each_against_its_own_charge(tmp_path):
    """asym_inv takes about 10 fF more rising and 6 fF more falling, so a swap of the two is 4 fF off each."""
    cell, window = characterise(tmp_path, "asym_inv")
    pin = select_pin(cell, "A")
    written = {"rise": float(pin["rise_capacitance"]) * 1e-15, "fall": float(pin["fall_capacitance"]) * 1e-15}
    slews, loads, _ = table(cell, "Y", "A", "cell_rise")
    ramp = slews[0] * 1e-9 / (SETTINGS.slew_high - SETTINGS.slew_low)
    own = charge_bench(corner(TYPICAL), ramp, loads[0] * 1e-15, window, SCRATCH / "asym")
    assert own["rise"] > own["fall"] + 3e-15, own
    for direction in ("rise", "fall"):
        assert written[direction] == pytest.approx(own[direction], rel=0.03, abs=0), \
            f"{direction}_capacitance of asym_inv's A: Liberty gives {written[direction] * 1e15:.3f} fF, " \
            f"its own charge over swing {own[direction] * 1e15:.3f} fF"


# energy once the output is at its rail

INVERTER = "on12_inv_1"


def energy_bench(where, ramp, load, window, leakage, folder):
    """Internal energy of on12_inv_1's rising output from the DC point of A high: over ten pilot windows, and
    over the window that ends when Y first reaches 90% of VDD."""
    vdd, start = where.vdd, 10e-9
    stop = start + 10 * window
    lines = header(where, "on12_inv_1 rise energy", ROOT / "build" / "extracted" / f"{INVERTER}.spice",
                   "gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=gear")
    lines += [f"vs_vpwr vpwr 0 {vdd:g}", "vs_vgnd vgnd 0 0",
              f"vi_a a 0 pwl(0 {vdd:g} {start:.6g} {vdd:g} {start + ramp:.6g} 0)",
              f"xdut a vgnd vpwr y {INVERTER}", f"cl y 0 {load:g}",
              ".control", f"tran {ramp / 50:.6g} {stop:.6g} 0 {ramp / 50:.6g}",
              f"meas tran short_end when v(y)={0.9 * vdd:g} rise=1",
              f"meas tran long integ i(vs_vpwr) from={start:.6g} to={stop:.6g}",
              f"meas tran short integ i(vs_vpwr) from={start:.6g} to=short_end",
              ".endc", ".end"]
    found = simulate(lines, folder, where.models)
    full = load * vdd ** 2
    # the leakage of the state after the edge, over each window
    return {"long": -vdd * found["long"] - leakage * (stop - start) - full,
            "short": -vdd * found["short"] - leakage * (found["short_end"] - start) - full}


def test_energy_of_an_output_still_short_of_its_rail(tmp_path):
    """At 16 fF a window that stops at 90% of the swing misses a tenth of the load's charge, which is most of
    the cell's own energy. The characteriser's figure equals ten windows' within 2%."""
    settings = ROOT / "characterize" / "settings.toml"
    cell, window = characterise(tmp_path, INVERTER, settings=settings, cards=ROOT / "cells",
                                netlists=ROOT / "build" / "extracted", lef=ROOT / "lef" / "on12.lef")
    slews, loads, values = table(cell, "Y", "A", "cell_rise")
    power = next(group for group in select_pin(cell, "Y").get_groups("internal_power")
                 if str(group["related_pin"]).strip('"') == "A").get_groups("rise_power")[0]
    written = power.get_array("values").tolist()[0][-1] * 1e-15
    leakage = next(float(group["value"]) for group in cell.get_groups("leakage_power")
                   if str(group["when"]).strip('"') == "!A") * 1e-12
    thresholds = library.settings(settings)
    ramp = slews[0] * 1e-9 / (thresholds.slew_high - thresholds.slew_low)
    found = energy_bench(corner(TYPICAL), ramp, loads[-1] * 1e-15, window, leakage, SCRATCH / "energy")
    assert abs(found["short"] - found["long"]) > 0.1 * abs(found["long"]), found
    assert written == pytest.approx(found["long"], rel=0.02, abs=0), (written, found)
