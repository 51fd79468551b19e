"""The datasheet's tables, from the cards, the Liberty of every corner and the supply search."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from characterize import library
from characterize.liberty import ReadError, area_and_leakage, cell_group, read
from characterize.rst import list_table

GENERATOR = "characterize.datasheet (make datasheet)"


# spec rows shown beside a cell, from signoff sim's values on the extracted netlist
NODE_ROWS = {"on12_gdimux2_1": (
    ("gdi_level0", "N after the weak 0 arc mV"), ("gdi_level1", "N after the weak 1 arc mV"),
    ("gdi_swing", "swing mV"), ("gdi_margin_weak0", "margin, weak 0 mV"),
    ("gdi_margin_strong1", "margin, strong 1 mV"), ("gdi_margin_weak1", "margin, weak 1 mV"),
    ("gdi_margin_strong0", "margin, strong 0 mV"))}


class DatasheetError(Exception):
    pass


def read_values(paths):
    """Rows of signoff sim's values.csv files, by row and corner; a row given twice or a value that is not a
    number is an error."""
    found = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise DatasheetError(f"{path}: no row, where and value columns")
                for entry in reader:
                    key = (entry["row"], entry["where"])
                    try:
                        value = float(entry["value"])
                    except (TypeError, ValueError):
                        raise DatasheetError(f"{path}: {key[0]} at {key[1]} reads '{entry['value']}'") from None
                    if not math.isfinite(value) or key in found:
                        raise DatasheetError(f"{path}: {key[0]} at {key[1]} is not one finite value")
                    if entry.get("netlist") == "schematic":
                        raise DatasheetError(f"{path}: {key[0]} at {key[1]} was simulated on the schematic")
                    found[key] = value
        except OSError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return found


def node_table(name, values, corners):
    rows = []
    for corner in corners:
        row = [corner]
        for key, _ in NODE_ROWS[name]:
            if (key, corner) not in values:
                raise DatasheetError(f"no {key} at {corner} for {name}")
            row.append(f"{values[(key, corner)]:.1f}")
        rows.append(row)
    return list_table(["corner"] + [header for _, header in NODE_ROWS[name]], rows)


# on12_gdimux2_1's S to X fall against the time S was held high, from make gdi-hold
HOLD_CELL = "on12_gdimux2_1"
HOLD_FIGURES = ("delay_ns", "n_mv", "share")
DC_POINT = "dc"


def finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where} reads '{value}'") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{where} reads '{value}'")
    return number


def read_hold(path):
    """The hold bench's rows by corner in the file's order, the DC point first and then the holds in
    DC-point delays, as (hold, hold_ns, figures)."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            columns = {"corner", "hold", "hold_ns", *HOLD_FIGURES}
            if reader.fieldnames is None or not columns <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no {', '.join(sorted(columns))} columns")
            for entry in reader:
                corner, hold = entry["corner"], entry["hold"]
                where = f"{path}: {corner}, hold {hold}"
                if None in entry.values():
                    raise DatasheetError(f"{where} is short of a column")
                figures = {key: finite(entry[key], f"{where}, {key}") for key in HOLD_FIGURES}
                if hold == DC_POINT:
                    if entry["hold_ns"]:
                        raise DatasheetError(f"{where}: the DC point has no hold time, but reads '{entry['hold_ns']}'")
                    held = None
                else:
                    if not hold.isdigit() or int(hold) < 1:
                        raise DatasheetError(f"{where}: a hold is a whole number of DC-point delays")
                    held = finite(entry["hold_ns"], f"{where}, hold_ns")
                rows = found.setdefault(corner, {})
                if hold in rows:
                    raise DatasheetError(f"{where} is given twice")
                rows[hold] = (held, figures)
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    holds = None
    for corner, rows in found.items():
        if DC_POINT not in rows:
            raise DatasheetError(f"{path}: no DC point at {corner}")
        others = sorted((hold for hold in rows if hold != DC_POINT), key=int)
        if holds is not None and others != holds:
            raise DatasheetError(f"{path}: {corner} has holds {', '.join(others) or 'none'}, "
                                 f"not {', '.join(holds)} as the corner before it")
        holds = others
    return {corner: [(hold, *rows[hold]) for hold in [DC_POINT] + holds] for corner, rows in found.items()}


