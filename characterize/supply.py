"""Lowest working supply of each cell at every corner: VDD stepped down in one ngspice run a cell and corner."""

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from characterize import library, ngspice
from characterize.deck import node
from characterize.logic import when

GENERATOR = "characterize.supply (python -m characterize.supply)"


class SupplyError(Exception):
    pass


@dataclass
class Search:
    step: float             # V
    floor: float            # V, the lowest supply tried
    delays: float           # the judging window, in delays at the same supply
    share: float            # of VDD, the most an output may lie from its rail
    load: float             # F on every output
    next_slot: float        # a step's slot, in delays of the step above
    doublings: int          # slot doublings at one supply, at most
    options: str
    transfer_options: str   # after the transients' own, for the transfer curve


def search_settings(path):
    table = library._toml(path)
    supply = table.get("supply")
    if supply is None:
        raise SupplyError(f"{path}: no [supply] table")
    try:
        found = Search(step=supply["step_v"], floor=supply["floor_v"], delays=supply["window_delays"],
                       share=supply["level_share"], load=supply["load_ff"] * 1e-15,
                       next_slot=supply["next_slot_delays"], doublings=int(supply["slot_doublings"]),
                       options=table["spice"]["options"], transfer_options=supply["transfer_options"])
    except KeyError as error:
        raise SupplyError(f"{path}: no {error.args[0]}") from None
    if found.step <= 0 or found.floor <= 0 or found.delays <= 0 or not 0 < found.share < 0.5:
        raise SupplyError(f"{path}: step_v, floor_v and window_delays must be positive, and level_share "
                          "between 0 and 0.5")
    if found.next_slot < found.delays or found.doublings < 1:
        raise SupplyError(f"{path}: next_slot_delays must be at least window_delays, with a doubling or more")
    return found


def supplies(vdd, search):
    """The corner's own supply, then each step below it down to the floor."""
    count = int(round((vdd - search.floor) / search.step))
    if count < 1:
        raise SupplyError(f"the floor of {search.floor:g} V is not below the supply of {vdd:g} V")
    return [round(vdd - number * search.step, 6) for number in range(count + 1)]


# input vectors

@dataclass
class Vector:
    """One input state after an edge, and what every output should then show."""
    number: int
    state: dict
    changed: str                    # the input whose edge starts this vector
    expected: dict                  # output: 0 or 1, or None while disabled
    timed: dict = field(default_factory=dict)     # output: rise or fall, for each driven output that moves


def vectors(cell):
    """Every input state in Gray order and back again, so that each step between neighbours is taken in
    both directions and every driven output edge on the way is timed.

    The first state is the operating point that the run starts from."""
    inputs = cell.inputs
    if not inputs:
        raise SupplyError(f"{cell.name} has no input to step")
    if len(inputs) > 4:
        raise SupplyError(f"{cell.name} has {len(inputs)} inputs; the search steps through at most 4")
    order = []
    for number in range(2 ** len(inputs)):
        gray = number ^ (number >> 1)
        order.append({name: (gray >> (len(inputs) - 1 - place)) & 1 for place, name in enumerate(inputs)})
    order += order[-2::-1]

    def outputs(state):
        found = {}
        for name in cell.outputs:
            pin = cell.pins[name]
            found[name] = None if pin.three_state and pin.three_state(state) else pin.function(state)
        return found

    found = []
    for number in range(1, len(order)):
        before, after = outputs(order[number - 1]), outputs(order[number])
        changed = [name for name in inputs if order[number][name] != order[number - 1][name]]
        vector = Vector(number, order[number], changed[0], after)
        for name, value in after.items():
            if value is not None and before[name] is not None and value != before[name]:
                vector.timed[name] = "rise" if value else "fall"
        found.append(vector)
    if not any(vector.timed for vector in found):
        raise SupplyError(f"{cell.name} has no driven output edge to time the window by")
    return found


# the deck

