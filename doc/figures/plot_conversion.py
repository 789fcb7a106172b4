"""Draws doc/figures/conversion_tt.png from a conversion bench run: pin minus vref at each decision.

Usage, from the project root: PYTHONPATH=. python3 doc/figures/plot_conversion.py RUN_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

from allodet import measure, post


def main(folder):
    table = post.load(folder, "conversion.txt")
    found = measure.conversions(table, 1.2)
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=100)
    for conversion, label in zip(found[1:3], ("10 pF", "11 pF")):
        decisions = measure.decisions(table, conversion, 1.2)
        axes.plot(range(1, len(decisions) + 1), decisions * 1e3, label=f"{label}, count {conversion.count}")
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("transfer")
    axes.set_ylabel("pin - vref at the decision (mV)")
    axes.set_title("Conversion at tt, 1.2 V, 27 C (extracted blocks)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("conversion_tt.png"))


if __name__ == "__main__":
    main(sys.argv[1])
