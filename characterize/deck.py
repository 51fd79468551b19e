"""One ngspice deck a cell and corner: pilot starts, pilots, every grid, then the leakage points."""

import itertools
import re
from dataclasses import dataclass, field

from characterize.library import merged_options
from characterize.logic import states, when

HOLD_SIEMENS = 1e-3
SETTLE_AFTER_RAMP = 0.1     # of the ramp, for a driven Z that settles in picoseconds
MAX_SEGMENTS = 8
# the largest time step of a grid point
STEPS_PER_SEGMENT = 200
STEPS_PER_SLEW = 20         # of its pilot's output slew
STEPS_PER_RAMP = 40         # of its own input ramp
STEPS_PER_DELAY = 4         # of its own delay, once a first run has read it
DELAY_SLACK = 2             # a step up to twice that share of the delay stands
REFINEMENTS = 2
FINEST = 100                # a refined step is never below the first one over this


def transient_reltol(options):
    """The reltol that the options leave in force: the last one given."""
    return float(re.findall(r"\breltol=(\S+)", options)[-1])


@dataclass
class Measure:
    kind: str           # delay, disable or charge
    arc: int            # index into the cell's arcs; charge measures have none
    related: str
    output: str
    direction: str      # of the output, or of Z for a disable (rise is 0 to Z)


@dataclass
class Segment:
    levels: dict        # every input after this segment's edge
    clamps: dict = field(default_factory=dict)     # output: (hold | pull | drive, level)
    measure: Measure = None


@dataclass
class Point:
    """A DC operating point: inputs at state, each held output at its level through the clamp."""
    tag: str
    state: dict
    holds: dict         # output: level, as a share of VDD
    what: str           # for messages
    repeat: bool = False    # at the gmin check's settings

    def figure(self, name):
        return f"{self.tag}_{name}"


@dataclass
class Experiment:
    index: int
    family: str         # experiments of one family share slews
    output: str
    initial: dict
    initial_clamps: dict
    segments: list
    sequence: int = 0   # experiments cut from one input sequence share their pilot's start


def sequences(cell):
    """Input sequences that cover every edge of every arc, one side state (or pair) each."""
    found = []
    arcs = cell.arcs()
    enables = {}
    for number, arc in enumerate(arcs):
        if arc.kind == "combinational":
            for state in states(sorted(arc.edges[0].state)):
                up = [edge for edge in arc.edges if edge.state == state and edge.level == 1]
                down = [edge for edge in arc.edges if edge.state == state and edge.level == 0]
                if not up:
                    continue
                segments = [Segment({**state, arc.related: 1}, measure=Measure(
                                "delay", number, arc.related, arc.output, up[0].direction)),
                            Segment({**state, arc.related: 0}, measure=Measure(
                                "delay", number, arc.related, arc.output, down[0].direction))]
                found.append((f"{arc.related}>{arc.output}", arc.output, {**state, arc.related: 0}, {}, segments))
        else:
            enables.setdefault((arc.related, arc.output), {})[arc.kind] = number

    for (related, output), numbers in enables.items():
        enable, disable = (arcs[numbers[kind]] for kind in ("three_state_enable", "three_state_disable"))
        rising = [edge for edge in enable.edges if edge.direction == "rise"]
        falling = [edge for edge in enable.edges if edge.direction == "fall"]
        if not rising or not falling:
            raise ValueError(f"{cell.name}: {output} is not driven to both levels while {related} enables it")
        on = enable.edges[0].level
        off = 1 - on
        for count in range(max(len(rising), len(falling))):
            high = rising[count % len(rising)].state
            low = falling[count % len(falling)].state
            segments = [
                Segment({**high, related: on}, measure=Measure(
                    "delay", numbers["three_state_enable"], related, output, "rise")),
                Segment({**high, related: off}, {output: ("pull", 0)}, Measure(
                    "disable", numbers["three_state_disable"], related, output, "fall")),
                Segment({**low, related: off}, {output: ("hold", 1)}),
                Segment({**low, related: on}, measure=Measure(
                    "delay", numbers["three_state_enable"], related, output, "fall")),
                Segment({**low, related: off}, {output: ("pull", 1)}, Measure(
                    "disable", numbers["three_state_disable"], related, output, "rise")),
                Segment({**low, related: off}, {output: ("hold", 0)}),
                Segment({**low, related: off}, {output: ("drive", 1)}, Measure(
                    "charge", None, related, output, "rise")),
                Segment({**low, related: off}, {output: ("drive", 0)}, Measure(
                    "charge", None, related, output, "fall")),
            ]
            found.append((f"{related}>{output}", output, {**high, related: off}, {output: ("hold", 0)}, segments))
    return found


