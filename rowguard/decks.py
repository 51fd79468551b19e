"""rowguard decks: rowguard's verdict on each cell against the kit's KLayout deck and Magic."""

import argparse
import json
import re
import sys
import textwrap
import tomllib
import traceback
from dataclasses import dataclass, field
from pathlib import Path

INPUT = 2
CRASH = 3
DECKS = ("KLayout", "Magic")
FINDING = {"cell": str, "check": str, "rule": str, "x": (int, float), "y": (int, float), "message": str}
VIOLATION = re.compile(r"(KLayout|Magic): [1-9][0-9]* of '")


class InputError(Exception):
    pass


@dataclass
class Cell:
    name: str
    source: str
    findings: list
    passed: bool = False
    rules: dict = field(default_factory=lambda: {deck: set() for deck in DECKS})

    @property
    def rowguard(self):
        return "fail" if self.findings else "pass"

    def verdict(self, deck):
        return "fail" if self.rules[deck] else "pass"

    @property
    def agrees(self):
        return len({self.rowguard, *(self.verdict(deck) for deck in DECKS)}) == 1

    def verdicts(self):
        return f"rowguard {self.rowguard}, KLayout {self.verdict('KLayout')}, Magic {self.verdict('Magic')}"


def names(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# inputs

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: there is no such file")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not readable as JSON ({error})")


def exact_keys(where, value, keys):
    if not isinstance(value, dict):
        raise InputError(f"{where} is not an object")
    if set(value) != set(keys):
        missing = sorted(set(keys) - set(value))
        extra = sorted(set(value) - set(keys))
        parts = [f"lacks {', '.join(missing)}"] if missing else []
        parts += [f"has unknown {', '.join(extra)}"] if extra else []
        raise InputError(f"{where} {' and '.join(parts)}")


def is_text(value):
    return isinstance(value, str) and value.strip() != ""


def read_verdicts(path):
    data = read_json(path)
    exact_keys(f"{path}:", data, ("rules", "checks", "cells"))
    if not is_text(data["rules"]):
        raise InputError(f"{path}: rules is not a path")
    checks = data["checks"]
    if not isinstance(checks, list) or not checks or not all(is_text(check) for check in checks):
        raise InputError(f"{path}: checks is not a list of check names")
    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise InputError(f"{path}: cells names no cell, so nothing is judged")

    cells = {}
    for name, entry in data["cells"].items():
        where = f"{path}: cell {name}"
        if not is_text(name) or "/" in name:
            raise InputError(f"{where}: not a cell name")
        exact_keys(where, entry, ("source", "findings"))
        if not is_text(entry["source"]):
            raise InputError(f"{where}: source is not a name")
        if not isinstance(entry["findings"], list):
            raise InputError(f"{where}: findings is not a list")
        for index, finding in enumerate(entry["findings"]):
            exact_keys(f"{where}, finding {index}", finding, FINDING)
            for key, kind in FINDING.items():
                if not isinstance(finding[key], kind) or isinstance(finding[key], bool):
                    raise InputError(f"{where}, finding {index}: {key} is {finding[key]!r}")
            if finding["check"] not in checks:
                raise InputError(f"{where}, finding {index}: check {finding['check']} is not among {', '.join(checks)}")
        cells[name] = Cell(name, entry["source"], entry["findings"])
    return checks, cells


