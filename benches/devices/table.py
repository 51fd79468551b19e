"""On and off current per um of width, and gate capacitance per um, of the on12 devices at each length."""

import argparse
import csv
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
from characterize.cli import instances_for, rounds  # noqa: E402
from characterize.rst import SpliceError, splice  # noqa: E402
from rowguard import rules as rule_table  # noqa: E402

BENCH = ROOT / "benches" / "devices" / "devices.toml"
GENERATOR = "benches/devices/table.py"
INSTANCE = re.compile(r"^\s*m\.(x\w+)\.", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str


@dataclass(frozen=True)
class Point:
    tag: str
    device: Device
    length: float
    bias: str           # on or off

    @property
    def bank(self):
        return f"{instance(self.device, self.length)}_{self.bias}"

    def what(self, corner):
        return f"{self.device.name} L = {self.length:g} um {self.bias} at {corner.name}"


@dataclass
class Bench:
    devices: list
    lengths: list
    width: float        # um
    diffusion: float    # um, drain and source each
    settings: library.Settings
    corners: list
    capacitance: dict
    typical: library.Corner     # the corner of the gate capacitance

    def junctions(self):
        area = self.width * self.diffusion
        perimeter = 2 * (self.width + self.diffusion)
        return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"

    def line(self, name, drain, gate, device, length):
        rail = source(device)
        return (f"{name} {drain} {gate} {rail} {rail} {device.model} w={self.width:g} l={length:g} "
                f"{self.junctions()}")

    def points(self):
        found = []
        for device in self.devices:
            for length in self.lengths:
                for bias in ("on", "off"):
                    found.append(Point(f"p{len(found)}", device, length, bias))
        return found


def instance(device, length):
    return f"x{device.name}_l{length:g}".replace(".", "p")


def source(device):
    return "vpwr" if device.polarity == "p" else "0"


def rail(device, vdd):
    return vdd if device.polarity == "p" else 0.0


def levels(device, bias, vdd):
    """Drain and gate voltages of a point; the source and body sit on the device's own rail."""
    if device.polarity == "n":
        return vdd, vdd if bias == "on" else 0.0
    return 0.0, 0.0 if bias == "on" else vdd


def load(path=BENCH, root=ROOT, rules=None, devices=None, lengths=None, corners=None, settings=None):
    """The bench's devices and lengths, checked against the rule table before anything is simulated."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    try:
        settings = library.settings(settings or root / table["settings"])
        every = library.corners(table["config"], root)
        table_of_rules = rule_table.load(rules or root / table["rules"])
    except KeyError as error:
        raise BenchError(f"{path}: no {error.args[0]}") from None
    except (library.SetupError, rule_table.RuleError) as error:
        raise BenchError(str(error)) from None

    width = float(table["width_um"])
    found = []
    for name in devices or table["devices"]:
        try:
            entry = table_of_rules.device(name)
        except rule_table.RuleError as error:
            raise BenchError(str(error)) from None
        if not entry["w_min"] <= width <= entry["w_max"]:
            raise BenchError(f"{name} W = {width:g} um is outside the model range "
                             f"{entry['w_min']:g} to {entry['w_max']:g} um")
        for length in lengths or table["lengths_um"]:
            if not entry["l_min"] <= length <= entry["l_max"]:
                raise BenchError(f"{name} L = {length:g} um is outside the model range "
                                 f"{entry['l_min']:g} to {entry['l_max']:g} um")
        found.append(Device(name, entry["model"], entry["polarity"]))

    names = {corner.name: corner for corner in every}
    unknown = [name for name in corners or [] if name not in names]
    if unknown:
        raise BenchError(f"no corner {', '.join(unknown)} in {table['config']}")
    chosen = [names[name] for name in corners] if corners else every
    if table["capacitance"]["corner"] not in names:
        raise BenchError(f"{path}: no corner {table['capacitance']['corner']} in {table['config']}")
    return Bench(found, list(lengths or table["lengths_um"]), width, float(table["diffusion_um"]), settings,
                 chosen, table["capacitance"], names[table["capacitance"]["corner"]])


# decks

def currents_deck(bench, corner, points, copies):
    """Every point's bank of instances idles with drain and gate on its source rail, and only the bank of
    the point being solved is biased, so a stepping failure names one point."""
    title = "on and off current" if set(copies.values()) == {1} else "off current on instances in parallel"
    lines = [f"* device table at {corner.name}: {title}, written by {GENERATOR}",
             f'.lib "{corner.models}" {corner.process}',
             f".temp {corner.temp:g}",
             f".option {bench.settings.options}",
             # SPARSE reorders the matrix at every op, about 6 s with 2,000 instances in parallel
             ".option klu",
             f"vpwr vpwr 0 {corner.vdd:g}"]
    for point in points:
        bank, idle = point.bank, rail(point.device, corner.vdd)
        lines += [f"vd_{bank} d_{bank} 0 {idle:g}", f"vg_{bank} g_{bank} 0 {idle:g}"]
        if copies[point.tag] == 1:
            lines.append(bench.line(bank, f"d_{bank}", f"g_{bank}", point.device, point.length))
        else:
            # ngspice ignores m on a subcircuit, so every instance is written out
            lines += [bench.line(f"{bank}_{number}", f"d_{bank}", f"g_{bank}", point.device, point.length)
                      for number in range(copies[point.tag])]

    lines += [".control", "set noaskquit", f"option {bench.settings.leakage_options}"]
    for point in points:
        drain, gate = levels(point.device, point.bias, corner.vdd)
        idle = rail(point.device, corner.vdd)
        lines += [f"echo point {point.tag}",
                  f"alter vd_{point.bank} dc = {drain:g}",
                  f"alter vg_{point.bank} dc = {gate:g}",
                  "op",
                  "echo point done",
                  f"let {point.tag}_id = i(vd_{point.bank})",
                  f"print {point.tag}_id",
                  f"alter vd_{point.bank} dc = {idle:g}",
                  f"alter vg_{point.bank} dc = {idle:g}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def capacitance_deck(bench, corner):
    ramp, hold, step = (bench.capacitance[key] for key in ("ramp_ns", "hold_ns", "step_ns"))
    end = ramp + hold
    lines = [f"* device table at {corner.name}: gate charge over one ramp, written by {GENERATOR}",
             f'.lib "{corner.models}" {corner.process}',
             f".temp {corner.temp:g}",
             f".option {bench.settings.options}",
             f"vpwr vpwr 0 {corner.vdd:g}"]
    gates = []
    for device in bench.devices:
        for length in bench.lengths:
            bank = instance(device, length)
            lines += [f"vg_{bank} g_{bank} 0 pwl(0 0 {ramp:g}n {corner.vdd:g})",
                      bench.line(bank, source(device), f"g_{bank}", device, length)]
            gates.append((f"g{len(gates)}_q", device, length, bank))
    lines += [".control", "set noaskquit", "echo point ramp",
              f"tran {step:g}n {end:g}n 0 {step:g}n", "echo point done"]
    lines += [f"meas tran {tag} integ i(vg_{bank}) from=0 to={end:g}n" for tag, _, _, bank in gates]
    return "\n".join(lines + [".endc", ".end"]) + "\n", gates


# runs

def simulate(text, folder, corner, described, banks):
    """One ngspice run; a length that the models do not cover is reported with its device and length.

    banks maps each instance, or each bank of instances in parallel, to its device and length."""
    try:
        return ngspice.run(text, folder, corner.models, points=described)
    except ngspice.SimulationError as error:
        log = Path(folder) / "deck.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        for number, line in enumerate(lines):
            if "could not find a valid modelname" not in line.lower():
                continue
            for earlier in reversed(lines[:number]):
                match = INSTANCE.match(earlier)
                if match:
                    name = match.group(1).lower()
                    found = banks.get(name) or banks.get(name.rsplit("_", 1)[0])
                    if found:
                        raise BenchError(f"{found[0]} L = {found[1]:g} um at {corner.name}: "
                                         f"ngspice could not find a valid modelname ({log})") from None
                    break
            raise BenchError(f"{corner.name}: ngspice could not find a valid modelname for an instance "
                             f"that it did not name ({log})") from None
        raise BenchError(f"{corner.name}: {error}") from None


def simulate_points(text, folder, corner, points):
    return simulate(text, folder, corner, {point.tag: point.what(corner) for point in points},
                    {point.bank: (point.device.name, point.length) for point in points})


def read_currents(figures, points, copies, bench, corner):
    """Drain current per um of each point, positive in the sense that the device conducts."""
    found = {}
    for point in points:
        name = f"{point.tag}_id"
        if name not in figures:
            raise BenchError(f"{point.what(corner)}: ngspice printed no {name}")
        # i(vd) runs from the source's plus node through it, so an nfet's drain current is its negative
        sign = -1.0 if point.device.polarity == "n" else 1.0
        found[point.tag] = sign * figures[name] / copies[point.tag] / bench.width
    return found


@dataclass
class Reading:
    current: float      # A per um, in the conducting sense
    instances: int = 1
    single: float = None    # A per um, the single instance's reading where it was measured again


def measure(bench, corner, folder):
    """Every point at one corner: one run, then rounds in parallel for currents below the resolved limit."""
    settings = bench.settings
    folder = Path(folder)
    points = bench.points()
    copies = {point.tag: 1 for point in points}
    currents = read_currents(simulate_points(currents_deck(bench, corner, points, copies), folder, corner, points),
                             points, copies, bench, corner)
    readings = {point.tag: Reading(currents[point.tag]) for point in points}

    def summed(point):
        return abs(readings[point.tag].current) * bench.width * readings[point.tag].instances

    # each point sized from its own last reading
    def measure_again(number, low):
        copies = {point.tag: instances_for(settings, readings[point.tag].current * bench.width,
                                           readings[point.tag].instances) for point in low}
        text = currents_deck(bench, corner, low, copies)
        again = read_currents(simulate_points(text, folder / f"parallel{number}", corner, low),
                              low, copies, bench, corner)
        for point in low:
            first = readings[point.tag].single
            single = readings[point.tag].current if first is None else first
            readings[point.tag] = Reading(again[point.tag], copies[point.tag], single)

    low = rounds(settings, points, summed, lambda point: readings[point.tag].instances, measure_again)
    if low:
        worst = min(low, key=summed)
        raise BenchError(f"{worst.what(corner)}: {summed(worst):.3g} A on {readings[worst.tag].instances} "
                         f"instances, below the {settings.resolved:g} A that is read directly")

    rows = {}
    for point in points:
        reading = readings[point.tag]
        if reading.current <= 0:
            raise BenchError(f"{point.what(corner)}: drain current {reading.current:.3g} A/um flows against the "
                             "device's own sense")
        rows.setdefault((point.device.name, point.length), {})[point.bias] = reading
    for (name, length), pair in rows.items():
        if pair["on"].current <= pair["off"].current:
            raise BenchError(f"{name} L = {length:g} um at {corner.name}: on current "
                             f"{pair['on'].current:.3g} A/um is not above off {pair['off'].current:.3g} A/um")
    return rows


def gate_capacitance(bench, corner, folder):
    """Gate charge from 0 to VDD over VDD, per um of width."""
    text, gates = capacitance_deck(bench, corner)
    figures = simulate(text, folder, corner, {"ramp": f"the gate ramp at {corner.name}"},
                       {bank: (device.name, length) for _, device, length, bank in gates})
    found = {}
    for tag, device, length, _ in gates:
        if tag not in figures:
            raise BenchError(f"{device.name} L = {length:g} um at {corner.name}: ngspice printed no {tag}")
        farads = -figures[tag] / corner.vdd / bench.width
        if farads <= 0:
            raise BenchError(f"{device.name} L = {length:g} um at {corner.name}: gate charge {figures[tag]:.3g} C "
                             "flows out of the gate on a rising ramp")
        found[(device.name, length)] = farads
    return found


def task(job):
    kind, bench, corner, folder = job
    if kind == "currents":
        return measure(bench, corner, folder)
    return gate_capacitance(bench, corner, folder)


# tables

def number(value):
    """Three figures, with a short exponent (2.64e5)."""
    mantissa, _, exponent = f"{value:.3g}".partition("e")
    return f"{mantissa}e{int(exponent)}" if exponent else mantissa


def rows_of(bench, corner, table):
    for device in bench.devices:
        for length in bench.lengths:
            pair = table[(device.name, length)]
            on, off = pair["on"].current, pair["off"].current
            yield [device.name, f"{length:g}", number(on * 1e9), number(off * 1e12), number(on / off),
                   str(pair["off"].instances)]


HEADINGS = ["device", "L (um)", "on (nA/um)", "off (pA/um)", "on/off", "off instances"]
CAP_HEADINGS = ["device", "L (um)", "gate (fF/um)"]


def aligned(rows, headings, rst=False):
    widths = [max(len(str(row[column])) for row in [headings] + rows) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    body = [line(headings)] + ([rule] if rst else []) + [line(row) for row in rows]
    return [rule] + body + [rule] if rst else body


def text_table(bench, results, capacitance):
    lines = []
    for corner in bench.corners:
        lines += [f"{corner.name} (VDD {corner.vdd:g} V)"]
        lines += aligned(list(rows_of(bench, corner, results[corner.name])), HEADINGS) + [""]
    lines += [f"gate capacitance at {bench.typical.name}"]
    lines += aligned(capacitance_rows(bench, capacitance), CAP_HEADINGS) + [""]
    return "\n".join(lines)


def capacitance_rows(bench, capacitance):
    return [[device.name, f"{length:g}", number(capacitance[(device.name, length)] * 1e15)]
            for device in bench.devices for length in bench.lengths]


def rst_tables(bench, results, capacitance):
    lines = [f".. Generated by {GENERATOR} (make devices), which writes build/devices/tables.rst.", ""]
    for corner in bench.corners:
        lines += [f"{corner.name}", "~" * len(corner.name), ""]
        lines += aligned(list(rows_of(bench, corner, results[corner.name])), HEADINGS, rst=True) + [""]
    heading = f"Gate capacitance at {bench.typical.name}"
    lines += [heading, "~" * len(heading), ""]
    lines += aligned(capacitance_rows(bench, capacitance), CAP_HEADINGS, rst=True) + [""]
    return "\n".join(lines)


def write_csv(out, bench, results, capacitance):
    with open(out / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "length_um", "on_a_per_um", "off_a_per_um", "off_instances",
                         "off_single_a_per_um"])
        for corner in bench.corners:
            for device in bench.devices:
                for length in bench.lengths:
                    pair = results[corner.name][(device.name, length)]
                    single = pair["off"].single
                    writer.writerow([corner.name, device.name, f"{length:g}", f"{pair['on'].current:.6g}",
                                     f"{pair['off'].current:.6g}", pair["off"].instances,
                                     "" if single is None else f"{single:.6g}"])
    with open(out / "gate_capacitance.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "length_um", "gate_f_per_um"])
        for device in bench.devices:
            for length in bench.lengths:
                writer.writerow([bench.typical.name, device.name, f"{length:g}",
                                 f"{capacitance[(device.name, length)]:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table.py", description=__doc__)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--rules", help="rule table, instead of the bench's own")
    parser.add_argument("--settings", help="characterisation settings, instead of the bench's own")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--devices", nargs="+")
    parser.add_argument("--lengths", nargs="+", type=float)
    parser.add_argument("--out", default="build/devices")
    parser.add_argument("--jobs", type=int, default=min(2, len(os.sched_getaffinity(0))))
    parser.add_argument("--splice", nargs=2, metavar=("TABLES", "DOC"),
                        help="copy written tables into a document and do nothing else")
    arguments = parser.parse_args(argv)
    try:
        if arguments.splice:
            splice(*arguments.splice)
            return 0
        bench = load(arguments.bench, ROOT, arguments.rules, arguments.devices, arguments.lengths,
                     arguments.corners, arguments.settings)
        out = Path(arguments.out)
        runs = out / "runs"
        # cold corners first, because their off currents are measured again in parallel
        jobs = [("currents", bench, corner, runs / corner.name)
                for corner in sorted(bench.corners, key=lambda corner: corner.temp)]
        jobs.append(("capacitance", bench, bench.typical, runs / "capacitance"))
        results, failures = {}, []
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [(job, pool.submit(task, job)) for job in jobs]
            for (kind, _, corner, _), future in futures:
                try:
                    results[kind if kind == "capacitance" else corner.name] = future.result()
                except BenchError as error:
                    failures.append(str(error))
        if failures:
            raise BenchError("\n".join(failures))
        capacitance = results.pop("capacitance")

        out.mkdir(parents=True, exist_ok=True)
        write_csv(out, bench, results, capacitance)
        (out / "table.txt").write_text(text_table(bench, results, capacitance))
        (out / "tables.rst").write_text(rst_tables(bench, results, capacitance))
        for name in ("table.csv", "gate_capacitance.csv", "table.txt", "tables.rst"):
            print(f"wrote {out / name}")
        return 0
    except (BenchError, SpliceError) as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
