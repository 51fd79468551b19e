import pytest

from rowguard import rules as rule_table


def write(tmp_path, text):
    path = tmp_path / "on12.toml"
    path.write_text(text)
    return path


def test_table_loads(rules):
    assert rules.height == 4.08
    assert rules.site_width == 0.46
    assert rules.met1_track(0) == pytest.approx(0.17)
    assert rules.met1_track(11) == pytest.approx(3.91)
    assert rules.li_track(2) == pytest.approx(1.15)
    assert rules.layer("boundary") == (235, 4)
    assert rules.kit("poly.2") == 0.21


def test_missing_file(tmp_path):
    with pytest.raises(rule_table.RuleError, match="nothere.toml: cannot read"):
        rule_table.load(tmp_path / "nothere.toml")


def test_garbled_file(root):
    with pytest.raises(rule_table.RuleError, match="garbled.toml: not a valid rule table"):
        rule_table.load(root / "tests" / "cases" / "rules" / "garbled.toml")


def test_missing_section(root):
    with pytest.raises(rule_table.RuleError, match=r"truncated.toml: missing section \[site\]"):
        rule_table.load(root / "tests" / "cases" / "rules" / "truncated.toml")


def test_missing_kit_rule(tmp_path, table_text):
    text = table_text.replace('"licon.11" = 0.055', "")
    assert rule_table.load(write(tmp_path, text)).kit("nwell.1") == 0.84
    with pytest.raises(rule_table.RuleError, match=r"missing key 'licon.11' in \[kit\]"):
        rule_table.load(write(tmp_path, text), generator=True)


def test_missing_device_key(tmp_path, table_text):
    start = table_text.index("[devices.pfet_01v8]")
    text = table_text[:start] + table_text[start:].replace("w_min = 0.42\n", "", 1)
    with pytest.raises(rule_table.RuleError, match=r"missing key 'w_min' in \[devices.pfet_01v8\]"):
        rule_table.load(write(tmp_path, text))


@pytest.mark.parametrize("value", ["1.785", "1.775"])
def test_one_step_is_on_grid(tmp_path, table_text, value):
    rules = rule_table.load(write(tmp_path, table_text.replace("nwell_bottom = 1.78", f"nwell_bottom = {value}")))
    assert rules["wells"]["nwell_bottom"] == float(value)


@pytest.mark.parametrize("value", ["1.7825", "1.781", "1.779"])
def test_off_grid(tmp_path, table_text, value):
    text = table_text.replace("nwell_bottom = 1.78", f"nwell_bottom = {value}")
    with pytest.raises(rule_table.RuleError, match=rf"\[wells\] nwell_bottom = {value} is off the 0.005 um grid"):
        rule_table.load(write(tmp_path, text))


def test_area_needs_no_grid(rules):
    assert rules.area("li.6") == 0.0561


def test_unknown_device(rules):
    with pytest.raises(rule_table.RuleError, match="no device 'pfet_01v8_lvt'"):
        rules.device("pfet_01v8_lvt")


@pytest.mark.parametrize("old, new, message", [
    ("nwell_bottom = 1.78", "", r"missing key 'nwell_bottom' in \[wells\]"),
    ('"nwell.2a" = 1.27', "", r"missing key 'nwell.2a' in \[kit\]"),
    ('metals = ["li1", "met1"]', 'metals = ["li1", "met2"]', r"\[layers\] has no met2 for the metal met2"),
    ('"li.3" = 0.17', '"li.3" = 0.1725', r"\[kit\] li.3 = 0.1725 is off"),
    ("w_min = 0.42", "w_min = 0.4175", r"\[devices.nfet_01v8_lvt\] w_min = 0.4175 is off"),
    ('kit = "sky130"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("tap_distance = 15.0", 'tap_distance = "15"', r"\[wells\] tap_distance must be a number"),
    ("nwell = [64, 20]", "nwell = [64]", r"\[layers\] nwell must be \[layer, datatype\]"),
    ("tracks = 12", "tracks = 11", "is not 11 tracks"),
], ids=["missing_key", "missing_check_rule", "lef_metal_without_layers", "off_grid_kit_rule",
        "off_grid_device_limit", "unknown_kit", "text_for_number", "bad_layer", "height_against_tracks"])
def test_refused_edit(tmp_path, table_text, old, new, message):
    assert old in table_text
    with pytest.raises(rule_table.RuleError, match=message):
        rule_table.load(write(tmp_path, table_text.replace(old, new, 1)))
