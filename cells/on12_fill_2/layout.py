"""on12_fill_2 generator."""

from pcells import template


def build(rules):
    layout, cell = template.new_cell(rules, "on12_fill_2")
    template.frame(cell, rules, 2, kind="fill")
    return layout, cell


if __name__ == "__main__":
    template.main(build)