class Writer:
    def __init__(self, cell, corner, search, netlist, start, dc=False):
        self.cell, self.corner, self.search = cell, corner, search
        self.netlist, self.start, self.dc = netlist, start, dc
        self.vectors = vectors(cell)
        self.steps = supplies(corner.vdd, search)
        self.kept = ["slot", "ramp", "stop", "tries", "going", "crossed", "delay", "window", "pick", "tstop", "tmax"]
        self.kept += [f"t{vector.number}" for vector in self.vectors]
        self.kept += [f"j{vector.number}" for vector in self.vectors]
        self.lines = []
        self.points = {}
        if dc and (len(cell.inputs) != 1 or len(cell.outputs) != 1):
            raise SupplyError(f"{cell.name}: the transfer curve needs one input and one output")

    def line(self, text):
        self.lines.append(text)

    def circuit(self):
        cell, corner = self.cell, self.corner
        count = len(self.vectors)
        lines = [f"* {cell.name} at {corner.name}: lowest working supply, written by characterize.supply",
                 f'.lib "{corner.models}" {corner.process}', f".temp {corner.temp:g}",
                 f".option {library.merged_options(self.search.options, cell.options)}",
                 f'.include "{Path(self.netlist).resolve()}"',
                 f".param vsupply={corner.vdd:g} slot=1e-9 ramp=1e-11"]
        for pin in cell.supplies:
            lines.append(f"vs_{node(pin.name)} {node(pin.name)} 0 {'{vsupply}' if pin.use == 'power' else 0}")
        first = {name: value for name, value in self.vectors[-1].state.items()}
        for pin in cell.inputs:
            level = first[pin]
            points = [f"0 {self.level(level)}"]
            for vector in self.vectors:
                if vector.changed == pin:
                    points += [f"{{{vector.number}*slot}} {self.level(level)}",
                               f"{{{vector.number}*slot+ramp}} {self.level(1 - level)}"]
                    level = 1 - level
            lines.append(f"vi_{node(pin)} {node(pin)} 0 dc {self.level(first[pin])} pwl({' '.join(points)})")
        for output in cell.outputs:
            lines.append(f"cl_{node(output)} {node(output)} 0 {self.search.load:.6g}")
        # Each output starts from its own level in the first state. Without a guess the transfer curve's
        # first point at ss_n40C and 0.16 V needed gmin stepping.
        for output, value in self.vectors[-1].expected.items():
            if value is not None:
                lines.append(f".nodeset v({node(output)})={self.level(value)}")
        lines.append(f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}")
        lines.append(f"* {count} vectors, each a slot long, then one slot more")
        return lines

    @staticmethod
    def level(value):
        return "{vsupply}" if value else "0"

    def step(self, number, vdd):
        """One supply: the slot doubles until every timed output crosses and the window fits in a slot."""
        half = vdd / 2
        tag = f"s{number}"
        self.points[tag] = f"the supply of {vdd:g} V"
        self.line(f"* {vdd:g} V")
        self.line("if stop eq 0")
        self.line(f"echo point {tag}")
        self.line(f"alterparam vsupply = {vdd:g}")
        self.line("let tries = 0")
        self.line("let going = 1")
        self.line("while going eq 1")
        self.line("alterparam slot = $&slot")
        self.line("alterparam ramp = $&ramp")
        self.line("reset")
        # a little past the last slot, so that its end can be read
        self.line(f"let tstop = {len(self.vectors) + 1.01:g} * slot")
        self.line("let tmax = slot / 100")
        self.line("tran $&tmax $&tstop 0 $&tmax")

        # every timed output past half its swing by the end of its slot
        self.line("let crossed = 1")
        for vector in self.vectors:
            self.line(f"let t{vector.number} = {vector.number} * slot")
            self.line(f"let j{vector.number} = {vector.number + 1} * slot")
            for output, direction in vector.timed.items():
                name = f"e{vector.number}_{self.cell.outputs.index(output)}"
                self.line(f"meas tran {name} find v({node(output)}) at=$&j{vector.number}")
                sense = "lt" if direction == "rise" else "gt"
                self.line(f"if {name} {sense} {half:.6g}")
                self.line("let crossed = 0")
                self.line("end")

        self.line("if crossed eq 1")
        self.line("let delay = 0")
        for vector in self.vectors:
            for output, direction in vector.timed.items():
                name = f"d{vector.number}_{self.cell.outputs.index(output)}"
                edge = "rise" if vector.state[vector.changed] else "fall"
                self.line(f"meas tran {name} trig v({node(vector.changed)}) val={half:.6g} td=$&t{vector.number} "
                          f"{edge}=1 targ v({node(output)}) val={half:.6g} td=$&t{vector.number} {direction}=1")
                self.line(f"let pick = {name}")
                self.line("if pick gt delay")
                self.line("let delay = pick")
                self.line("end")
        self.line(f"let window = {self.search.delays:g} * delay")
        self.line("if window le slot")
        self.line("let going = 0")
        names = [f"{tag}_slot", f"{tag}_ramp", f"{tag}_tries", f"{tag}_delay"]
        self.line(f"let {tag}_slot = slot")
        self.line(f"let {tag}_ramp = ramp")
        self.line(f"let {tag}_tries = tries")
        self.line(f"let {tag}_delay = delay")
        for vector in self.vectors:
            for index, output in enumerate(self.cell.outputs):
                if vector.expected[output] is None:
                    continue
                name = f"{tag}_l{vector.number}_{index}"
                self.line(f"let pick = t{vector.number} + window")
                self.line(f"meas tran {name} find v({node(output)}) at=$&pick")
        self.line(f"print {' '.join(names)}")
        self.line(f"let ramp = delay")
        self.line(f"let slot = {self.search.next_slot:g} * delay")
        self.line("end")
        self.line("end")

        # too slow at this slot: double it, a limited number of times
        self.line("if going eq 1")
        self.line("let tries = tries + 1")
        self.line(f"if tries gt {self.search.doublings}")
        self.line("let going = 0")
        self.line("let stop = 1")
        self.line(f"let {tag}_stuck = slot")
        self.line(f"print {tag}_stuck")
        self.line("else")
        self.line("let slot = slot * 2")
        self.line("end")
        self.line("end")
        self.line("end")
        self.line("echo point done")
        self.line("end")

    def transfer(self, number, vdd):
        """The DC transfer curve at one supply: its greatest gain and the output at each end."""
        tag = f"s{number}"
        pin, output = self.cell.inputs[0], node(self.cell.outputs[0])
        self.points[f"{tag}_dc"] = f"the transfer curve at {vdd:g} V"
        self.line(f"echo point {tag}_dc")
        self.line(f"alterparam vsupply = {vdd:g}")
        self.line("reset")
        self.line(f"option {self.search.transfer_options}")
        self.line(f"dc vi_{node(pin)} 0 {vdd:g} {vdd / 200:.6g}")
        self.line(f"let {tag}_gain = vecmax(abs(deriv(v({output}))))")
        self.line(f"let {tag}_low = v({output})[0]")
        self.line(f"let {tag}_high = v({output})[length(v({output})) - 1]")
        self.line(f"print {tag}_gain {tag}_low {tag}_high")
        self.line("echo point done")

    def text(self):
        slot, ramp = self.start
        for number, vdd in enumerate(self.steps):
            self.step(number, vdd)
        if self.dc:
            for number, vdd in enumerate(self.steps):
                self.transfer(number, vdd)
        head = [".control", "set noaskquit"] + [f"let {name} = 0" for name in self.kept]
        head += [f"let slot = {slot:.6g}", f"let ramp = {ramp:.6g}"]
        return "\n".join(self.circuit() + head + self.lines + [".endc", ".end"]) + "\n"


