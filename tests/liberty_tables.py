"""NLDM tables of a Liberty cell, read and interpolated for the tests' hand checks."""

from liberty.types import select_pin


def table(group, name):
    found = group.get_groups(name)
    assert len(found) == 1, name
    return (found[0].get_array("index_1")[0].tolist(), found[0].get_array("index_2")[0].tolist(),
            found[0].get_array("values").tolist())


def interpolate(grid, slew, load):
    slews, loads, values = grid

    def bracket(points, value):
        for index in range(len(points) - 1):
            if value <= points[index + 1]:
                return index
        return len(points) - 2
    i, j = bracket(slews, slew), bracket(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j] +
            (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def related(pin, kind, name):
    found = [group for group in pin.get_groups(kind) if str(group["related_pin"]).strip('"') == name]
    assert len(found) == 1, (kind, name)
    return found[0]


def chain_figures(cell, input_pin, output_pin, inverting, vdd=0.5):
    """Rise and fall delay and energy a cycle from the tables, for a cell that drives four copies of its own
    input pin, with the input slews taken where the chain's slews repeat themselves."""
    pin = select_pin(cell, output_pin)
    timing, power = related(pin, "timing", input_pin), related(pin, "internal_power", input_pin)
    load = 4 * float(select_pin(cell, input_pin)["capacitance"])

    rise_slew = fall_slew = interpolate(table(timing, "rise_transition"), 10.0, load)
    for _ in range(20):
        rise_slew = interpolate(table(timing, "rise_transition"), fall_slew if inverting else rise_slew, load)
        fall_slew = interpolate(table(timing, "fall_transition"), rise_slew if inverting else fall_slew, load)
    # the input slew that leads to each output edge
    before_rise, before_fall = (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)
    rise = interpolate(table(timing, "cell_rise"), before_rise, load)
    fall = interpolate(table(timing, "cell_fall"), before_fall, load)
    energy = (interpolate(table(power, "rise_power"), before_rise, load) +
              interpolate(table(power, "fall_power"), before_fall, load) + load * vdd ** 2)
    return rise, fall, energy
