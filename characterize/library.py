"""Settings, corners and cells for one characterisation run."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from characterize.logic import Function, LogicError, arcs

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}


class SetupError(Exception):
    pass


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SetupError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path}: {error}") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    models: Path


def models(kit):
    if kit not in KITS:
        raise SetupError(f"kit '{kit}' has no combined models here; known: {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit]
    if not path.is_file():
        raise SetupError(f"{path}: the kit's combined models are missing")
    return path


def corners(config, root=Path(".")):
    """The [[corner]] tables of a signoff configuration and the files it includes, merged by name."""
    merged, kit, seen = {}, None, set()

    def read(path):
        nonlocal kit
        path = (root / path).resolve()
        if path in seen:
            raise SetupError(f"{path} is included twice")
        seen.add(path)
        table = _toml(path)
        for included in [table["include"]] if isinstance(table.get("include"), str) else table.get("include", []):
            read(included)
        if "kit" in table:
            kit = table["kit"]
        for entry in table.get("corner", []):
            merged.setdefault(entry.get("name"), {}).update(entry)

    read(config)
    if kit is None:
        raise SetupError(f"{config}: no kit")
    library = models(kit)
    found = []
    for name, entry in merged.items():
        missing = [key for key in ("name", "process", "temp", "vdd") if key not in entry]
        if missing:
            raise SetupError(f"{config}: corner {name} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise SetupError(f"{config}: corner {name} has process '{entry['process']}'")
        found.append(Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), library))
    if not found:
        raise SetupError(f"{config}: no corner")
    return found


def chosen(config, names=None, root=Path(".")):
    """The configuration's corners, or those of them named, in the configuration's order."""
    found = corners(config, root)
    if names:
        unknown = set(names) - {corner.name for corner in found}
        if unknown:
            raise SetupError(f"no corner {', '.join(sorted(unknown))} in {config}")
        found = [corner for corner in found if corner.name in names]
    return found


@dataclass
class Settings:
    library: str
    config: str
    loads: list
    slew_factors: list
    full_grid: list
    reduced: list
    pilot_doublings: int
    delay_share: float
    slew_low: float
    slew_high: float
    settle_share: float
    energy_share: float     # of VDD, how near its settled level an edge's output must end its window
    options: str
    leakage_options: str
    op_reltol: float        # for every DC operating point; transients go back to the options' own
    gmin_check_corner: str
    gmin_check: str
    gmin_agreement: float
    resolved: float         # A, the least current that a leakage point is read at directly
    instances: int          # the most instances of a cell measured in parallel
    rounds: int             # parallel runs at most, each sized from the last

    def grid(self, corner):
        """Indexes of the slews and loads that a corner is characterised at."""
        if corner in self.full_grid:
            return list(range(len(self.slew_factors))), list(range(len(self.loads)))
        return list(self.reduced), list(self.reduced)


def merged_options(*parts):
    """Option lines joined with each key once, a later value replacing an earlier one in its place.

    ngspice keeps the first of two values given on one line, so a card's own reltol written after the
    library's would be ignored."""
    found = {}
    for part in parts:
        for word in part.split():
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise SetupError(f"'{word}' in the options '{part}' is not KEY=VALUE")
            found[key.lower()] = f"{key}={value}"
    return " ".join(found.values())


