"""sky130_fd_sc_hd cells for the characteriser: their cards, and their netlists from signoff extract."""

import os
import subprocess
from pathlib import Path

KIT = "sky130"
LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class KitError(Exception):
    pass


def lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / LEF
    if not path.is_file():
        raise KitError(f"{path}: the kit's LEF is missing")
    return path


def card(name, ports, outputs, generator):
    """A card for a kit cell; outputs maps each output to its function, and every other port that is no
    supply is an input."""
    unknown = sorted(set(outputs) - set(ports))
    if unknown:
        raise KitError(f"{name}: output {', '.join(unknown)} is not among its ports {' '.join(ports)}")
    lines = [f"# {name}: the kit's cell, for comparison, written by {generator}",
             f'name = "{name}"', f'ports = "{" ".join(ports)}"', ""]
    # supplies last and VPWR first, because the Liberty relates every pin to the first power pin
    for port in [port for port in ports if port not in SUPPLIES]:
        lines += ["[[pin]]", f'name = "{port}"']
        if port in outputs:
            lines += ['direction = "output"', f'function = "{outputs[port]}"', ""]
        else:
            lines += ['direction = "input"', ""]
    for port in [port for port in SUPPLIES if port in ports]:
        lines += ["[[pin]]", f'name = "{port}"', 'direction = "inout"', f'use = "{SUPPLIES[port]}"', ""]
    return "\n".join(lines)


def config(path, root, generator, cells=(), layout=None, schematic=None):
    """A signoff configuration for signoff extract only. Kit cells need no [library] entry."""
    lines = [f"# for signoff extract only; written by {generator}", 'kind = "cells"', f'kit = "{KIT}"', ""]
    if cells:
        listed = ", ".join(f'"{name}"' for name in cells)
        lines += ["[library]", f"cells = [{listed}]", f'layout = "{layout}"', f'schematic = "{schematic}"', ""]
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    root = Path(root).resolve()
    return path.relative_to(root) if path.is_relative_to(root) else path


def extract(root, config_path, names):
    """signoff extract of each cell, from the project's root; the netlists land in build/extracted."""
    netlists = {}
    for name in names:
        result = subprocess.run(["signoff", "extract", str(config_path), name], cwd=root,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise KitError(f"extracting {name} failed:\n{result.stdout}{result.stderr}")
        netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise KitError(f"signoff extract wrote no build/extracted/{name}.spice")
        netlists[name] = netlist
    return netlists


def ports(netlist, name):
    """The port order of a cell's .subckt line."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise KitError(f"{netlist}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise KitError(f"{netlist}: no .subckt {name}")