def start(cell, corner):
    """The first slot is the cell's greatest pilot window at the corner, and the first ramp a fiftieth of it."""
    windows = [by_corner[corner.name] for by_corner in cell.windows.values() if corner.name in by_corner]
    if not windows or len(windows) != len(cell.windows):
        raise SupplyError(f"{cell.card}: no pilot window of every arc at {corner.name}; characterise the cell first")
    slot = max(windows) * 1e-9
    return slot, slot / 50


# reading and judging

@dataclass
class Step:
    vdd: float
    works: bool
    why: str = ""                   # what failed
    delay: float = None             # s
    slot: float = None              # s
    levels: dict = field(default_factory=dict)     # (vector, output): V


@dataclass
class Corner:
    """The search at one corner: the lowest supply that works, None when the corner's own fails."""
    name: str
    steps: list
    lowest: float
    failure: Step
    transfer: float = None          # the transfer curve's lowest supply, where it was run
    transfer_failure: str = ""


def read_steps(cell, steps, figures, search, where, troubled=None):
    """Each supply's verdict, up to the last one the run reached.

    troubled maps a step to the log line that showed its operating point needing gmin or source stepping
    or a transient op; such a supply fails, because its figures cannot be trusted."""
    troubled = troubled or {}
    found = []
    for number, vdd in enumerate(steps):
        tag = f"s{number}"
        if number in troubled:
            found.append(Step(vdd, False, f"its operating point needed help ({troubled[number].strip()})"))
            break
        if f"{tag}_stuck" in figures:
            found.append(Step(vdd, False, f"an output does not cross half its swing within "
                                          f"{search.doublings} doublings of the slot, at last "
                                          f"{figures[f'{tag}_stuck'] * 1e9:.4g} ns"))
            break
        if f"{tag}_delay" not in figures:
            raise SupplyError(f"{where}: the run printed nothing whole at {vdd:g} V")
        step = Step(vdd, True, delay=figures[f"{tag}_delay"], slot=figures[f"{tag}_slot"])
        if step.delay <= 0:
            raise SupplyError(f"{where}: a delay of {step.delay:g} s at {vdd:g} V")
        for vector in vectors(cell):
            for index, output in enumerate(cell.outputs):
                expected = vector.expected[output]
                if expected is None:
                    continue
                name = f"{tag}_l{vector.number}_{index}"
                if name not in figures:
                    raise SupplyError(f"{where}: the run printed no {name}")
                level = figures[name]
                step.levels[(vector.number, output)] = level
                distance = abs(level - expected * vdd)
                if distance > search.share * vdd and step.works:
                    step.works = False
                    step.why = (f"{output} with {when(vector.state)} is {level * 1e3:.1f} mV, "
                                f"{distance * 1e3:.1f} mV from its rail against {search.share * vdd * 1e3:.1f} mV, "
                                f"{search.delays:g} delays ({search.delays * step.delay * 1e9:.4g} ns) after the edge")
        found.append(step)
    return found


