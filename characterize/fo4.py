"""FO4 chain bench: delay of each edge and energy a cycle along one path, in windows from the characteriser's pilots."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from characterize import library
from characterize.logic import LogicError, arcs

# At abstol 1e-18 A the kit inverter's FO4 run at tt stopped with "timestep too small" on its supply's
# branch. The switching currents here are nanoamperes, so the FO4 bench runs at 1e-15 A.
TRANSIENT = "gmin=1e-18 abstol=1e-15 chgtol=1e-18 reltol=1e-4 method=trap"

# FO4 half cycles in pilot windows, three stages deep; the steady currents that close each half
# must carry less than this share of a cycle's charge
SEGMENT = 4
SETTLED = 0.05
# a chain has switched once its output ends each half within this share of VDD of its rail
RAIL_SHARE = 0.1

FAMILY = "A>Y"
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class BenchError(Exception):
    pass


@dataclass
class TimingPath:
    """A related input and an output, with the other inputs at a side state in which the output follows."""
    family: str
    related: str
    output: str
    side: dict
    inverting: bool


@dataclass
class Chain:
    """A cell that drives copies of itself along one path: its name, port order and extracted netlist."""
    name: str
    ports: list
    netlist: Path
    path: TimingPath


def pick(candidates):
    """The side state with the fewest inputs high, and of those the first in counting order, with the inputs
    taken by name and the first most significant."""
    if not candidates:
        raise BenchError("no side state to pick from")
    return min(candidates, key=lambda state: (sum(state.values()), [state[name] for name in sorted(state)]))


def timing_path(name, family, inputs, outputs):
    """One path of a cell; outputs maps each output to its function and three-state function (or None)."""
    related, mark, output = family.partition(">")
    if not mark or not related or not output:
        raise BenchError(f"{name}: the path '{family}' is not written INPUT>OUTPUT")
    if related not in inputs:
        raise BenchError(f"{name}: the path {family} starts at {related}, which is not an input of the cell")
    if output not in outputs:
        raise BenchError(f"{name}: the path {family} ends at {output}, which is not an output of the cell")
    try:
        found = [arc for arc in arcs(inputs, {output: outputs[output]})
                 if arc.kind == "combinational" and arc.related == related]
    except LogicError as error:
        raise BenchError(f"{name}: {error}") from None
    if not found:
        raise BenchError(f"{name}: {output} does not follow {related} in any side state")
    edges = found[0].edges
    side = pick([edge.state for edge in edges])
    rising = next(edge for edge in edges if edge.state == side and edge.level == 1)
    return TimingPath(family, related, output, side, rising.direction == "fall")


def card_path(card, family):
    """One path of the cell on a card."""
    try:
        cell = library.cell(card)
    except library.SetupError as error:
        raise BenchError(str(error)) from None
    outputs = {output: (cell.pins[output].function, cell.pins[output].three_state) for output in cell.outputs}
    return cell, timing_path(cell.name, family, cell.inputs, outputs)


def chain(name, card, netlist, family=FAMILY):
    cell, path = card_path(card, family)
    if cell.name != name:
        raise BenchError(f"{card}: the card is of {cell.name}, not {name}")
    if not Path(netlist).is_file():
        raise BenchError(f"{name}: no netlist at {netlist}")
    return Chain(name, cell.ports, Path(netlist), path)


def window(card, corner, family=FAMILY):
    """The pilot window of one arc and corner from a card that the characteriser wrote, in s."""
    try:
        return tomllib.loads(Path(card).read_text())["window"][family][corner] * 1e-9
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{card}: {error}") from None
    except KeyError:
        raise BenchError(f"{card}: no pilot window of {family} at {corner}") from None


def circuit(chains, corner, options, title, generator, supply=None):
    """Models, netlists and rails; supply is a parameter expression, or the corner's VDD."""
    lines = [f"* {title} at {corner.name}, written by {generator}",
             f'.lib "{corner.models}" {corner.process}', f".temp {corner.temp:g}", f".option {options}"]
    lines += [f'.include "{item.netlist.resolve()}"' for item in chains]
    if supply is None:
        supply = f"{corner.vdd:g}"
    else:
        lines.append(f".param supply={corner.vdd:g}")
    return lines + [f"vpwr vpwr 0 {supply}", "vgnd vgnd 0 0"]


def instance(label, name, pins, nets):
    return f"x{label} {' '.join(nets[pin] for pin in pins)} {name}"


def hookup(item, label, source, target, high="vpwr"):
    """Nets of one copy in a chain: the path from source to target, every other input at its side level (high
    is the net of a 1), and any other output on a net of its own."""
    path = item.path
    nets = {**RAILS, **{pin: high if level else "vgnd" for pin, level in path.side.items()}}
    nets.update({pin: f"{label}_{pin.lower()}" for pin in item.ports
                 if pin not in nets and pin not in (path.related, path.output)})
    return {**nets, path.related: source, path.output: target}


