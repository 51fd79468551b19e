"""on12 cells against their sky130_fd_sc_hd counterparts at 0.5 V: area, FO4 delay, energy and leakage.

The kit cells are extracted by signoff and characterised with the library's own settings, and both cells of
a pair then run through one FO4 bench for each of the pair's paths at each corner. Our figures come from the
library's Liberty."""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from characterize import cli, fo4, kit, liberty, library, ngspice
from characterize.logic import Function, LogicError
from characterize.rst import list_table

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "benches/kit/compare.py"
CORNERS = ["tt_025C_0v50", "ss_n40C_0v50"]


class CompareError(Exception):
    pass


@dataclass
class Pair:
    ours: str
    kit: str
    outputs: dict = None    # the kit cell's outputs and their functions
    paths: list = None      # INPUT>OUTPUT, the same pins on both cells
    not_compared: dict = None   # corner: why our cell is not compared there


@dataclass
class Counterparts:
    made: list
    waiting: list


def load(path, cells=ROOT / "cells"):
    """The pairs of a counterparts file. A made pair needs its paths and the kit cell's outputs, and each path
    is checked on our card and on those outputs; a waiting pair's paths are checked on the outputs only."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    made, waiting = [], []
    try:
        for entry in table["pair"]:
            if not isinstance(entry["made"], bool):
                raise CompareError(f"{path}: made of {entry['ours']} is not true or false")
            pair = Pair(entry["ours"], entry["kit"], not_compared=dict(entry.get("not_compared", {})))
            unknown = set(pair.not_compared) - set(CORNERS)
            if unknown or not all(isinstance(reason, str) and reason for reason in pair.not_compared.values()):
                raise CompareError(f"{path}: not_compared of {entry['ours']} needs a reason for each of "
                                   f"{', '.join(CORNERS)} that it names")
            if entry["made"] or "paths" in entry or "outputs" in entry:
                pair.outputs, pair.paths = dict(entry["outputs"]), entry["paths"]
            (made if entry["made"] else waiting).append(pair)
    except KeyError as error:
        raise CompareError(f"{path}: a pair has no {error}") from None
    except (TypeError, ValueError) as error:
        raise CompareError(f"{path}: a pair is not a table of names, paths and outputs ({error})") from None
    names = [pair.ours for pair in made + waiting]
    if len(set(names)) != len(names):
        raise CompareError(f"{path}: a cell of ours is paired twice")
    if not made:
        raise CompareError(f"{path}: no pair is made")
    for pair in made:
        check_paths(pair, path, Path(cells) / pair.ours / "card.toml")
    for pair in waiting:
        if pair.paths is not None:
            check_paths(pair, path)
    carded = [pair for pair in made + waiting if pair.outputs is not None]
    for pair in carded:
        others = [other.ours for other in carded if other.kit == pair.kit and other.outputs != pair.outputs]
        if others:
            raise CompareError(f"{path}: {pair.kit} has other outputs for {others[0]} than for {pair.ours}")
    return Counterparts(made, waiting)


def check_paths(pair, path, card=None):
    if not isinstance(pair.paths, list) or not pair.paths or not all(isinstance(item, str) for item in pair.paths):
        raise CompareError(f"{path}: the paths of {pair.ours} are not a list of INPUT>OUTPUT")
    if len(set(pair.paths)) != len(pair.paths):
        raise CompareError(f"{path}: {pair.ours} names a path twice")
    try:
        functions = {output: (Function(text), None) for output, text in pair.outputs.items()}
    except (LogicError, TypeError) as error:
        raise CompareError(f"{path}: the outputs of {pair.kit} are not functions ({error})") from None
    inputs = sorted({name for function, _ in functions.values() for name in function.inputs})
    for family in pair.paths:
        try:
            if card is not None:
                fo4.card_path(card, family)
            fo4.timing_path(pair.kit, family, inputs, functions)
        except fo4.BenchError as error:
            raise CompareError(f"{path}: {error}") from None


# kit cells: extracted, carded and characterised

def characterise(counterparts, arguments):
    out = Path(arguments.out)
    names = sorted({pair.kit for pair in counterparts.made})
    config = kit.config(out / "signoff.toml", ROOT, SCRIPT)
    netlists = kit.extract(ROOT, config, names)
    for pair in counterparts.made:
        folder = out / "cards" / pair.kit
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "card.toml").write_text(kit.card(pair.kit, kit.ports(netlists[pair.kit], pair.kit),
                                                   pair.outputs, SCRIPT))
    command = [sys.executable, "-m", "characterize", "--settings", arguments.settings, "--cards", out / "cards",
               "--netlists", arguments.netlists, "--lef", kit.lef(), "--cells", *names, "--corners", *CORNERS,
               "--out", out / "lib", "--cards-out", out / "windows", "--runs", out / "characterize",
               "--unswitched", out / "unswitched.toml", "--jobs", arguments.jobs]
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise CompareError(f"characterising {', '.join(names)} failed:\n{result.stderr}")


# figures of each side

@dataclass
class Side:
    name: str
    area: float = None                                  # um2
    leakage: dict = field(default_factory=dict)         # corner: {state: pW}
    delay: dict = field(default_factory=dict)           # corner: {path: (rise, fall) in ns}
    energy: dict = field(default_factory=dict)          # corner: {path: fJ a cycle}
    unswitched: dict = field(default_factory=dict)      # corner: what stands in place of its figures
    runs: dict = field(default_factory=dict)            # area, leakage or fo4: the run that made it


def liberty_cell(path, name):
    """A cell's area and leakage by state (pW) from one Liberty."""
    try:
        return liberty.area_and_leakage(liberty.cell_group(liberty.read(path), name, path), f"{path}: {name}")
    except liberty.ReadError as error:
        raise CompareError(str(error)) from None