def lowest(name, steps):
    """The supply above the first one that fails; a supply below it that works again is not counted."""
    for number, step in enumerate(steps):
        if not step.works:
            return Corner(name, steps[:number + 1], steps[number - 1].vdd if number else None, step)
    raise SupplyError(f"{name}: the cell still works at {steps[-1].vdd:g} V, the search's floor; lower floor_v")


def read_transfer(steps, figures, search, where, troubled=None):
    """The transfer curve's verdict at each supply: a gain above 1 and both ends within the share of a rail.

    A supply whose curve needed gmin or source stepping or a transient op fails, as in read_steps."""
    troubled = troubled or {}
    for number, vdd in enumerate(steps):
        tag = f"s{number}"
        if number in troubled:
            return (steps[number - 1] if number else None), \
                f"at {vdd:g} V its operating point needed help ({troubled[number].strip()})"
        missing = [key for key in ("gain", "low", "high") if f"{tag}_{key}" not in figures]
        if missing:
            raise SupplyError(f"{where}: the run printed no {tag}_{missing[0]}")
        gain, low, high = (figures[f"{tag}_{key}"] for key in ("gain", "low", "high"))
        why = []
        if gain <= 1:
            why.append(f"its greatest gain is {gain:.3g}")
        if min(low, vdd - low) > search.share * vdd or min(high, vdd - high) > search.share * vdd:
            why.append(f"its ends are {low * 1e3:.1f} and {high * 1e3:.1f} mV")
        # an inverting and a following curve are both judged by their ends
        if abs(low - high) < (1 - 2 * search.share) * vdd:
            why.append("its ends do not span the rails")
        if why:
            return (steps[number - 1] if number else None), f"at {vdd:g} V " + " and ".join(why)
    raise SupplyError(f"{where}: the transfer curve still works at {steps[-1]:g} V, the search's floor")


def highest(corners):
    """The corner that sets a cell's figure: one that fails at its own supply, else the highest lowest supply.

    corners is a list of Corner; a tie goes to the first in the list."""
    if not corners:
        raise SupplyError("no corner to pick from")
    failing = [corner for corner in corners if corner.lowest is None]
    if failing:
        return failing[0]
    return max(corners, key=lambda corner: corner.lowest)


# runs

def troubled_steps(text, points, source):
    """The first line of trouble at each supply below the corner's own, for the transients and the transfer
    curve apart; trouble anywhere else is an error."""
    steps, curves = {}, {}
    for tag, line in ngspice.troubled(text):
        match = re.fullmatch(r"s(\d+)(_dc)?", tag or "")
        if not match or int(match.group(1)) == 0:
            where = points.get(tag, tag) if tag else None
            at = f" at the operating point of {where}" if where else ""
            raise ngspice.SimulationError(f"{line.strip()}{at} ({source})")
        (curves if match.group(2) else steps).setdefault(int(match.group(1)), line)
    return steps, curves


