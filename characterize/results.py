"""Tables, capacitances and leakage of one cell and corner, from the figures its deck printed."""

from dataclasses import dataclass, field

from characterize import deck
from characterize.logic import states, when


class ResultError(Exception):
    pass


@dataclass
class Unswitched:
    """A cell and corner whose pilot never crossed within its limit, or whose operating point needed help."""
    cell: str
    corner: str
    arc: str = ""           # the pilot's family
    doublings: int = 0
    window: float = 0.0     # s, the last window tried
    trouble: str = ""       # the log's line, for an operating point that needed stepping or a transient op


class NoCrossing(ResultError):
    def __init__(self, message, record):
        super().__init__(message)
        self.record = record


@dataclass
class Table:
    slews: list         # s, 20% to 80% of the input edge
    loads: list         # F
    values: list        # [slew][load]


@dataclass
class ArcResult:
    arc: object
    tables: dict = field(default_factory=dict)     # cell_rise, rise_transition, rise_power, ...
    states: dict = field(default_factory=dict)     # table name: side state picked at each point


@dataclass
class Reading:
    """One leakage point: the power of the supplies alone, and of every source with the holds."""
    supply: float           # W
    total: float            # W
    instances: int = 1


@dataclass
class CellResult:
    cell: object
    corner: object
    arcs: list
    capacitance: dict       # pin: (rise, fall) in F
    leakage: list           # (state, W)
    windows: dict           # family: s
    gmin: tuple = None      # (W at the project's gmin, W at the check's, relative difference)
    parallel: dict = field(default_factory=dict)    # what: instances, for points measured in parallel
    sides: dict = field(default_factory=dict)       # input: (side state of its rise, of its fall)


def slowest(candidates):
    """The key with the longest delay; equal delays go to the first key in sorted order."""
    if not candidates:
        raise ResultError("no candidate to pick from")
    return max(sorted(candidates, key=lambda pair: pair[0]), key=lambda pair: pair[1])[0]


def _figure(figures, name, where):
    if name not in figures:
        raise ResultError(f"{where}: ngspice printed no {name}")
    return figures[name]


def operating_points(cell, corner, points, figures, instances=1):
    """Each leakage point's powers, divided by the instances that it was measured on.

    The supplies' power at VDD and each hold's at its node's voltage are booked, and the input sources' is
    not."""
    where = f"{cell.name} at {corner.name}"
    powers = [pin.name.lower() for pin in cell.supplies if pin.use == "power"]
    found = {}
    for point in points:
        supply = sum(-corner.vdd * _figure(figures, point.figure(name), where) for name in powers)
        held = sum(-_figure(figures, point.figure(f"v{output.lower()}"), where) *
                   _figure(figures, point.figure(f"i{output.lower()}"), where) for output in point.holds)
        found[point.tag] = Reading(supply / instances, (supply + held) / instances, instances)
    return found


def repeat_difference(first, again):
    """How far a leakage figure moved when repeated at the check's gmin, as a share of the repeat."""
    return abs(first - again) / abs(again) if again else float("inf")


def step_judged(prefix, delay, coarse, step):
    """Refuses a grid point whose last transient still stepped long against its delay."""
    allowed = max(deck.DELAY_SLACK * abs(delay) / deck.STEPS_PER_DELAY, coarse / deck.FINEST)
    if not 0 < step <= allowed * (1 + 1e-6):
        raise ResultError(f"{prefix} stepped {step * 1e9:.4g} ns against a delay of {delay * 1e9:.4g} ns after "
                          f"{deck.REFINEMENTS} refinements")


def described(experiment):
    """An experiment's edge in words, for messages."""
    segment = experiment.segments[0]
    measure = segment.measure
    sense = "rises" if segment.levels[measure.related] else "falls"
    return f"{measure.output} after {measure.related} {sense} with {when(segment.levels)}"


def state_key(state):
    return tuple(sorted(state.items()))


def hold_key(holds):
    return tuple(sorted(holds.items()))


def pilots(cell, corner, settings, experiments, figures):
    """Each family's window, once every pilot has a start and has settled."""
    where = f"{cell.name} at {corner.name}"
    experiments = [experiment for experiment in experiments if deck.timed(experiment)]
    for experiment in experiments:
        tag = f"p{experiment.index}"
        for index, segment in enumerate(experiment.segments, start=1):
            measure = segment.measure
            if measure and measure.kind == "delay":
                current = _figure(figures, f"{tag}_{index}_on", where)
                if current <= 0:
                    raise ResultError(f"{where}: with {when(segment.levels)} the path to {measure.output} drives "
                                      f"{current:.3e} A toward its {measure.direction} at VDD/2, so the pilot of "
                                      f"{experiment.family} has no start")

    windows = {}
    for experiment in experiments:
        tag = f"p{experiment.index}"
        start = _figure(figures, f"{tag}_start", where)
        crossed = _figure(figures, f"{tag}_crossed", where)
        window = _figure(figures, f"{tag}_window", where)
        if crossed != 1:
            last = start * 2 ** settings.pilot_doublings
            raise NoCrossing(f"{where}: the pilot of {experiment.family} from {when(experiment.initial)} did not "
                             f"settle within {settings.pilot_doublings} doublings of {start * 1e9:.4g} ns "
                             f"(last window {last * 1e9:.4g} ns)",
                             Unswitched(cell.name, corner.name, experiment.family, settings.pilot_doublings, last))
        windows[experiment.family] = max(windows.get(experiment.family, 0.0), window)
    return windows


