"""on12_gdimux2_1's S to X fall delay against the time S was held high before it fell."""

import argparse
import csv
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from characterize import datasheet, library, liberty, ngspice  # noqa: E402
from characterize.deck import STEPS_PER_SLEW  # noqa: E402

GENERATOR = "benches/gdi/hold.py"
CELL = "on12_gdimux2_1"
SETTINGS = ROOT / "characterize" / "settings.toml"
CARD = ROOT / "cells" / CELL / "card.toml"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib"
CORNERS = ("tt_025C_0v50", "ss_n40C_0v50")
HOLDS = (10, 100, 1000)
# The pilot's window runs ten of the Liberty's delay and transition past the fall, in case the Liberty
# took this edge after a shorter hold than the DC point, and every later window twice the pilot's own.
# A held edge is faster than the DC point's, so it fits the same window.
PILOT_SPAN = 10
SPAN = 2
COLUMNS = ("corner", "hold", "hold_ns", "delay_ns", "n_mv", "share")


class BenchError(Exception):
    pass


def table_point(path, corner):
    """The least slew and load of the Liberty's S to X cell_fall, with its delay and fall transition
    there, all in s and F."""
    cell = liberty.cell_group(liberty.read(path), CELL, path)
    timings = [timing for pin in cell.get_groups("pin") if datasheet.text(pin.args[0]) == "X"
               for timing in pin.get_groups("timing") if datasheet.text(timing["related_pin"]) == "S"]
    if len(timings) != 1:
        raise BenchError(f"{path}: {len(timings)} timing groups from S to X at {corner}, where one was expected")
    tables = {}
    for key in ("cell_fall", "fall_transition"):
        groups = timings[0].get_groups(key)
        if not groups:
            raise BenchError(f"{path}: no {key} from S to X")
        tables[key] = groups[0]
    slew = min(tables["cell_fall"].get_array("index_1")[0].tolist())
    load = min(tables["cell_fall"].get_array("index_2")[0].tolist())
    where = f"{path}, S to X"
    delay = datasheet.point(tables["cell_fall"], slew, load, where)
    transition = datasheet.point(tables["fall_transition"], slew, load, where)
    return {"slew": slew * 1e-9, "load": load * 1e-15, "delay": delay * 1e-9, "transition": transition * 1e-9}