def experiments(cell):
    """One transient for each measured edge, starting from the DC operating point of the state before it.

    A weak inner node creeps toward its DC level for many delays, so an edge taken as the second of one
    transient starts from a level that has not settled and reads fast. The charge steps of a disabled
    output follow each other in one transient, because the clamp drives that node alone."""
    found = []
    for sequence, (family, output, initial, clamps, segments) in enumerate(sequences(cell)):
        levels, held = initial, clamps
        steps = []
        for segment in segments:
            measure = segment.measure
            if measure and measure.kind == "charge":
                if not steps:
                    start = (levels, held)
                steps.append(segment)
            elif measure:
                found.append(Experiment(len(found), family, output, levels, held, [segment], sequence))
            levels, held = segment.levels, segment.clamps
        if steps:
            found.append(Experiment(len(found), family, output, *start, steps, sequence))
    return found


def timed(experiment):
    """Whether the experiment measures an edge in time, which its pilot must settle."""
    return any(segment.measure and segment.measure.kind != "charge" for segment in experiment.segments)


def delay_segment(experiment):
    """The index of the experiment's delay segment, or None where it measures no delay."""
    found = [index for index, segment in enumerate(experiment.segments, start=1)
             if segment.measure and segment.measure.kind == "delay"]
    if len(found) > 1:
        raise ValueError("an experiment measures one delay")
    return found[0] if found else None


def leakage_points(cell, settings, corner):
    """Every input state, with each disabled three-state output held at 0 and at VDD in turn.

    At the gmin check's corner the points of the first state are repeated at the check's gmin."""
    found = []
    for number, state in enumerate(states(cell.inputs)):
        disabled = [output for output in cell.outputs
                    if cell.pins[output].three_state and cell.pins[output].three_state(state)]
        for levels in itertools.product((0, 1), repeat=len(disabled)):
            holds = dict(zip(disabled, levels))
            tag = f"l{number}" + (f"_h{''.join(map(str, levels))}" if disabled else "")
            held = ", ".join(f"{output} held at {level * corner.vdd:g} V" for output, level in holds.items())
            found.append(Point(tag, state, holds, f"leakage with {when(state)}" + (f", {held}" if held else "")))
    if corner.name == settings.gmin_check_corner:
        first = states(cell.inputs)[0]
        found += [Point(f"{point.tag}_gmin", point.state, point.holds, f"{point.what}, at {settings.gmin_check}", True)
                  for point in found if point.state == first]
    return found


def node(name):
    return name.lower()


