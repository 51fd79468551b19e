"""on12_inv_1 sizing candidates: drawn, extracted and characterised, then judged against the first drawing.

Each candidate is the on12_inv_1 generator run on a card of its own sizes. The characteriser gives its
Liberty at tt, ss and ff, an FO4 bench gives delay and energy a cycle at tt and ss, and a DC bench gives
its output levels at every locked corner. sky130_fd_sc_hd__inv_1 runs through the same benches."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from characterize import fo4, kit, liberty, library, ngspice
from characterize.rst import list_table

ROOT = Path(__file__).resolve().parents[2]
CARD = ROOT / "cells" / "on12_inv_1" / "card.toml"
GENERATOR = ROOT / "cells" / "on12_inv_1" / "layout.py"
SITE = (0.46, 4.08)
CHARACTERISED = ["tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"]
FO4_CORNERS = ["tt_025C_0v50", "ss_n40C_0v50"]
LEVELS = "gmin=1e-22 abstol=1e-20"
SCRIPT = "benches/inverters/study.py"


class StudyError(Exception):
    pass


@dataclass
class Candidate:
    name: str
    nfet: tuple         # (w, l) in um
    pfet: tuple
    sites: int


@dataclass
class Study:
    baseline: str
    kit: str
    aims: dict
    candidates: list


@dataclass
class Figures:
    """What the benches gave one cell."""
    name: str
    area: float                                     # um2
    leakage: dict = field(default_factory=dict)     # corner: {state: pW}
    delay: dict = field(default_factory=dict)       # corner: (rise, fall) in ns
    energy: dict = field(default_factory=dict)      # corner: fJ a cycle
    levels: dict = field(default_factory=dict)      # corner: (Y with A low, Y with A high) in V

    def average_leakage(self, corner):
        values = list(self.leakage[corner].values())
        return sum(values) / len(values)

    def fo4(self, corner):
        return sum(self.delay[corner]) / 2


def load(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    sites = tomllib.loads(CARD.read_text())["sites"]
    try:
        candidates = [Candidate(entry["name"], tuple(entry["nfet"]), tuple(entry["pfet"]), entry.get("sites", sites))
                      for entry in table["candidate"]]
        study = Study(table["baseline"], table["kit"], dict(table["aims"]), candidates)
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path}: no {error}") from None
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: a candidate is named twice")
    if study.baseline not in names:
        raise StudyError(f"{path}: the baseline {study.baseline} is no candidate")
    for key in ("leakage_tt", "leakage_ff", "delay_tt", "energy", "levels"):
        if key not in study.aims:
            raise StudyError(f"{path}: no aim {key}")
    return study


# cards, layouts and netlists

def card_text(candidate):
    text = CARD.read_text().split("# pilot windows")[0].rstrip("\n") + "\n"
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("#"))
    text = text.replace('name = "on12_inv_1"', f'name = "{candidate.name}"')
    text = re.sub(r"^sites = \d+$", f"sites = {candidate.sites}", text, flags=re.M)
    for device, (width, length) in (("MN", candidate.nfet), ("MP", candidate.pfet)):
        text, count = re.subn(rf'(name = "{device}"\nmodel = "\w+"\n)w = [\d.]+\nl = [\d.]+',
                              rf"\g<1>w = {width:g}\nl = {length:g}", text)
        if count != 1:
            raise StudyError(f"{CARD}: no device {device} to size")
    return f"# {candidate.name}: sizing candidate, written by benches/inverters/study.py\n" + text


def schematic(candidate):
    (nw, nl), (pw, pl) = candidate.nfet, candidate.pfet
    return "\n".join([
        f"* {candidate.name}: sizing candidate of on12_inv_1, written by benches/inverters/study.py",
        f".subckt {candidate.name} A VGND VPWR Y",
        f"XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w={nw:g} l={nl:g}",
        f"XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={pw:g} l={pl:g}",
        ".ends", ""])


def lef(study):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for candidate in study.candidates:
        lines += [f"MACRO {candidate.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                  f"  SIZE {candidate.sites * SITE[0]:.3f} BY {SITE[1]:.3f} ;", "  SITE on12site ;",
                  f"END {candidate.name}", ""]
    return "\n".join(lines + ["END LIBRARY", ""])


def run(command, what):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    if result.returncode != 0:
        raise StudyError(f"{what} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def prepare(study, out):
    """Cards, GDS, schematics and a LEF of every candidate, and their extracted netlists."""
    cards = out / "cards"
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for candidate in study.candidates:
        folder = cards / candidate.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "card.toml").write_text(card_text(candidate))
        (folder / f"{candidate.name}.spice").write_text(schematic(candidate))
        run([sys.executable, GENERATOR, out / "gds" / f"{candidate.name}.gds", "--card", folder / "card.toml"],
            f"drawing {candidate.name}")
    (out / "candidates.lef").write_text(lef(study))

    names = [candidate.name for candidate in study.candidates]
    relative = out.resolve().relative_to(ROOT)
    config = kit.config(out / "signoff.toml", ROOT, f"{SCRIPT}, sizing candidates", names,
                        f"{relative}/gds/{{cell}}.gds", f"{relative}/cards/{{cell}}/{{cell}}.spice")
    netlists = kit.extract(ROOT, config, names + [study.kit])
    (cards / study.kit).mkdir(parents=True, exist_ok=True)
    (cards / study.kit / "card.toml").write_text(
        kit.card(study.kit, kit.ports(netlists[study.kit], study.kit), {"Y": "!A"}, SCRIPT))


def characterise(study, out, settings):
    names = [candidate.name for candidate in study.candidates] + [study.kit]
    run([sys.executable, "-m", "characterize", "--settings", settings, "--cards", out / "cards",
         "--netlists", ROOT / "build" / "extracted", "--lef", out / "candidates.lef", kit.lef(),
         "--cells", *names, "--corners", *CHARACTERISED, "--out", out / "lib", "--cards-out", out / "windows",
         "--runs", out / "characterize"], "characterising the candidates")


# FO4 and levels benches

def chains(out, names):
    return [fo4.chain(name, out / "cards" / name / "card.toml", ROOT / "build" / "extracted" / f"{name}.spice")
            for name in names]


def levels_deck(out, names, corner):
    """Every cell's output with its input at each rail, as DC points at the leakage settings."""
    cells = chains(out, names)
    lines = fo4.circuit(cells, corner, LEVELS, "output levels", SCRIPT)
    lines.append("vin in 0 dc 0")
    for number, cell in enumerate(cells):
        nets = {**fo4.RAILS, "A": "in", "Y": f"y{number}"}
        lines.append(fo4.instance(f"cell{number}", cell.name, cell.ports, nets))
    lines += [".control", "set noaskquit"]
    for level, label in ((0.0, "low"), (corner.vdd, "high")):
        lines += [f"alter vin dc = {level:g}", "echo point levels", "op", "echo point done"]
        for number in range(len(names)):
            lines += [f"let l{number}_{label} = v(y{number})", f"print l{number}_{label}"]
    return "\n".join(lines + [".endc", ".end", ""])