def unswitched_records(path):
    """(cell, corner): note, from the characteriser's record; the file must exist even when it is empty."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None
    found = {}
    try:
        for entry in table.get("unswitched", []):
            if "trouble" in entry:
                found[(entry["cell"], entry["corner"])] = "not characterised: an operating point needed stepping"
                continue
            found[(entry["cell"], entry["corner"])] = (
                f"does not switch within {entry['doublings']} doublings "
                f"(last window {entry['last_window_ns']:.4g} ns)")
    except (KeyError, TypeError) as error:
        raise CompareError(f"{path}: an entry has no {error}") from None
    return found


def ours_side(name, lib_folder, corners=CORNERS):
    side = Side(name, runs={"area": "lib", "leakage": "lib", "fo4": "fo4"})
    for corner in corners:
        area, side.leakage[corner] = liberty_cell(Path(lib_folder) / f"on12_{corner}.lib", name)
        if side.area is None:
            side.area = area
    return side


def kit_side(name, out, areas, corners=CORNERS):
    if name not in areas:
        raise CompareError(f"{kit.lef()}: no SIZE of {name}")
    side = Side(name, areas[name], runs={"area": "kit-lef", "leakage": "kit-lib", "fo4": "fo4"})
    records = unswitched_records(Path(out) / "unswitched.toml")
    for corner in corners:
        if (name, corner) in records:
            side.unswitched[corner] = records[(name, corner)]
            continue
        _, side.leakage[corner] = liberty_cell(Path(out) / "lib" / f"on12_{corner}.lib", name)
    return side


def bench(task):
    """Both cells of a pair along one path in one FO4 run at one corner; a kit cell that does not switch stays
    out."""
    path, chains, windows, corner, folder = task
    text = fo4.deck(chains, corner, windows, SCRIPT)
    printed = ngspice.run(text, folder, corner.models, name="fo4")
    return path, corner.name, fo4.figures([chain.name for chain in chains], corner, printed, windows)


def run_folder(out, ours, path, corner):
    return Path(out) / "runs" / ours / path.replace(">", "_to_") / f"fo4_{corner}"


def fo4_figures(pair, sides, cards, windows, netlists, corners, out, jobs, families=None):
    """Each path's delays and energy on both sides. cards, windows and netlists map each cell to its card,
    its card with pilot windows and its netlist; families maps a cell to its own name of each path where the
    pins of the two cells differ."""
    families = families or {}
    tasks = []
    for path in pair.paths:
        for corner in corners:
            names = [name for name in (pair.ours, pair.kit) if corner.name not in sides[name].unswitched]
            if not names:
                continue
            own = {name: families.get(name, {}).get(path, path) for name in names}
            chains = [fo4.chain(name, cards[name], netlists[name], own[name]) for name in names]
            tasks.append((path, chains, {name: fo4.window(windows[name], corner.name, own[name]) for name in names},
                          corner, run_folder(out, pair.ours, path, corner.name)))
    if not tasks:
        return
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        for path, corner, found in pool.map(bench, tasks):
            for name, (delay, energy) in found.items():
                sides[name].delay.setdefault(corner, {})[path] = delay
                sides[name].energy.setdefault(corner, {})[path] = energy


def library_fo4(pair, sides, arguments, corners):
    out = Path(arguments.out)
    cards = {pair.ours: ROOT / "cells" / pair.ours / "card.toml", pair.kit: out / "cards" / pair.kit / "card.toml"}
    windows = {pair.ours: Path(arguments.windows) / pair.ours / "card.toml",
               pair.kit: out / "windows" / pair.kit / "card.toml"}
    netlists = {name: Path(arguments.netlists) / f"{name}.spice" for name in (pair.ours, pair.kit)}
    fo4_figures(pair, sides, cards, windows, netlists, corners, out, arguments.jobs)


# rows and ratios

@dataclass
class Row:
    figure: str
    corner: str
    unit: str
    ours: object        # a number, or the note that stands in its place
    kit: object
    runs: tuple         # (our runs, the kit's runs)
    path: str = None    # INPUT>OUTPUT of a delay or energy figure

    @property
    def label(self):
        if self.path is None:
            return f"{self.figure} ({self.unit})"
        head, comma, tail = self.figure.partition(",")
        return f"{head} {path_name(self.path)}{comma}{tail} ({self.unit})"

    @property
    def ratio(self):
        if isinstance(self.ours, str) or isinstance(self.kit, str):
            return None
        return self.ours / self.kit


def average_leakage(side, corner):
    values = list(side.leakage[corner].values())
    return sum(values) / len(values)


def path_name(path):
    related, _, output = path.partition(">")
    return f"from {related} to {output}"


def rows(ours, theirs, paths, corners=CORNERS):
    """Every figure of a pair; leakage energy per FO4 delay of a path is the average leakage power times the
    path's mean FO4 delay, and pW times ns is 1e-6 fJ."""
    found = [Row("area", "all", "um2", ours.area, theirs.area, (ours.runs["area"], theirs.runs["area"]))]

    def mean(side, corner, path):
        return sum(side.delay[corner][path]) / 2

    leakage = [("leakage, average over input states", "pW", ("leakage",), None, average_leakage)]
    for corner in corners:
        figures = list(leakage)
        for path in paths:
            figures += [
                ("FO4 delay, mean of rise and fall", "ns", ("fo4",), path,
                 lambda side, corner, path=path: mean(side, corner, path)),
                ("FO4 delay, output rising", "ns", ("fo4",), path,
                 lambda side, corner, path=path: side.delay[corner][path][0]),
                ("FO4 delay, output falling", "ns", ("fo4",), path,
                 lambda side, corner, path=path: side.delay[corner][path][1]),
                ("energy per cycle", "fJ", ("fo4",), path,
                 lambda side, corner, path=path: side.energy[corner][path]),
                ("leakage energy per FO4 delay", "fJ", ("leakage", "fo4"), path,
                 lambda side, corner, path=path: average_leakage(side, corner) * mean(side, corner, path) * 1e-6),
            ]
        for figure, unit, kinds, path, value in figures:
            values, runs = [], []
            for side in (ours, theirs):
                if corner in side.unswitched:
                    values.append(side.unswitched[corner])
                    runs.append(side.runs["leakage"])
                else:
                    values.append(value(side, corner))
                    runs.append(" and ".join(side.runs[kind] for kind in kinds))
            found.append(Row(figure, corner, unit, *values, tuple(runs), path))
    return found


