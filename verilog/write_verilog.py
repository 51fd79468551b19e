"""Write one behavioural Verilog model a cell from its cell card, with specify delays from the typical Liberty."""

import argparse
import re
import sys
import tomllib
from pathlib import Path


class ViewError(Exception):
    pass


def expression(function):
    """Liberty function syntax to Verilog."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise ViewError(f"cannot translate the function '{function}'")
    return function.replace("!", "~")


def delays(library, name):
    """Specify delays in ns per (related, output): the middle entry of each arc's tables."""
    cells = [group for group in library.get_groups("cell") if group.args[0] == name]
    if not cells:
        raise ViewError(f"the Liberty has no cell {name}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"] or "combinational").strip('"')
            entry = found.setdefault((related, str(pin.args[0])), {})
            for edge in ("rise", "fall"):
                table = timing.get_group(f"cell_{edge}")
                if table is None:
                    continue
                values = table.get_array("values")
                middle = values[len(values) // 2][len(values[0]) // 2]
                entry[(kind, edge)] = max(0.0, float(middle))
    return found


def specify(paths):
    lines = []
    for (related, output), entry in sorted(paths.items()):
        if ("combinational", "rise") in entry:
            values = [entry[("combinational", edge)] for edge in ("rise", "fall")]
        else:
            # 0-1, 1-0, 0-z, z-1, 1-z, z-0
            up, down = entry[("three_state_enable", "rise")], entry[("three_state_enable", "fall")]
            values = [up, down, entry[("three_state_disable", "rise")], up,
                      entry[("three_state_disable", "fall")], down]
        lines.append(f"        ({related} => {output}) = ({', '.join(f'{value:.3f}' for value in values)});")
    return ["    specify", *lines, "    endspecify"] if lines else []


def module(card_path, library=None, source=None):
    try:
        card = tomllib.loads(Path(card_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{card_path}: {error}") from None
    name = card.get("name")
    if not name or "pin" not in card:
        raise ViewError(f"{card_path}: a card needs a name and its pins")
    supplies = [pin for pin in card["pin"] if pin.get("use") in ("power", "ground")]
    signals = [pin for pin in card["pin"] if pin not in supplies]
    outputs = any(pin["direction"] == "output" for pin in signals)
    sources = Path(card_path).as_posix() + (f" and {source}" if outputs and source else "")
    lines = [f"// {name}: written by verilog/write_verilog.py from {sources}",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             f"module {name} ("]
    ports = [f"    {pin['direction']} wire {pin['name']}" for pin in signals]
    power = [f"    inout wire {pin['name']}" for pin in supplies]
    if power:
        lines.append("`ifdef USE_POWER_PINS")
        lines.append(",\n".join(power) + ("," if ports else ""))
        lines.append("`endif")
    if ports:
        lines.append(",\n".join(ports))
    lines.append(");")
    for pin in signals:
        if pin["direction"] == "output":
            if "function" not in pin:
                raise ViewError(f"{card_path}: output {pin['name']} has no function")
            lines.append(f"    assign {pin['name']} = {expression(pin['function'])};")
    if outputs:
        if library is None:
            raise ViewError(f"{card_path}: a cell with outputs needs the typical Liberty")
        paths = delays(library, name)
        if not paths:
            raise ViewError(f"{card_path}: the Liberty has no arc of {name}")
        lines += [""] + specify(paths)
    lines += ["endmodule", "", "`default_nettype wire"]
    return name, "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    parser.add_argument("--liberty", help="the typical corner's Liberty, for the specify delays")
    parser.add_argument("cards", nargs="+")
    arguments = parser.parse_args()
    try:
        library = None
        if arguments.liberty:
            from liberty.parser import parse_liberty
            try:
                library = parse_liberty(Path(arguments.liberty).read_text())
            except OSError as error:
                raise ViewError(f"{arguments.liberty}: {error}") from None
            except Exception as error:  # the parser's own errors share no base class
                raise ViewError(f"{arguments.liberty}: not readable Liberty ({type(error).__name__})") from None
        for card in arguments.cards:
            name, text = module(card, library, Path(arguments.liberty).as_posix() if arguments.liberty else None)
            out = Path(arguments.out) / f"{name}.v"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except ViewError as error:
        sys.stderr.write(f"write_verilog: {error}\n")
        sys.exit(2)


if __name__ == "__main__":
    main()
