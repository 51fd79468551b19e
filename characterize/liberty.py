"""NLDM Liberty of one corner: units of 1 ns, 1 fF, 1 fJ and 1 pW."""

from pathlib import Path

from characterize.logic import when

NS, FF, FJ, PW = 1e9, 1e15, 1e15, 1e12


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table(name, template, data, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{row(data.slews, NS)}");',
             f'{pad}  index_2 ("{row(data.loads, FF)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{row(values, scale)}"' for values in data.values]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def header(library, corner, settings, generator):
    share = lambda value: number(value * 100)  # noqa: E731
    return [
        f"/* {library}_{corner.name}: written by {generator} from the extracted netlists; do not edit */",
        f"library ({library}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VPWR, {number(corner.vdd)});",
        "  voltage_map (VGND, 0);",
        *[f"  {kind}_threshold_pct_{edge} : {share(settings.delay_share)};"
          for kind in ("input", "output") for edge in ("rise", "fall")],
        f"  slew_lower_threshold_pct_rise : {share(settings.slew_low)};",
        f"  slew_upper_threshold_pct_rise : {share(settings.slew_high)};",
        f"  slew_lower_threshold_pct_fall : {share(settings.slew_low)};",
        f"  slew_upper_threshold_pct_fall : {share(settings.slew_high)};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_capacitance : {number(settings.loads[-1] * FF)};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        "  }",
    ]


def pg_pins(cell):
    lines = []
    for pin in cell.supplies:
        kind = "primary_power" if pin.use == "power" else "primary_ground"
        voltage = "VPWR" if pin.use == "power" else "VGND"
        lines += [f"    pg_pin ({pin.name}) {{", f"      pg_type : {kind};", f"      voltage_name : {voltage};",
                  "    }"]
    return lines


def related(cell):
    power = next(pin.name for pin in cell.supplies if pin.use == "power")
    ground = next((pin.name for pin in cell.supplies if pin.use == "ground"), None)
    lines = [f"      related_power_pin : {power};"]
    if ground:
        lines.append(f"      related_ground_pin : {ground};")
    return lines


def physical_cell(cell, area):
    """A cell with no logic: area and supplies only."""
    return [f"  cell ({cell.name}) {{", f"    area : {number(area)};", "    dont_touch : true;",
            "    dont_use : true;", *pg_pins(cell), "  }"]


def logic_cell(result, area, settings):
    cell = result.cell
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]
    mean = sum(watts for _, watts in result.leakage) / len(result.leakage)
    lines.append(f"    cell_leakage_power : {number(mean * PW)};")
    for state, watts in result.leakage:
        lines += ["    leakage_power () {", f'      when : "{when(state)}";', f"      value : {number(watts * PW)};",
                  "    }"]
    lines += pg_pins(cell)
    for name in cell.inputs:
        rise, fall = result.capacitance[name]
        lines += [f"    pin ({name}) {{", "      direction : input;"]
        rise_side, fall_side = result.sides.get(name, ({}, {}))
        if rise_side or fall_side:
            # which side state each figure was taken in, as a pass input's depends on it
            lines.append(f"      /* rise_capacitance with {when(rise_side)}, fall_capacitance with {when(fall_side)} */")
        lines += [f"      capacitance : {number(max(rise, fall) * FF)};",
                  f"      rise_capacitance : {number(rise * FF)};",
                  f"      fall_capacitance : {number(fall * FF)};", *related(cell), "    }"]
    for name in cell.outputs:
        pin = cell.pins[name]
        lines += [f"    pin ({name}) {{", f"      direction : {pin.direction};",
                  f'      function : "{pin.function.text}";']
        if pin.three_state:
            rise, fall = result.capacitance[name]
            lines += [f'      three_state : "{pin.three_state.text}";',
                      f"      capacitance : {number(max(rise, fall) * FF)};"]
        lines += [f"      max_capacitance : {number(settings.loads[-1] * FF)};", *related(cell)]
        for arc_result in result.arcs:
            arc = arc_result.arc
            if arc.output != name:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            for table_name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if table_name in arc_result.tables:
                    lines += table(table_name, "delay_template", arc_result.tables[table_name], NS, 8)
                elif arc.kind == "three_state_disable" and table_name.endswith("transition"):
                    # Z floats after a disable, so it has no transition of its own
                    lines += [f"        {table_name} (scalar) {{", '          values ("0");', "        }"]
            lines.append("      }")
            if "rise_power" in arc_result.tables or "fall_power" in arc_result.tables:
                lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                for table_name in ("rise_power", "fall_power"):
                    if table_name in arc_result.tables:
                        lines += table(table_name, "energy_template", arc_result.tables[table_name], FJ, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(library, corner, settings, cells, generator):
    """cells: (Cell, area in um2, CellResult or None) in the order to write."""
    lines = header(library, corner, settings, generator)
    for cell, area, result in cells:
        lines += logic_cell(result, area, settings) if result else physical_cell(cell, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reading back, through liberty-parser

class ReadError(Exception):
    pass


def read(path):
    from liberty.parser import parse_liberty
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"{path}: {error}") from None
    try:
        return parse_liberty(text)
    except Exception as error:      # the parser raises its own kinds on a garbled file
        raise ReadError(f"{path}: not readable as Liberty ({type(error).__name__}: {error})") from None


def cell_group(group, name, path):
    found = [cell for cell in group.get_groups("cell") if str(cell.args[0]).strip('"') == name]
    if not found:
        raise ReadError(f"{path}: no cell {name}")
    if len(found) > 1:
        raise ReadError(f"{path}: {len(found)} cells named {name}")
    return found[0]


def area_and_leakage(cell, where):
    """A cell group's area in um2 and its leakage by state in pW."""
    try:
        states = {str(item["when"]).strip('"'): float(item["value"]) for item in cell.get_groups("leakage_power")}
        area = float(cell["area"])
    except (TypeError, ValueError) as error:
        raise ReadError(f"{where}: an unreadable area or leakage ({error})") from None
    if not states:
        raise ReadError(f"{where}: no leakage state")
    return area, states