def deck(corner, netlist, settings, cell, point, holds=HOLDS, span=SPAN):
    """One ngspice run of a corner: a pilot and the edge from the DC point with S high, then each hold
    from the DC point with S low. Every run starts from its own operating point."""
    vdd = corner.vdd
    half = settings.delay_share * vdd
    high, low = settings.slew_high * vdd, settings.slew_low * vdd
    ramp = point["slew"] / (settings.slew_high - settings.slew_low)
    lines = [f"* {CELL} at {corner.name}: S falling after a hold, written by {GENERATOR}",
             f'.lib "{corner.models}" {corner.process}',
             f".temp {corner.temp:g}",
             f".option {library.merged_options(settings.options, cell.options)}",
             f'.include "{Path(netlist).resolve()}"',
             f"vpwr vpwr 0 {vdd:g}",
             "va0 a0 0 0",
             f"va1 a1 0 {vdd:g}",
             "vs s 0 pwl(0 0 1 0)",
             f"xdut a0 a1 s 0 vpwr x {CELL}",
             f"cx x 0 {point['load']:.6g}",
             ".control",
             "set noaskquit"]
    kept = ["ramp", "lead", "fall", "rise", "drop", "tstop", "bound", "tail", "reference"]
    lines += [f"let {name} = 0" for name in kept]
    lines += [f"let ramp = {ramp:.6g}", "let lead = ramp", "let rise = lead + ramp"]

    def edge(tag, tmax):
        return [f"tran {tmax} $&tstop 0 {tmax}",
                f"meas tran {tag}_delay trig v(s) val={half:.6g} fall=1 targ v(x) val={half:.6g} fall=1",
                f"meas tran {tag}_slew trig v(x) val={high:.6g} fall=1 targ v(x) val={low:.6g} fall=1",
                f"meas tran {tag}_n find v(xdut.n) at=$&fall"]

    # pilot for the step bound and the window
    lines += ["let fall = lead", "let drop = fall + ramp",
              f"let tstop = drop + {PILOT_SPAN} * {point['delay'] + point['transition']:.6g}",
              f"alter @vs[pwl] = [ 0 {vdd:g} $&fall {vdd:g} $&drop 0 ]"]
    lines += edge("p0", f"{point['transition'] / STEPS_PER_SLEW:.6g}")
    # The characteriser's ramp bound would hold every step of a hold of 1000 delays to a fortieth of the
    # ramp. It moved the DC point's fall by 0.06% at tt and 0.03% at ss, so only the slew bound is taken.
    lines += [f"let bound = p0_slew / {STEPS_PER_SLEW}", f"let tail = ramp + {span} * (p0_delay + p0_slew)",
              "print bound"]

    # DC point
    lines += ["let tstop = drop + tail"]
    lines += edge("s0", "$&bound")
    lines += ["let reference = s0_delay"]

    # holds from S rising to S falling, both at half swing
    for hold in holds:
        lines += [f"let fall = lead + {hold} * reference", "let drop = fall + ramp", "let tstop = drop + tail",
                  f"alter @vs[pwl] = [ 0 0 $&lead 0 $&rise {vdd:g} $&fall {vdd:g} $&drop 0 ]"]
        lines += edge(f"s{hold}", "$&bound")
        lines += [f"meas tran s{hold}_risen when v(x)={half:.6g} rise=1",
                  f"let s{hold}_fall = fall", f"let s{hold}_hold = fall - lead",
                  f"print s{hold}_fall s{hold}_hold"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def results(figures, holds=HOLDS):
    """Each run's delay, output slew, N as S falls and hold, keyed by hold (None for the DC point); X must
    have risen before S fell in every held state."""
    def figure(name):
        if name not in figures:
            raise BenchError(f"no {name} in the log")
        value = figures[name]
        if not math.isfinite(value):
            raise BenchError(f"{name} reads {value}")
        return value

    found = {}
    for hold in (None, *holds):
        tag = f"s{hold or 0}"
        entry = {"delay": figure(f"{tag}_delay"), "slew": figure(f"{tag}_slew"), "n": figure(f"{tag}_n"),
                 "hold": None}
        for key in ("delay", "slew"):
            if entry[key] <= 0:
                raise BenchError(f"{tag}_{key} is {entry[key]:g} s, where X must fall after S")
        if hold is not None:
            entry["hold"] = figure(f"{tag}_hold")
            if figure(f"{tag}_risen") >= figure(f"{tag}_fall"):
                raise BenchError(f"X rose at {figures[f'{tag}_risen']:g} s, not before S fell at "
                                 f"{figures[f'{tag}_fall']:g} s, in the hold of {hold} delays")
        found[hold] = entry
    return found


def measure(corner, netlist, settings, cell, folder, holds=HOLDS, span=SPAN):
    point = table_point(LIBERTY / f"{settings.library}_{corner.name}.lib", corner.name)
    start = time.monotonic()
    figures = ngspice.run(deck(corner, netlist, settings, cell, point, holds, span), folder, corner.models,
                          f"hold_{corner.name}")
    return results(figures, holds), point, time.monotonic() - start


def rows(found):
    """CSV rows of every corner's runs, the DC point first, in ns, mV and shares of the DC-point delay."""
    table = []
    for corner, runs in found.items():
        if None not in runs:
            raise BenchError(f"no DC-point run at {corner}")
        reference = runs[None]["delay"]
        for hold, entry in runs.items():
            table.append({"corner": corner, "hold": datasheet.DC_POINT if hold is None else str(hold),
                          "hold_ns": "" if hold is None else entry["hold"] * 1e9,
                          "delay_ns": entry["delay"] * 1e9, "n_mv": entry["n"] * 1e3,
                          "share": entry["delay"] / reference})
    return table


def write_csv(path, table):
    """The rows as CSV; a missing or garbled figure is an error, and nothing is written."""
    lines = []
    for row in table:
        where = f"{row.get('corner')}, hold {row.get('hold')}"
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise BenchError(f"{where}: no {', '.join(missing)}")
        for column in COLUMNS[3:] + (() if row["hold"] == datasheet.DC_POINT else ("hold_ns",)):
            value = row[column]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{where}: {column} reads {value!r}")
        lines.append([row["corner"], row["hold"]] + [value if value == "" else f"{value:.6g}"
                                                      for value in (row[column] for column in COLUMNS[2:])])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(lines)


def _corner(job):
    corner, netlist, settings, cell, folder, holds = job
    return corner.name, measure(corner, netlist, settings, cell, folder, holds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--out", default="build/gdi_hold")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--holds", nargs="+", type=int, default=list(HOLDS), help="in DC-point delays")
    parser.add_argument("--jobs", type=int, default=len(CORNERS))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if any(hold < 1 for hold in arguments.holds) or sorted(set(arguments.holds)) != arguments.holds:
            raise BenchError("holds must be whole numbers of DC-point delays from 1 up, rising")
        if not Path(arguments.netlist).is_file():
            raise BenchError(f"{arguments.netlist}: no such netlist, which signoff extract writes")
        settings = library.settings(SETTINGS)
        cell = library.cell(CARD)
        corners = library.chosen(settings.config, arguments.corners, ROOT)
        jobs = [(corner, arguments.netlist, settings, cell, out / corner.name, tuple(arguments.holds))
                for corner in corners]
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            found = dict(pool.map(_corner, jobs))
        out.mkdir(parents=True, exist_ok=True)
        write_csv(out / "hold.csv", rows({corner: runs for corner, (runs, _, _) in found.items()}))
        text = datasheet.hold_table(datasheet.read_hold(out / "hold.csv"))
    except (BenchError, library.SetupError, liberty.ReadError, ngspice.SimulationError,
            datasheet.DatasheetError) as error:
        sys.stderr.write(f"{GENERATOR}: {error}\n")
        return 1
    (out / "hold.rst").write_text(text)
    for corner, (runs, point, seconds) in found.items():
        print(f"{corner}: input slew {point['slew'] * 1e9:.4g} ns, {point['load'] * 1e15:g} fF, "
              f"DC-point output slew {runs[None]['slew'] * 1e9:.4g} ns, {seconds:.0f} s")
    print(f"wrote {out / 'hold.csv'} and {out / 'hold.rst'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
