"""FO4 delay of on12_inv_1 and the kit's inverter at tt_025C_0v50 against supply, in one ngspice run."""

import argparse
import csv
import sys
from pathlib import Path

from characterize import fo4, library, ngspice

import compare

CORNER = "tt_025C_0v50"
OURS = "on12_inv_1"
HIGHEST, LOWEST, STEP = 0.5, 0.2, 0.025
# vectors of the sweep that outlive a transient, so they are declared before the first one
KEPT = ["length", "tried", "doubling", "crossed", "rise", "rise_end", "fall", "fall_end", "finish", "step", "stop"]


def supplies():
    count = round((HIGHEST - LOWEST) / STEP)
    return [round(HIGHEST - STEP * index, 6) for index in range(count + 1)]


def sweep_deck(chains, corner, windows, doublings, levels):
    """Each supply by alterparam and reset, then each chain from the window that switched at the supply
    before, doubled until its output ends both halves within RAIL_SHARE of its rails or the doublings run out.

    The first supply starts from the characteriser's pilot window, exactly as the FO4 bench does."""
    lines = fo4.circuit(chains, corner, fo4.TRANSIENT, "FO4 delay against supply", compare.SCRIPT, "{supply}")
    for number, item in enumerate(chains):
        lines += fo4.stages(number, item, "{supply}")
    lines += [".control", "set noaskquit"]
    lines += [f"let {name} = 0" for name in KEPT]
    lines += [f"let w{number} = {fo4.SEGMENT * windows[item.name]:.6g}" for number, item in enumerate(chains)]
    times = {name: f"$&{name}" for name in ("rise", "rise_end", "fall", "fall_end", "step", "stop")}
    for index, vdd in enumerate(levels):
        lines += [f"* {vdd:g} V", f"alterparam supply = {vdd:g}", "reset"]
        for number, item in enumerate(chains):
            tag = f"f{number}_{index}"
            lines += [f"* {item.name} at {vdd:g} V",
                      f"let length = w{number}", "let doubling = 0", "let crossed = 0",
                      f"while doubling le {doublings}",
                      "let tried = length",
                      "let rise = length / 100", "let rise_end = rise * 2",
                      "let fall = rise + length", "let fall_end = fall + rise",
                      "let finish = rise + 2 * length",
                      "let step = length / 200", "let stop = finish + length / 1000",
                      *fo4.stimulus(number, vdd, times, item.path.inverting),
                      f"meas tran loop_high find v(y{number}) at=$&fall",
                      f"meas tran loop_low find v(y{number}) at=$&finish",
                      f"if (loop_high gt {(1 - fo4.RAIL_SHARE) * vdd:.6g}) & (loop_low lt {fo4.RAIL_SHARE * vdd:.6g})",
                      "let crossed = 1", "break", "end",
                      "let length = length * 2", "let doubling = doubling + 1", "end",
                      "if crossed eq 1", *fo4.delays(tag, number, vdd, item.path.inverting),
                      f"let w{number} = length", "end",
                      f"let {tag}_window = tried", f"let {tag}_crossed = crossed", f"let {tag}_doublings = doubling",
                      f"print {tag}_window {tag}_crossed {tag}_doublings"]
    return "\n".join(lines + [".endc", ".end", ""])


