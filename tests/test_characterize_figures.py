import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import select_cell, select_pin
from conftest import make_targets

ROOT = Path(__file__).resolve().parents[1]
CELL = "on12_inv_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CASES = ROOT / "tests" / "cases" / "characterize_figures"
SCRATCH = ROOT / "build" / "scratch" / "figures" / os.environ.get("PYTEST_XDIST_WORKER", "main")
INPUT, OUTPUT, POWER, GROUND = "A", "Y", "VPWR", "VGND"

# tolerances
# At tt, ss, sf and fs the delay estimates came within 2% and the energy estimates within 6%, and the
# settled transient matched the leakage to 1e-4. Each tolerance leaves room for that and still rejects
# a factor of 2, a swapped edge or state, and the smallest load's CV^2 left in the energy.
DELAY_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.15

TABLES = ("cell_rise", "cell_fall", "rise_power", "fall_power", "rise_transition", "fall_transition")

# points of the device sweeps
GATE_STEPS = 100
DRAIN_STEPS = 20
SWING_STEPS = 20


class FigureError(Exception):
    pass


class Disagreement(AssertionError):
    pass


def compare(what, figure, low, high=None, tolerance=0.0):
    """A Liberty figure against its estimate (or an estimated range), widened by the tolerance."""
    high = low if high is None else high
    if not low * (1 - tolerance) <= figure <= high * (1 + tolerance):
        span = f"{low:.4g}" if high == low else f"{low:.4g} to {high:.4g}"
        raise Disagreement(f"{what}: Liberty gives {figure:.4g}, the estimate {span} "
                           f"(ratio {figure / low:.3f}, tolerance {tolerance:.0%})")
    return figure / low


# kit and corners

def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FigureError(f"{path}: the kit's combined models are missing")
    return path


def corner(name):
    for entry in tomllib.loads((ROOT / "signoff" / "on12.limits.toml").read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise FigureError(f"signoff/on12.limits.toml has no corner {name}")


# extracted netlist

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)\w*", text.lower())
    if not match:
        raise FigureError(f"{where}: cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


@dataclass
class Device:
    name: str
    nets: list          # drain, gate, source, body as the netlist has them
    model: str
    parameters: str


@dataclass
class Netlist:
    path: Path
    ports: list
    devices: dict                                   # nfet, pfet
    rails: float = 0.0                              # F from the output to VPWR and VGND
    coupling: float = 0.0                           # F from the output to the input
    internal: dict = field(default_factory=dict)    # any other net the output couples to


def extracted(path):
    """Both devices of the extracted inverter and the capacitors on its output."""
    if not path.is_file():
        raise FigureError(f"{path}: no extracted netlist (make extract writes it)")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    ports, devices, capacitors, inside = None, {}, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == CELL
            ports = words[2:] if inside else ports
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("x") and len(words) > 5:
            kind = "nfet" if "nfet" in words[5] else "pfet" if "pfet" in words[5] else None
            if kind is None or kind in devices:
                raise FigureError(f"{path}: {words[0]} is not the inverter's one nfet and one pfet")
            devices[kind] = Device(words[0], words[1:5], words[5], " ".join(words[6:]))
        elif head.startswith("c") and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3], path)))

    if ports is None:
        raise FigureError(f"{path}: no .subckt {CELL}")
    if set(ports) != {INPUT, OUTPUT, POWER, GROUND} or set(devices) != {"nfet", "pfet"}:
        raise FigureError(f"{path}: expected ports {INPUT} {OUTPUT} {POWER} {GROUND} and one nfet and one pfet")
    for device in devices.values():
        if OUTPUT not in (device.nets[0], device.nets[2]) or device.nets[1] != INPUT:
            raise FigureError(f"{path}: {device.name} does not drive {OUTPUT} from {INPUT}")

    netlist = Netlist(path, ports, devices)
    for first, second, farads in capacitors:
        if OUTPUT not in (first, second) or first == second:
            continue
        other = second if first == OUTPUT else first
        if other in (POWER, GROUND):
            netlist.rails += farads
        elif other == INPUT:
            netlist.coupling += farads
        else:
            netlist.internal[other] = netlist.internal.get(other, 0.0) + farads
    if netlist.rails <= 0:
        raise FigureError(f"{path}: no extracted capacitance on {OUTPUT}")
    return netlist


