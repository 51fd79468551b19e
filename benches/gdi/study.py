"""on12_gdimux2_1 study: weak levels, restoring thresholds, DC margins, weak arcs and size of each candidate."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from characterize import library, ngspice  # noqa: E402
from characterize.rst import list_table  # noqa: E402
from pcells import geometry  # noqa: E402
from rowguard import rules as rowguard_rules  # noqa: E402

GENERATOR = "benches/gdi/study.py"
CANDIDATES = ROOT / "benches" / "gdi" / "candidates.toml"
PORTS = ("A0", "A1", "S", "VGND", "VPWR", "X", "N", "NB")
MODELS = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
NET = re.compile(r"^[A-Z][A-Z0-9]*$")

# DC states: S, A0, A1, and whether the restorer must read N as a 1
STATES = {"weak0": (0, 0, 1, False), "strong1": (0, 1, 0, True),
          "weak1": (1, 0, 1, True), "strong0": (1, 1, 0, False)}
# the threshold that each state's level is judged against, by S
THRESHOLD = {0: "vm0", 1: "vm1"}

# weak arcs: the input that moves, its edge, and the levels of the other two
ARCS = {"weak1": ("A1", "rise", {"S": 1, "A0": 0}), "weak0": ("A0", "fall", {"S": 0, "A1": 1})}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Candidate:
    name: str
    devices: tuple


@dataclass
class Study:
    candidates: list
    corners: list
    arc_corners: list
    settings: library.Settings
    rules: object
    diffusion: float
    dc_options: str
    step: float             # V
    spread: float           # V
    aim: float              # V
    load: float             # F
    edge: float             # s
    settle_share: float
    settle_delays: float
    doublings: int
    windows: dict           # corner name: first window in s


def _device(candidate, entry, path):
    try:
        nodes = entry["nodes"].split()
        model, width, length, name = entry["model"], float(entry["w"]), float(entry["l"]), entry["name"]
        fingers = int(entry.get("fingers", 1))
    except KeyError as error:
        raise StudyError(f"{path}: a device of {candidate} has no {error.args[0]}") from None
    except (AttributeError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: a device of {candidate}: {error}") from None
    if len(nodes) != 4 or not all(NET.match(node) for node in nodes):
        raise StudyError(f"{path}: {candidate} {name} needs drain, gate, source and body nets in capitals")
    if model not in MODELS:
        raise StudyError(f"{path}: {candidate} {name} has model '{model}'; known: {', '.join(MODELS)}")
    if not (width > 0 and length > 0 and fingers >= 1):
        raise StudyError(f"{path}: {candidate} {name} needs a positive width, length and finger count")
    body = "VPWR" if model.startswith("pfet") else "VGND"
    if nodes[3] != body:
        raise StudyError(f"{path}: {candidate} {name} has its body on {nodes[3]}, not {body}")
    return Device(name, *nodes, model, width, length, fingers)


def check_candidate(candidate, path):
    """The GDI stage, the restoring stage's input and the output inverter must be as the cell has them."""
    devices = {device.name: device for device in candidate.devices}
    if len(devices) != len(candidate.devices):
        raise StudyError(f"{path}: {candidate.name} names a device twice")
    gdi = [(device.drain, device.gate, device.source, device.model[0]) for device in candidate.devices
           if "N" in (device.drain, device.source) and device.gate == "S"]
    if sorted(gdi) != [("N", "S", "A0", "p"), ("N", "S", "A1", "n")]:
        raise StudyError(f"{path}: {candidate.name} needs a GDI stage of one pfet from A0 and one nfet from A1 "
                         "onto N, both gated by S, and nothing else between S-gated devices and N")
    output = sorted(device.model[0] for device in candidate.devices if device.drain == "X" and device.gate == "NB")
    if output != ["n", "p"]:
        raise StudyError(f"{path}: {candidate.name} needs an output inverter from NB onto X")
    if not any(device.gate == "N" and device.drain == "NB" for device in candidate.devices):
        raise StudyError(f"{path}: {candidate.name} has no restoring device from N onto NB")