def settings(path):
    table = _toml(path)
    spice = table.get("spice", {})
    try:
        result = Settings(
            library=table["library"], config=table["config"],
            loads=[value * 1e-15 for value in table["loads_ff"]],
            slew_factors=list(table["slew_factors"]),
            full_grid=list(table["full_grid"]), reduced=list(table["reduced"]),
            pilot_doublings=int(table["pilot_doublings"]),
            delay_share=table["delay_share"], slew_low=table["slew_low"], slew_high=table["slew_high"],
            settle_share=table["settle_share"], energy_share=float(table["energy_share"]),
            options=spice["options"], leakage_options=spice["leakage"], op_reltol=float(spice["op_reltol"]),
            gmin_check_corner=spice["gmin_check_corner"], gmin_check=spice["gmin_check"],
            gmin_agreement=spice["gmin_agreement"],
            resolved=spice["resolved_a"], instances=int(spice["parallel_instances"]),
            rounds=int(spice["parallel_rounds"]))
    except KeyError as error:
        raise SetupError(f"{path}: no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise SetupError(f"{path}: {error}") from None
    if sorted(result.loads) != result.loads or sorted(result.slew_factors) != result.slew_factors:
        raise SetupError(f"{path}: loads and slews must rise")
    if not re.search(r"\breltol=", result.options):
        raise SetupError(f"{path}: the options must set reltol, which the operating points change and restore")
    if not 0 < result.energy_share <= result.settle_share:
        raise SetupError(f"{path}: energy_share must be positive and no larger than settle_share")
    if result.resolved <= 0 or result.instances < 2 or result.rounds < 1:
        raise SetupError(f"{path}: resolved_a, parallel_instances and parallel_rounds must be positive, "
                         "with at least two instances")
    if any(index >= min(len(result.loads), len(result.slew_factors)) for index in result.reduced):
        raise SetupError(f"{path}: a reduced index lies beyond the grid")
    return result


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "signal"
    function: Function = None
    three_state: Function = None


@dataclass
class Cell:
    name: str
    card: Path
    ports: list
    pins: dict
    netlist: Path = None
    windows: dict = field(default_factory=dict)
    options: str = ""       # the card's own transient options, after the library's
    op_reltol: float = None # the card's own reltol for its DC operating points

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction in ("output", "inout") and pin.function]

    @property
    def supplies(self):
        return [pin for pin in self.pins.values() if pin.use in ("power", "ground")]

    @property
    def logic(self):
        return bool(self.outputs)

    def arcs(self):
        return arcs(self.inputs, {name: (self.pins[name].function, self.pins[name].three_state)
                                  for name in self.outputs})


def cell(card_path, netlist=None):
    card = _toml(card_path)
    for key in ("name", "ports", "pin"):
        if key not in card:
            raise SetupError(f"{card_path}: no {key}")
    pins = {}
    try:
        for entry in card["pin"]:
            pin = Pin(entry["name"], entry["direction"], entry.get("use", "signal"))
            if "function" in entry:
                pin.function = Function(entry["function"])
            if "three_state" in entry:
                pin.three_state = Function(entry["three_state"])
            pins[pin.name] = pin
    except KeyError as error:
        raise SetupError(f"{card_path}: a pin has no {error.args[0]}") from None
    except LogicError as error:
        raise SetupError(f"{card_path}: {error}") from None
    ports = card["ports"].split()
    if sorted(ports) != sorted(pins):
        raise SetupError(f"{card_path}: ports {' '.join(ports)} are not the pins {' '.join(sorted(pins))}")
    spice = card.get("spice", {})
    if spice and not (isinstance(spice.get("reason"), str) and set(spice) <= {"options", "op_reltol", "reason"}
                      and isinstance(spice.get("options", ""), str)
                      and isinstance(spice.get("op_reltol", 1.0), float) and len(spice) > 1):
        raise SetupError(f"{card_path}: [spice] takes options (text) and op_reltol (a number), and the reason "
                         "for them")
    if not any(pin.use == "power" for pin in pins.values()):
        raise SetupError(f"{card_path}: no power pin")
    result = Cell(card["name"], Path(card_path), ports, pins, Path(netlist) if netlist else None,
                  card.get("window", {}), spice.get("options", ""), spice.get("op_reltol"))
    if result.netlist is not None and not result.netlist.is_file():
        raise SetupError(f"{result.name}: no netlist at {result.netlist}")
    try:
        result.arcs()
    except LogicError as error:
        raise SetupError(f"{card_path}: {error}") from None
    return result
