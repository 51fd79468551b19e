"""characterize: NLDM Liberty at every corner of a signoff configuration, from ngspice on extracted netlists."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from characterize import deck, library, liberty, ngspice, results

GENERATOR = "characterize (python -m characterize)"
PENDING_KEY = "characteriser:leakage_gmin"
WINDOWS = "# pilot windows in ns per arc and corner, written by characterize"
STEPPING = re.compile(r"stepping failed|transient op started", re.IGNORECASE)


class RunError(Exception):
    pass


def characterise(task):
    """A cell's result at one corner, or, where the caller records them, an Unswitched in its place."""
    cell, corner, settings, runs, recorded = task
    folder = Path(runs) / cell.name / corner.name
    try:
        experiments, points, text, described = deck.write(cell, corner, settings)
        try:
            figures = ngspice.run(text, folder, corner.models, points=described)
        except ngspice.SimulationError as error:
            if recorded and STEPPING.search(str(error)):
                return results.Unswitched(cell.name, corner.name, trouble=str(error))
            raise
        try:
            results.pilots(cell, corner, settings, experiments, figures)
        except results.NoCrossing as error:
            if recorded:
                return error.record
            raise
        readings = results.operating_points(cell, corner, points, figures)
        readings.update(resolve(cell, corner, settings, points, readings, folder))
        return results.collect(cell, corner, settings, experiments, figures, points, readings)
    except results.ResultError as error:
        raise RunError(str(error)) from None
    except (ngspice.SimulationError, ValueError) as error:
        raise RunError(f"{cell.name} at {corner.name}: {error}") from None


def instances_for(settings, current, instances):
    """Instances whose summed current should reach twice the resolved current, judged from the last reading."""
    reading = max(abs(current), settings.resolved / 100 / instances)
    return min(settings.instances, max(instances + 1, math.ceil(2 * settings.resolved / reading)))


def rounds(settings, keys, summed, instances_of, measure):
    """Measure again, in parallel, every key whose summed current is below the resolved current.

    measure(number, low) runs one round on the keys still low; summed(key) and instances_of(key) read the
    key's latest reading. Rounds stop at the last round or the most instances; the keys still low are
    returned, and the caller refuses them."""
    low = [key for key in keys if summed(key) < settings.resolved]
    for number in range(settings.rounds):
        if not low or any(instances_of(key) >= settings.instances for key in low):
            break
        measure(number, low)
        low = [key for key in low if summed(key) < settings.resolved]
    return low


def resolve(cell, corner, settings, points, readings, folder):
    """Leakage points below the resolved current, measured again on instances of the cell in parallel.

    All low points of a round share one circuit, sized from the smallest of their currents."""
    found = {}

    def latest(point):
        return found.get(point.tag, readings[point.tag])

    def summed(point):
        return abs(latest(point).total) * latest(point).instances / corner.vdd

    def measure(number, low):
        current = min(abs(latest(point).total) for point in low) / corner.vdd
        instances = instances_for(settings, current, max(latest(point).instances for point in low))
        text, described = deck.parallel(cell, corner, settings, low, instances)
        figures = ngspice.run(text, folder / f"parallel{number}", corner.models, points=described)
        found.update(results.operating_points(cell, corner, low, figures, instances))

    low = rounds(settings, points, summed, lambda point: latest(point).instances, measure)
    if low:
        worst = min(low, key=summed)
        raise results.ResultError(
            f"{cell.name} at {corner.name}: {worst.what} sums to {summed(worst):.3g} A on {latest(worst).instances} "
            f"instances, below the {settings.resolved:g} A that is read directly")
    return found


def areas(lef_paths):
    from rowguard.views import ReadError, read_lef
    try:
        macros = read_lef(lef_paths)
    except ReadError as error:
        raise RunError(str(error)) from None
    found = {}
    for name, macro in macros.items():
        if macro.size is not None:
            found[name] = macro.size.width() * macro.size.height() * 1e-6
    return found


def pending_rows(path):
    if path is None:
        return set()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def gmin_verdict(checks, settings, listed):
    """Every repeated point must agree; a miss may stand only while its pending row does."""
    misses = [(name, check) for name, check in checks if check[2] > settings.gmin_agreement]
    lines = []
    for name, (first, again, difference) in checks:
        lines.append(f"{name}: {first:.4g} W at the project's gmin, {again:.4g} W at {settings.gmin_check}, "
                     f"{difference * 100:.2f}% apart (limit {settings.gmin_agreement * 100:g}%)")
    if misses and PENDING_KEY not in listed:
        raise RunError("repeated leakage points disagree: " + "; ".join(lines))
    if checks and not misses and PENDING_KEY in listed:
        raise RunError(f"every repeated leakage point agrees, so the pending row {PENDING_KEY} must go: "
                       + "; ".join(lines))
    return lines, bool(misses)


