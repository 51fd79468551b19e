"""Planted copies of a library: each case's patch applied to a copy of the sources, built and judged there."""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb

from rowguard.views import ReadError

IGNORED = ("build", ".git", "__pycache__", ".pytest_cache")


class CaseError(Exception):
    """A case file, patch or copy that cannot be used."""


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not a valid case file ({error})") from None
    for key in ("build", "report", "layout"):
        if not isinstance(data.get(key), str):
            raise CaseError(f"{path}: needs '{key}' as text")
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise CaseError(f"{path}: holds no [[case]]")
    names = set()
    for case in cases:
        for key in ("name", "patch", "cell"):
            if not isinstance(case.get(key), str):
                raise CaseError(f"{path}: a case needs '{key}' as text")
        if case["name"] in names:
            raise CaseError(f"{path}: case {case['name']} is listed twice")
        names.add(case["name"])
        for finding in case.get("finding", []):
            if sorted(finding) != ["check", "message", "rule"]:
                raise CaseError(f"{path}: a finding of {case['name']} needs exactly check, rule and message")
    return data


def involves(finding, cell):
    """A finding names a cell alone or as one side of a pair."""
    return cell in finding["cell"].split("|")


def judge(root, setup, patch, folder):
    """Copy root into folder, apply the patch (if any), build and judge; returns rowguard's report."""
    root, folder = Path(root), Path(folder)
    copy = folder / "copy"
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns(*IGNORED))
    for link in setup.get("link", []):
        if (root / link).exists():
            (copy / link).parent.mkdir(parents=True, exist_ok=True)
            (copy / link).symlink_to((root / link).resolve())
    if patch:
        text = (root / patch).read_text()
        if not text.lower().startswith("deliberate test bug"):
            raise CaseError(f"{patch}: its first line must say that it is a deliberate test bug")
        result = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-i", str(root / patch)],
                                cwd=copy, capture_output=True, text=True)
        if result.returncode:
            raise CaseError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    result = subprocess.run(setup["build"], shell=True, cwd=copy, capture_output=True, text=True)
    report = copy / setup["report"]
    if not report.is_file():
        raise CaseError(f"'{setup['build']}' wrote no {setup['report']} in the copy "
                        f"(exit {result.returncode}): {result.stderr[-2000:]}")
    try:
        return json.loads(report.read_text()), copy
    except json.JSONDecodeError as error:
        raise CaseError(f"{setup['report']} of the copy is not JSON ({error})") from None


def renamed_gds(source, cell, name, out):
    layout = kdb.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ReadError(f"{source}: cannot be read ({error})") from None
    found = layout.cell(cell)
    if found is None:
        raise CaseError(f"{source} holds no cell {cell}")
    found.name = name
    layout.write(str(out))


def renamed_lef(source, cell, name, out):
    """One macro of a LEF file under a new name, after the site and header of the file."""
    lines = Path(source).read_text().splitlines()
    start = [index for index, line in enumerate(lines) if line.split() == ["MACRO", cell]]
    end = [index for index, line in enumerate(lines) if line.split() == ["END", cell]]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise CaseError(f"{source}: no single MACRO {cell}")
    first = min(index for index, line in enumerate(lines) if line.startswith("MACRO"))
    body = [line.replace(f" {cell} ", f" {name} ") if line.split()[:1] == ["FOREIGN"] else line
            for line in lines[start[0] + 1:end[0]]]
    text = lines[:first] + [f"MACRO {name}"] + body + [f"END {name}", "", "END LIBRARY"]
    Path(out).write_text("\n".join(text) + "\n")


def verdicts(report, cells, source):
    return {cell: {"source": source, "findings": [item for item in report["findings"] if involves(item, cell)]}
            for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rowguard.planted",
                                     description="Build and judge every planted copy, for the deck comparison.")
    parser.add_argument("--cases", required=True, help="case file (TOML)")
    parser.add_argument("--library", required=True, help="rowguard's JSON report of the library as built")
    parser.add_argument("--out", required=True, help="folder for the renamed copies and rowguard.json")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    out = Path(arguments.out)
    try:
        setup = load(arguments.cases)
        try:
            library = json.loads(Path(arguments.library).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CaseError(f"{arguments.library}: no rowguard report ({error})") from None
        judged = sorted({cell for cells in library["judged"].values() for cell in cells})
        cells = verdicts(library, judged, "library")
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        for case in setup["case"]:
            name = f"{case['cell']}_{case['name']}"
            with tempfile.TemporaryDirectory(prefix="planted-") as folder:
                report, copy = judge(root, setup, case["patch"], folder)
                layout = case.get("layout", setup["layout"]).format(cell=case["cell"])
                renamed_gds(copy / layout, case["cell"], name, out / f"{name}.gds")
                if "lef" in setup and case.get("lef", True):
                    renamed_lef(copy / setup["lef"], case["cell"], name, out / f"{name}.lef")
            cells[name] = verdicts(report, [case["cell"]], case["name"])[case["cell"]]
            print(f"planted: {name}, {len(cells[name]['findings'])} findings")
    except (CaseError, ReadError, KeyError) as error:
        sys.stderr.write(f"planted: {error}\n")
        return 2
    (out / "rowguard.json").write_text(json.dumps({"rules": library["rules"], "checks": library["checks"],
                                                   "cells": cells}, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