def read_report(path, cells):
    """Each judged cell's deck verdicts, and the names of the cells that only the decks judged."""
    data = read_json(path)
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise InputError(f"{path}: has no checks, so it is no signoff report")
    if "drc" not in data["checks"]:
        raise InputError(f"{path}: has no drc section, so no cell is judged")
    drc = data["checks"]["drc"]
    if not isinstance(drc, dict) or not isinstance(drc.get("items"), list):
        raise InputError(f"{path}: the drc section has no list of items")
    # Accept open as well, because a pending row turns a failed check into open while its items still fail.
    if drc.get("status") not in ("pass", "fail", "open"):
        raise InputError(f"{path}: the drc check ended as {drc.get('status')!r}, so its items can't be trusted")

    others = set()
    for index, item in enumerate(drc["items"]):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise InputError(f"{path}: drc item {index} lacks a name, status or text")
        name, status, text = item["name"], item["status"], item["text"]
        where = f"{path}: drc item {name}"
        if status == "error":
            raise InputError(f"{where} could not be judged ({text})")
        cell, _, rule = name.partition("/")
        deck = VIOLATION.match(text)
        if status == "pass" and text == "no violation" and cell and not rule:
            outcome = None
        elif status == "fail" and deck and cell and rule:
            outcome = deck.group(1)
        else:
            raise InputError(f"{where} is not a deck verdict ({status}: {text})")
        if cell not in cells:
            others.add(cell)
        elif outcome is None:
            cells[cell].passed = True
        else:
            cells[cell].rules[outcome].add(rule)

    for cell in cells.values():
        failed = any(cell.rules.values())
        if not cell.passed and not failed:
            raise InputError(f"{path}: has no drc item for {cell.name}, so the decks did not judge it")
        if cell.passed and failed:
            raise InputError(f"{path}: {cell.name} both passes and fails the decks")
    return sorted(others)


def read_misses(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: there is no such file")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: not readable as TOML ({error})")
    entries = data.get("deck", [])
    if not isinstance(entries, list):
        raise InputError(f"{path}: deck is not a list of [[deck]] tables")
    misses = {}
    for index, entry in enumerate(entries):
        where = f"{path}: [[deck]] entry {index + 1}"
        exact_keys(where, entry, ("cell", "reason"))
        if not is_text(entry["cell"]) or not is_text(entry["reason"]):
            raise InputError(f"{where}: cell and reason must be text")
        if entry["cell"] in misses:
            raise InputError(f"{where}: {entry['cell']} is listed twice")
        misses[entry["cell"]] = " ".join(entry["reason"].split())
    return misses


# verdicts

def findings_text(cell):
    """Check and rule of each finding, with a count where pairs or places repeat it."""
    counts = {}
    for finding in cell.findings:
        label = f"{finding['check']} {finding['rule']}"
        counts[label] = counts.get(label, 0) + 1
    return ", ".join(label if count == 1 else f"{label} ({count})"
                     for label, count in sorted(counts.items())) or "none"


def deck_text(cell, deck):
    rules = sorted(cell.rules[deck])
    return f"fail ({', '.join(rules)})" if rules else "pass"


def unlisted(cells, misses, path):
    return [f"{cell.name}: {cell.verdicts()}, and {path} has no [[deck]] entry for it"
            for cell in cells.values() if not cell.agrees and cell.name not in misses]


def stale(cells, misses):
    lines = []
    for name in sorted(misses):
        if name not in cells:
            lines.append(f"{name}: listed as a disagreement but rowguard did not judge it")
        elif cells[name].agrees:
            lines.append(f"{name}: listed as a disagreement but all three verdicts are {cells[name].rowguard}")
    return lines


def table(cells):
    header = ("cell", "source", "rowguard", "KLayout", "Magic", "agree")
    rows = [(cell.name, cell.source, cell.rowguard, cell.verdict("KLayout"), cell.verdict("Magic"),
             "yes" if cell.agrees else "no") for cell in cells.values()]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return "\n".join("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()
                     for row in [header] + rows)


# report

def rst_text(value):
    """Free text as it should read in reStructuredText, with markup characters escaped."""
    value = re.sub(r"([\\`*|])", r"\\\1", " ".join(value.split()))
    value = re.sub(r"_(?=\W|$)", r"\\_", value)
    return "\\" + value if re.match(r"[-+#]|\d+[.)]", value) else value


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines += [f"   {'*' if column == 0 else ' '} - {rst_text(value)}" for column, value in enumerate(row)]
    return lines