# reports

def number(value):
    return value if isinstance(value, str) else f"{value:.4g}"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_table(arguments):
    out, lib = shown(arguments.out), shown(arguments.lib)
    return {
        "lib": ("make lib", f"{lib}/on12_CORNER.lib, the library's own characterisation"),
        "kit-lib": ("make kit", f"{out}/lib/on12_CORNER.lib and {out}/unswitched.toml, characterize with "
                                "--unswitched on the kit cell's extracted netlist"),
        "kit-lef": ("the PDK", f"$PDK_ROOT/{kit.LEF}, the macro's SIZE"),
        "fo4": ("make kit", f"{out}/runs/CELL/INPUT_to_OUTPUT/fo4_CORNER/fo4.log, the FO4 bench of both cells "
                            "along one path, by our cell"),
    }


def rst(pairs, counterparts, runs):
    lines = [f".. generated by {SCRIPT} (make kit); do not edit", ""]
    for (ours, theirs), found in pairs:
        title = f"{ours.name} against {theirs.name}"
        header = ["figure", "corner", ours.name, theirs.name, "ours/kit", "runs (ours, kit)"]
        body = [[row.label, row.corner, number(row.ours), number(row.kit),
                 "none" if row.ratio is None else f"{row.ratio:.4g}", ", ".join(row.runs)] for row in found]
        lines += [title, "~" * len(title), "", list_table(header, body), ""]
    if counterparts.waiting:
        title = "Counterparts not made yet"
        lines += [title, "~" * len(title), "",
                  list_table(["on12 cell", "kit cell"], [[pair.ours, pair.kit] for pair in counterparts.waiting]),
                  ""]
    lines += ["Runs", "~~~~", "",
              list_table(["run", "made by", "output"], [[name, *value] for name, value in runs.items()])]
    return "\n".join(lines)