# Liberty

@dataclass
class Table:
    slews: list         # ns
    loads: list         # fF
    values: list        # [slew][load]


@dataclass
class Liberty:
    path: Path
    vdd: float
    slew_share: float
    tables: dict
    leakage: dict       # when: pW
    slew_low: float = 0.2
    slew_high: float = 0.8


def liberty(path):
    """The figures of on12_inv_1 that the comparisons need, with its units checked."""
    if not path.is_file():
        raise FigureError(f"{path}: no Liberty")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise FigureError(f"{path}: not readable as Liberty ({str(error).strip()})") from None

    def text(name):
        return str(library[name]).strip('"') if library[name] is not None else None

    units = (text("time_unit"), text("leakage_power_unit"), library["capacitive_load_unit"])
    if units != ("1ns", "1pW", [1, "ff"]):
        raise FigureError(f"{path}: units {units}, not 1ns, 1pW and 1 fF")
    try:
        cell = select_cell(library, CELL)
        pin = select_pin(cell, OUTPUT)
    except KeyError as error:
        raise FigureError(f"{path}: {error}") from None
    share = [library[f"slew_{side}_threshold_pct_{edge}"] for side in ("lower", "upper") for edge in ("rise", "fall")]
    if None in share or share[0] != share[1] or share[2] != share[3]:
        raise FigureError(f"{path}: slew thresholds {share} are missing or differ between edges")

    tables = {}
    for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
        if str(group["related_pin"]).strip('"') != INPUT:
            continue
        for name in TABLES:
            for found in group.get_groups(name):
                tables[name] = Table(found.get_array("index_1")[0].tolist(), found.get_array("index_2")[0].tolist(),
                                     found.get_array("values").tolist())
    for name in TABLES:
        if name not in tables:
            raise FigureError(f"{path}: {CELL} has no {name} table from {INPUT} to {OUTPUT}")

    leakage = {str(group["when"]).strip('"'): group["value"] for group in cell.get_groups("leakage_power")}
    if set(leakage) != {INPUT, f"!{INPUT}"}:
        raise FigureError(f"{path}: leakage_power states {sorted(leakage)}, not {INPUT} and !{INPUT}")
    vdd = library["nom_voltage"]
    if not vdd:
        raise FigureError(f"{path}: no nom_voltage")
    return Liberty(path, vdd, (share[2] - share[0]) / 100, tables, leakage, share[0] / 100, share[2] / 100)


def committed(name):
    return liberty(ROOT / "lib" / f"on12_{name}.lib")


def characterised(name):
    """on12_inv_1 characterised afresh at one corner, so a slip in the characteriser shows before any view
    is regenerated."""
    folder = SCRATCH / f"fresh_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    command = [sys.executable, "-m", "characterize", "--settings", "characterize/settings.toml", "--cards", "cells",
               "--netlists", str(NETLIST.parent), "--lef", "lef/on12.lef", "--cells", CELL, "--corners", name,
               "--out", str(folder / "lib"), "--runs", str(folder / "runs")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    if result.returncode:
        raise FigureError(f"the characteriser stopped at {name}:\n{result.stderr}")
    return liberty(folder / "lib" / f"on12_{name}.lib")


# ngspice

TROUBLE = re.compile(r"^\s*error|timestep too small|singular matrix|no such vector|failed|aborted|fatal",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)


