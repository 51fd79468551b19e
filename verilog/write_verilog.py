"""Write one behavioural Verilog model a cell from its cell card."""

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


def module(card_path):
    try:
        card = tomllib.loads(Path(card_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{card_path}: {error}") from None
    name = card.get("name")
    if not name or "pin" not in card:
        raise ViewError(f"{card_path}: a card needs a name and its pins")
    supplies = [pin for pin in card["pin"] if pin.get("use") in ("power", "ground")]
    signals = [pin for pin in card["pin"] if pin not in supplies]
    lines = [f"// {name}: written by verilog/write_verilog.py from {Path(card_path).as_posix()}",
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
    lines += ["endmodule", "", "`default_nettype wire"]
    return name, "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    parser.add_argument("cards", nargs="+")
    arguments = parser.parse_args()
    try:
        for card in arguments.cards:
            name, text = module(card)
            out = Path(arguments.out) / f"{name}.v"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
    except ViewError as error:
        sys.stderr.write(f"write_verilog: {error}\n")
        sys.exit(2)


if __name__ == "__main__":
    main()