def load(path=CANDIDATES, root=ROOT, corners=None):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    try:
        candidates = []
        for entry in table["candidate"]:
            devices = tuple(_device(entry["name"], device, path) for device in entry["devices"])
            candidates.append(Candidate(entry["name"], devices))
        settings = library.settings(root / table["settings"])
        every = library.chosen(settings.config, corners, root)
        arcs = table["arcs"]
        arc_corners = [corner for corner in every if corner.name in arcs["corners"]]
        unknown = set(arcs["corners"]) - {corner.name for corner in library.corners(settings.config, root)}
        windows = {name: float(value) * 1e-6 for name, value in arcs["window_us"].items()}
        study = Study(candidates, every, arc_corners, settings,
                      rowguard_rules.load(root / table["rules"], generator=True),
                      float(table["diffusion_um"]), table["dc_options"], float(table["step_mv"]) * 1e-3,
                      float(table["spread_mv"]) * 1e-3,
                      float(table["aim_mv"]) * 1e-3, float(arcs["load_ff"]) * 1e-15, float(arcs["edge_ns"]) * 1e-9,
                      float(arcs["settle_share"]), float(arcs["settle_delays"]), int(arcs["doublings"]), windows)
    except KeyError as error:
        raise StudyError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path}: {error}") from None
    except (library.SetupError, rowguard_rules.RuleError) as error:
        raise StudyError(str(error)) from None

    if unknown:
        raise StudyError(f"{path}: arc corner {', '.join(sorted(unknown))} is not a corner of {settings.config}")
    missing = [corner.name for corner in arc_corners if corner.name not in windows]
    if missing:
        raise StudyError(f"{path}: no first window for {', '.join(missing)}")
    if not candidates:
        raise StudyError(f"{path}: no candidate")
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a candidate is named twice")
    for candidate in candidates:
        if not NAME.match(candidate.name):
            raise StudyError(f"{path}: candidate name '{candidate.name}' is not lower case letters, digits and _")
        check_candidate(candidate, path)
    if not 0 < study.step <= study.spread:
        raise StudyError(f"{path}: step_mv must be positive and no more than spread_mv")
    return study


# netlists

def device_line(device, diffusion):
    """One line a finger, as the drawn cell extracts, because the models bin by the finger's width."""
    width = device.w / device.fingers
    area = width * diffusion
    perimeter = 2 * (width + diffusion)
    return "\n".join(f"X{device.name}{'' if device.fingers == 1 else f'_{finger}'} {device.drain} {device.gate} "
                     f"{device.source} {device.body} sky130_fd_pr__{device.model} w={width:g} l={device.l:g} "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
                     for finger in range(device.fingers))


def subcircuit(candidate, diffusion):
    lines = [f".subckt gdi_{candidate.name} {' '.join(PORTS)}"]
    lines += [device_line(device, diffusion) for device in candidate.devices]
    return "\n".join(lines + [".ends"]) + "\n"


def header(corner, options, title):
    return (f"* {title} {corner.name}\n.lib {corner.models} {corner.process}\n.temp {corner.temp:g}\n"
            f".options {options}\n")


def dc_deck(study, corner, candidate):
    """One candidate in every state, N forced from one swept source through an ammeter each."""
    vdd = corner.vdd
    lines = [header(corner, f"{study.settings.leakage_options} {study.dc_options}", "gdi study, forced N"),
             subcircuit(candidate, study.diffusion)]
    lines += [f"vpwr vpwr 0 {vdd:g}", "vsweep sweep 0 0"]
    vectors = []
    rail = {0: "0", 1: "vpwr"}
    for state, (s, a0, a1, _) in STATES.items():
        lines += [f"e_{state} f_{state} 0 sweep 0 1", f"vi_{state} f_{state} n_{state} 0",
                  f"x_{state} {rail[a0]} {rail[a1]} {rail[s]} 0 vpwr x_{state} n_{state} nb_{state} "
                  f"gdi_{candidate.name}"]
        vectors += [f"i(vi_{state})", f"v(nb_{state})"]
    lines += [".control", f"dc vsweep 0 {vdd:g} {study.step:g}", f"wrdata dc.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_columns(path, vectors):
    """wrdata's pairs of sweep and value columns, one pair a vector; a short or garbled line is an error."""
    sweep, values = [], {vector: [] for vector in vectors}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(vectors):
            raise StudyError(f"{path}:{number}: {len(fields)} columns where {2 * len(vectors)} were expected")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in numbers):
            raise StudyError(f"{path}:{number}: a value that is not a number")
        sweep.append(numbers[0])
        for index, vector in enumerate(vectors):
            values[vector].append(numbers[2 * index + 1])
    if len(sweep) < 2:
        raise StudyError(f"{path}: fewer than two sweep points")
    return sweep, values