def simulate(deck, folder):
    """Run one deck in its own folder on one thread; the printed figures by name."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spinit = models().parent / "spinit"
    (folder / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    trouble = TROUBLE.search(log)
    if result.returncode or trouble:
        reason = trouble.group(0).strip() if trouble else f"status {result.returncode}"
        raise FigureError(f"{folder / 'deck.log'}: ngspice stopped ({reason})")
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def columns(path):
    """A wrdata file as rows of floats."""
    return [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]


# the devices alone

@dataclass
class Drive:
    current: float          # A at full gate drive, averaged over |Vds| from VDD/2 to VDD
    swing: float            # V per factor of e in current, just below full gate drive
    drain: float            # F from drain to every other terminal, at VDD/2
    gate: float             # F of that from drain to gate


@dataclass
class Devices:
    vdd: float
    nfet: Drive
    pfet: Drive
    inputs: list            # V on the shared gate
    off_going: list         # min(nfet, pfet) A at each input level, both at |Vds| = VDD


def measure_devices(entry, netlist):
    """DC and AC runs of the two transistors with the extracted instance parameters, at one corner."""
    vdd = entry["vdd"]
    lines = [f"* {CELL} transistors alone at {entry['name']}",
             f'.lib "{models()}" {entry["process"]}',
             f".temp {entry['temp']:g}",
             ".option gmin=1e-18 abstol=1e-18 reltol=1e-4",
             "vg g 0 0",
             "vsense_n gn g 0",
             "vsense_p gp g 0",
             f"vpwr vpwr 0 {vdd:g}",
             f"vd_n dn 0 dc {vdd:g} ac 1",
             "vd_p dp 0 dc 0 ac 1"]
    for kind, device in netlist.devices.items():
        nets = {OUTPUT: f"d{kind[0]}", INPUT: f"g{kind[0]}", GROUND: "0", POWER: "vpwr"}
        lines.append(f"x{kind} {' '.join(nets[net] for net in device.nets)} {device.model} {device.parameters}")
    lines += [".control",
              f"dc vg 0 {vdd:g} {vdd / GATE_STEPS:g}",
              "wrdata gate.txt i(vd_n) i(vd_p)",
              f"alter vg dc = {vdd:g}",
              f"dc vd_n {vdd / 2:g} {vdd:g} {vdd / 2 / DRAIN_STEPS:g}",
              "wrdata drain_n.txt i(vd_n)",
              "alter vg dc = 0",
              f"dc vd_p {vdd / 2:g} 0 {-vdd / 2 / DRAIN_STEPS:g}",
              "wrdata drain_p.txt i(vd_p)",
              f"alter vd_n dc = {vdd / 2:g}",
              f"alter vd_p dc = {vdd / 2:g}",
              "ac lin 1 1meg 1meg",
              "let omega = 2 * pi * 1e6",
              "let drain_n = -imag(i(vd_n)) / omega",
              "let gate_n = imag(i(vsense_n)) / omega",
              "let drain_p = -imag(i(vd_p)) / omega",
              "let gate_p = imag(i(vsense_p)) / omega",
              "print drain_n gate_n drain_p gate_p",
              ".endc", ".end"]
    folder = SCRATCH / f"devices_{entry['name']}"
    printed = simulate("\n".join(lines) + "\n", folder)

    gate = columns(folder / "gate.txt")
    inputs = [row[0] for row in gate]
    nfet = [abs(row[1]) for row in gate]
    pfet = [abs(row[3]) for row in gate]
    if len(gate) != GATE_STEPS + 1:
        raise FigureError(f"{folder}: the gate sweep has {len(gate)} points")

    def drive(kind, currents, rising):
        drain = [abs(row[1]) for row in columns(folder / f"drain_{kind[0]}.txt")]
        if len(drain) != DRAIN_STEPS + 1:
            raise FigureError(f"{folder}: the {kind} drain sweep has {len(drain)} points")
        average = (sum(drain) - (drain[0] + drain[-1]) / 2) / DRAIN_STEPS
        full, below = (currents[-1], currents[-1 - SWING_STEPS]) if rising else (currents[0], currents[SWING_STEPS])
        swing = SWING_STEPS * vdd / GATE_STEPS / math.log(full / below)
        capacitance = [printed.get(f"{name}_{kind[0]}") for name in ("drain", "gate")]
        if None in capacitance or min(capacitance) <= 0 or capacitance[1] >= capacitance[0]:
            raise FigureError(f"{folder}: the {kind} drain capacitances {capacitance} make no sense")
        return Drive(average, swing, *capacitance)

    return Devices(vdd, drive("nfet", nfet, True), drive("pfet", pfet, False), inputs,
                   [min(pair) for pair in zip(nfet, pfet)])


# estimates

def output_charge(netlist, devices, load):
    """C from the output to fixed nets, and C from the output to the input, in F."""
    junction = sum(drive.drain - drive.gate for drive in (devices.nfet, devices.pfet))
    fixed = load + netlist.rails + junction + sum(netlist.internal.values())
    coupling = netlist.coupling + devices.nfet.gate + devices.pfet.gate
    return fixed, coupling


def ramp_delay(charge, drive, ramp, vdd):
    """50% delay when a straight input ramp (0 to 100% in ramp) turns on a subthreshold device.

    Below full drive the current falls by e every swing volts, so by the ramp's end the device has passed
    current * swing / slope. An output that needs less than that crosses during the ramp.
    """
    slope = vdd / ramp
    head = drive.current * drive.swing / slope
    if charge <= head:
        return ramp / 2 + drive.swing / slope * math.log(charge / head)
    return ramp / 2 + (charge - head) / drive.current


def delay_estimates(netlist, devices, table, share):
    """cell_rise and cell_fall at the smallest slew and the largest load, in ns."""
    vdd = devices.vdd
    ramp = table.slews[0] * 1e-9 / share
    fixed, coupling = output_charge(netlist, devices, table.loads[-1] * 1e-15)
    # By the 50% point the input has swung VDD and the output VDD/2 the other way, so the charge on
    # the input-to-output capacitance moves by 1.5 VDD.
    charge = fixed * vdd / 2 + coupling * 1.5 * vdd
    return {"cell_rise": ramp_delay(charge, devices.pfet, ramp, vdd) * 1e9,
            "cell_fall": ramp_delay(charge, devices.nfet, ramp, vdd) * 1e9}


def energy_estimate(netlist, devices, slew, share):
    """Internal energy of one rise and one fall in fJ, without and with the short-circuit bound.

    Over a cycle the supply charges the output's own capacitance once and the input-to-output
    capacitance twice (it swings 2 VDD). The current that flows straight through both transistors while
    the input ramps is at most the smaller of their currents at |Vds| = VDD, so each edge adds at most
    VDD times the charge that smaller current passes during the ramp.
    """
    vdd = devices.vdd
    fixed, coupling = output_charge(netlist, devices, 0.0)
    switched = vdd ** 2 * (fixed + 2 * coupling)
    ramp = slew * 1e-9 / share
    step = devices.inputs[1] - devices.inputs[0]
    current = devices.off_going
    area = step * (sum(current) - (current[0] + current[-1]) / 2)
    charge = area * ramp / vdd
    shorted = 2 * vdd * charge
    return switched * 1e15, (switched + shorted) * 1e15


# leakage by a long transient

SETTLE_STOP_US = 20
SETTLE_STEP_NS = 10
SETTLE_AGREEMENT = 1e-3


def settled_power(entry, netlist, level):
    """Average power from VPWR over the last quarter of a transient from 0 V (uic) with A held."""
    vdd = entry["vdd"]
    nets = {INPUT: "a", OUTPUT: "y", POWER: "vpwr", GROUND: "vgnd"}
    stop = SETTLE_STOP_US
    deck = "\n".join([
        f"* {CELL} held at A={level} from power-up at {entry['name']}",
        f'.lib "{models()}" {entry["process"]}',
        f".temp {entry['temp']:g}",
        # the characteriser's transient abstol, not the 1e-20 of its leakage operating points
        ".option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=trap",
        f'.include "{netlist.path}"',
        f"vs_vpwr vpwr 0 pwl(0 0 1n {vdd:g})",
        "vs_vgnd vgnd 0 0",
        f"vi_a a 0 pwl(0 0 1n {level * vdd:g})",
        f"xdut {' '.join(nets[port] for port in netlist.ports)} {CELL}",
        ".control",
        f"tran {SETTLE_STEP_NS}n {stop}u 0 {SETTLE_STEP_NS}n uic",
        f"meas tran supply_early avg i(vs_vpwr) from={stop / 2:g}u to={stop * 3 / 4:g}u",
        f"meas tran supply_late avg i(vs_vpwr) from={stop * 3 / 4:g}u to={stop:g}u",
        ".endc", ".end"]) + "\n"
    folder = SCRATCH / f"leakage_{entry['name']}_{level}"
    printed = simulate(deck, folder)
    if "supply_early" not in printed or "supply_late" not in printed:
        raise FigureError(f"{folder}: ngspice printed no supply average")
    early, late = -vdd * printed["supply_early"], -vdd * printed["supply_late"]
    if abs(early - late) > SETTLE_AGREEMENT * abs(late):
        raise FigureError(f"{folder}: supply power still moving after {stop} us ({early:.4g} W, then {late:.4g} W)")
    return late * 1e12


# fixtures

@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        result = make_targets("extract")
        if result.returncode or not NETLIST.is_file():
            pytest.fail(f"{NETLIST} is missing and make -s extract did not write it "
                        f"(status {result.returncode}):\n{result.stdout}{result.stderr}")
    try:
        return extracted(NETLIST)
    except FigureError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def devices(netlist):
    measured = {}

    def at(name):
        if name not in measured:
            measured[name] = measure_devices(corner(name), netlist)
        return measured[name]
    return at


# delay against the device current

@pytest.mark.parametrize("name", ["sf_n40C_0v50", "fs_n40C_0v50"])
def test_delay_against_device_current(netlist, devices, name):
    figures = committed(name)
    rise = figures.tables["cell_rise"]
    estimates = delay_estimates(netlist, devices(name), rise, figures.slew_share)
    assert figures.tables["cell_fall"].slews == rise.slews and figures.tables["cell_fall"].loads == rise.loads

    found = {table: figures.tables[table].values[0][-1] for table in estimates}
    for table, estimate in estimates.items():
        compare(f"{name} {table}", found[table], estimate, tolerance=DELAY_TOLERANCE)

    # doubled, halved and swapped figures
    for table, estimate in estimates.items():
        other = "cell_fall" if table == "cell_rise" else "cell_rise"
        for wrong in (2 * found[table], found[table] / 2, found[other]):
            with pytest.raises(Disagreement):
                compare(f"{name} {table}", wrong, estimate, tolerance=DELAY_TOLERANCE)


# delay against one direct ramp

def ramp_delay_run(entry, netlist, table, slew, load, share, thresholds=(0.2, 0.8)):
    """The extracted cell alone with one straight input ramp (0 to 100% in slew / share) and the load: the
    50% delay, and the output's transition between the given shares of the swing, in ns."""
    vdd = entry["vdd"]
    ramp = slew * 1e-9 / share
    rising = table == "cell_fall"
    start, stop = 1e-6, 1e-6 + 40 * ramp
    low, high = (0, vdd) if rising else (vdd, 0)
    nets = {INPUT: "a", OUTPUT: "y", POWER: "vpwr", GROUND: "vgnd"}
    deck = "\n".join([
        f"* {CELL} {table} at one ramp and load at {entry['name']}",
        f'.lib "{models()}" {entry["process"]}',
        f".temp {entry['temp']:g}",
        ".option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 method=trap",
        f'.include "{netlist.path}"',
        f"vs_vpwr vpwr 0 {vdd:g}",
        "vs_vgnd vgnd 0 0",
        f"vi_a a 0 pwl(0 {low:g} {start:.6g} {low:g} {start + ramp:.6g} {high:g})",
        f"cl y 0 {load * 1e-15:.6g}",
        f"xdut {' '.join(nets[port] for port in netlist.ports)} {CELL}",
        ".control",
        f"tran {ramp / 100:.6g} {stop:.6g} 0 {ramp / 100:.6g}",
        f"meas tran ramp_delay trig v(a) val={vdd / 2:g} {'rise' if rising else 'fall'}=1 "
        f"targ v(y) val={vdd / 2:g} {'fall' if rising else 'rise'}=1",
        f"meas tran ramp_slew trig v(y) val={(1 - thresholds[0] if rising else thresholds[0]) * vdd:g} "
        f"{'fall' if rising else 'rise'}=1 targ v(y) val={(1 - thresholds[1] if rising else thresholds[1]) * vdd:g} "
        f"{'fall' if rising else 'rise'}=1",
        ".endc", ".end"]) + "\n"
    printed = simulate(deck, SCRATCH / f"ramp_{entry['name']}_{table}")
    if "ramp_delay" not in printed or "ramp_slew" not in printed:
        raise FigureError(f"{entry['name']}: the direct ramp printed no delay or no transition")
    return printed["ramp_delay"] * 1e9, printed["ramp_slew"] * 1e9