def search_corner(task):
    cell, corner, search, runs, dc = task
    where = f"{cell.name} at {corner.name}"
    try:
        writer = Writer(cell, corner, search, cell.netlist, start(cell, corner), dc)
        text, log = ngspice.run_log(writer.text(), Path(runs) / cell.name / corner.name, corner.models,
                                    name="supply")
        steps, curves = troubled_steps(text, writer.points, log)
        figures = ngspice.figures(ngspice.without(text, [f"s{number}" for number in steps] +
                                                  [f"s{number}_dc" for number in curves]), log)
        result = lowest(corner.name, read_steps(cell, writer.steps, figures, search, where, steps))
        if dc:
            result.transfer, result.transfer_failure = read_transfer(writer.steps, figures, search, where, curves)
        return cell.name, result
    except ngspice.SimulationError as error:
        raise SupplyError(f"{where}: {error}") from None
    except SupplyError as error:
        raise SupplyError(str(error) if str(error).startswith(cell.name) else f"{where}: {error}") from None


def figure(value):
    return "fails" if value is None else f"{value:.2f}"


def report(results, order):
    """A TOML record and a text table of every cell."""
    lines = [f"# lowest working supply in V per cell and corner, written by {GENERATOR}"]
    table = []
    for name in sorted(results):
        corners = [results[name][corner] for corner in order if corner in results[name]]
        top = highest(corners)
        lines += ["", f"[{name}]", f'corner = "{top.name}"']
        lines.append(f"highest_v = {top.lowest:.2f}" if top.lowest is not None else "fails = true")
        for corner in corners:
            lines += ["", f'[{name}."{corner.name}"]']
            if corner.lowest is not None:
                lines.append(f"lowest_v = {corner.lowest:.2f}")
            lines += [f"failing_v = {corner.failure.vdd:.2f}", f'reason = "{corner.failure.why}"']
            if corner.transfer is not None or corner.transfer_failure:
                if corner.transfer is not None:
                    lines.append(f"transfer_v = {corner.transfer:.2f}")
                lines.append(f'transfer_reason = "{corner.transfer_failure}"')
            table.append(f"{name:<16} {corner.name:<14} {figure(corner.lowest):>6}  "
                         f"{figure(corner.transfer) if corner.transfer_failure else '':>8}  {corner.failure.why}")
        table.append(f"{name:<16} {'highest':<14} {figure(top.lowest):>6}  at {top.name}")
    header = f"{'cell':<16} {'corner':<14} {'lowest':>6}  {'transfer':>8}  first failure"
    return "\n".join(lines) + "\n", "\n".join([header] + table) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterize.supply", description=__doc__)
    parser.add_argument("--settings", required=True)
    parser.add_argument("--cards", required=True, help="folder of CELL/card.toml with the pilot windows")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--cells", required=True, nargs="+")
    parser.add_argument("--transfer", nargs="*", default=[], help="cells also searched by their DC transfer curve")
    parser.add_argument("--corners", nargs="+", help="a subset of the configuration's corners")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except (SupplyError, library.SetupError, ngspice.SimulationError) as error:
        sys.stderr.write(f"characterize.supply: {error}\n")
        return 1


def run(arguments):
    search = search_settings(arguments.settings)
    corners = library.chosen(library.settings(arguments.settings).config, arguments.corners)
    unknown = set(arguments.transfer) - set(arguments.cells)
    if unknown:
        raise SupplyError(f"--transfer names {', '.join(sorted(unknown))}, which is not among --cells")

    cells = []
    for name in arguments.cells:
        cell = library.cell(Path(arguments.cards) / name / "card.toml",
                            Path(arguments.netlists) / f"{name}.spice")
        if not cell.logic:
            raise SupplyError(f"{name} has no output to judge")
        cells.append(cell)

    out = Path(arguments.out)
    tasks = [(cell, corner, search, out / "runs", cell.name in arguments.transfer)
             for cell in cells for corner in corners]
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [(task, pool.submit(search_corner, task)) for task in tasks]
        for task, future in futures:
            try:
                name, result = future.result()
                results.setdefault(name, {})[result.name] = result
            except SupplyError as error:
                failures.append(str(error))
    if failures:
        raise SupplyError("\n".join(failures))

    record, table = report(results, [corner.name for corner in corners])
    out.mkdir(parents=True, exist_ok=True)
    (out / "lowest.toml").write_text(record)
    (out / "lowest.txt").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
