"""Model bench: the block decks at the corner, the model with their figures at 10 pF, and the whole circuit
at 10 pF, with both counts and their difference.

Run from the project root as 'python3 -m allodet.model_bench' with the SIGNOFF_ variables set.
"""

import sys

from allodet import measure, mismatch, model, runs
from allodet.measure import TableError


def main():
    bench = runs.Bench()
    folder, header, netlist, vdd, temp = bench.folder, bench.header, bench.netlist, bench.vdd, bench.temp

    figures = mismatch.block_figures(folder, header, netlist, vdd)
    model_count = model.count(folder / "model", model.parameters(figures, vdd))[0]
    whole = runs.conversions(folder, header, netlist, vdd, temp, "whole")
    if not whole:
        raise TableError("the whole-circuit run ended without a valid conversion")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_count = {model_count}")
    print(f"transistor_count = {whole[0].count}")
    print(f"error_counts = {measure.shift(model_count, whole[0].count)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, TableError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