@pytest.mark.parametrize("name, table", [("sf_n40C_0v50", "cell_fall"), ("fs_n40C_0v50", "cell_rise")])
def test_delay_against_a_direct_ramp(netlist, name, table):
    """The point at the smallest slew and the largest load, run again on its own. The slews of both tables
    follow the slowest edge of the arc, so at sf_n40C the fast fall is taken on a slow ramp."""
    figures = committed(name)
    grid = figures.tables[table]
    found = grid.values[0][-1]
    direct, _ = ramp_delay_run(corner(name), netlist, table, grid.slews[0], grid.loads[-1], figures.slew_share)
    compare(f"{name} {table}", found, direct, tolerance=0.02)

    other = "cell_rise" if table == "cell_fall" else "cell_fall"
    for wrong in (2 * found, found / 2, figures.tables[other].values[0][-1]):
        with pytest.raises(Disagreement):
            compare(f"{name} {table}", wrong, direct, tolerance=0.02)


# transition against one direct ramp, by the library's own thresholds

@pytest.fixture(scope="module")
def fresh():
    try:
        return characterised("tt_025C_0v50")
    except FigureError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("source, name, table", [("committed", "sf_n40C_0v50", "fall_transition"),
                                                 ("committed", "fs_n40C_0v50", "rise_transition"),
                                                 ("fresh", "tt_025C_0v50", "fall_transition"),
                                                 ("fresh", "tt_025C_0v50", "rise_transition")])