class Writer:
    """Builds the control block; every vector that outlives a transient is declared before the first one."""

    def __init__(self, cell, corner, settings, experiments):
        self.cell, self.corner, self.settings = cell, corner, settings
        self.transient_options = merged_options(settings.options, cell.options)
        self.experiments = experiments
        self.vdd = corner.vdd
        self.lines = []
        self.kept = ["w", "ramp", "eps", "seglen", "tend", "tstop", "tmax", "gpull", "gdrive", "doubling", "crossed",
                     "pick", "refused", "bound", "coarse", "fine"]
        self.kept += [f"edge{index}" for index in range(1, MAX_SEGMENTS + 2)]
        self.kept += [f"ramp_end{index}" for index in range(1, MAX_SEGMENTS + 1)]
        self.kept += [f"step_end{index}" for index in range(1, MAX_SEGMENTS + 1)]
        self.kept += [f"settled{index}" for index in range(1, MAX_SEGMENTS + 1)]
        self.kept += [f"steady{index}" for index in range(1, MAX_SEGMENTS + 2)]
        self.families = sorted({experiment.family for experiment in experiments})
        self.timed = [experiment for experiment in experiments if timed(experiment)]
        # every output has a clamp, which is exactly open while its conductance is zero
        self.clamped = list(cell.outputs)
        self.points = {}

    def line(self, text=""):
        self.lines.append(text)

    # one transient of an experiment, with w and ramp already set

    def run(self, experiment, load, bounds=()):
        """bounds are expressions that the largest step may not exceed."""
        count = len(experiment.segments)
        self.line("let eps = w / 10000")
        self.line("let seglen = w + ramp")
        self.line("let edge1 = w / 100")
        for index in range(2, count + 2):
            self.line(f"let edge{index} = edge{index - 1} + seglen")
        for index in range(1, count + 1):
            self.line(f"let ramp_end{index} = edge{index} + ramp")
            self.line(f"let step_end{index} = edge{index} + eps")
            self.line(f"let settled{index} = ramp_end{index} + ramp * {SETTLE_AFTER_RAMP:g}")
        self.line("let steady1 = 0")
        for index in range(2, count + 2):
            self.line(f"let steady{index} = edge{index} - seglen / 4")
        self.line(f"let tend = edge{count + 1}")
        self.line("let tstop = tend + eps")
        self.line(f"let tmax = seglen / {STEPS_PER_SEGMENT}")
        for bound in bounds:
            self.line(f"let bound = {bound}")
            self.line("if bound lt tmax")
            self.line("let tmax = bound")
            self.line("end")
        # a driven Z follows its step within a hundredth of the ramp, slowly enough to integrate smoothly
        self.line(f"let gdrive = {self.settings.loads[-1]:.6g} * 100 / ramp")

        for pin in self.cell.inputs:
            points = self._points(experiment.initial[pin] * self.vdd,
                                  [segment.levels[pin] * self.vdd for segment in experiment.segments], "ramp_end")
            self.line(f"alter @vi_{node(pin)}[pwl] = [ {points} ]")
        for output in self.clamped:
            modes = [segment.clamps.get(output) for segment in experiment.segments]
            first = experiment.initial_clamps.get(output)
            conductance = [self._siemens(mode) for mode in modes]
            steps = self._points(self._siemens(first), conductance, "step_end")
            self.line(f"alter @vg_{node(output)}[pwl] = [ {steps} ]")
            # every target steps, so a driven Z settles in picoseconds and leaks at its new level at once
            targets = []
            level = first[1] * self.vdd if first else 0.0
            for mode in modes:
                if mode:
                    level = mode[1] * self.vdd
                targets.append(level)
            first_level = first[1] * self.vdd if first else 0.0
            self.line(f"alter @vt_{node(output)}[pwl] = [ {self._points(first_level, targets, 'step_end')} ]")
        for output in self.cell.outputs:
            value = load if output == experiment.output else self.settings.loads[0]
            self.line(f"alter cl_{node(output)} = {value:.6g}")
        self.transient()

    def transient(self):
        self.line("tran $&tmax $&tstop 0 $&tmax")

    def refine(self, tag, experiment, passes=REFINEMENTS):
        """Runs the transient again with a finer step while the step is long against the delay it read.

        A delay much shorter than the output's transition moves by several percent at a step that resolves
        the output edge well."""
        index = delay_segment(experiment)
        if index is None:
            return
        self.line("let coarse = tmax")
        for count in range(1, passes + 1):
            name = f"{tag}_r{count}_{index}_d"
            self.line(self._delay(name, experiment, index))
            self.line(f"let fine = abs({name}) / {STEPS_PER_DELAY}")
            # a delay near zero would ask for no step at all
            self.line(f"if fine lt coarse / {FINEST}")
            self.line(f"let fine = coarse / {FINEST}")
            self.line("end")
            self.line(f"if tmax gt fine * {DELAY_SLACK}")
            self.line("let tmax = fine")
            self.transient()
        for count in range(passes):
            self.line("end")
        self.kept += [f"{tag}_coarse", f"{tag}_step"]
        self.line(f"let {tag}_coarse = coarse")
        self.line(f"let {tag}_step = tmax")
        self.line(f"print {tag}_coarse {tag}_step")

    def _siemens(self, mode):
        if not mode:
            return 0.0
        return {"pull": "gpull", "drive": "gdrive"}.get(mode[0], HOLD_SIEMENS)

    def _points(self, first, values, end):
        """PWL pairs: each change starts at its segment's edge and ends at the ramp's or the step's end."""
        points = [("0", first)]
        previous = first
        for index, value in enumerate(values, start=1):
            if value != previous:
                points += [(f"$&edge{index}", previous), (f"$&{end}{index}", value)]
                previous = value
        return " ".join(f"{time} {self._value(value)}" for time, value in points)

    @staticmethod
    def _value(value):
        return f"$&{value}" if isinstance(value, str) else f"{value:.6g}"

    # DC points

    def operating_point(self, point):
        """Inputs and clamps set by their DC values, then op; the log marks the point for its messages."""
        self.points[point.tag] = point.what
        self.line(f"echo point {point.tag}")
        for pin, level in point.state.items():
            self.line(f"alter vi_{node(pin)} dc = {level * self.vdd:.6g}")
        for output in self.clamped:
            held = output in point.holds
            self.line(f"alter vg_{node(output)} dc = {HOLD_SIEMENS if held else 0:g}")
            self.line(f"alter vt_{node(output)} dc = {point.holds.get(output, 0) * self.vdd:.6g}")
        self.line(f"option reltol={self.cell.op_reltol or self.settings.op_reltol:g}")
        self.line("op")
        self.line(f"option reltol={transient_reltol(self.transient_options):g}")
        self.line("echo point done")

    def reset_clamps(self):
        for output in self.clamped:
            self.line(f"alter vg_{node(output)} dc = 0")

    # measures

    def settle(self, tag, experiment):
        conditions = []
        for index, segment in enumerate(experiment.segments, start=1):
            measure = segment.measure
            if not measure or measure.kind == "charge":
                continue
            name = f"{tag}_{index}_v"
            self.line(f"meas tran {name} find v({node(measure.output)}) at=$&edge{index + 1}")
            if measure.kind == "delay":
                # near enough to its DC level that the edge's energy is all in the window
                level = f"p{experiment.index}_level"
                conditions.append(f"(abs({name} - {level}) lt {self.settings.energy_share * self.vdd:.6g})")
                continue
            # a disabled Z has left its driven rail
            share = self.settings.settle_share
            high, low = (1 - share) * self.vdd, share * self.vdd
            bound = f"lt {high:.6g}" if measure.direction == "fall" else f"gt {low:.6g}"
            conditions.append(f"({name} {bound})")
        return " & ".join(conditions)

    def edges(self, tag, experiment, quantities):
        half = self.settings.delay_share * self.vdd
        low, high = self.settings.slew_low * self.vdd, self.settings.slew_high * self.vdd
        for index, segment in enumerate(experiment.segments, start=1):
            measure = segment.measure
            if not measure:
                continue
            name = f"{tag}_{index}"
            start = f"td=$&edge{index}"
            output = node(measure.output)
            if measure.kind == "charge":
                if "charge" in quantities:
                    self.charge(name, "z", f"vm_{output}", index, f"settled{index}")
                continue
            previous = experiment.segments[index - 2].levels if index > 1 else experiment.initial
            edge = "rise" if segment.levels[measure.related] > previous[measure.related] else "fall"
            related = node(measure.related)
            out = measure.direction
            if measure.kind == "delay":
                self.line(self._delay(f"{name}_d", experiment, index))
                first, second = (low, high) if out == "rise" else (high, low)
                self.line(f"meas tran {name}_t trig v({output}) val={first:.6g} {out}=1 {start} "
                          f"targ v({output}) val={second:.6g} {out}=1 {start}")
            else:
                share = self.settings.settle_share
                moved, sense = ((1 - share) * self.vdd, "fall") if out == "fall" else (share * self.vdd, "rise")
                self.line(f"meas tran {name}_d trig v({related}) val={half:.6g} {edge}=1 {start} "
                          f"targ v({output}) val={moved:.6g} {sense}=1 {start}")
            if "energy" in quantities:
                # the load takes the charge of the output's own swing, which settles short of its rail
                self.line(f"meas tran {name}_v0 find v({output}) at=$&edge{index}")
                for pin in self.cell.supplies:
                    if pin.use == "power":
                        self.line(f"meas tran {name}_e_{node(pin.name)} integ i(vs_{node(pin.name)}) "
                                  f"from=$&edge{index} to=$&edge{index + 1}")
                self.charge(name, "c", f"vi_{related}", index, f"edge{index + 1}")

    def _delay(self, name, experiment, index):
        segment = experiment.segments[index - 1]
        measure = segment.measure
        previous = experiment.segments[index - 2].levels if index > 1 else experiment.initial
        edge = "rise" if segment.levels[measure.related] > previous[measure.related] else "fall"
        half = self.settings.delay_share * self.vdd
        start = f"td=$&edge{index}"
        return (f"meas tran {name} trig v({node(measure.related)}) val={half:.6g} {edge}=1 {start} "
                f"targ v({node(measure.output)}) val={half:.6g} {measure.direction}=1 {start}")

    def charge(self, name, kind, source, index, end):
        """A source's charge from the segment's edge to end, and its steady current before and after.

        The steady currents are averages over the last quarter of each segment, because trapezoidal
        integration rings from point to point in the current of an ideal source."""
        self.line(f"meas tran {name}_{kind} integ i({source}) from=$&edge{index} to=$&{end}")
        self.line(f"meas tran {name}_{kind}0 avg i({source}) from=$&steady{index} to=$&edge{index}")
        self.line(f"meas tran {name}_{kind}1 avg i({source}) from=$&steady{index + 1} to=$&edge{index + 1}")

    # the whole deck

    def starts(self):
        """Each pilot's first window: the largest load taken to VDD/2 by the on-current of the output's path.

        The on-current is the current into the output held at VDD/2 in the state after each measured edge,
        and the slowest edge of the experiments cut from one input sequence sets the start of them all."""
        charge = self.settings.loads[-1] * self.vdd * self.settings.delay_share
        self.line("let refused = 0")
        for experiment in self.timed:
            tag = f"p{experiment.index}"
            start = f"{tag}_start"
            self.kept.append(start)
            self.line(f"let {start} = 0")
            currents = []
            for index, segment in enumerate(experiment.segments, start=1):
                measure = segment.measure
                if not measure or measure.kind != "delay":
                    continue
                point = Point(f"{tag}_{index}", segment.levels, {measure.output: self.settings.delay_share},
                              f"pilot start of {experiment.family}, {measure.output} {measure.direction} "
                              f"with {when(segment.levels)}")
                self.operating_point(point)
                current = f"{tag}_{index}_on"
                sign = "" if measure.direction == "rise" else "-"
                self.kept.append(current)
                currents.append(current)
                self.line(f"let {current} = {sign}i(vm_{node(measure.output)})")
                self.line(f"if {current} gt 0")
                self.line(f"let pick = {charge:.6g} / {current}")
                self.line(f"if pick gt {start}")
                self.line(f"let {start} = pick")
                self.line("end")
                self.line("else")
                self.line("let refused = 1")
                self.line("end")
            if currents:
                self.line(f"print {' '.join(currents)}")
            self.level(experiment)
        # a slow inner node shows in no output current, so each edge starts from the slowest of its sequence
        for sequence in sorted({experiment.sequence for experiment in self.timed}):
            members = [f"p{experiment.index}_start" for experiment in self.timed if experiment.sequence == sequence]
            if len(members) > 1:
                self.maximum(f"q{sequence}_start", members)
                for member in members:
                    self.line(f"let {member} = q{sequence}_start")
        self.line(f"print {' '.join(f'p{experiment.index}_start' for experiment in self.timed)}")
        self.reset_clamps()
        # a path that drives no current has no start, and collect names it
        self.line("if refused gt 0")
        self.line("quit")
        self.line("end")

    def level(self, experiment):
        """The level that a driven output settles at after the experiment's edge, with every clamp off."""
        segment = experiment.segments[0]
        measure = segment.measure
        if measure.kind != "delay":
            return
        tag = f"p{experiment.index}"
        self.operating_point(Point(f"{tag}_free", segment.levels, {},
                                   f"settled level of {measure.output} with {when(segment.levels)}"))
        self.kept.append(f"{tag}_level")
        self.line(f"let {tag}_level = v({node(measure.output)})")
        self.line(f"print {tag}_level")

    def pilot(self, experiment):
        tag = f"p{experiment.index}"
        self.line(f"* pilot {experiment.index}: {experiment.family} from {when(experiment.initial) or 'no side input'}")
        self.line(f"let w = {tag}_start")
        self.line("let doubling = 0")
        self.line("let crossed = 0")
        self.line(f"while doubling le {self.settings.pilot_doublings}")
        self.line("let ramp = w / 100")
        self.line(f"let gpull = {self.settings.loads[-1]:.6g} / (2 * w)")
        self.run(experiment, self.settings.loads[-1])
        condition = self.settle(f"loop{experiment.index}", experiment)
        self.line(f"if {condition}")
        self.line("let crossed = 1")
        self.line("break")
        self.line("end")
        self.line("let w = w * 2")
        self.line("let doubling = doubling + 1")
        self.line("end")
        self.line(f"let {tag}_window = w")
        self.line(f"let {tag}_crossed = crossed")
        self.line(f"let {tag}_doublings = doubling")
        self.line(f"print {tag}_window {tag}_crossed {tag}_doublings")
        self.line("if crossed eq 0")
        self.line("quit")
        self.line("end")
        self.edges(tag, experiment, ())
        self.maximum(f"{tag}_slew", [f"{tag}_{index}_t" for index, segment in enumerate(experiment.segments, start=1)
                                     if segment.measure and segment.measure.kind == "delay"])
        self.kept += [f"{tag}_window", f"{tag}_crossed", f"{tag}_doublings"]

    def maximum(self, name, vectors):
        """A kept vector set to the largest of others, and printed."""
        self.kept.append(name)
        self.line(f"let {name} = 0")
        for vector in vectors:
            self.line(f"let pick = {vector}")
            self.line(f"if pick gt {name}")
            self.line(f"let {name} = pick")
            self.line("end")
        self.line(f"print {name}")

    def grid(self, experiment):
        slews, loads = self.settings.grid(self.corner.name)
        family = f"f{self.families.index(experiment.family)}"
        tag = f"p{experiment.index}"
        span = self.settings.slew_high - self.settings.slew_low
        self.line(f"* grid {experiment.index}")
        self.line(f"let gpull = {self.settings.loads[-1]:.6g} / (2 * {tag}_window)")
        if not timed(experiment):
            # a pin's charge is taken at the fastest slew and the least load alone
            slews, loads = slews[:1], loads[:1]
        bounds = [f"ramp / {STEPS_PER_RAMP}"]
        # a fast output edge in a long window is otherwise crossed in one step; a disable edge has no transition
        if delay_segment(experiment) is not None:
            bounds.append(f"{tag}_slew / {STEPS_PER_SLEW}")
        for slew in slews:
            for load in loads:
                self.line(f"let ramp = {family}_slew * {self.settings.slew_factors[slew]:.6g} / {span:.6g}")
                self.line(f"let w = {tag}_window + ramp")
                self.run(experiment, self.settings.loads[load], bounds)
                point = f"g{experiment.index}_{slew}{load}"
                self.refine(point, experiment)
                self.settle(point, experiment)
                self.edges(point, experiment, ("energy", "charge"))

    def leakage(self, points):
        """DC points at the leakage options, then the repeats at the check's gmin."""
        self.line("* leakage")
        self.line(f"option {self.settings.leakage_options}")
        repeats = [point for point in points if point.repeat]
        for point in [point for point in points if not point.repeat]:
            self._leakage_point(point)
        if repeats:
            self.line(f"option {self.settings.gmin_check}")
            for point in repeats:
                self._leakage_point(point)

    def _leakage_point(self, point):
        self.operating_point(point)
        names = []
        for pin in self.cell.supplies:
            if pin.use == "power":
                names.append(point.figure(node(pin.name)))
                self.line(f"let {names[-1]} = i(vs_{node(pin.name)})")
        for output in point.holds:
            names += [point.figure(f"i{node(output)}"), point.figure(f"v{node(output)}")]
            self.line(f"let {names[-2]} = i(vm_{node(output)})")
            self.line(f"let {names[-1]} = v({node(output)})")
        self.line(f"print {' '.join(names)}")

    def text(self, points):
        self.starts()
        for experiment in self.timed:
            self.pilot(experiment)
        for number, family in enumerate(self.families):
            members = [experiment for experiment in self.timed if experiment.family == family]
            self.maximum(f"f{number}_slew", [f"p{experiment.index}_slew" for experiment in members])
            self.maximum(f"f{number}_window", [f"p{experiment.index}_window" for experiment in members])
        for experiment in self.experiments:
            if not timed(experiment):
                tag = f"p{experiment.index}"
                self.kept.append(f"{tag}_window")
                self.line(f"let {tag}_window = f{self.families.index(experiment.family)}_window")
        for experiment in self.experiments:
            self.grid(experiment)
        self.leakage(points)
        return self.deck("pilots, grids and leakage")

    def deck(self, title, instances=1):
        return self._circuit(title, instances) + [".control", "set noaskquit"] + \
            [f"let {name} = 0" for name in self.kept] + self.lines + [".endc", ".end"]

    def _circuit(self, title, instances):
        cell, corner = self.cell, self.corner
        lines = [f"* {cell.name} at {corner.name}: {title}, written by characterize",
                 f'.lib "{corner.models}" {corner.process}',
                 f".temp {corner.temp:g}",
                 f".option {self.transient_options}",
                 f'.include "{cell.netlist.resolve()}"']
        for pin in cell.supplies:
            level = self.vdd if pin.use == "power" else 0.0
            lines.append(f"vs_{node(pin.name)} {node(pin.name)} 0 {level:g}")
        for pin in cell.inputs:
            lines.append(f"vi_{node(pin)} {node(pin)} 0 dc 0 pwl(0 0 1 0)")
        for output in cell.outputs:
            lines.append(f"cl_{node(output)} {node(output)} 0 {self.settings.loads[0]:.6g}")
        for output in self.clamped:
            name = node(output)
            # a current of g (v - target) that is exactly zero while g is
            lines += [f"b_{name} {name} m_{name} i=v(g_{name})*(v({name})-v(t_{name}))",
                      f"vm_{name} m_{name} 0 0",
                      f"vg_{name} g_{name} 0 dc 0 pwl(0 0 1 0)",
                      f"vt_{name} t_{name} 0 dc 0 pwl(0 0 1 0)"]
        ports = " ".join(node(port) for port in cell.ports)
        if instances == 1:
            lines.append(f"xdut {ports} {cell.name}")
        else:
            # ngspice ignores m on a subcircuit, so every instance is written out
            lines += [f"xdut{number} {ports} {cell.name}" for number in range(instances)]
        return lines


def write(cell, corner, settings):
    """The cell's deck, its experiments, and the leakage points it measures."""
    found = experiments(cell)
    if len(max((experiment.segments for experiment in found), key=len, default=[])) > MAX_SEGMENTS:
        raise ValueError("an experiment has too many segments")
    points = leakage_points(cell, settings, corner)
    writer = Writer(cell, corner, settings, found)
    text = "\n".join(writer.text(points)) + "\n"
    return found, points, text, writer.points


def parallel(cell, corner, settings, points, instances):
    """Leakage points again on instances copies of the cell in parallel, to lift a small current above
    the solver's resolution."""
    writer = Writer(cell, corner, settings, [])
    writer.leakage(points)
    text = "\n".join(writer.deck(f"leakage on {instances} instances in parallel", instances)) + "\n"
    return text, writer.points
