"""on12_mux2_1 sizing candidates at the seven locked corners: levels, delays, leakage and gate off current."""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from characterize import library, ngspice  # noqa: E402

GENERATOR = "benches/mux2/sizing.py"
CANDIDATES = ROOT / "benches" / "mux2" / "candidates.toml"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
STAGES = ("select", "gates", "first", "output")
DC_CIRCUIT = "dc.cir"
NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# transient arcs: the input that moves, and the levels of the other two (A0, A1, S)
ARCS = {"a0": {"A0": "t", "A1": 0, "S": 0},
        "a1": {"A0": 0, "A1": "t", "S": 1},
        "s": {"A0": 0, "A1": 1, "S": "t"}}
EDGES = ("rise", "fall")
# DC input states, A0 A1 S as bits
STATES = [(a0, a1, s) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)]
# off input of a gate against M held at the other rail
BIASES = {"low": (0, 1), "high": (1, 0)}
SIDES = ("a0", "a1")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    select: tuple       # (nfet W, pfet W) in um
    gates: tuple
    first: tuple
    output: tuple


@dataclass
class Bench:
    cell: str
    candidates: list
    nfet_length: float
    pfet_length: float
    diffusion: float
    load: float                 # F
    reference: tuple            # (nfet W, pfet W) of the ramp's reference inverter
    level_share: float
    delay_bound: float
    settings: library.Settings
    corners: list

    def devices(self, candidate):
        """(name, drain, gate, source, body, model, W, L) of every device, in the schematic's order."""
        (sn, sp), (gn, gp), (fn, fp), (on, op) = (candidate.select, candidate.gates, candidate.first,
                                                  candidate.output)
        n, p = self.nfet_length, self.pfet_length
        return [("XMSN", "SB", "S", "VGND", "VGND", NFET, sn, n),
                ("XMSP", "SB", "S", "VPWR", "VPWR", PFET, sp, p),
                ("XT0N", "A0", "SB", "M", "VGND", NFET, gn, n),
                ("XT0P", "A0", "S", "M", "VPWR", PFET, gp, p),
                ("XT1N", "A1", "S", "M", "VGND", NFET, gn, n),
                ("XT1P", "A1", "SB", "M", "VPWR", PFET, gp, p),
                ("XB1N", "Y1", "M", "VGND", "VGND", NFET, fn, n),
                ("XB1P", "Y1", "M", "VPWR", "VPWR", PFET, fp, p),
                ("XB2N", "X", "Y1", "VGND", "VGND", NFET, on, n),
                ("XB2P", "X", "Y1", "VPWR", "VPWR", PFET, op, p)]

    def area(self, candidate):
        """Gate area in um2."""
        return sum(width * length for *_, width, length in self.devices(candidate))

    def width(self, candidate):
        return sum(device[6] for device in self.devices(candidate))

    def junctions(self, width):
        area = width * self.diffusion
        perimeter = 2 * (width + self.diffusion)
        return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def device_line(device, junctions=""):
    name, drain, gate, source, body, model, width, length = device
    line = f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}"
    return f"{line} {junctions}" if junctions else line


def load(path=CANDIDATES, root=ROOT, corners=None):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    try:
        nfet_band, pfet_band = tuple(table["nfet_band"]), tuple(table["pfet_band"])
        candidates = []
        for entry in table["candidate"]:
            sizes = {stage: tuple(float(width) for width in entry[stage]) for stage in STAGES}
            candidates.append(Candidate(entry["name"], **sizes))
        settings = library.settings(root / table["settings"])
        every = library.chosen(settings.config, corners, root)
        bench = Bench(table["cell"], candidates, float(table["nfet_length"]), float(table["pfet_length"]),
                      float(table["diffusion_um"]), float(table["load_ff"]) * 1e-15,
                      (float(table["reference"]["nfet"]), float(table["reference"]["pfet"])),
                      float(table["pick"]["level_share"]), float(table["pick"]["delay_bound"]), settings, every)
    except KeyError as error:
        raise BenchError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    except library.SetupError as error:
        raise BenchError(str(error)) from None

    if not candidates:
        raise BenchError(f"{path}: no candidate")
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a candidate is named twice")
    for candidate in candidates:
        if not NAME.match(candidate.name):
            raise BenchError(f"{path}: candidate name '{candidate.name}' is not lower case letters, digits and _")
        for stage in STAGES:
            sizes = getattr(candidate, stage)
            if len(sizes) != 2:
                raise BenchError(f"{path}: {candidate.name} {stage} needs an nfet and a pfet width")
            for width, (low, high), kind in zip(sizes, (nfet_band, pfet_band), ("nfet", "pfet")):
                if not low <= width <= high:
                    raise BenchError(f"{path}: {candidate.name} {stage} {kind} W = {width:g} um is outside "
                                     f"{low:g} to {high:g} um")
    if not 0 < bench.level_share < 0.5 or bench.delay_bound < 1:
        raise BenchError(f"{path}: level_share must lie between 0 and 0.5 and delay_bound be at least 1")
    return bench


