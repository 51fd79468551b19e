"""on12_gdimux2_1 under signoff: DC margins by forced-node crossings, and the transient swing of N."""

import argparse
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import study  # noqa: E402
from characterize import library, ngspice  # noqa: E402

CELL = "on12_gdimux2_1"
# DC sweep settings: a 1 mV step, and crossings within 3 mV, as in the study
STEP = 1e-3
SPREAD = 3e-3
SETTINGS = HERE.parents[1] / "characterize" / "settings.toml"
CARD = HERE.parents[1] / "cells" / CELL / "card.toml"
# weak arcs as the study runs them: load, input edge, first window, doublings, and N read that many
# delays after the edge with X within its share of the rail
LOAD = 3e-15
EDGE = 1e-9
WINDOW = 10e-6
DOUBLINGS = 24
SETTLE = 0.1
SETTLE_DELAYS = 20
MARGINS = ("m_weak0_mv", "m_strong1_mv", "m_weak1_mv", "m_strong0_mv")


class BenchError(Exception):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None


def margin_deck(env, settings, cell):
    """The characteriser's leakage points' settings at the cell's op_reltol, as the study sweeps."""
    vdd = float(env["VDD"])
    lines = [f"* {CELL} forced-node margins", f".include {env['HEADER']}", f".include {env['NETLIST']}",
             f".options {settings.leakage_options} reltol={cell.op_reltol or settings.op_reltol:g}",
             f"vpwr vpwr 0 {vdd:g}",
             "vsweep sweep 0 0"]
    rail = {0: "0", 1: "vpwr"}
    vectors = []
    for state, (s, a0, a1, _) in study.STATES.items():
        lines += [f"x_{state} {rail[a0]} {rail[a1]} {rail[s]} 0 vpwr out_{state} {CELL}",
                  f"e_{state} f_{state} 0 sweep 0 1", f"vi_{state} f_{state} x_{state}.N 0"]
        vectors += [f"i(vi_{state})", f"v(x_{state}.NB)"]
    lines += [".control", f"dc vsweep 0 {vdd:g} {STEP:g}", f"wrdata margin.txt {' '.join(vectors)}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def margins(env, models, settings, cell):
    deck, vectors = margin_deck(env, settings, cell)
    text, log = ngspice.run_log(deck, env["DIR"], models, "margin")
    ngspice.trouble(text, log)
    sweep, values = study.read_columns(Path(env["DIR"]) / "margin.txt", vectors)
    # each instance is its own mismatch sample, so every level is judged against its own instance's threshold
    found, own = {}, {}
    for state in study.STATES:
        what = f"{state} at {env['CORNER']}"
        found[state] = study.crossing(sweep, values[f"i(vi_{state})"], SPREAD, f"{what}, current into N")
        restored = [out - forced for out, forced in zip(values[f"v(x_{state}.NB)"], sweep)]
        own[state] = study.crossing(sweep, restored, SPREAD, f"{what}, NB against N")
    found["vm0"], found["vm1"] = own["weak0"], own["weak1"]
    found |= {"m_weak0": own["weak0"] - found["weak0"], "m_strong1": found["strong1"] - own["strong1"],
              "m_weak1": found["weak1"] - own["weak1"], "m_strong0": own["strong0"] - found["strong0"]}
    figures = {f"{key}_mv": value * 1e3 for key, value in found.items()}
    figures["margin_mv"] = least_margin(figures)
    return figures


def least_margin(figures):
    values = []
    for key in MARGINS:
        if key not in figures:
            raise BenchError(f"no {key} among the margins")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{key} reads {value!r}, not a finite number")
        values.append(value)
    return min(values)


def arc_deck(env, arc, window, settings, cell):
    """One weak arc of the cell, with 3 fF on X, as the study runs it."""
    vdd = float(env["VDD"])
    pin, edge, held = study.ARCS[arc]
    start = window / 100
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    levels = {name: vdd * level for name, level in held.items()}
    lines = [f"* {CELL} {arc} arc", f".include {env['HEADER']}", f".include {env['NETLIST']}",
             f".options {library.merged_options(settings.options, cell.options)}", f"vpwr vpwr 0 {vdd:g}",
             f"vin in 0 pwl(0 {low:g} {start:g} {low:g} {start + EDGE:g} {high:g})"]
    lines += [f"v{name.lower()} {name.lower()} 0 {level:g}" for name, level in levels.items()]
    nets = {name: name.lower() for name in held} | {pin: "in"}
    lines += [f"xdut {nets['A0']} {nets['A1']} {nets['S']} 0 vpwr x {CELL}", f"cx x 0 {LOAD:g}",
              f".tran {window / 5000:g} {window:g}", ".control", "run", "wrdata arc.txt v(in) v(x) v(xdut.N)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing(env, models, settings, cell):
    """N settling delays after each weak arc's input edge; each window doubles until X has crossed and
    the window reaches that far."""
    vdd = float(env["VDD"])
    found = {}
    for arc, (pin, edge, held) in study.ARCS.items():
        window = WINDOW
        for attempt in range(DOUBLINGS + 1):
            text, log = ngspice.run_log(arc_deck(env, arc, window, settings, cell), env["DIR"], models,
                                        f"{arc}{attempt}")
            ngspice.trouble(text, log)
            times, values = study.read_columns(Path(env["DIR"]) / "arc.txt", ["v(in)", "v(x)", "v(xdut.N)"])
            figures = study.arc_figures(times, values["v(in)"], values["v(x)"], values["v(xdut.N)"], vdd,
                                        edge == "rise", SETTLE_DELAYS, SETTLE)
            if figures is not None:
                found[arc] = figures
                break
            window *= 2
        else:
            raise BenchError(f"the {arc} arc had not settled after {DOUBLINGS} doublings ({window / 2:g} s)")
    weak1, weak0 = found["weak1"]["n"], found["weak0"]["n"]
    return {"weak1_mv": weak1 * 1e3, "weak0_mv": weak0 * 1e3, "swing_mv": (weak1 - weak0) * 1e3,
            "weak1_delay_us": found["weak1"]["delay"] * 1e6, "weak0_delay_us": found["weak0"]["delay"] * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/gdi/cell.py", description=f"{CELL} benches for signoff")
    parser.add_argument("bench", choices=("margin", "swing"))
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        models = library.models("sky130")
        settings = library.settings(SETTINGS)
        cell = library.cell(CARD)
        figures = (margins if arguments.bench == "margin" else swing)(env, models, settings, cell)
    except (BenchError, study.StudyError, ngspice.SimulationError, library.SetupError) as error:
        sys.stderr.write(f"benches/gdi/cell.py: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
