"""Histogram of the model's edge-position error at each corner, from the encoder logs of make model-records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import model_records  # noqa: E402


def errors_of(log):
    edges = model_records.parse_edges(Path(log).read_text())
    return {direction: [min(found, key=abs) for period, found in by_period.items() if period > 0 and found]
            for direction, by_period in edges.items()}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the model bench's runs, one subfolder a corner")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--corners", nargs="+", default=list(model_records.CORNERS))
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)

    figure, axes = plt.subplots(1, len(options.corners), figsize=(3.2 * len(options.corners), 2.6), sharey=True)
    for axis, corner in zip(axes, options.corners):
        logs = sorted((Path(options.runs) / corner / "records").glob("encoder_*.log"))
        if not logs:
            print(f"plot_model_edges: no encoder log for {corner}", file=sys.stderr)
            return 1
        for direction, colour in (("rise", "tab:blue"), ("fall", "tab:orange")):
            values = [error for log in logs for error in errors_of(log)[direction]]
            axis.hist(values, bins=40, histtype="step", color=colour, label=direction)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Q edge after the ideal crossing (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("edges", fontsize=8)
    axes[0].legend(fontsize=7)
    if options.title:
        figure.suptitle(options.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
