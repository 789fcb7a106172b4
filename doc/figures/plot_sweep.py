"""Draws doc/figures/model_sweep.png: the model's count from 5 to 20 pF at each corner (make sweep), with the
transistor counts of the conversion bench (10 and 11 pF) and of make pins (5, 15 and 20 pF).

Usage, from the project root: PYTHONPATH=. python3 doc/figures/plot_sweep.py SWEEP_RUNS CONVERSION_RUNS PINS_RUNS
where each argument is the spec folder of a signoff run, for example build/signoff/records.sim.sweep/spec/sweep.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

from allodet import runs

CORNERS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
PINS_PF = range(5, 21)


def printed(folder, corner, names):
    """Figures that a bench printed at a corner, from its post or command log."""
    for log in ("post.log", "command.log"):
        path = Path(folder) / corner / log
        if path.exists():
            return runs.printed(path.read_text(), names, str(path))
    raise FileNotFoundError(f"no log of a run at {corner} in {folder}")


def main(sweep, conversion, pins):
    figure, axes = plot.subplots(figsize=(6, 3.8), dpi=100)
    for corner, colour in CORNERS.items():
        model = printed(sweep, corner, [f"count_{pin}pf" for pin in PINS_PF])
        axes.plot(list(PINS_PF), [model[f"count_{pin}pf"] for pin in PINS_PF], color=colour, label=f"model, {corner}")
        measured = printed(conversion, corner, ["count_10pf", "count_11pf"])
        wide = {pin: printed(pins, f"{corner}_cpin_{pin}p", ["count"])["count"] for pin in (5, 15, 20)}
        axes.plot([5, 10, 11, 15, 20], [wide[5], measured["count_10pf"], measured["count_11pf"], wide[15], wide[20]], "o",
                  color=colour, markerfacecolor="none", label=f"transistors, {corner}")
    axes.set_xlabel("pin capacitance (pF)")
    axes.set_ylabel("count")
    axes.set_title("Count against pin capacitance (model and extracted core)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("model_sweep.png"))


if __name__ == "__main__":
    main(*sys.argv[1:4])