def collect(cell, corner, settings, experiments, figures, points, readings):
    where = f"{cell.name} at {corner.name}"
    vdd = corner.vdd
    arcs = cell.arcs()
    powers = [pin.name.lower() for pin in cell.supplies if pin.use == "power"]

    windows = pilots(cell, corner, settings, experiments, figures)

    # leakage by state, the larger of a disabled output's holds
    leakage = []
    supplied = {}
    repeated = {}
    for point in points:
        reading = readings[point.tag]
        if point.repeat:
            repeated.setdefault(state_key(point.state), []).append(reading.total)
            continue
        supplied[(state_key(point.state), hold_key(point.holds))] = reading.supply
    for state in states(cell.inputs):
        watts = max(readings[point.tag].total for point in points
                    if point.state == state and not point.repeat)
        if watts < 0:
            raise ResultError(f"{where}: negative leakage, {watts:.3e} W, with {when(state)}")
        leakage.append((state, watts))
    gmin = None
    if corner.name == settings.gmin_check_corner:
        again = max(repeated.get(state_key(leakage[0][0]), [None]) or [None])
        if again is None:
            raise ResultError(f"{where}: no leakage point repeated at {settings.gmin_check}")
        gmin = (leakage[0][1], again, repeat_difference(leakage[0][1], again))

    def supply_power(levels, clamps):
        """Supply power in a state, with each disabled output where its clamp left it."""
        key = state_key(levels)
        holds = [held for (state, held) in supplied if state == key]
        for held in holds:
            if all(clamps.get(output) == level for output, level in held):
                return supplied[(key, held)]
        return max(supplied[(key, held)] for held in holds)

    # grids
    slews, loads = settings.grid(corner.name)
    span = settings.slew_high - settings.slew_low
    families = sorted({experiment.family for experiment in experiments})
    family_slew = {family: _figure(figures, f"f{number}_slew", where) for number, family in enumerate(families)}

    def point(experiment, slew, load):
        return f"g{experiment.index}_{slew}{load}"

    def previous_levels(experiment, index):
        return experiment.segments[index - 2].levels if index > 1 else experiment.initial

    def previous_clamps(experiment, index):
        modes = experiment.segments[index - 2].clamps if index > 1 else experiment.initial_clamps
        return {output: mode[1] for output, mode in modes.items()}

    def timing(experiment, slew, prefix):
        """The ramp and length of a segment, and when its output crosses 50%, from the segment's start."""
        ramp = family_slew[experiment.family] * settings.slew_factors[slew] / span
        length = _figure(figures, f"p{experiment.index}_window", where) + 2 * ramp
        crossing = ramp * settings.delay_share + _figure(figures, f"{prefix}_d", where)
        return ramp, length, min(max(crossing, 0.0), length)

    def energy(experiment, index, slew, load):
        segment = experiment.segments[index - 1]
        prefix = f"{point(experiment, slew, load)}_{index}"
        supplied = sum(-vdd * _figure(figures, f"{prefix}_e_{name}", where) for name in powers)

        # the old state leaks until the output crosses, the new one after
        _, length, crossing = timing(experiment, slew, prefix)
        before = supply_power(previous_levels(experiment, index), previous_clamps(experiment, index))
        after = supply_power(segment.levels, {})
        supplied -= before * crossing + after * (length - crossing)
        if segment.measure.kind == "delay" and segment.measure.direction == "rise":
            swing = _figure(figures, f"{prefix}_v", where) - _figure(figures, f"{prefix}_v0", where)
            supplied -= settings.loads[load] * vdd * swing
        return supplied

    for experiment in experiments:
        index = deck.delay_segment(experiment)
        if index is None:
            continue
        for slew in slews:
            for load in loads:
                prefix = point(experiment, slew, load)
                step_judged(f"{where}: {prefix}", _figure(figures, f"{prefix}_{index}_d", where),
                            _figure(figures, f"{prefix}_coarse", where), _figure(figures, f"{prefix}_step", where))

    results = []
    for number, arc in enumerate(arcs):
        result = ArcResult(arc)
        candidates = {"rise": [], "fall": []}
        for experiment in experiments:
            for index, segment in enumerate(experiment.segments, start=1):
                if segment.measure and segment.measure.arc == number:
                    candidates[segment.measure.direction].append((experiment, index))
        for direction, found in candidates.items():
            if not found:
                continue
            family = found[0][0].family
            table_slews = [family_slew[family] * settings.slew_factors[slew] for slew in slews]
            table_loads = [settings.loads[load] for load in loads]
            names = {"delay": f"cell_{direction}", "slew": f"{direction}_transition",
                     "energy": f"{direction}_power"}
            if arc.kind == "three_state_disable":
                names = {"delay": f"cell_{direction}"}
            tables = {name: [] for name in names.values()}
            picked = []
            for slew in slews:
                rows = {name: [] for name in names.values()}
                picks = []
                for load in loads:
                    delays = []
                    for experiment, index in found:
                        prefix = f"{point(experiment, slew, load)}_{index}"
                        delays.append(((experiment.index, index), _figure(figures, f"{prefix}_d", where)))
                    key = slowest(delays)
                    experiment, index = next(pair for pair in found if (pair[0].index, pair[1]) == key)
                    prefix = f"{point(experiment, slew, load)}_{index}"
                    rows[names["delay"]].append(_figure(figures, f"{prefix}_d", where))
                    if "slew" in names:
                        rows[names["slew"]].append(_figure(figures, f"{prefix}_t", where))
                        rows[names["energy"]].append(energy(experiment, index, slew, load))
                        settled = _figure(figures, f"{prefix}_v", where)
                        level = _figure(figures, f"p{experiment.index}_level", where)
                        target = vdd if direction == "rise" else 0.0
                        if abs(level - target) > settings.settle_share * vdd:
                            raise ResultError(f"{where}: {described(experiment)} settles at {level * 1e3:.1f} mV, "
                                              f"not within {settings.settle_share:.0%} of {target:g} V")
                        if abs(settled - level) > settings.energy_share * vdd:
                            raise ResultError(f"{where}: {prefix} ends at {settled * 1e3:.2f} mV, not within "
                                              f"{settings.energy_share:.0%} of VDD of its settled "
                                              f"{level * 1e3:.2f} mV, so its energy is not all in its window")
                    picks.append(when(experiment.segments[index - 1].levels))
                for name in tables:
                    tables[name].append(rows[name])
                picked.append(picks)
            for name, values in tables.items():
                result.tables[name] = Table(table_slews, table_loads, values)
                result.states[name] = picked
        results.append(result)

    # pin capacitance, charge over swing at the fastest slew and the least load
    fastest, least = slews[0], loads[0]
    capacitance = {}

    def switched(experiment, index, kind):
        """Charge into a pin, less the steady current that flows through it before and after its switching.

        An input's window is its whole segment, because the charge of the next stage follows the output, and
        its steady current is taken to switch at the output's 50% crossing. A three-state output is stepped
        through the clamp and settles in picoseconds, so it leaks at its new level over the whole window."""
        prefix = f"{point(experiment, fastest, least)}_{index}"
        before, after = (_figure(figures, f"{prefix}_{kind}{end}", where) for end in (0, 1))
        if kind == "z":
            ramp = family_slew[experiment.family] * settings.slew_factors[fastest] / span
            steady = after * ramp * (1 + deck.SETTLE_AFTER_RAMP)
        else:
            _, length, crossing = timing(experiment, fastest, prefix)
            steady = before * crossing + after * (length - crossing)
        return -(_figure(figures, f"{prefix}_{kind}", where) - steady)

    sides = {}
    for pin in cell.inputs + [output for output in cell.outputs if cell.pins[output].three_state]:
        rises, falls = [], []
        for experiment in experiments:
            for index, segment in enumerate(experiment.segments, start=1):
                measure = segment.measure
                if not measure:
                    continue
                if measure.kind == "charge" and measure.output == pin:
                    charge = switched(experiment, index, "z")
                    held = settings.loads[least] * vdd
                    (rises if measure.direction == "rise" else falls).append(
                        ((charge - held if measure.direction == "rise" else -charge - held) / vdd, None))
                elif measure.kind != "charge" and measure.related == pin:
                    charge = switched(experiment, index, "c")
                    rising = segment.levels[pin] > previous_levels(experiment, index)[pin]
                    side = {name: level for name, level in segment.levels.items() if name != pin}
                    (rises if rising else falls).append(((charge if rising else -charge) / vdd, side))
        if not rises or not falls:
            raise ResultError(f"{where}: pin {pin} is never switched, so it has no capacitance")
        (rise, rise_side), (fall, fall_side) = (max(found, key=lambda item: item[0]) for found in (rises, falls))
        if isinstance(rise_side, dict):
            sides[pin] = (rise_side, fall_side)
        if rise <= 0 or fall <= 0:
            raise ResultError(f"{where}: pin {pin} takes {rise:.3e} F rising and {fall:.3e} F falling")
        capacitance[pin] = (rise, fall)

    parallel = {point.what: readings[point.tag].instances for point in points if readings[point.tag].instances > 1}
    return CellResult(cell, corner, results, capacitance, leakage, windows, gmin, parallel, sides)