def crossing(xs, ys, spread, what):
    """The x where y changes sign. Solver noise near a level can give a cluster of sign changes, which
    must lie within spread of each other; none, or two apart, leaves the level undecided."""
    found = []
    for index in range(1, len(xs)):
        before, after = ys[index - 1], ys[index]
        if before == 0:
            found.append(xs[index - 1])
        elif after != 0 and (before < 0) != (after < 0):
            found.append(xs[index - 1] + before / (before - after) * (xs[index] - xs[index - 1]))
    if ys[-1] == 0:
        found.append(xs[-1])
    if not found:
        raise StudyError(f"{what}: no crossing between {xs[0]:g} and {xs[-1]:g} V")
    if max(found) - min(found) > spread:
        raise StudyError(f"{what}: crossings from {min(found) * 1e3:.1f} to {max(found) * 1e3:.1f} mV, "
                         f"more than {spread * 1e3:g} mV apart")
    return sum(found) / len(found)


def levels(study, corner, candidate, folder):
    """Weak and strong levels of N, the restorer's threshold in each S state, and the four margins."""
    deck, vectors = dc_deck(study, corner, candidate)
    text, log = ngspice.run_log(deck, folder, corner.models, "dc")
    ngspice.trouble(text, log)
    sweep, values = read_columns(Path(folder) / "dc.txt", vectors)
    found = {}
    thresholds = {0: [], 1: []}
    for state, (s, *_rest) in STATES.items():
        what = f"{candidate.name} {state} at {corner.name}"
        found[state] = crossing(sweep, values[f"i(vi_{state})"], study.spread, f"{what}, current into N")
        restored = [out - forced for out, forced in zip(values[f"v(nb_{state})"], sweep)]
        thresholds[s].append(crossing(sweep, restored, study.spread, f"{what}, NB against N"))
    for s, pair in thresholds.items():
        if abs(pair[0] - pair[1]) > study.step:
            raise StudyError(f"{candidate.name} at {corner.name}: the threshold with S = {s} reads "
                             f"{pair[0] * 1e3:.1f} and {pair[1] * 1e3:.1f} mV in its two states")
        found[THRESHOLD[s]] = sum(pair) / 2
    return found | margins(found)


def margins(found):
    """Threshold against each level, positive when the restorer reads the level right."""
    return {"m_weak0": found["vm0"] - found["weak0"], "m_strong1": found["strong1"] - found["vm0"],
            "m_weak1": found["weak1"] - found["vm1"], "m_strong0": found["vm1"] - found["strong0"]}


def worst(results):
    """The least margin over corners and states, with where it is; ties keep the first corner."""
    least = None
    for corner, figures in results.items():
        for key in ("m_weak0", "m_strong1", "m_weak1", "m_strong0"):
            if least is None or figures[key] < least[0]:
                least = (figures[key], corner, key[2:])
    if least is None:
        raise StudyError("no margin to judge")
    return least


# weak arcs

def arc_deck(study, corner, candidate, window):
    vdd = corner.vdd
    start = window / 100
    lines = [header(corner, study.settings.options, "gdi study, weak arcs"), subcircuit(candidate, study.diffusion)]
    lines.append(f"vpwr vpwr 0 {vdd:g}")
    lines.append(f"vrise rise 0 pwl(0 0 {start:g} 0 {start + study.edge:g} {vdd:g})")
    lines.append(f"vfall fall 0 pwl(0 {vdd:g} {start:g} {vdd:g} {start + study.edge:g} 0)")
    rail = {0: "0", 1: "vpwr"}
    vectors = []
    for arc, (pin, edge, held) in ARCS.items():
        nets = {name: rail[level] for name, level in held.items()} | {pin: edge}
        lines.append(f"x_{arc} {nets['A0']} {nets['A1']} {nets['S']} 0 vpwr x_{arc} n_{arc} nb_{arc} "
                     f"gdi_{candidate.name}")
        lines.append(f"c_{arc} x_{arc} 0 {study.load:g}")
        vectors += [f"v(x_{arc})", f"v(n_{arc})"]
    lines += [f".tran {window / 5000:g} {window:g}", ".control", "run", f"wrdata arcs.txt v(rise) {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v(rise)"] + vectors


def first_crossing(times, values, level, rising, after=0.0):
    """Time of the first crossing of level in the given sense at or after a time, or None."""
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    return None