def test_transition_against_a_direct_ramp(request, netlist, source, name, table):
    """One transition at the smallest slew and the largest load, measured directly between the shares that
    the Liberty names; slews taken 10 to 90% read a third long."""
    figures = committed(name) if source == "committed" else request.getfixturevalue("fresh")
    grid = figures.tables[table]
    found = grid.values[0][-1]
    delay = "cell_fall" if table == "fall_transition" else "cell_rise"
    _, direct = ramp_delay_run(corner(name), netlist, delay, grid.slews[0], grid.loads[-1], figures.slew_share,
                               (figures.slew_low, figures.slew_high))
    compare(f"{source} {name} {table}", found, direct, tolerance=0.02)

    _, wide = ramp_delay_run(corner(name), netlist, delay, grid.slews[0], grid.loads[-1], figures.slew_share,
                             (0.1, 0.9))
    with pytest.raises(Disagreement):
        compare(f"{source} {name} {table}", wide, direct, tolerance=0.02)


# each edge's internal energy against its hand calculation

@pytest.mark.parametrize("source", ["committed", "fresh"])
def test_energy_of_each_edge(request, netlist, devices, source):
    """At the fastest slew and the largest load the rising output draws nearly all of a cycle's switched
    energy and the falling one almost none, so the load's CV^2 taken off the wrong edge is 4 fJ off each."""
    name = "tt_025C_0v50"
    figures = committed(name) if source == "committed" else request.getfixturevalue("fresh")
    rise, fall = figures.tables["rise_power"], figures.tables["fall_power"]
    low, high = energy_estimate(netlist, devices(name), rise.slews[0], figures.slew_share)
    compare(f"{source} {name} rise_power", rise.values[0][-1], low, high, tolerance=ENERGY_TOLERANCE)
    if abs(fall.values[0][-1]) > ENERGY_TOLERANCE * low:
        raise Disagreement(f"{source} {name} fall_power: Liberty gives {fall.values[0][-1]:.4g} fJ, more than "
                           f"{ENERGY_TOLERANCE:.0%} of the cycle's {low:.4g} fJ from either side of zero")

    load = rise.loads[-1] * figures.vdd ** 2
    with pytest.raises(Disagreement):
        compare(f"{source} {name} rise_power", rise.values[0][-1] + load, low, high, tolerance=ENERGY_TOLERANCE)
    assert abs(fall.values[0][-1] - load) > ENERGY_TOLERANCE * low