def stages(number, item, supply):
    """A shaping stage, a driver, the cell under test and its four loads, each stage loaded by four.

    The shaping stage gives the driver an edge like its own, so the cell under test sees the slew of a
    chain and not of the source's ramp. The cell under test has a supply of its own, and its side inputs
    that are high sit on it too, so the charge that a pass input carries in from its side level is the
    cell's energy."""
    name, pins = item.name, item.ports
    own = f"dut{number}"
    lines = [f"vin{number} in{number} 0 dc 0 pwl(0 0 1 0)", f"vdut{number} {own} 0 {supply}",
             instance(f"shape{number}", name, pins, hookup(item, f"shape{number}", f"in{number}", f"s{number}")),
             instance(f"drive{number}", name, pins, hookup(item, f"drive{number}", f"s{number}", f"a{number}"))]
    for copy in range(3):
        label = f"sideshape{number}_{copy}"
        lines.append(instance(label, name, pins, hookup(item, label, f"s{number}", label)))
    for copy in range(3):
        label = f"side{number}_{copy}"
        lines.append(instance(label, name, pins, hookup(item, label, f"a{number}", label)))
    nets = hookup(item, f"dut{number}", f"a{number}", f"y{number}", own)
    lines.append(instance(f"dut{number}", name, pins, {**nets, "VPWR": own, "VPB": own}))
    for copy in range(4):
        label = f"load{number}_{copy}"
        lines.append(instance(label, name, pins, hookup(item, label, f"y{number}", label)))
    return lines


def stimulus(number, vdd, times, inverting=True):
    """The input of one chain and its transient; times holds the edges' starts and ends, the step and the
    stop, as numbers or as $& references to vectors."""
    # the output rises first, so an inverting path's input falls first
    first, second = (f"{vdd:g}", "0") if inverting else ("0", f"{vdd:g}")
    return [f"alter @vin{number}[pwl] = [ 0 {first} {times['rise']} {first} {times['rise_end']} {second} "
            f"{times['fall']} {second} {times['fall_end']} {first} ]",
            f"tran {times['step']} {times['stop']} 0 {times['step']}"]


def delays(prefix, number, vdd, inverting=True):
    half = vdd / 2
    before, after = ("fall", "rise") if inverting else ("rise", "fall")
    return [f"meas tran {prefix}_rise trig v(a{number}) val={half:g} {before}=1 "
            f"targ v(y{number}) val={half:g} rise=1",
            f"meas tran {prefix}_fall trig v(a{number}) val={half:g} {after}=1 "
            f"targ v(y{number}) val={half:g} fall=1"]


def deck(chains, corner, windows, generator):
    """Every chain at the corner's VDD, one transient each of a fall and a rise of its input.

    The energy a cycle is the supply charge of the cell under test over one rise and one fall times VDD,
    less the steady current at the end of each half."""
    vdd = corner.vdd
    lines = circuit(chains, corner, TRANSIENT, "FO4 delay and energy", generator)
    for number, item in enumerate(chains):
        lines += stages(number, item, f"{vdd:g}")
    lines += [".control", "set noaskquit"]
    for number, item in enumerate(chains):
        length = SEGMENT * windows[item.name]
        ramp = first = length / 100
        rise, fall, end = first, first + length, first + 2 * length
        times = {"rise": f"{rise:.6g}", "rise_end": f"{rise + ramp:.6g}", "fall": f"{fall:.6g}",
                 "fall_end": f"{fall + ramp:.6g}", "step": f"{length / 200:.6g}",
                 "stop": f"{end + length / 1000:.6g}"}
        inverting = item.path.inverting
        lines += [f"* {item.name}", *stimulus(number, vdd, times, inverting),
                  *delays(f"f{number}", number, vdd, inverting),
                  f"meas tran f{number}_high find v(y{number}) at={fall:.6g}",
                  f"meas tran f{number}_low find v(y{number}) at={end:.6g}",
                  f"meas tran f{number}_charge integ i(vdut{number}) from={rise:.6g} to={end:.6g}",
                  f"meas tran f{number}_steadyhigh avg i(vdut{number}) from={fall - length / 4:.6g} to={fall:.6g}",
                  f"meas tran f{number}_steadylow avg i(vdut{number}) from={end - length / 4:.6g} to={end:.6g}"]
    return "\n".join(lines + [".endc", ".end", ""])


def figures(names, corner, printed, windows):
    """Each cell's (rise, fall) delay in ns and energy a cycle in fJ."""
    vdd = corner.vdd
    found = {}
    for number, name in enumerate(names):
        where = f"{name} at {corner.name}"

        def figure(key):
            if f"f{number}_{key}" not in printed:
                raise BenchError(f"{where}: the FO4 bench printed no f{number}_{key}")
            return printed[f"f{number}_{key}"]

        if figure("high") < (1 - RAIL_SHARE) * vdd or figure("low") > RAIL_SHARE * vdd:
            raise BenchError(f"{where}: the FO4 output ends at {figure('high'):.3f} and {figure('low'):.3f} V, "
                             f"not within {RAIL_SHARE:.0%} of its rails")
        length = SEGMENT * windows[name]
        steady = (figure("steadyhigh") + figure("steadylow")) * length
        charge = -(figure("charge") - steady)
        if charge <= 0:
            raise BenchError(f"{where}: the FO4 cell draws {charge:.3e} C a cycle")
        if abs(figure("steadyhigh")) + abs(figure("steadylow")) > SETTLED * charge / length:
            raise BenchError(f"{where}: the FO4 cell's supply current at the end of each half, "
                             f"{figure('steadyhigh'):.3e} and {figure('steadylow'):.3e} A, is not yet steady")
        found[name] = ((figure("rise") * 1e9, figure("fall") * 1e9), charge * vdd * 1e15)
    return found