def rst(checks, cells, misses, others, sources):
    disagreeing = [cell for cell in cells.values() if not cell.agrees]
    lines = [f".. Generated by rowguard/decks.py from {sources[0]},",
             f"   {sources[1]} and {sources[2]}.",
             "",
             "=========",
             "QA report",
             "=========",
             "",
             paragraph(f"Each cell below is judged three times: by rowguard's {rst_text(names(checks))} checks, "
                       "and by the kit's KLayout deck and Magic's sky130A rules, which signoff's drc check runs on "
                       "the same cells. A planted copy carries its case's name after the name of the cell it was "
                       "made from. A cell agrees when all three verdicts are the same, and every cell that does "
                       "not is listed below with the reason."),
             ""]
    rows = [(cell.name, cell.source, cell.rowguard, findings_text(cell), deck_text(cell, "KLayout"),
             deck_text(cell, "Magic"), "yes" if cell.agrees else "no") for cell in cells.values()]
    lines += list_table(("Cell", "Source", "rowguard", "rowguard findings", "KLayout", "Magic", "Agree"),
                        rows, (18, 12, 8, 22, 16, 16, 8))
    if others:
        pronoun = "it is" if len(others) == 1 else "they are"
        lines += ["", paragraph(f"Note that the decks also judged {names([rst_text(name) for name in others])}, "
                                f"which rowguard did not, so {pronoun} not compared.")]

    lines += ["", "Disagreements", "-------------", ""]
    if not disagreeing:
        lines.append("In every cell the three verdicts are the same.")
    else:
        count = "one cell" if len(disagreeing) == 1 else f"{len(disagreeing)} cells"
        lines += [f"The three verdicts differ in {count}.", ""]
        lines += list_table(("Cell", "Reason"),
                            [(cell.name, misses.get(cell.name, "not listed")) for cell in disagreeing], (25, 75))
    return "\n".join(lines) + "\n"


def parser():
    main = argparse.ArgumentParser(prog="rowguard decks", description="Compare rowguard's verdict on each cell "
                                   "with the kit's KLayout deck and Magic.")
    main.add_argument("--verdicts", required=True, help="rowguard's findings per judged cell")
    main.add_argument("--report", required=True,
                      help="signoff's report of signoff/decks.toml run with --only drc")
    main.add_argument("--misses", required=True, help="the listed disagreements, as [[deck]] tables")
    main.add_argument("--out", required=True, help="the QA report to write")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        checks, cells = read_verdicts(arguments.verdicts)
        cells = {name: cells[name] for name in sorted(cells)}
        others = read_report(arguments.report, cells)
        misses = read_misses(arguments.misses)
        missing, wrong = unlisted(cells, misses, arguments.misses), stale(cells, misses)
        text = rst(checks, cells, misses, others, (arguments.verdicts, arguments.report, arguments.misses))
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    except InputError as error:
        sys.stderr.write(f"rowguard decks: {error}\n")
        return INPUT
    except Exception:
        traceback.print_exc()
        sys.stderr.write("rowguard decks: crashed, so nothing was compared\n")
        return CRASH

    print(table(cells))
    disagreeing = [cell for cell in cells.values() if not cell.agrees]
    listed = [cell for cell in disagreeing if cell.name in misses]
    if listed:
        print()
        print("disagreements:")
        for cell in listed:
            print(f"{cell.name} ({cell.verdicts()}): {misses[cell.name]}")
    if others:
        print(f"note: the decks also judged {names(others)}, which rowguard did not")
    agreeing = len(cells) - len(disagreeing)
    summary = f"{plural(len(cells), 'cell')}, {agreeing} agree, {plural(len(disagreeing), 'disagreement')}"
    if missing or wrong:
        print()
        print("\n".join(missing + wrong))
        print(f"rowguard decks: FAIL, {summary}, {len(missing)} not listed, {len(wrong)} listed in error")
        return 1
    print(f"rowguard decks: {summary}, each listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
