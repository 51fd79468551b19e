import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from characterize import library, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterize"
SETTINGS = library.settings(CASES / "settings.toml")
CORNERS = library.corners(SETTINGS.config, ROOT)
NAMES = [corner.name for corner in CORNERS]
AREAS = {"ts_buf": 1.84 * 4.08, "tg_mux2": 2.76 * 4.08}

# the characteriser should repeat our own charge over swing to within this share
AGREEMENT = 0.05


# Liberty through liberty-parser

def liberty(path):
    return parse_liberty(Path(path).read_text())


def one(group, kind, name=None):
    found = group.get_groups(kind, name) if name else group.get_groups(kind)
    assert len(found) == 1, f"{len(found)} {kind} ({name}) groups in {group.group_name} {group.args}"
    return found[0]


def text(group, key):
    return str(group[key]).strip('"')


# characteriser runs

@dataclass
class Run:
    code: int
    stderr: str
    libs: Path
    runs: Path

    def cell(self, corner, name):
        return one(liberty(self.libs / f"{SETTINGS.library}_{corner}.lib"), "cell", name)


def characterise(folder, *arguments):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "characterize", "--settings", CASES / "settings.toml",
               "--cards", CASES / "cards", "--lef", CASES / "cells.lef", "--pending", CASES / "pending",
               "--out", folder / "lib", "--runs", folder / "runs", *arguments]
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    return Run(result.returncode, result.stderr, folder / "lib", folder / "runs")


def characterised(tmp_path_factory, name):
    run = characterise(tmp_path_factory.mktemp(name), "--netlists", CASES / "netlists", "--cells", name)
    assert run.code == 0, run.stderr
    return run


@pytest.fixture(scope="module")
def three_state(tmp_path_factory):
    return characterised(tmp_path_factory, "ts_buf")


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    return characterised(tmp_path_factory, "tg_mux2")


# our own charge measurements

WINDOW = 200e-6
RAMP = 1e-6
STEP = WINDOW / 400


def _edges(up, down, ramp, vdd):
    return f"pwl(0 0 {up:.6g} 0 {up + ramp:.6g} {vdd:g} {down:.6g} {vdd:g} {down + ramp:.6g} 0)"


def probe_deck(corner):
    """Z of ts_buf with EN low, and A0 of tg_mux2 passed (S low) and blocked (S high), each at two ramp lengths.

    The node across the off gate is kept at the pin's next level so no static current flows once the pin has
    moved. ts_buf's A sets D a window ahead of Z, and A1 moves with A0. We use Gear integration because
    trapezoidal steps ring on an ideal source and bias the charge.
    """
    vdd, window = corner.vdd, WINDOW
    lines = [
        f"* tg_mux2 and ts_buf charge probes at {corner.name}",
        f'.lib "{corner.models}" {corner.process}',
        f".temp {corner.temp:g}",
        ".option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=gear",
        f'.include "{CASES / "netlists" / "ts_buf.spice"}"',
        f'.include "{CASES / "netlists" / "tg_mux2.spice"}"',
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        f"va a 0 {_edges(0, 2 * window, RAMP, vdd)}",
        "ven en 0 0",
        "vson son 0 0",
        f"vsoff soff 0 {vdd:g}",
    ]
    for count in (1, 2):
        edges = _edges(window, 3 * window, count * RAMP, vdd)
        lines += [f"vz{count} z{count} 0 {edges}",
                  f"xbuf{count} a en vgnd vpwr z{count} ts_buf"]
        for path in ("on", "off"):
            lines += [f"va0{path}{count} a0{path}{count} 0 {edges}",
                      f"va1{path}{count} a1{path}{count} 0 {edges}",
                      f"x{path}{count} a0{path}{count} a1{path}{count} s{path} vgnd vpwr y{path}{count} tg_mux2",
                      f"cy{path}{count} y{path}{count} 0 {SETTINGS.loads[0]:.6g}"]
    lines += [".control", f"tran {STEP:.6g} {4 * window:.6g} 0 {STEP:.6g}"]
    for count in (1, 2):
        for label, source in (("z", "vz"), ("on", "va0on"), ("off", "va0off")):
            for direction, start in (("rise", window), ("fall", 3 * window)):
                name = f"{label}{count}_{direction}"
                lines += [f"meas tran {name} integ i({source}{count}) from={start:.6g} to={start + window:.6g}",
                          f"meas tran {name}end find i({source}{count}) at={start + 0.99 * window:.6g}"]
    lines += [f"meas tran d_high find v(xbuf1.d) at={window:.6g}",
              f"meas tran d_low find v(xbuf1.d) at={3 * window:.6g}",
              f"meas tran m_high find v(xon1.m) at={2 * window:.6g}",
              f"meas tran m_low find v(xon1.m) at={4 * window:.6g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^([a-z0-9]+_[a-z]+)\s*=\s*(\S+)", re.M)


