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


def test_missing_key(tmp_path, table_text):
    text = table_text.replace("nwell_bottom = 1.78", "")
    with pytest.raises(rule_table.RuleError, match=r"missing key 'nwell_bottom' in \[wells\]"):
        rule_table.load(write(tmp_path, text))


def test_missing_kit_rule(tmp_path, table_text):
    text = table_text.replace('"licon.11" = 0.055', "")
    assert rule_table.load(write(tmp_path, text)).kit("nwell.1") == 0.84
    with pytest.raises(rule_table.RuleError, match=r"missing key 'licon.11' in \[kit\]"):
        rule_table.load(write(tmp_path, text), generator=True)


def test_missing_check_rule(tmp_path, table_text):
    text = table_text.replace('"nwell.2a" = 1.27', "")
    with pytest.raises(rule_table.RuleError, match=r"missing key 'nwell.2a' in \[kit\]"):
        rule_table.load(write(tmp_path, text))


def test_lef_metal_without_layers(tmp_path, table_text):
    text = table_text.replace('metals = ["li1", "met1"]', 'metals = ["li1", "met2"]')
    with pytest.raises(rule_table.RuleError, match=r"\[layers\] has no met2 for the metal met2"):
        rule_table.load(write(tmp_path, text))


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


def test_off_grid_kit_rule(tmp_path, table_text):
    text = table_text.replace('"li.3" = 0.17', '"li.3" = 0.1725')
    with pytest.raises(rule_table.RuleError, match=r"\[kit\] li.3 = 0.1725 is off"):
        rule_table.load(write(tmp_path, text))


def test_off_grid_device_limit(tmp_path, table_text):
    text = table_text.replace("w_min = 0.42", "w_min = 0.4175", 1)
    with pytest.raises(rule_table.RuleError, match=r"\[devices.nfet_01v8_lvt\] w_min = 0.4175 is off"):
        rule_table.load(write(tmp_path, text))


def test_area_needs_no_grid(rules):
    assert rules.area("li.6") == 0.0561


def test_unknown_kit(tmp_path, table_text):
    text = table_text.replace('kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(rule_table.RuleError, match="unknown kit 'nokit'"):
        rule_table.load(write(tmp_path, text))


def test_text_for_number(tmp_path, table_text):
    text = table_text.replace("tap_distance = 15.0", 'tap_distance = "15"')
    with pytest.raises(rule_table.RuleError, match=r"\[wells\] tap_distance must be a number"):
        rule_table.load(write(tmp_path, text))


def test_bad_layer(tmp_path, table_text):
    text = table_text.replace("nwell = [64, 20]", "nwell = [64]")
    with pytest.raises(rule_table.RuleError, match=r"\[layers\] nwell must be \[layer, datatype\]"):
        rule_table.load(write(tmp_path, text))


def test_height_against_tracks(tmp_path, table_text):
    text = table_text.replace("tracks = 12", "tracks = 11")
    with pytest.raises(rule_table.RuleError, match="is not 11 tracks"):
        rule_table.load(write(tmp_path, text))


def test_unknown_device(rules):
    with pytest.raises(rule_table.RuleError, match="no device 'nfet_01v8'"):
        rules.device("nfet_01v8")