def at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise StudyError(f"no sample at {when:g} s")


def arc_figures(times, moving, output, node, vdd, rising, delays, settle_share):
    """Delay from the moving input to X, and N and X delays times that delay after the input's edge; None
    while X has not crossed, or the window does not reach that far."""
    edge = first_crossing(times, moving, vdd / 2, rising)
    if edge is None:
        raise StudyError("the input edge is not in the window")
    crossed = first_crossing(times, output, vdd / 2, rising, edge)
    if crossed is None:
        return None
    delay = crossed - edge
    when = edge + delays * delay
    if when > times[-1]:
        return None
    final = at(times, output, when)
    if abs(final - (vdd if rising else 0.0)) > settle_share * vdd:
        raise StudyError(f"X is at {final * 1e3:.1f} mV {delays:g} delays after the edge")
    return {"delay": delay, "n": at(times, node, when)}


def arcs(study, corner, candidate, folder):
    """Delay of a candidate's weak arcs, and the level of N a settling window after the input's edge."""
    window = study.windows[corner.name]
    for attempt in range(study.doublings + 1):
        deck, vectors = arc_deck(study, corner, candidate, window)
        text, log = ngspice.run_log(deck, folder, corner.models, f"arcs{attempt}")
        ngspice.trouble(text, log)
        times, values = read_columns(Path(folder) / "arcs.txt", vectors)
        found = {}
        for arc, (pin, edge, held) in ARCS.items():
            moving = values["v(rise)"] if edge == "rise" else [corner.vdd - value for value in values["v(rise)"]]
            try:
                found[arc] = arc_figures(times, moving, values[f"v(x_{arc})"], values[f"v(n_{arc})"], corner.vdd,
                                         edge == "rise", study.settle_delays, study.settle_share)
            except StudyError as error:
                raise StudyError(f"{candidate.name} {arc} arc at {corner.name}: {error}") from None
        if all(figures is not None for figures in found.values()):
            return found, window
        window *= 2
    raise StudyError(f"{candidate.name} weak arcs at {corner.name}: an output had not settled after "
                     f"{study.doublings} doublings ({window / 2:g} s)")


# size

def sites(study, candidate):
    """Sites of a cell that gives every device its own diffusion, fingered to fit its band; the drawn cell
    shares diffusion, so this is an upper estimate for comparing candidates."""
    rules = study.rules
    regions = rules["regions"]
    bands = {"n": regions["n_top"] - regions["n_bottom"], "p": regions["p_top"] - regions["p_bottom"]}
    spacing = rules.kit("difftap.3")
    reach = rules.kit("licon.1") / 2 + rules.kit("licon.5a")
    rows = {"n": [], "p": []}
    for device in candidate.devices:
        band = device.model[0]
        fingers = math.ceil(device.w / bands[band] - 1e-9)
        pitch = geometry.fet_pitch(rules, device.l)
        beyond = max(reach, rules.kit("poly.7") - (pitch / 2 - device.l / 2))
        rows[band].append(fingers * pitch + 2 * beyond)
    width = max(sum(row) + spacing * (len(row) - 1) for row in rows.values()) + 2 * regions["edge_diff"]
    return math.ceil(width / rules.site_width - 1e-9)


# run

class Undecided(str):
    """Why a candidate's figures at a corner could not be taken; the report prints it in their place."""


def _guarded(job):
    """One candidate at one corner, its DC levels or its weak arcs; a failure is kept as its reason."""
    work, study, corner, candidate, folder = job
    try:
        return corner.name, candidate.name, work(study, corner, candidate, folder)
    except (StudyError, ngspice.SimulationError) as error:
        return corner.name, candidate.name, Undecided(str(error))


def run(study, out, jobs=1):
    out = Path(out)
    level_jobs = [(levels, study, corner, candidate, out / f"dc_{corner.name}_{candidate.name}")
                  for corner in study.corners for candidate in study.candidates]
    arc_jobs = [(arcs, study, corner, candidate, out / f"arcs_{corner.name}_{candidate.name}")
                for corner in study.arc_corners for candidate in study.candidates]
    dc = {corner.name: {} for corner in study.corners}
    transient = {corner.name: {} for corner in study.arc_corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        arc_results = pool.map(_guarded, arc_jobs)
        for corner, name, found in pool.map(_guarded, level_jobs):
            dc[corner][name] = found
        for corner, name, found in arc_results:
            transient[corner][name] = found
    return dc, transient


def mv(value):
    return f"{value * 1e3:.1f}"


def delay(value):
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value * 1e12:.3g} ps"