def results(names, levels, printed, doublings):
    """Rows of supply, cell, rise, fall and mean delay in ns, the window that switched, and a note where the
    cell did not switch."""
    rows = []
    for index, vdd in enumerate(levels):
        for number, name in enumerate(names):
            tag = f"f{number}_{index}"

            def figure(key):
                if f"{tag}_{key}" not in printed:
                    raise fo4.BenchError(f"{name} at {vdd:g} V: the sweep printed no {tag}_{key}")
                return printed[f"{tag}_{key}"]

            window = figure("window") * 1e9
            if figure("crossed") != 1:
                rows.append({"supply_v": vdd, "cell": name, "rise_ns": "", "fall_ns": "", "fo4_ns": "",
                             "window_ns": f"{window:.6g}",
                             "note": f"does not switch within {doublings} doublings (last window {window:.4g} ns)"})
                continue
            rise, fall = figure("rise") * 1e9, figure("fall") * 1e9
            if rise <= 0 or fall <= 0:
                raise fo4.BenchError(f"{name} at {vdd:g} V: FO4 delays of {rise:.4g} and {fall:.4g} ns")
            rows.append({"supply_v": vdd, "cell": name, "rise_ns": f"{rise:.6g}", "fall_ns": f"{fall:.6g}",
                         "fo4_ns": f"{(rise + fall) / 2:.6g}", "window_ns": f"{window:.6g}", "note": ""})
    return rows


def plot(rows, names, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    for name in names:
        points = [(row["supply_v"], float(row["fo4_ns"])) for row in rows if row["cell"] == name and row["fo4_ns"]]
        axes.plot([supply for supply, _ in points], [delay for _, delay in points], marker="o", markersize=3,
                  label=name)
    axes.set_yscale("log")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel(f"FO4 delay, mean of rise and fall (ns), {CORNER}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": "benches/kit/supply.py (make fo4-supply)"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="supply", description=__doc__)
    parser.add_argument("--counterparts", default=str(compare.ROOT / "benches" / "kit" / "counterparts.toml"))
    parser.add_argument("--settings", default=str(compare.ROOT / "characterize" / "settings.toml"))
    parser.add_argument("--windows", default=str(compare.ROOT / "build" / "cards"), help="our cards with pilot windows")
    parser.add_argument("--netlists", default=str(compare.ROOT / "build" / "extracted"))
    parser.add_argument("--kit", default=str(compare.ROOT / "build" / "kit"), help="the folder of make kit")
    parser.add_argument("--out", default=str(compare.ROOT / "build" / "kit"))
    arguments = parser.parse_args(argv)
    try:
        return sweep(arguments)
    except (compare.CompareError, fo4.BenchError, library.SetupError, ngspice.SimulationError) as error:
        sys.stderr.write(f"supply: {error}\n")
        return 1


def sweep(arguments):
    pair = next((pair for pair in compare.load(arguments.counterparts).made if pair.ours == OURS), None)
    if pair is None:
        raise compare.CompareError(f"{arguments.counterparts}: {OURS} has no counterpart that is made")
    settings = library.settings(arguments.settings)
    corner = next((item for item in library.corners(settings.config, compare.ROOT) if item.name == CORNER), None)
    if corner is None:
        raise compare.CompareError(f"no corner {CORNER} in {settings.config}")
    kit = Path(arguments.kit)
    cards = {OURS: compare.ROOT / "cells" / OURS / "card.toml", pair.kit: kit / "cards" / pair.kit / "card.toml"}
    windows = {OURS: Path(arguments.windows) / OURS / "card.toml", pair.kit: kit / "windows" / pair.kit / "card.toml"}
    names = [OURS, pair.kit]
    path = pair.paths[0]
    chains = [fo4.chain(name, cards[name], Path(arguments.netlists) / f"{name}.spice", path) for name in names]
    starts = {name: fo4.window(windows[name], CORNER, path) for name in names}

    levels = supplies()
    out = Path(arguments.out)
    text = sweep_deck(chains, corner, starts, settings.pilot_doublings, levels)
    printed = ngspice.run(text, out / "supply", corner.models, name="fo4_supply")
    rows = results(names, levels, printed, settings.pilot_doublings)

    table = out / "fo4_supply.csv"
    with open(table, "w", newline="") as handle:
        handle.write(f"# FO4 delay against supply at {CORNER}, written by benches/kit/supply.py (make fo4-supply)\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, names, out / "fo4_supply.png")
    for row in rows:
        print(f"{row['supply_v']:.3f} V  {row['cell']:<24} {row['fo4_ns'] or row['note']}")
    print(f"wrote {table} and {out / 'fo4_supply.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