def probe(corner, folder):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(corner.models))
    (folder / "probe.sp").write_text(probe_deck(corner))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    vdd = corner.vdd
    assert figures["d_high"] > 0.9 * vdd and figures["d_low"] < 0.1 * vdd, figures
    assert figures["m_high"] > 0.99 * vdd and figures["m_low"] < 0.01 * vdd, figures

    # Charge over swing in fF, rising then falling. The junctions' current at the window's end is taken off
    # the whole window. The off gate's current while the pin ramps grows with the ramp's length and the
    # capacitive charge does not, so the two ramps are extrapolated to a ramp of no length.
    found = {}
    for label in ("z", "on", "off"):
        charges = []
        for direction, sign in (("rise", -1), ("fall", 1)):
            at = {}
            for count in (1, 2):
                name = f"{label}{count}_{direction}"
                at[count] = sign * (figures[name] - figures[f"{name}end"] * WINDOW) / vdd * 1e15
            charges.append(2 * at[1] - at[2])
        assert charges[0] == pytest.approx(charges[1], rel=0.03), f"{corner.name} {label}: {charges}"
        found[label] = tuple(charges)
    return found


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probes")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = pool.map(lambda corner: probe(corner, folder / corner.name), CORNERS)
        return dict(zip(NAMES, found))


# every corner of both cells

@pytest.mark.parametrize("name, fixture", [("ts_buf", "three_state"), ("tg_mux2", "mux")])
def test_every_corner_written(request, name, fixture):
    run = request.getfixturevalue(fixture)
    assert sorted(path.name for path in run.libs.iterdir()) == sorted(
        f"{SETTINGS.library}_{corner}.lib" for corner in NAMES)
    for corner in NAMES:
        log = (run.runs / name / corner / "deck.log").read_text()
        assert re.search(r"^l0(_h\d+)?_vpwr\s*=", log, re.M), f"{corner}: the deck stopped before its leakage points"
        library_group = liberty(run.libs / f"{SETTINGS.library}_{corner}.lib")
        assert library_group.args == [f"{SETTINGS.library}_{corner}"]
        cell = one(library_group, "cell", name)
        assert float(cell["area"]) == pytest.approx(AREAS[name], abs=1e-4)


# three-state output

def test_three_state_arcs(three_state):
    for corner in NAMES:
        z = one(three_state.cell(corner, "ts_buf"), "pin", "Z")
        assert text(z, "three_state") == "!EN"
        assert text(z, "function") == "A"
        arcs = {(text(timing, "related_pin"), text(timing, "timing_type")): timing
                for timing in z.get_groups("timing")}
        assert sorted(arcs) == [("A", "combinational"), ("EN", "three_state_disable"),
                                ("EN", "three_state_enable")], corner
        assert text(arcs[("EN", "three_state_enable")], "timing_sense") == "positive_unate"
        assert text(arcs[("EN", "three_state_disable")], "timing_sense") == "negative_unate"
        tables = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
        for key in (("A", "combinational"), ("EN", "three_state_enable")):
            assert sorted(group.group_name for group in arcs[key].groups) == tables, (corner, key)
        disable = {group.group_name for group in arcs[("EN", "three_state_disable")].groups}
        assert {"cell_rise", "cell_fall"} <= disable, corner


@pytest.mark.parametrize("corner", NAMES)
def test_three_state_output_capacitance(three_state, probes, corner):
    z = one(three_state.cell(corner, "ts_buf"), "pin", "Z")
    written = float(z["capacitance"])
    own = max(probes[corner]["z"])
    load = SETTINGS.loads[0] * 1e15

    # two drain junctions, well under the least load that was on Z while it was measured
    assert 0.2 < own < 3.0
    figures = f"Liberty Z {written:.3f} fF, Z node with the driver off {own:.3f} fF, least load {load:g} fF"
    assert written < own + load / 2, figures
    assert written == pytest.approx(own, rel=AGREEMENT), figures


# pass input

@pytest.mark.parametrize("corner", NAMES)
def test_pass_input_capacitance(mux, probes, corner):
    a0 = one(mux.cell(corner, "tg_mux2"), "pin", "A0")
    written = {"rise": float(a0["rise_capacitance"]), "fall": float(a0["fall_capacitance"])}
    on = dict(zip(("rise", "fall"), probes[corner]["on"]))
    off = dict(zip(("rise", "fall"), probes[corner]["off"]))
    for direction in ("rise", "fall"):
        assert written[direction] > 2 * off[direction], \
            f"{direction}: Liberty A0 {written[direction]:.3f} fF, path off {off[direction]:.3f} fF"
        assert written[direction] == pytest.approx(on[direction], rel=AGREEMENT), \
            f"{direction}: Liberty A0 {written[direction]:.3f} fF, path on {on[direction]:.3f} fF"


def test_pass_input_names_its_select_state(mux):
    """Each figure of A0 comes with S low, the state that passes A0 to Y, and the Liberty says so."""
    text = (mux.libs / f"{SETTINGS.library}_tt_025C_0v50.lib").read_text()
    block = text[text.index("pin (A0)"):]
    block = block[:block.index("}")]
    found = re.search(r"/\* rise_capacitance with (\S+), fall_capacitance with (\S+) \*/", block)
    assert found, block
    for side in found.groups():
        assert "!S" in side.split("&"), side