def hold_table(rows):
    lines = []
    for corner, entries in rows.items():
        for hold, held, figures in entries:
            when = "from its DC point" if hold == DC_POINT else f"{hold} delays ({held:.4g} ns)"
            lines.append([corner, when, f"{figures['n_mv']:.1f}", f"{figures['delay_ns']:.4g}",
                          f"{figures['share']:.3f}"])
    return list_table(["corner", "S held high", "N as S falls mV", "S to X fall ns", "share of the DC point"],
                      lines)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_text(path):
    try:
        found = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found.strip():
        raise DatasheetError(f"{path} is empty")
    return found


def text(value):
    return str(value).strip('"')


def point(table, slew, load, where):
    """A table's entry at one of its own slews and loads."""
    slews = table.get_array("index_1")[0].tolist()
    loads = table.get_array("index_2")[0].tolist()
    values = table.get_array("values").tolist()
    if slew not in slews or load not in loads:
        raise DatasheetError(f"{where}: no entry at {slew:g} ns and {load:g} fF")
    return values[slews.index(slew)][loads.index(load)]


def middle_slew(table):
    slews = table.get_array("index_1")[0].tolist()
    return slews[len(slews) // 2]


def arcs(cell, load, where):
    """Each timing arc at the middle slew of its table and the stated load: (arc, slew, delays, slews, energies)."""
    rows = []
    for pin in cell.get_groups("pin"):
        timings = pin.get_groups("timing")
        powers = {text(group["related_pin"]): group for group in pin.get_groups("internal_power")}
        for timing in timings:
            related = text(timing["related_pin"])
            kind = text(timing["timing_type"] or "combinational")
            name = f"{related} to {text(pin.args[0])}" + ("" if kind == "combinational" else f" ({kind})")
            tables = {key: timing.get_groups(key) for key in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")}
            present = [groups[0] for groups in tables.values() if groups]
            if not present:
                raise DatasheetError(f"{where}: arc {name} has no tables")
            slew = middle_slew(present[0])
            figures = {key: point(groups[0], slew, load, f"{where}, {name}, {key}") if groups else None
                       for key, groups in tables.items()}
            energy = {}
            if kind == "combinational":
                if related not in powers:
                    raise DatasheetError(f"{where}: arc {name} has no internal power")
                for key in ("rise_power", "fall_power"):
                    groups = powers[related].get_groups(key)
                    energy[key] = point(groups[0], slew, load, f"{where}, {name}, {key}") if groups else None
            rows.append((name, slew, figures, energy))
    return rows


def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}g}"


def cycle(energy, load, vdd):
    """The supply's energy over a rise and a fall: both edges' internal energy and the load's C V2, which
    the rising edge's internal energy leaves out."""
    if energy.get("rise_power") is None or energy.get("fall_power") is None:
        return "none"
    return f"{energy['rise_power'] + energy['fall_power'] + load * vdd ** 2:.3g}"


def devices(card):
    entries = card.get("device", [])
    if not entries:
        raise DatasheetError(f"{card['name']}: the card lists no device")
    counts = {}
    for entry in entries:
        key = f"{entry['model']} {entry['w']:g}/{entry['l']:g}"
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(key if count == 1 else f"{key} ({count})" for key, count in counts.items())


