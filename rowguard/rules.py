"""Rule-table loader shared by the generators, the view writers and rowguard."""

import math
import tomllib
from pathlib import Path

KITS = ("sky130",)

# what every library's table holds: the template that rowguard checks against
REQUIRED = {
    "template": ["name", "kit", "grid", "height", "track_pitch", "tracks"],
    "site": ["name", "width", "height", "class", "symmetry"],
    "rails": ["layer", "width", "ground", "power"],
    "tracks": ["met1_offset", "met1_first_free", "met1_last_free", "li_offset", "pin_layer"],
    "wells": ["nwell_bottom", "tap_distance"],
    "taps": ["cell"],
    "lef": ["metals"],
    "layers": ["nwell", "dnwell", "diff", "tap", "poly", "licon", "li1", "li1_label", "li1_pin", "mcon",
               "met1", "met1_label", "met1_pin", "nsdm", "psdm", "lvtn", "hvtp", "boundary"],
    "kit": ["licon.1", "nwell.1", "nwell.2a", "ct.1", "ct.2", "m1.1", "m1.2", "m1.4", "m1.5",
            "nsdm.1", "nsdm.2", "psdm.1", "psdm.2", "lvtn.1a", "lvtn.2", "hvtp.1", "hvtp.2"],
}

# what the on12 generators need on top
GENERATOR = {
    "rails": ["li_width", "mcon_pitch", "mcon_offset"],
    "wells": ["nwell_top_overhang", "tap_nwell_side_overhang"],
    "implants": ["select_boundary", "edge_overhang", "lvtn_bottom", "lvtn_top", "hvtp_bottom", "hvtp_top"],
    "regions": ["n_bottom", "n_top", "p_bottom", "p_top", "poly_contact_y", "npc_bottom",
                "npc_top", "edge_diff", "edge_poly", "edge_li", "edge_met1", "sd_pitch"],
    "taps": ["width", "psdm_bottom", "psdm_top", "ptap_bottom", "ptap_top",
             "nsdm_bottom", "nsdm_top", "ntap_bottom", "ntap_top"],
    "layers": ["npc"],
    "kit": ["poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "difftap.1", "difftap.3",
            "difftap.8", "difftap.9", "difftap.10", "difftap.11", "licon.2", "licon.5a",
            "licon.5c", "licon.7", "licon.8", "licon.8a", "licon.11", "licon.14", "licon.9",
            "npc.1", "npc.encl", "li.1", "li.3", "li.5", "nsd.5", "lvtn.4b", "hvtp.4"],
    "kit_area": ["li.6", "nsd.10b"],
}
DEVICE_KEYS = ["model", "polarity", "w_min", "w_max", "l_min", "l_max"]

# sections whose numbers are not lengths on the grid
OFF_GRID_SECTIONS = {"kit_area", "layers", "lef"}
TEXT_KEYS = {("template", "name"), ("template", "kit"), ("site", "name"), ("site", "class"),
             ("site", "symmetry"), ("rails", "layer"), ("rails", "ground"), ("rails", "power"),
             ("taps", "cell"), ("tracks", "pin_layer"), ("devices", "model"), ("devices", "polarity")}
OFF_GRID_KEYS = {("template", "grid"), ("template", "tracks"),
                 ("tracks", "met1_first_free"), ("tracks", "met1_last_free")}


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data
        self.grid = data["template"]["grid"]
        self.dbu = 0.001

    def __getitem__(self, section):
        return self.data[section]

    def kit(self, rule):
        return self.data["kit"][rule]

    def area(self, rule):
        return self.data["kit_area"][rule]

    def layer(self, name):
        layer, datatype = self.data["layers"][name]
        return layer, datatype

    def device(self, name):
        devices = self.data.get("devices", {})
        if name not in devices:
            raise RuleError(f"{self.path}: no device '{name}' in the rule table")
        return devices[name]

    @property
    def height(self):
        return self.data["template"]["height"]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    def met1_track(self, k):
        return self.data["tracks"]["met1_offset"] + self.data["template"]["track_pitch"] * k

    def li_track(self, i):
        return self.data["tracks"]["li_offset"] + self.site_width * i

    def on_grid(self, value):
        steps = value / self.grid
        return math.isclose(steps, round(steps), abs_tol=1e-6)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def _check_number(path, section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{path}: [{section}] {key} must be a number, not {value!r}")


def _require(path, data, sections):
    for section, keys in sections.items():
        if not isinstance(data.get(section), dict):
            raise RuleError(f"{path}: missing section [{section}]")
        for key in keys:
            if key not in data[section]:
                raise RuleError(f"{path}: missing key '{key}' in [{section}]")


def load(path, generator=False):
    """Read and check a rule table; generator=True also asks for what the on12 generators draw from."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a valid rule table ({error})") from None

    # required keys
    _require(path, data, REQUIRED)
    if generator:
        _require(path, data, GENERATOR)
    for name, device in data.get("devices", {}).items():
        for key in DEVICE_KEYS:
            if key not in device:
                raise RuleError(f"{path}: missing key '{key}' in [devices.{name}]")

    template = data["template"]
    if template["kit"] not in KITS:
        raise RuleError(f"{path}: unknown kit '{template['kit']}' (known: {', '.join(KITS)})")
    grid = template["grid"]
    _check_number(path, "template", "grid", grid)
    if grid <= 0:
        raise RuleError(f"{path}: [template] grid must be positive")

    # layers are pairs of integers
    for name, pair in data["layers"].items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) for item in pair)):
            raise RuleError(f"{path}: [layers] {name} must be [layer, datatype], not {pair!r}")

    # lengths on the grid
    rules = Rules(path, data)
    sections = [(section, data[section]) for section in data if section not in ("devices",)]
    sections += [(f"devices.{name}", device) for name, device in data.get("devices", {}).items()]
    for section, table in sections:
        if section in OFF_GRID_SECTIONS or not isinstance(table, dict):
            continue
        for key, value in table.items():
            if (section.split(".")[0], key) in TEXT_KEYS:
                if not isinstance(value, str):
                    raise RuleError(f"{path}: [{section}] {key} must be text, not {value!r}")
                continue
            _check_number(path, section, key, value)
            if (section, key) in OFF_GRID_KEYS:
                continue
            if not rules.on_grid(value):
                raise RuleError(f"{path}: [{section}] {key} = {value} is off the {grid} um grid")
    for key, value in data.get("kit_area", {}).items():
        _check_number(path, "kit_area", key, value)
    metals = data["lef"]["metals"]
    if not isinstance(metals, list) or not metals or not all(isinstance(name, str) for name in metals):
        raise RuleError(f"{path}: [lef] metals must be a list of layer names, not {metals!r}")
    for name in metals + [data["tracks"]["pin_layer"]]:
        for suffix in ("", "_label", "_pin"):
            if name + suffix not in data["layers"]:
                raise RuleError(f"{path}: [layers] has no {name + suffix} for the metal {name}")

    # template consistency
    if not math.isclose(template["height"], template["tracks"] * template["track_pitch"], abs_tol=1e-9):
        raise RuleError(f"{path}: height {template['height']} is not {template['tracks']} tracks "
                        f"of {template['track_pitch']}")
    if not math.isclose(data["site"]["height"], template["height"], abs_tol=1e-9):
        raise RuleError(f"{path}: site height differs from the template height")
    return rules
