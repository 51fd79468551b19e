"""on12_fill_1 generator."""

from pcells import template

if __name__ == "__main__":
    template.main(lambda rules: template.filler(rules, "on12_fill_1", 1))