# leakage against a settled transient

def test_leakage_against_settled_transient(netlist):
    name, state = "tt_025C_0v50", f"!{INPUT}"
    figures = committed(name)
    settled = settled_power(corner(name), netlist, 0)
    compare(f"{name} leakage_power when {state}", figures.leakage[state], settled, tolerance=LEAKAGE_TOLERANCE)

    # doubled figure and the other state
    for wrong in (2 * figures.leakage[state], figures.leakage[INPUT]):
        with pytest.raises(Disagreement):
            compare(f"{name} leakage_power when {state}", wrong, settled, tolerance=LEAKAGE_TOLERANCE)


# internal energy against CV^2

@pytest.mark.parametrize("name", ["tt_025C_0v50", "sf_n40C_0v50"])
def test_energy_against_switched_capacitance(netlist, devices, name):
    figures = committed(name)
    rise, fall = figures.tables["rise_power"], figures.tables["fall_power"]
    assert fall.slews == rise.slews and fall.loads == rise.loads
    low, high = energy_estimate(netlist, devices(name), rise.slews[0], figures.slew_share)
    found = rise.values[0][0] + fall.values[0][0]
    compare(f"{name} rise_power + fall_power", found, low, high, tolerance=ENERGY_TOLERANCE)

    # doubled and halved figures, and the load's own CV^2 left in the rise
    load = rise.loads[0] * figures.vdd ** 2
    for wrong in (2 * found, found / 2, found + load):
        with pytest.raises(Disagreement):
            compare(f"{name} rise_power + fall_power", wrong, low, high, tolerance=ENERGY_TOLERANCE)


# unreadable inputs

def test_missing_netlist_is_reported(tmp_path):
    with pytest.raises(FigureError, match="no extracted netlist"):
        extracted(tmp_path / f"{CELL}.spice")


@pytest.mark.parametrize("case, message", [("on12_truncated.lib", "not readable as Liberty"),
                                           ("on12_no_fall.lib", "no cell_fall table"),
                                           ("on12_absent.lib", "no Liberty")])
def test_unreadable_liberty_is_reported(case, message):
    with pytest.raises(FigureError, match=message):
        liberty(CASES / case)