def report(study, dc, transient):
    """Tables of every candidate; a figure that could not be taken is printed as undecided with its reason,
    and such a candidate has no worst margin."""
    corners = [corner.name for corner in study.corners]
    parts, summary, reasons = [], [], []
    for candidate in study.candidates:
        per_corner = {corner: dc[corner][candidate.name] for corner in corners}
        undecided = [corner for corner, found in per_corner.items() if isinstance(found, Undecided)]
        if undecided:
            reasons += [f"{candidate.name} at {corner}: {per_corner[corner]}" for corner in undecided]
            row = [candidate.name, str(sites(study, candidate)), "undecided", ", ".join(undecided)]
        else:
            least, where, state = worst(per_corner)
            row = [candidate.name, str(sites(study, candidate)), mv(least), f"{state} at {where}"]
        for corner in study.arc_corners:
            found = transient[corner.name][candidate.name]
            if isinstance(found, Undecided):
                reasons.append(f"{candidate.name} arcs at {corner.name}: {found}")
                row += ["undecided", "undecided"]
            else:
                row += [delay(found[0]["weak1"]["delay"]), delay(found[0]["weak0"]["delay"])]
        summary.append(row)

        rows = []
        for corner in corners:
            figures = per_corner[corner]
            if isinstance(figures, Undecided):
                rows.append([corner] + ["undecided"] * 8)
                continue
            rows.append([corner] + [mv(figures[key]) for key in
                                    ("weak0", "weak1", "vm0", "vm1", "m_weak0", "m_strong1", "m_weak1", "m_strong0")])
        parts.append(list_table(["corner", "weak 0", "weak 1", "threshold, S = 0", "threshold, S = 1",
                                 "margin, weak 0", "margin, strong 1", "margin, weak 1", "margin, strong 0"],
                                rows, f"{candidate.name}: levels of N and margins (mV)"))

    header = ["candidate", "sites (estimate)", "worst margin (mV)", "where"]
    for corner in study.arc_corners:
        header += [f"weak 1 arc, {corner.name}", f"weak 0 arc, {corner.name}"]
    tables = [list_table(header, summary, "candidates at a glance")] + parts

    swing = []
    for corner in study.arc_corners:
        for candidate in study.candidates:
            found = transient[corner.name][candidate.name]
            if isinstance(found, Undecided):
                swing.append([corner.name, candidate.name, "undecided", "undecided", "undecided"])
                continue
            figures, window = found
            swing.append([corner.name, candidate.name, mv(figures["weak1"]["n"]), mv(figures["weak0"]["n"]),
                          delay(window)])
    tables.append(list_table(["corner", "candidate", "N after the weak 1 arc", "N after the weak 0 arc", "window"],
                             swing, f"levels of N {study.settle_delays:g} delays after the input's edge (mV)"))
    if reasons:
        tables.append("Undecided figures:\n\n" + "\n".join(f"- {reason}" for reason in reasons) + "\n")
    note = (f".. generated by {GENERATOR} from benches/gdi/candidates.toml; margins from forced-node "
            f"crossings at {study.settings.leakage_options} {study.dc_options}, arcs at {study.settings.options}\n\n")
    return note + "\n".join(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="the GDI mux study at the seven corners")
    parser.add_argument("--candidates", default=str(CANDIDATES))
    parser.add_argument("--out", default="build/gdi")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        study = load(arguments.candidates, ROOT, arguments.corners)
        dc, transient = run(study, arguments.out, arguments.jobs)
        text = report(study, dc, transient)
    except (StudyError, ngspice.SimulationError) as error:
        sys.stderr.write(f"{GENERATOR}: {error}\n")
        return 1
    Path(arguments.out, "study.rst").write_text(text)
    Path(arguments.out, "levels.toml").write_text(levels_toml(dc))
    return 0


def levels_toml(dc):
    lines = [f"# generated by {GENERATOR}: levels, thresholds and margins in V"]
    for corner, candidates in dc.items():
        for name, figures in candidates.items():
            lines.append(f'\n["{corner}".{name}]')
            if isinstance(figures, Undecided):
                lines.append(f"undecided = {json.dumps(str(figures))}")
                continue
            lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    raise SystemExit(main())