def windows_of(out, names, corner):
    return {name: fo4.window(out / "windows" / name / "card.toml", corner) for name in names}


def bench(task):
    kind, out, names, corner = task
    folder = out / "runs" / f"{kind}_{corner.name}"
    if kind == "fo4":
        windows = windows_of(out, names, corner.name)
        text = fo4.deck(chains(out, names), corner, windows, SCRIPT)
        figures = ngspice.run(text, folder, corner.models, name="fo4")
        return kind, corner.name, fo4.figures(names, corner, figures, windows)
    figures = ngspice.run(levels_deck(out, names, corner), folder, corner.models, name="levels",
                          points={"levels": "output levels with A at a rail"})
    return kind, corner.name, levels_figures(names, corner, figures)


def levels_figures(names, corner, figures):
    """Each cell's output with A low and with A high, in V."""
    found = {}
    for number, name in enumerate(names):
        pair = []
        for side in ("low", "high"):
            key = f"l{number}_{side}"
            if key not in figures:
                raise StudyError(f"{name} at {corner.name}: the levels bench printed no {key}")
            pair.append(figures[key])
        found[name] = tuple(pair)
    return found


def liberty_figures(out, names, figures):
    for corner in CHARACTERISED:
        path = out / "lib" / f"on12_{corner}.lib"
        try:
            group = liberty.read(path)
            for name in names:
                figures[name].area, states = liberty.area_and_leakage(liberty.cell_group(group, name, path),
                                                                      f"{path}: {name}")
                if sorted(states) != ["!A", "A"]:
                    raise StudyError(f"{path}: {name} has leakage states {sorted(states)}")
                figures[name].leakage[corner] = states
        except liberty.ReadError as error:
            raise StudyError(str(error)) from None


# judging

def ratios(row, base):
    return {"leakage_tt": row.average_leakage("tt_025C_0v50") / base.average_leakage("tt_025C_0v50"),
            "leakage_ff": row.average_leakage("ff_100C_0v50") / base.average_leakage("ff_100C_0v50"),
            "delay_tt": row.fo4("tt_025C_0v50") / base.fo4("tt_025C_0v50"),
            "energy": row.energy["tt_025C_0v50"] / base.energy["tt_025C_0v50"]}


def level_error(row, vdd=0.5):
    """The worst distance of an output from its rail, as a share of VDD, over every corner."""
    return max(max(vdd - high, low) / vdd for high, low in row.levels.values())


def misses(row, base, aims):
    """The aims that a candidate misses, by name."""
    found = [key for key, value in ratios(row, base).items() if value > aims[key]]
    if level_error(row) > aims["levels"]:
        found.append("levels")
    return found