def cell_tables(name, card, libraries, corners, vdd, search, load, values=None, hold=None):
    where = name
    area, _ = area_and_leakage(cell_group(libraries[corners[0]], name, corners[0]), f"{name} at {corners[0]}")
    if name not in search:
        raise DatasheetError(f"the supply record has no {name}")
    record = search[name]
    if "fails" in record:
        lowest = f"fails at 0.5 V at {record['corner']}"
    else:
        lowest = f"{record['highest_v']:.2f} V at {record['corner']}"
    summary = list_table(["function", "devices, W/L in um", "sites", "area um2", "lowest working supply"],
                         [[card["function"], devices(card), str(card["sites"]), f"{area:.3f}",
                           lowest]])

    timing = []
    for corner in corners:
        cell = cell_group(libraries[corner], name, corner)
        _, states = area_and_leakage(cell, f"{name} at {corner}")
        for arc, slew, figures, energy in arcs(cell, load, f"{name} at {corner}"):
            timing.append([corner, arc, f"{slew:.4g}", number(figures["cell_rise"], 4), number(figures["cell_fall"], 4),
                           number(figures["rise_transition"], 4), number(figures["fall_transition"], 4),
                           cycle(energy, load, vdd[corner]),
                           f"{min(states.values()):.3g} to {max(states.values()):.3g}"])
    timing_table = list_table(["corner", "arc", "input slew ns", "rise ns", "fall ns", "rise slew ns",
                               "fall slew ns", "energy a cycle fJ", "leakage pW"], timing)

    supply = []
    for corner in corners:
        if corner not in record:
            raise DatasheetError(f"the supply record of {name} has no {corner}")
        entry = record[corner]
        row = [corner, f"{entry['lowest_v']:.2f}" if "lowest_v" in entry else "fails at 0.5 V",
               f"{entry['failing_v']:.2f}: {entry['reason']}"]
        if "transfer_reason" in entry:
            row.append(f"{entry['transfer_v']:.2f}" if "transfer_v" in entry else "fails at 0.5 V")
        supply.append(row)
    header = ["corner", "lowest V", "first failing supply V"]
    if all(len(row) == 4 for row in supply):
        header.append("transfer curve V")
    elif any(len(row) == 4 for row in supply):
        raise DatasheetError(f"the supply record of {name} has a transfer curve at some corners only")
    supply_table = list_table(header, supply)

    title = f"{name}"
    parts = [title, "~" * len(title), "", summary,
             f"Timing, switching energy and leakage at {load:g} fF and the middle input slew of each corner's table "
             "(make lib):", "", timing_table,
             "Lowest working supply (make supply):", "", supply_table]
    if name in NODE_ROWS:
        parts += ["Inner node and DC margins (make gdi-figures):", "", node_table(name, values or {}, corners)]
    if hold and name == HOLD_CELL:
        parts += ["S to X fall with A0 low and A1 high, at the least input slew and load of the S to X table, "
                  "against the time S was held high before it (make gdi-hold):", "", hold_table(hold)]
    return "\n".join(parts)


def write(cards, names, libraries, corners, vdd, search, load, comparison="", values=None, hold=None):
    if hold and HOLD_CELL not in names:
        raise DatasheetError(f"the hold table is of {HOLD_CELL}, which is not among the cells")
    parts = [f".. Generated by {GENERATOR}, which writes build/datasheet/tables.rst.", ""]
    for name in names:
        parts.append(cell_tables(name, cards[name], libraries, corners, vdd, search, load, values, hold))
    if comparison:
        parts += ["Against sky130_fd_sc_hd (make kit):", "", comparison.rstrip("\n") + "\n"]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterize.datasheet", description=__doc__)
    parser.add_argument("--settings", required=True)
    parser.add_argument("--cards", required=True, help="folder of CELL/card.toml")
    parser.add_argument("--liberty", required=True, help="folder of LIBRARY_CORNER.lib")
    parser.add_argument("--supply", required=True, help="lowest.toml of the supply search")
    parser.add_argument("--kit", required=True, help="comparison.rst of make kit")
    parser.add_argument("--cells", required=True, nargs="+")
    parser.add_argument("--values", nargs="*", default=[], help="values.csv of signoff sim runs")
    parser.add_argument("--hold", help=f"hold.csv of make gdi-hold, for {HOLD_CELL}")
    parser.add_argument("--load", type=float, default=3.0, help="fF")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        settings = library.settings(arguments.settings)
        found = library.corners(settings.config)
        corners = [corner.name for corner in found]
        vdd = {corner.name: corner.vdd for corner in found}
        libraries = {corner: read(Path(arguments.liberty) / f"{settings.library}_{corner}.lib")
                     for corner in corners}
        cards = {name: read_toml(Path(arguments.cards) / name / "card.toml") for name in arguments.cells}
        search = read_toml(arguments.supply)
        comparison = read_text(arguments.kit)
        values = read_values(arguments.values)
        hold = read_hold(arguments.hold) if arguments.hold else None
        tables = write(cards, arguments.cells, libraries, corners, vdd, search, arguments.load, comparison, values,
                       hold)
    except (DatasheetError, ReadError, library.SetupError) as error:
        sys.stderr.write(f"characterize.datasheet: {error}\n")
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tables)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