# decks

def schematic(bench, candidate):
    lines = [f"* {bench.cell}: X = S ? A1 : A0, select inverter, two transmission gates onto M and a buffer "
             "of two inverters",
             f".subckt {bench.cell} A0 A1 S VGND VPWR X"]
    lines += [device_line(device) for device in bench.devices(candidate)]
    return "\n".join(lines + [".ends", ""])


def level(value, vdd):
    return f"{value * vdd:g}"


# the widths that each candidate sets, by stage and device
WIDTHS = [(f"w_{stage}_{kind}", stage, column) for stage in STAGES for column, kind in enumerate(("n", "p"))]


def parametric(bench):
    """The devices of the bench's subcircuit, with widths and junctions taken from the parameters."""
    names = {(stage, column): name for name, stage, column in WIDTHS}
    stage_of = {"XMSN": "select", "XMSP": "select", "XT0N": "gates", "XT0P": "gates", "XT1N": "gates",
                "XT1P": "gates", "XB1N": "first", "XB1P": "first", "XB2N": "output", "XB2P": "output"}
    lines = []
    for name, drain, gate, source, body, model, _, length in bench.devices(bench.candidates[0]):
        width = names[(stage_of[name], 0 if model == NFET else 1)]
        area, perimeter = f"{{{width}*{bench.diffusion:g}}}", f"{{2*({width}+{bench.diffusion:g})}}"
        lines.append(f"{name} {drain} {gate} {source} {body} {model} w={{{width}}} l={length:g} "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return lines


def header(bench, corner, title):
    """Models, the widths of the first candidate and the bench's subcircuit with M brought out."""
    first = bench.candidates[0]
    lines = [f"* {bench.cell} sizing candidates at {corner.name}: {title}, written by {GENERATOR}",
             f'.lib "{corner.models}" {corner.process}',
             f".temp {corner.temp:g}",
             f".option {bench.settings.options}"]
    lines += [f".param {name}={getattr(first, stage)[column]:g}" for name, stage, column in WIDTHS]
    lines += [f"vpwr vpwr 0 {corner.vdd:g}", "vgnd vgnd 0 0", ".subckt candidate A0 A1 S VGND VPWR X M"]
    return lines + parametric(bench) + [".ends"]


def transient_circuit(bench, corner):
    """One instance per arc, and the reference devices that set the ramp."""
    vdd = corner.vdd
    lines = header(bench, corner, "delays")
    nfet, pfet = bench.reference
    lines += [f"vrn rn 0 {vdd:g}", "vrp rp 0 0",
              device_line(("xrn", "rn", "rn", "vgnd", "vgnd", NFET, nfet, bench.nfet_length), bench.junctions(nfet)),
              device_line(("xrp", "rp", "rp", "vpwr", "vpwr", PFET, pfet, bench.pfet_length), bench.junctions(pfet))]
    rails = {0: "vgnd", 1: "vpwr"}
    for arc, inputs in ARCS.items():
        pins = [f"t_{arc}" if inputs[pin] == "t" else rails[inputs[pin]] for pin in ("A0", "A1", "S")]
        lines += [f"vt_{arc} t_{arc} 0 dc 0 pwl(0 0 1 0)",
                  f"xt_{arc} {' '.join(pins)} vgnd vpwr x_{arc} m_{arc} candidate",
                  f"cl_{arc} x_{arc} 0 {bench.load:.6g}"]
    return lines


def dc_circuit(bench, corner):
    """One instance for the input states and one for an off gate, both set by parameters, with every pin
    on a source of its own and every internal node on a nodeset at its rail.

    At ss_n40C the points failed gmin and source stepping and fell back to a transient op whenever the
    circuit held more than two instances, so each point solves these two alone."""
    vdd = corner.vdd
    lines = header(bench, corner, "levels, leakage and gate off current")
    lines += [".param state_a0=0 state_a1=0 state_s=0 off_a0=1 off_level=0",
              ".param selected={state_s*state_a1+(1-state_s)*state_a0} held={1-off_level}",
              f"vd_a0 d_a0 0 {{{vdd:g}*state_a0}}", f"vd_a1 d_a1 0 {{{vdd:g}*state_a1}}",
              f"vd_s d_s 0 {{{vdd:g}*state_s}}", f"vd_p d_p 0 {vdd:g}",
              "xd d_a0 d_a1 d_s vgnd d_p out mid candidate",
              f".nodeset v(xd.sb)={{{vdd:g}*(1-state_s)}} v(xd.y1)={{{vdd:g}*(1-selected)}} "
              f"v(out)={{{vdd:g}*selected}} v(mid)={{{vdd:g}*selected}}"]
    # the off input is A0 when off_a0 is 1, and the selected input sits at M's level
    lines += [f"vo_a0 o_a0 0 {{{vdd:g}*(off_a0*off_level+(1-off_a0)*held)}}",
              f"vo_a1 o_a1 0 {{{vdd:g}*((1-off_a0)*off_level+off_a0*held)}}",
              f"vo_s o_s 0 {{{vdd:g}*off_a0}}", f"vo_m o_m 0 {{{vdd:g}*held}}",
              "xo o_a0 o_a1 o_s vgnd vpwr o_out o_m candidate",
              f".nodeset v(xo.sb)={{{vdd:g}*(1-off_a0)}} v(xo.y1)={{{vdd:g}*(1-held)}} v(o_out)={{{vdd:g}*held}}"]
    return lines + [".end", ""]


def deck(bench, corner):
    """Every candidate at one corner in one run, its widths set by alterparam and reset, so that the
    models load once for each of the two circuits.

    The DC instances sit in a circuit of their own. In the transient circuit, their nodes took the run
    at ss_n40C from about 570 time points to 3,800 at chgtol 1e-18."""
    kept = ["drive", "ramp", "w", "seglen", "s1", "r1", "s2", "r2", "s3", "tstop", "tmax", "doubling", "crossed",
            "settled"]
    lines = transient_circuit(bench, corner) + [".control", "set noaskquit"]
    lines += [f"let {name} = 0" for name in kept]
    described = {}
    for index, candidate in enumerate(bench.candidates):
        for tag, what in points(index).items():
            described[tag] = f"{candidate.name}: {what}"
        lines += [f"* {candidate.name}"] + widths(candidate) + ["reset", f"option {bench.settings.options}"]
        lines += pilot(bench, corner, index)
    lines.append(f"source {DC_CIRCUIT}")
    for index, candidate in enumerate(bench.candidates):
        lines += [f"* {candidate.name}"] + widths(candidate) + ["reset"]
        lines += operating_points(bench, corner, index)
    return "\n".join(lines + [".endc", ".end", ""]), "\n".join(dc_circuit(bench, corner)), described


def widths(candidate):
    return [f"alterparam {name} = {getattr(candidate, stage)[column]:g}" for name, stage, column in WIDTHS]


def pilot(bench, corner, index):
    """Ramp and first window from the reference devices, then windows that double until every X settles."""
    vdd, share = corner.vdd, bench.settings.settle_share
    tag = f"p{index}"
    lines = [f"echo point c{index}_drive", "op", "echo point done",
             f"let {tag}_drive_n = -i(vrn)", f"let {tag}_drive_p = i(vrp)", f"print {tag}_drive_n {tag}_drive_p",
             f"let drive = {tag}_drive_n",
             f"if {tag}_drive_p lt drive", f"let drive = {tag}_drive_p", "end",
             f"let ramp = {bench.load:.6g} * {vdd:g} / drive",
             f"let w = ramp * {bench.settings.delay_share:g}",
             "let doubling = 0", "let crossed = 0",
             f"while doubling le {bench.settings.pilot_doublings}",
             "let seglen = w + ramp", "let s1 = w / 100", "let r1 = s1 + ramp",
             "let s2 = s1 + seglen", "let r2 = s2 + ramp", "let s3 = s2 + seglen", "let tmax = seglen / 200",
             # the run ends a little past s3, or a find at s3 can fall outside it
             "let tstop = s3 + w / 10000"]
    high = level(1, vdd)
    for arc in ARCS:
        lines.append(f"alter @vt_{arc}[pwl] = [ 0 0 $&s1 0 $&r1 {high} $&s2 {high} $&r2 0 ]")
    lines += [f"echo point c{index}_pilot", "tran $&tmax $&tstop 0 $&tmax", "echo point done", "let settled = 1"]
    for arc in ARCS:
        for end, bound in (("s2", f"lt {(1 - share) * vdd:.6g}"), ("s3", f"gt {share * vdd:.6g}")):
            name = f"q_{arc}_{end}"
            lines += [f"meas tran {name} find v(x_{arc}) at=$&{end}", f"if {name} {bound}", "let settled = 0", "end"]
    lines += ["if settled eq 1", "let crossed = 1", "break", "end",
              "let w = w * 2", "let doubling = doubling + 1", "end",
              f"let {tag}_window = seglen", f"let {tag}_ramp = ramp", f"let {tag}_crossed = crossed",
              f"let {tag}_doublings = doubling", f"print {tag}_window {tag}_ramp {tag}_crossed {tag}_doublings",
              "if crossed eq 0", "quit", "end"]
    half = level(bench.settings.delay_share, vdd)
    for arc in ARCS:
        for edge in EDGES:
            lines.append(f"meas tran f{index}_{arc}_{edge} trig v(t_{arc}) val={half} {edge}=1 "
                         f"targ v(x_{arc}) val={half} {edge}=1")
    return lines


OFF_POINTS = [(side, bias) for side in SIDES for bias in BIASES]


def points(index):
    found = {f"c{index}_drive": "on current of the reference devices", f"c{index}_pilot": "the delay pilot"}
    for number, (a0, a1, s) in enumerate(STATES):
        found[f"c{index}_l{number}"] = f"input state A0 A1 S = {a0}{a1}{s}"
    for side, bias in OFF_POINTS:
        found[f"c{index}_g_{side}_{bias}"] = f"off gate of {side.upper()} {bias} at the gmin check"
    return found


def operating_points(bench, corner, index):
    """The eight input states, the four off gates riding on the first four of them, then the off gates
    again at the gmin check where the corner has one."""
    settings = bench.settings
    lines = [f"option {settings.leakage_options}"]
    for number, state in enumerate(STATES):
        lines += [f"alterparam state_{pin} = {value}" for pin, value in zip(("a0", "a1", "s"), state)]
        if number < len(OFF_POINTS):
            lines += off_gate(*OFF_POINTS[number])
        lines += ["reset", f"option {settings.leakage_options}",
                  f"echo point c{index}_l{number}", "op", "echo point done"]
        tag = f"l{index}_{number}"
        # each source's current out of it and into the cell
        lines += [f"let {tag}_x = v(out)", f"let {tag}_m = v(mid)", f"let {tag}_ip = -i(vd_p)",
                  f"let {tag}_ia0 = -i(vd_a0)", f"let {tag}_ia1 = -i(vd_a1)", f"let {tag}_is = -i(vd_s)",
                  f"print {tag}_x {tag}_m {tag}_ip {tag}_ia0 {tag}_ia1 {tag}_is"]
        if number < len(OFF_POINTS):
            side, bias = OFF_POINTS[number]
            lines += [f"let s{index}_{side}_{bias} = -i(vo_{side})", f"print s{index}_{side}_{bias}"]
    if corner.name == settings.gmin_check_corner:
        for side, bias in OFF_POINTS:
            lines += off_gate(side, bias) + ["reset", f"option {settings.leakage_options}",
                                              f"option {settings.gmin_check}",
                                              f"echo point c{index}_g_{side}_{bias}", "op", "echo point done",
                                              f"let g{index}_{side}_{bias} = -i(vo_{side})",
                                              f"print g{index}_{side}_{bias}"]
    return lines


def off_gate(side, bias):
    return [f"alterparam off_a0 = {1 if side == 'a0' else 0}", f"alterparam off_level = {BIASES[bias][0]}"]


# figures

@dataclass
class Figures:
    """One candidate at one corner."""
    delays: dict = field(default_factory=dict)      # (arc, edge): s
    levels: dict = field(default_factory=dict)      # state: (X, M) in V
    leakage: dict = field(default_factory=dict)     # state: W
    off: dict = field(default_factory=dict)         # (side, bias): A into the off input, unsigned
    repeat: dict = field(default_factory=dict)      # (side, bias): A at the check's gmin
    window: float = 0.0
    ramp: float = 0.0


def figure(printed, name, what):
    if name not in printed:
        raise BenchError(f"{what}: ngspice printed no {name}")
    return printed[name]


def read(bench, corner, printed):
    """Each candidate's figures at one corner from the printed figures of its run."""
    settings = bench.settings
    found = {}
    for index, candidate in enumerate(bench.candidates):
        what = f"{candidate.name} at {corner.name}"
        if figure(printed, f"p{index}_crossed", what) != 1:
            raise BenchError(f"{what}: X did not settle within {settings.pilot_doublings} doublings")
        row = Figures(window=figure(printed, f"p{index}_window", what), ramp=figure(printed, f"p{index}_ramp", what))
        for arc in ARCS:
            for edge in EDGES:
                delay = figure(printed, f"f{index}_{arc}_{edge}", what)
                if delay <= 0:
                    raise BenchError(f"{what}: delay {arc} {edge} is {delay:.3g} s")
                row.delays[(arc, edge)] = delay
        for number, state in enumerate(STATES):
            tag = f"l{index}_{number}"
            row.levels[state] = (figure(printed, f"{tag}_x", what), figure(printed, f"{tag}_m", what))
            currents = [figure(printed, f"{tag}_{pin}", what) for pin in ("ip", "ia0", "ia1", "is")]
            voltages = [corner.vdd] + [value * corner.vdd for value in state]
            row.leakage[state] = sum(volts * amps for volts, amps in zip(voltages, currents))
        for side in SIDES:
            for bias in BIASES:
                key, label = (side, bias), f"{side.upper()} {bias}"
                current = figure(printed, f"s{index}_{side}_{bias}", what)
                # the off input at 0 gives current out of the pin, at VDD into it
                if (current > 0) != (bias == "high"):
                    raise BenchError(f"{what}: off current of {label} is {current:.3g} A, against its bias")
                if abs(current) < settings.resolved:
                    raise BenchError(f"{what}: off current of {label} is {current:.3g} A, below the "
                                     f"{settings.resolved:g} A that is read directly")
                row.off[key] = abs(current)
                if corner.name == settings.gmin_check_corner:
                    row.repeat[key] = abs(figure(printed, f"g{index}_{side}_{bias}", what))
                    if abs(row.repeat[key] - row.off[key]) > settings.gmin_agreement * row.off[key]:
                        raise BenchError(f"{what}: off current of {label} reads {row.off[key]:.4g} A, and "
                                         f"{row.repeat[key]:.4g} A at {settings.gmin_check}")
        found[candidate.name] = row
    return found


def simulate(job):
    bench, corner, out = job
    folder = Path(out) / "runs" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    text, circuit, described = deck(bench, corner)
    (folder / DC_CIRCUIT).write_text(circuit)
    printed = ngspice.run(text, folder, corner.models, name="mux2", points=described)
    return corner.name, read(bench, corner, printed)


# judging

def expected(state):
    a0, a1, s = state
    return a1 if s else a0


def level_error(bench, results, name):
    """The worst distance of X, and of M, from the selected input's rail, as a share of VDD."""
    worst = 0.0
    for corner in bench.corners:
        for state, (x, m) in results[corner.name][name].levels.items():
            target = expected(state) * corner.vdd
            worst = max(worst, abs(x - target) / corner.vdd, abs(m - target) / corner.vdd)
    return worst


def worst_delay(bench, results, name):
    """(delay, corner, arc, edge) of the slowest arc over every corner."""
    return max((delay, corner.name, arc, edge) for corner in bench.corners
               for (arc, edge), delay in results[corner.name][name].delays.items())


@dataclass
class Row:
    name: str
    area: float         # um2
    delay: float        # s, worst over arcs and corners
    levels: float       # worst level error, share of VDD
    drawn: bool = True  # the layout can draw it


def drawable(candidate):
    """The layout runs both buffer inverters in one diffusion strip a band, so their widths must match."""
    return tuple(candidate.first) == tuple(candidate.output)


def qualified(rows, level_share, delay_bound):
    """Rows that the layout can draw and that meet every level, and of those the ones within the delay
    bound of the fastest."""
    meeting = [row for row in rows if row.drawn and row.levels <= level_share]
    if not meeting:
        return meeting, []
    fastest = min(row.delay for row in meeting)
    return meeting, [row for row in meeting if row.delay <= delay_bound * fastest]


def pick(rows, level_share, delay_bound):
    """The least gate area among the qualified rows; a tie goes to the lesser delay, then the name."""
    if not rows:
        raise BenchError("no candidate to pick from")
    meeting, within = qualified(rows, level_share, delay_bound)
    if not meeting:
        drawn = [row for row in rows if row.drawn]
        if not drawn:
            raise BenchError("the layout can draw no candidate: each has buffer inverters of unequal widths")
        worst = min(drawn, key=lambda row: row.levels)
        raise BenchError(f"no candidate holds its levels within {level_share:.0%} of VDD; the best is "
                         f"{worst.name} at {worst.levels:.1%}")
    return min(within, key=lambda row: (row.area, row.delay, row.name))


def rows_of(bench, results):
    return [Row(candidate.name, bench.area(candidate), worst_delay(bench, results, candidate.name)[0],
                level_error(bench, results, candidate.name), drawable(candidate)) for candidate in bench.candidates]


# report

def seconds(value):
    """A time in the unit that suits it."""
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-12:.3g} ps"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def pair(sizes):
    return f"{sizes[0]:g}/{sizes[1]:g}"