# OpenSTA

@pytest.mark.parametrize("name, fixture", [("ts_buf", "three_state"), ("tg_mux2", "mux")])
def test_opensta_reads(request, tmp_path, name, fixture):
    run = request.getfixturevalue(fixture)
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {run.libs / f'{SETTINGS.library}_{corner}.lib'}" for corner in NAMES]
    lines.append("puts \"cells [llength [get_lib_cells */*]]\"")
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert f"cells {len(NAMES)}" in output, output
    assert not re.search(r"warning|error", output, re.I), output


# refused inputs

@pytest.mark.parametrize("name, says", [
    ("ts_buf_garbled", "'!(EN' ends too early"),
    ("ts_buf_unknown_enable", "output Z depends on OE, which is not an input"),
])
def test_refused_card(tmp_path, name, says):
    run = characterise(tmp_path, "--netlists", CASES / "netlists", "--cells", name)
    assert run.code == 1
    assert says in run.stderr
    assert not run.libs.exists()


def test_missing_netlist(tmp_path):
    empty = tmp_path / "netlists"
    empty.mkdir()
    run = characterise(tmp_path, "--netlists", empty, "--cells", "tg_mux2")
    assert run.code == 1
    assert f"tg_mux2: no netlist at {empty / 'tg_mux2.spice'}" in run.stderr
    assert not run.libs.exists()


# three-state leakage, with Z held at each rail

def hold_readings(run, corner):
    """The total power of each hold of a disabled state, from the characteriser's own log, in pW."""
    log = (run.runs / "ts_buf" / corner.name / "deck.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(l\d_h\d_\w+)\s*=\s*(\S+)", log, re.M)}
    found = {}
    for tag in ("l0_h0", "l0_h1", "l2_h0", "l2_h1"):
        watts = -corner.vdd * figures[f"{tag}_vpwr"] - figures[f"{tag}_vz"] * figures[f"{tag}_iz"]
        found[tag] = watts * 1e12
    return found


def gate_deck(corner):
    """ts_buf's off transmission gate alone, D at 0 and Z at VDD, then Z at 0; every source's power."""
    vdd = corner.vdd
    devices = [line for line in (CASES / "netlists" / "ts_buf.spice").read_text().splitlines()
               if line.startswith(("XNT", "XPT"))]
    assert len(devices) == 2
    others = f"- {vdd:g} * i(vpwr) - {vdd:g} * i(venb)"
    return "\n".join([
        f"* ts_buf's off transmission gate at {corner.name}",
        f'.lib "{corner.models}" {corner.process}',
        f".temp {corner.temp:g}",
        f".option {SETTINGS.options} {SETTINGS.leakage_options}",
        *devices,
        f"vz z 0 {vdd:g}", "vd d 0 0", "ven en 0 0", f"venb enb 0 {vdd:g}", f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0",
        ".control",
        "op",
        f"let gate_high = - {vdd:g} * i(vz) {others}",
        "print gate_high",
        "alter vz dc = 0",
        "op",
        f"let gate_low = {others}",
        "print gate_low",
        ".endc", ".end"]) + "\n"


def test_three_state_leakage_holds_each_rail(three_state, tmp_path):
    """A disabled Z leaks through the off gate toward the stored bit's rail, so the hold at the other rail
    is the larger, and that is what Liberty reports. The gate's share is checked against the gate alone."""
    corner = next(corner for corner in CORNERS if corner.name == "tt_025C_0v50")
    holds = hold_readings(three_state, corner)
    cell = three_state.cell(corner.name, "ts_buf")
    written = {text(group, "when"): float(group["value"]) for group in cell.get_groups("leakage_power")}

    # the larger in both orders: A low stores 0 and leaks from a Z at VDD, A high the other way
    assert holds["l0_h1"] > 1.5 * holds["l0_h0"] and holds["l2_h0"] > 1.5 * holds["l2_h1"], holds
    assert written["!A&!EN"] == pytest.approx(holds["l0_h1"], rel=1e-4)
    assert written["A&!EN"] == pytest.approx(holds["l2_h0"], rel=1e-4)

    folder = tmp_path / "gate"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(corner.models))
    (folder / "gate.sp").write_text(gate_deck(corner))
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    gate = {name: float(value) * 1e12 for name, value in re.findall(r"^(gate_\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    assert set(gate) == {"gate_high", "gate_low"}, result.stdout

    # about 0.5 V times 0.22 pA of nfet_01v8_lvt and 8.4 pA of pfet_01v8 at L = 0.15 um
    assert 3.5 < gate["gate_high"] - gate["gate_low"] < 5.0, gate
    assert holds["l0_h1"] - holds["l0_h0"] == pytest.approx(gate["gate_high"] - gate["gate_low"], rel=0.02), (holds, gate)
