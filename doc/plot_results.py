"""Draws doc/qcrit.png from the values.csv of a signoff run: lowest critical charge of each cell at each corner and temperature end."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = [f"{corner} temp={temperature}" for corner in ("tt", "ss", "ff", "sf", "fs") for temperature in (-40, 125)]


def read_rows(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--out", default=str(Path(__file__).with_name("qcrit.png")))
    arguments = parser.parse_args()

    values = read_rows(arguments.values)
    try:
        nwise = [values["qcrit_nwise_min"][corner] for corner in CORNERS]
        baseline = [values["qcrit_6t_min"][corner] for corner in CORNERS]
    except KeyError as missing:
        sys.exit(f"plot_results: {arguments.values} has no critical charge for {missing}")

    figure, axes = plt.subplots(figsize=(7.5, 3.4), dpi=100)
    positions = range(len(CORNERS))
    axes.bar([x - 0.2 for x in positions], nwise, width=0.4, label="Nwise 10T")
    axes.bar([x + 0.2 for x in positions], baseline, width=0.4, label="6T baseline")
    for x, (ours, theirs) in enumerate(zip(nwise, baseline)):
        axes.text(x, max(ours, theirs) + 1.5, f"{ours / theirs:.1f}", ha="center", fontsize=8)
    axes.set_ylim(0, 1.3 * max(nwise + baseline))
    axes.set_xticks(list(positions), [where.replace(" temp=", "\n") + " C" for where in CORNERS], fontsize=8)
    axes.set_ylabel("lowest single-node Qcrit (fC)")
    axes.set_title(f"Critical charge, schematic ({arguments.run}); ratio above", fontsize=9)
    axes.legend(fontsize=8, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