def report(bench, results, chosen):
    rows = {row.name: row for row in rows_of(bench, results)}
    meeting, within = qualified(list(rows.values()), bench.level_share, bench.delay_bound)
    meeting, within = {row.name for row in meeting}, {row.name for row in within}
    corners = [corner.name for corner in bench.corners]
    lines = [f"<!-- generated by {GENERATOR} (make mux-sizing); do not edit -->", "",
             f"Every figure below was printed by `make mux-sizing`: one ngspice run per corner with every "
             f"candidate in it. X drives {bench.load * 1e15:g} fF. Delays run from the input at 50% to X at 50%. "
             f"Levels, leakage and off currents are DC operating points at {bench.settings.leakage_options}. "
             f"Widths are nfet/pfet in um, with nfet_01v8_lvt at L = {bench.nfet_length:g} um and pfet_01v8 at "
             f"L = {bench.pfet_length:g} um.", ""]

    lines += ["## Candidates", ""]
    header = ["candidate", "select", "gates", "first", "output", "width um", "gate area um2", "worst level",
              "worst delay", "at", "verdict"]
    body = []
    for candidate in bench.candidates:
        row = rows[candidate.name]
        delay, corner, arc, edge = worst_delay(bench, results, candidate.name)
        verdict = ("chosen" if candidate.name == chosen else "within bound" if candidate.name in within
                   else "over delay bound" if candidate.name in meeting
                   else "buffer widths differ" if not row.drawn else "misses levels")
        body.append([candidate.name, pair(candidate.select), pair(candidate.gates), pair(candidate.first),
                     pair(candidate.output), f"{bench.width(candidate):.2f}", f"{row.area:.3f}",
                     f"{row.levels:.2%}", seconds(delay), f"{corner}, {arc.upper()} {edge}", verdict])
    lines += table(header, body) + [""]

    lines += ["## Worst delay of every candidate at every corner", ""]
    body = [[candidate.name] + [seconds(max(results[corner][candidate.name].delays.values())) for corner in corners]
            for candidate in bench.candidates]
    lines += table(["candidate"] + corners, body) + [""]

    row = next(candidate for candidate in bench.candidates if candidate.name == chosen)
    lines += [f"## {chosen}: delays", ""]
    header = ["corner", "ramp", "window"] + [f"{arc.upper()} {edge}" for arc in ARCS for edge in EDGES]
    body = [[corner, seconds(results[corner][chosen].ramp), seconds(results[corner][chosen].window)] +
            [seconds(results[corner][chosen].delays[(arc, edge)]) for arc in ARCS for edge in EDGES]
            for corner in corners]
    lines += table(header, body) + [""]

    lines += [f"## {chosen}: levels", "",
              "The worst distance from the selected input's rail over the eight input states, in mV.", ""]
    body = []
    for corner in corners:
        vdd = next(item.vdd for item in bench.corners if item.name == corner)
        levels = results[corner][chosen].levels
        body.append([corner, f"{max(abs(x - expected(state) * vdd) for state, (x, _) in levels.items()) * 1e3:.3g}",
                     f"{max(abs(m - expected(state) * vdd) for state, (_, m) in levels.items()) * 1e3:.3g}"])
    lines += table(["corner", "X", "M"], body) + [""]

    lines += [f"## {chosen}: leakage", "",
              "Power into every pin in each input state (A0 A1 S), in pW. The pass inputs carry the current "
              "of the off gate between them.", ""]
    body = [[corner] + [f"{results[corner][chosen].leakage[state] * 1e12:.3g}" for state in STATES]
            for corner in corners]
    lines += table(["corner"] + ["".join(map(str, state)) for state in STATES], body) + [""]

    lines += [f"## {chosen}: off current of a transmission gate", "",
              "Current at the off input, with M held at the other rail by a source and the selected input at M. "
              "It is the channel current of the off gate into M plus the reverse current of that input's own "
              "junctions, so it is what a bus ending on the input sees. Low means the off input at 0 V and M "
              "at VDD (current out of the input), high the reverse (current into it). In pA.", ""]
    body = [[corner] + [f"{results[corner][chosen].off[(side, bias)] * 1e12:.4g}"
                        for side in SIDES for bias in BIASES] for corner in corners]
    lines += table(["corner"] + [f"{side.upper()} {bias}" for side in SIDES for bias in BIASES], body) + [""]

    check = bench.settings.gmin_check_corner
    if check in results:
        lines += [f"At {check} each off current was taken again at {bench.settings.gmin_check}:", ""]
        body = [[f"{side.upper()} {bias}", f"{results[check][chosen].off[(side, bias)] * 1e12:.5g}",
                 f"{results[check][chosen].repeat[(side, bias)] * 1e12:.5g}"] for side in SIDES for bias in BIASES]
        lines += table(["input", "pA", f"pA at {bench.settings.gmin_check}"], body) + [""]

    lines += ["## Off current of every candidate", "",
              "The larger of the two biases, A0 and A1 alike, in pA.", ""]
    body = [[candidate.name] + [f"{max(results[corner][candidate.name].off.values()) * 1e12:.3g}"
                                for corner in corners] for candidate in bench.candidates]
    lines += table(["candidate"] + corners, body) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing", description=__doc__)
    parser.add_argument("--candidates", default=str(CANDIDATES))
    parser.add_argument("--out", default=str(ROOT / "build" / "mux2"))
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=min(3, len(os.sched_getaffinity(0))))
    arguments = parser.parse_args(argv)
    try:
        return sizing(arguments)
    except (BenchError, library.SetupError, ngspice.SimulationError) as error:
        sys.stderr.write(f"sizing: {error}\n")
        return 1


def sizing(arguments):
    bench = load(arguments.candidates, ROOT, arguments.corners)
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, out) for corner in bench.corners]
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(pool.map(simulate, jobs))

    chosen = pick(rows_of(bench, results), bench.level_share, bench.delay_bound).name
    text = report(bench, results, chosen)
    (out / "results.md").write_text(text)
    candidate = next(item for item in bench.candidates if item.name == chosen)
    (out / f"{bench.cell}.spice").write_text(schematic(bench, candidate))
    print(text)
    print(f"chosen: {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
