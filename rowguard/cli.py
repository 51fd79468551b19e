"""rowguard check and rowguard row."""

import argparse
import sys
import traceback

from rowguard import abutment, decks, grid, lef_gds, pin_access, row, rules as rule_table, views, wells
from rowguard.report import Report

CHECKS = ("grid", "wells", "lef_gds", "abutment", "pin_access")
INPUT = 2
CRASH = 3


class UsageError(Exception):
    pass


def selected(only):
    if only is None:
        return list(CHECKS)
    names = [name.strip() for name in only.split(",") if name.strip()]
    unknown = [name for name in names if name not in CHECKS]
    if unknown or not names:
        raise UsageError(f"--only takes checks from {', '.join(CHECKS)}, not '{only}'")
    return [name for name in CHECKS if name in names]


def run_check(arguments):
    checks = selected(arguments.only)
    if "lef_gds" in checks and not arguments.lef:
        raise UsageError("lef_gds needs --lef; leave it out with --only")
    if arguments.block and "wells" not in checks:
        raise UsageError("--block is judged by wells alone")
    rules = rule_table.load(arguments.rules)
    cells = views.read_gds(arguments.gds)
    macros = views.read_lef(arguments.lef) if arguments.lef else {}
    blocks = []
    for path in arguments.block or []:
        found = views.read_gds([path])
        if len(found) != 1:
            raise views.ReadError(f"{path}: a block must have one top cell, not {len(found)}")
        blocks += found.values()

    report = Report(str(arguments.rules), checks)
    if "grid" in checks:
        report.add("grid", list(cells), grid.check(rules, cells))
    if "wells" in checks:
        findings, figures = wells.check(rules, cells, blocks)
        report.add("wells", list(cells) + [block.name for block in blocks], findings)
        report.figures.update(figures)
    if "lef_gds" in checks:
        findings, notes = lef_gds.check(rules, cells, macros)
        report.add("lef_gds", list(cells), findings)
        report.notes += notes
    if "abutment" in checks:
        report.add("abutment", list(cells), abutment.check(rules, cells))
    if "pin_access" in checks:
        findings, figures = pin_access.check(rules, cells)
        report.add("pin_access", list(cells), findings)
        report.figures.update(figures)
    return report


def run_row(arguments):
    rules = rule_table.load(arguments.rules)
    cells = views.read_gds(arguments.gds)
    tap = rules["taps"]["cell"]
    names = [tap] + arguments.cells * arguments.repeat + [tap]
    layout, _, _ = row.build(rules, cells, names, arguments.name)
    row.write(layout, arguments.out)
    print(f"rowguard: {len(names)} cells in {arguments.out}")


def parser():
    main = argparse.ArgumentParser(prog="rowguard", description="Physical-view checks of a standard-cell library.")
    commands = main.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="judge cells, their LEF and blocks against a rule table")
    check.add_argument("--rules", required=True, help="rule table (TOML)")
    check.add_argument("--gds", nargs="+", required=True, help="GDS files; every top cell is judged")
    check.add_argument("--lef", nargs="+", help="LEF files of the same cells")
    check.add_argument("--block", nargs="+", help="placed layouts whose tap distance is judged")
    check.add_argument("--only", help=f"comma-separated checks out of {', '.join(CHECKS)}")
    check.add_argument("--json", help="write the report as JSON here")

    build = commands.add_parser("row", help="place cells between two taps and write the row as GDS")
    build.add_argument("--rules", required=True)
    build.add_argument("--gds", nargs="+", required=True)
    build.add_argument("--cells", nargs="+", required=True, help="cells between the taps, in order")
    build.add_argument("--repeat", type=int, default=1, help="how often the list of cells is repeated")
    build.add_argument("--name", default="row")
    build.add_argument("--out", required=True)

    commands.add_parser("decks", add_help=False, help="hold rowguard's verdicts against the decks' (see rowguard decks -h)")
    return main


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["decks"]:
        return decks.main(argv[1:])
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "row":
            if arguments.repeat < 1:
                raise UsageError("--repeat must be at least 1")
            run_row(arguments)
            return 0
        report = run_check(arguments)
    except (UsageError, rule_table.RuleError, views.ReadError, row.RowError) as error:
        sys.stderr.write(f"rowguard: {error}\n")
        return INPUT
    except Exception:
        traceback.print_exc()
        sys.stderr.write("rowguard: crashed, so nothing was judged\n")
        return CRASH

    if report.findings:
        print(report.table())
        print()
    print(report.summary())
    if arguments.json:
        report.write_json(arguments.json)
    count = len(report.findings)
    cells = len({cell for judged in report.judged.values() for cell in judged})
    if count:
        print(f"rowguard: FAIL, {count} finding{'' if count == 1 else 's'} in {cells} cells")
        return 1
    print(f"rowguard: PASS, {', '.join(report.checks)} on {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
