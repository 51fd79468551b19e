"""On/off ratio against length from the device table's CSV."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCH = Path(__file__).resolve().parent / "devices.toml"
STYLES = ["-", "--", ":", "-."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot.py", description=__doc__)
    parser.add_argument("table", help="table.csv written by table.py")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--corners", nargs="+", help="corners to draw, instead of the bench's plot_corners")
    arguments = parser.parse_args(argv)
    corners = arguments.corners or tomllib.loads(BENCH.read_text())["plot_corners"]

    series = {}
    with open(arguments.table, newline="") as handle:
        for row in csv.DictReader(handle):
            ratio = float(row["on_a_per_um"]) / float(row["off_a_per_um"])
            series.setdefault((row["corner"], row["device"]), []).append((float(row["length_um"]), ratio))
    missing = [corner for corner in corners if not any(key[0] == corner for key in series)]
    if missing:
        print(f"plot.py: {arguments.table} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1

    devices = sorted({device for _, device in series})
    colours = {device: f"C{number}" for number, device in enumerate(devices)}
    figure, axes = plt.subplots(figsize=(8, 6))
    for number, corner in enumerate(corners):
        for device in devices:
            points = sorted(series[(corner, device)])
            axes.plot([length for length, _ in points], [ratio for _, ratio in points],
                      linestyle=STYLES[number % len(STYLES)], marker="o", markersize=3, color=colours[device],
                      label=f"{device}, {corner}")
    axes.set_yscale("log")
    axes.set_xlabel("L (um)")
    axes.set_ylabel("on/off, VDD 0.5 V")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=len(corners), loc="upper center", bbox_to_anchor=(0.5, -0.12))
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=120)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