def pick(rows, base, aims, sites):
    """The candidate with the fewest missed aims, then the fewest sites, then the least mean of its two
    leakage ratios; a tie goes to the first name in sorted order."""
    if not rows:
        raise StudyError("no candidate to pick from")

    def score(row):
        share = ratios(row, base)
        return (len(misses(row, base, aims)), sites[row.name], (share["leakage_tt"] + share["leakage_ff"]) / 2,
                row.name)
    return min(rows, key=score)


def table(study, figures, chosen):
    base = figures[study.baseline]
    sites = {candidate.name: candidate.sites for candidate in study.candidates}
    header = ["candidate", "nfet W/L", "pfet W/L", "sites", "leakage tt pW", "leakage ff pW", "FO4 tt ns",
              "FO4 ss ns", "energy tt fJ", "worst level", "misses"]
    rows = []
    for candidate in study.candidates:
        row = figures[candidate.name]
        missed = misses(row, base, study.aims)
        rows.append([candidate.name + (" (chosen)" if candidate.name == chosen else ""),
                     f"{candidate.nfet[0]:g}/{candidate.nfet[1]:g}", f"{candidate.pfet[0]:g}/{candidate.pfet[1]:g}",
                     str(sites[candidate.name]),
                     f"{row.average_leakage('tt_025C_0v50'):.3g}", f"{row.average_leakage('ff_100C_0v50'):.3g}",
                     f"{row.fo4('tt_025C_0v50'):.3g}", f"{row.fo4('ss_n40C_0v50'):.4g}",
                     f"{row.energy['tt_025C_0v50']:.3g}", f"{level_error(row) * 100:.1f}%",
                     ", ".join(missed) or "none"])
    return list_table(header, rows)


def comparison(study, figures, chosen):
    header = ["figure", "corner", f"{study.baseline} (first drawing)", f"{chosen} (redrawn)", study.kit]
    cells = [figures[study.baseline], figures[chosen], figures[study.kit]]
    rows = [["area um2", "", *[f"{cell.area:.3f}" for cell in cells]]]
    for corner in FO4_CORNERS:
        rows += [["FO4 delay rise ns", corner, *[f"{cell.delay[corner][0]:.4g}" for cell in cells]],
                 ["FO4 delay fall ns", corner, *[f"{cell.delay[corner][1]:.4g}" for cell in cells]],
                 ["energy a cycle fJ", corner, *[f"{cell.energy[corner]:.3g}" for cell in cells]],
                 ["leakage, A low pW", corner, *[f"{cell.leakage[corner]['!A']:.3g}" for cell in cells]],
                 ["leakage, A high pW", corner, *[f"{cell.leakage[corner]['A']:.3g}" for cell in cells]],
                 ["leakage, average pW", corner, *[f"{cell.average_leakage(corner):.3g}" for cell in cells]]]
    return list_table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study", description=__doc__)
    parser.add_argument("--candidates", default=str(ROOT / "benches" / "inverters" / "candidates.toml"))
    parser.add_argument("--settings", default=str(ROOT / "characterize" / "settings.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "inverters"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        return study_run(arguments)
    except (StudyError, fo4.BenchError, kit.KitError, library.SetupError, ngspice.SimulationError) as error:
        sys.stderr.write(f"study: {error}\n")
        return 1


def study_run(arguments):
    study = load(arguments.candidates)
    out = Path(arguments.out).resolve()
    prepare(study, out)
    characterise(study, out, arguments.settings)

    names = [candidate.name for candidate in study.candidates]
    everyone = names + [study.kit]
    corners = {corner.name: corner for corner in library.corners(library.settings(arguments.settings).config, ROOT)}
    figures = {name: Figures(name, 0.0) for name in everyone}
    liberty_figures(out, everyone, figures)
    tasks = [("fo4", out, everyone, corners[name]) for name in FO4_CORNERS]
    tasks += [("levels", out, names, corner) for corner in corners.values()]
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for kind, corner, found in pool.map(bench, tasks):
            for name, value in found.items():
                if kind == "fo4":
                    figures[name].delay[corner], figures[name].energy[corner] = value
                else:
                    figures[name].levels[corner] = value

    sites = {candidate.name: candidate.sites for candidate in study.candidates}
    chosen = pick([figures[name] for name in names], figures[study.baseline], study.aims, sites).name
    report = "\n".join([
        ".. generated by benches/inverters/study.py (make inverters); do not edit", "",
        "Candidates", "~~~~~~~~~~", "", table(study, figures, chosen), "",
        "First and redrawn on12_inv_1 against the kit", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
        comparison(study, figures, chosen)])
    (out / "candidates.rst").write_text(report)
    print(report)
    base = figures[study.baseline]
    for name in names:
        share = ratios(figures[name], base)
        print(f"{name}: " + ", ".join(f"{key} {value:.3g}" for key, value in share.items()) +
              f", worst level {level_error(figures[name]) * 100:.1f}%, misses {misses(figures[name], base, study.aims)}")
    print(f"chosen: {chosen}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