def card_with_windows(cell, windows):
    text = cell.card.read_text()
    text = text.split(WINDOWS)[0].rstrip("\n") + "\n"
    lines = ["", WINDOWS]
    for family in sorted(windows):
        lines.append(f'[window."{family}"]')
        for corner, seconds in windows[family]:
            lines.append(f"{corner} = {seconds * 1e9:.6g}")
    return text + "\n".join(lines) + "\n"


def unswitched_text(records):
    lines = ["# pilots that did not cross within their limit, and operating points that needed stepping or a "
             "transient op, written by characterize; each cell and corner here is absent from that corner's Liberty"]
    for record in records:
        lines += ["", "[[unswitched]]", f'cell = "{record.cell}"', f'corner = "{record.corner}"']
        if record.trouble:
            lines.append(f"trouble = {json.dumps(record.trouble)}")
        else:
            lines += [f'arc = "{record.arc}"', f"doublings = {record.doublings}",
                      f"last_window_ns = {record.window * 1e9:.6g}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterize", description=__doc__)
    parser.add_argument("--settings", required=True)
    parser.add_argument("--cards", required=True, help="folder of CELL/card.toml")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", required=True, nargs="+")
    parser.add_argument("--cells", required=True, nargs="+")
    parser.add_argument("--corners", nargs="+", help="a subset of the configuration's corners")
    parser.add_argument("--out", required=True, help="folder for LIBRARY_CORNER.lib")
    parser.add_argument("--cards-out", help="folder for CELL/card.toml with the pilot windows")
    parser.add_argument("--runs", required=True, help="folder for one run folder a cell and corner")
    parser.add_argument("--pending", help="the pending list that may hold a disagreeing gmin repeat")
    parser.add_argument("--unswitched", help="record a cell whose pilot does not cross, or whose operating point "
                        "needs stepping or a transient op, in this file, and leave it "
                        "out of that corner's Liberty, instead of failing the run; for the kit's cells")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except (RunError, library.SetupError, ngspice.SimulationError) as error:
        sys.stderr.write(f"characterize: {error}\n")
        return 1


def run(arguments):
    settings = library.settings(arguments.settings)
    corners = library.chosen(settings.config, arguments.corners)
    size = areas(arguments.lef)

    cells = []
    for name in arguments.cells:
        card = Path(arguments.cards) / name / "card.toml"
        probe = library.cell(card)
        netlist = Path(arguments.netlists) / f"{name}.spice" if probe.logic else None
        found = library.cell(card, netlist)
        if name not in size:
            raise RunError(f"{name} has no SIZE in {' '.join(arguments.lef)}")
        cells.append((found, size[name]))

    recorded = arguments.unswitched is not None
    tasks = [(cell, corner, settings, arguments.runs, recorded) for corner in corners for cell, _ in cells
             if cell.logic]
    done, unswitched = {}, []
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(characterise, task): task for task in tasks}
        failures = []
        for future, task in futures.items():
            try:
                result = future.result()
            except RunError as error:
                failures.append(str(error))
                continue
            if isinstance(result, results.Unswitched):
                unswitched.append(result)
            else:
                done[(task[0].name, task[1].name)] = result
    if failures:
        raise RunError("\n".join(failures))

    checks = [(f"{result.cell.name} at {result.corner.name}", result.gmin)
              for result in done.values() if result.gmin is not None]
    lines, missed = gmin_verdict(checks, settings, pending_rows(arguments.pending))

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    stuck = {(record.cell, record.corner) for record in unswitched}
    for corner in corners:
        entries = [(cell, area, done.get((cell.name, corner.name))) for cell, area in cells
                   if (cell.name, corner.name) not in stuck]
        path = out / f"{settings.library}_{corner.name}.lib"
        path.write_text(liberty.write(settings.library, corner, settings, entries, GENERATOR))
        print(f"wrote {path}")

    if arguments.cards_out:
        for cell, _ in cells:
            if not cell.logic:
                continue
            windows = {}
            for corner in corners:
                if (cell.name, corner.name) in stuck:
                    continue
                for family, seconds in done[(cell.name, corner.name)].windows.items():
                    windows.setdefault(family, []).append((corner.name, seconds))
            path = Path(arguments.cards_out) / cell.name / "card.toml"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(card_with_windows(cell, windows))
            print(f"wrote {path}")

    if recorded:
        path = Path(arguments.unswitched)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(unswitched_text(unswitched))
        for record in unswitched:
            if record.trouble:
                print(f"{record.cell} at {record.corner}: {record.trouble}; recorded in {path}")
            else:
                print(f"{record.cell} at {record.corner}: the pilot of {record.arc} does not cross within "
                      f"{record.doublings} doublings (last window {record.window * 1e9:.4g} ns); recorded in {path}")

    for line in lines:
        print(f"leakage gmin repeat, {line}{' (open: ' + PENDING_KEY + ')' if missed else ''}")
    for (cell, corner), result in sorted(done.items()):
        for what, count in result.parallel.items():
            print(f"leakage of {cell} at {corner}, {what}: measured on {count} instances in parallel")
    return 0
