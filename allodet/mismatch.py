"""Yield bench: the block figures of one fixed-seed mismatch sample, and the model's count from them over the
typical count.

Each block deck runs in its own ngspice process on the header (models with mismatch, and the sample's
seed) and the netlist that signoff gives. Run from the project root as 'python3 -m allodet.mismatch' with
the SIGNOFF_ variables set.
"""

import sys

from allodet import blocks, model, runs
from allodet.runs import ROOT, deck_lines, defined, printed, simulate
from allodet.measure import TableError

# a settled reference moves less than this from 5 to 6 us
SETTLED_MV = 0.01
# the offset search of benches/yield_offset.sp spans plus and minus this
OFFSET_RANGE_MV = 100


def offset(folder, header, netlist, cells):
    lines = deck_lines(ROOT / "benches/yield_offset.sp", cells)
    figures = printed(simulate(folder, header, netlist, "offset", lines), ["offset_mv"], "offset")
    if abs(figures["offset_mv"]) > OFFSET_RANGE_MV - 0.1:
        raise TableError(f"the offset search ended at its bound ({figures['offset_mv']:.3f} mV)")
    return figures


def reference(folder, header, netlist, cells):
    lines = deck_lines(ROOT / "benches/yield_reference.sp", cells)
    figures = printed(simulate(folder, header, netlist, "reference", lines),
                      ["ratio_error_mv", "release_step_mv", "reference_drift_mv"], "reference")
    if abs(figures.pop("reference_drift_mv")) > SETTLED_MV:
        raise TableError("the reference has not settled 5 us after the release of the boost")
    return figures


def transfer(folder, header, netlist, cells, vdd):
    simulate(folder, header, netlist, "transfer", deck_lines(ROOT / "benches/yield_transfer.sp", cells))
    table = blocks.read_transfer(folder / "transfer.txt")
    ratio, _ = blocks.step_ratio(blocks.transfer_levels(table, vdd))
    return {"step_counts": blocks.step_counts(ratio)}


def block_figures(folder, header, netlist, vdd):
    """Every block figure of one sample, by name."""
    cells = defined(netlist.read_text())
    figures = {}
    figures |= offset(folder, header, netlist, cells)
    figures |= reference(folder, header, netlist, cells)
    figures |= transfer(folder, header, netlist, cells, vdd)
    return figures


def main():
    bench = runs.Bench()
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    figures = block_figures(folder, header, netlist, vdd)
    figures["model_count"] = model.count(folder / "model", model.parameters(figures, vdd))[0]
    figures["count_ratio"] = figures["model_count"] / model.TYPICAL_COUNT
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, TableError) as error:
        print(f"error: yield: {error}", file=sys.stderr)
        sys.exit(1)
