"""FO4 chain bench: delay of each edge and energy a cycle, in windows taken from the characteriser's pilots."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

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
class Chain:
    """A cell that drives copies of itself: its name, port order and extracted netlist."""
    name: str
    ports: list
    netlist: Path


def chain(name, card, netlist):
    try:
        ports = tomllib.loads(Path(card).read_text())["ports"].split()
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError(f"{card}: no ports ({error})") from None
    if not Path(netlist).is_file():
        raise BenchError(f"{name}: no netlist at {netlist}")
    return Chain(name, ports, Path(netlist))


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


def stages(number, item, supply):
    """A shaping stage, a driver, the cell under test and its four loads, each stage loaded by four.

    The shaping stage gives the driver an edge like its own, so the cell under test sees the slew of a
    chain and not of the source's ramp. The cell under test has a supply of its own."""
    name, pins = item.name, item.ports
    lines = [f"vin{number} in{number} 0 dc 0 pwl(0 0 1 0)", f"vdut{number} dut{number} 0 {supply}",
             instance(f"shape{number}", name, pins, {**RAILS, "A": f"in{number}", "Y": f"s{number}"}),
             instance(f"drive{number}", name, pins, {**RAILS, "A": f"s{number}", "Y": f"a{number}"})]
    lines += [instance(f"sideshape{number}_{copy}", name, pins,
                       {**RAILS, "A": f"s{number}", "Y": f"sideshape{number}_{copy}"}) for copy in range(3)]
    lines += [instance(f"side{number}_{copy}", name, pins,
                       {**RAILS, "A": f"a{number}", "Y": f"side{number}_{copy}"}) for copy in range(3)]
    lines.append(instance(f"dut{number}", name, pins, {**RAILS, "VPWR": f"dut{number}", "VPB": f"dut{number}",
                                                       "A": f"a{number}", "Y": f"y{number}"}))
    lines += [instance(f"load{number}_{copy}", name, pins,
                       {**RAILS, "A": f"y{number}", "Y": f"load{number}_{copy}"}) for copy in range(4)]
    return lines


def stimulus(number, vdd, times):
    """The input of one chain and its transient; times holds the edges' starts and ends, the step and the
    stop, as numbers or as $& references to vectors."""
    # the input falls first, so that after three inversions the output rises first
    return [f"alter @vin{number}[pwl] = [ 0 {vdd:g} {times['rise']} {vdd:g} {times['rise_end']} 0 {times['fall']} 0 "
            f"{times['fall_end']} {vdd:g} ]",
            f"tran {times['step']} {times['stop']} 0 {times['step']}"]


def delays(prefix, number, vdd):
    half = vdd / 2
    return [f"meas tran {prefix}_rise trig v(a{number}) val={half:g} fall=1 targ v(y{number}) val={half:g} rise=1",
            f"meas tran {prefix}_fall trig v(a{number}) val={half:g} rise=1 targ v(y{number}) val={half:g} fall=1"]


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
        lines += [f"* {item.name}", *stimulus(number, vdd, times), *delays(f"f{number}", number, vdd),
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
