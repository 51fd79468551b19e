import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import gdi_cell, gdi_study, make_targets

ROOT = Path(__file__).resolve().parents[1]
study = gdi_study()
cell = gdi_cell()

BENCH = ROOT / "benches" / "gdi" / "cell.py"
SCRATCH = ROOT / "build" / "scratch" / "gdi_cell"
TYPICAL = "tt_025C_0v50"


def signoff_env(folder, corner):
    """What signoff sets for a command bench: a header with the corner's models, and the cell's netlist,
    here the study's chosen candidate under the cell's name with its drawn junctions."""
    found = study.load(root=ROOT, corners=[corner])
    chosen = next(item for item in found.candidates if item.name == "steered")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {found.corners[0].models} {found.corners[0].process}\n.temp {found.corners[0].temp:g}\n"
                      f".param vdd={found.corners[0].vdd:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(study.subcircuit(chosen, found.diffusion).replace(
        ".subckt gdi_steered A0 A1 S VGND VPWR X N NB", ".subckt on12_gdimux2_1 A0 A1 S VGND VPWR X"))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_VDD": f"{found.corners[0].vdd:g}", "SIGNOFF_CORNER": corner}, found, chosen


def run(bench, env):
    result = subprocess.run([sys.executable, str(BENCH), bench], capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT), **env})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# the least of the four margins

MARGINS = {"m_weak0_mv": 271.2, "m_strong1_mv": 181.4, "m_weak1_mv": 278.0, "m_strong0_mv": 154.8}


@pytest.mark.parametrize("least", cell.MARGINS)
def test_least_margin_is_found_in_every_place(least):
    figures = {key: 200.0 + 10 * index for index, key in enumerate(cell.MARGINS)} | {least: 199.5}
    assert cell.least_margin(figures) == 199.5


@pytest.mark.parametrize("first, second", [(120.0, 121.0), (121.0, 120.0)])
def test_least_of_two_unequal_margins_in_either_order(first, second):
    figures = MARGINS | {"m_weak0_mv": first, "m_strong0_mv": second}
    assert cell.least_margin(figures) == 120.0


def test_equal_margins():
    assert cell.least_margin({key: 150.0 for key in cell.MARGINS}) == 150.0


def test_other_figures_are_not_margins():
    assert cell.least_margin(MARGINS | {"vm0_mv": 10.0, "weak1_mv": -5.0}) == 154.8


@pytest.mark.parametrize("key", cell.MARGINS)
def test_missing_margin_is_refused(key):
    figures = {name: value for name, value in MARGINS.items() if name != key}
    with pytest.raises(cell.BenchError, match=f"no {key}"):
        cell.least_margin(figures)


@pytest.mark.parametrize("value", [float("nan"), float("-inf"), None, "154.8", True])
def test_garbled_margin_is_refused(value):
    with pytest.raises(cell.BenchError, match="m_weak1_mv reads"):
        cell.least_margin(MARGINS | {"m_weak1_mv": value})


# the bench under signoff

def test_outside_signoff_the_bench_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH), "margin"], capture_output=True, text=True,
                            env={**env, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 1
    assert "runs under signoff" in result.stderr


def test_missing_netlist_fails(tmp_path):
    env, _, _ = signoff_env(tmp_path, TYPICAL)
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result, figures = run("margin", env)
    assert result.returncode == 1 and not figures


@pytest.fixture(scope="module")
def typical():
    env, found, chosen = signoff_env(SCRATCH / "typical", TYPICAL)
    return env, found, chosen


def test_margins_are_the_study_levels(typical):
    env, found, chosen = typical
    result, figures = run("margin", env)
    assert result.returncode == 0, result.stderr
    levels = study.levels(found, found.corners[0], chosen, SCRATCH / "levels")
    for key in ("weak0", "strong1", "weak1", "strong0", "vm0", "vm1", "m_weak1", "m_strong0"):
        assert figures[f"{key}_mv"] == pytest.approx(levels[key] * 1e3, abs=1.0), key
    assert figures["margin_mv"] == pytest.approx(min(levels[key] for key in
                                                     ("m_weak0", "m_strong1", "m_weak1", "m_strong0")) * 1e3, abs=1.0)


def test_swing_lies_inside_the_dc_weak_levels(typical):
    """N twenty delays after each weak arc has come most of the way from its strong level to its DC weak
    level and not past it; a swapped arc or sense would put each level near the other end."""
    env, found, chosen = typical
    result, figures = run("swing", env)
    assert result.returncode == 0, result.stderr
    levels = study.levels(found, found.corners[0], chosen, SCRATCH / "levels_swing")
    weak1, weak0 = levels["weak1"] * 1e3, levels["weak0"] * 1e3
    assert weak1 - 100 < figures["weak1_mv"] <= weak1 + 1
    assert weak0 - 1 <= figures["weak0_mv"] < weak0 + 100
    assert figures["swing_mv"] == pytest.approx(figures["weak1_mv"] - figures["weak0_mv"], abs=0.01)


def test_weak_arc_delays_against_the_liberty(root):
    """The swing bench's weak arcs on the netlist that the Liberty was characterised from, against the
    typical tables (ns) at their least input slew and 3 fF, and against the opposite edges."""
    from characterize import datasheet, liberty
    assert make_targets("build/extracted/on12_gdimux2_1.spice").returncode == 0
    env, found, _ = signoff_env(SCRATCH / "liberty", TYPICAL)
    env["SIGNOFF_NETLIST"] = str(root / "build" / "extracted" / "on12_gdimux2_1.spice")
    result, figures = run("swing", env)
    assert result.returncode == 0, result.stderr
    cell = liberty.cell_group(liberty.read(root / "lib" / f"on12_{TYPICAL}.lib"), "on12_gdimux2_1", TYPICAL)
    tables = {}
    for timing in next(pin for pin in cell.get_groups("pin") if datasheet.text(pin.args[0]) == "X").get_groups(
            "timing"):
        for key in ("cell_rise", "cell_fall"):
            table = timing.get_groups(key)[0]
            slew = table.get_array("index_1")[0].tolist()[0]
            tables[(datasheet.text(timing["related_pin"]), key)] = datasheet.point(table, slew, 3.0, "tt")
    assert figures["weak1_delay_us"] * 1e3 == pytest.approx(tables[("A1", "cell_rise")], rel=0.2)
    assert figures["weak0_delay_us"] * 1e3 == pytest.approx(tables[("A0", "cell_fall")], rel=0.2)
    assert figures["weak1_delay_us"] * 1e3 != pytest.approx(tables[("A1", "cell_fall")], rel=0.2)
    assert figures["weak0_delay_us"] * 1e3 != pytest.approx(tables[("A0", "cell_rise")], rel=0.2)