def quoted(value):
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_number(value):
    return repr(float(f"{value:.6g}"))


def toml(pairs, counterparts, runs):
    lines = [f"# kit comparison at 0.5 V, written by {SCRIPT} (make kit); ratios are ours over the kit's"]
    for name, (made_by, output) in runs.items():
        lines += ["", f"[run.{quoted(name)}]", f"made_by = {quoted(made_by)}", f"output = {quoted(output)}"]
    for (ours, theirs), found in pairs:
        lines += ["", "[[pair]]", f"ours = {quoted(ours.name)}", f"kit = {quoted(theirs.name)}"]
        for row in found:
            lines += ["", "[[pair.figure]]", f"name = {quoted(row.figure)}", f"unit = {quoted(row.unit)}"]
            if row.path is not None:
                lines.append(f"path = {quoted(row.path)}")
            lines.append(f"corner = {quoted(row.corner)}")
            for side, value, run in (("ours", row.ours, row.runs[0]), ("kit", row.kit, row.runs[1])):
                key = f"{side}_unswitched" if isinstance(value, str) else side
                lines += [f"{key} = {quoted(value) if isinstance(value, str) else toml_number(value)}",
                          f"{side}_run = {quoted(run)}"]
            if row.ratio is not None:
                lines.append(f"ratio = {toml_number(row.ratio)}")
    for pair in counterparts.waiting:
        lines += ["", "[[waiting]]", f"ours = {quoted(pair.ours)}", f"kit = {quoted(pair.kit)}",
                  'reason = "not made yet"']
    return "\n".join(lines) + "\n"


def compare(counterparts, arguments):
    out = Path(arguments.out)
    corners = {corner.name: corner for corner in library.corners(library.settings(arguments.settings).config, ROOT)}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CompareError(f"no corner {', '.join(missing)} in the settings' configuration")
    areas = cli.areas([kit.lef()])
    pairs = []
    for pair in counterparts.made:
        sides = {pair.ours: ours_side(pair.ours, arguments.lib), pair.kit: kit_side(pair.kit, out, areas)}
        for corner, reason in pair.not_compared.items():
            sides[pair.ours].unswitched[corner] = f"not compared: {reason}"
        library_fo4(pair, sides, arguments, [corners[name] for name in CORNERS])
        ours, theirs = sides[pair.ours], sides[pair.kit]
        pairs.append(((ours, theirs), rows(ours, theirs, pair.paths)))
    runs = run_table(arguments)
    text = rst(pairs, counterparts, runs)
    (out / "comparison.rst").write_text(text)
    (out / "comparison.toml").write_text(toml(pairs, counterparts, runs))
    print(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare", description=__doc__)
    parser.add_argument("step", choices=["characterise", "compare"])
    parser.add_argument("--counterparts", default=str(ROOT / "benches" / "kit" / "counterparts.toml"))
    parser.add_argument("--settings", default=str(ROOT / "characterize" / "settings.toml"))
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"), help="our Liberty, from make lib")
    parser.add_argument("--windows", default=str(ROOT / "build" / "cards"), help="our cards with pilot windows")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "kit"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        counterparts = load(arguments.counterparts)
        if arguments.step == "characterise":
            characterise(counterparts, arguments)
        else:
            compare(counterparts, arguments)
    except (CompareError, cli.RunError, fo4.BenchError, kit.KitError, library.SetupError,
            ngspice.SimulationError) as error:
        sys.stderr.write(f"compare: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
