"""Records of the real-number model outside CI: count and sensitivity from 5 to 20 pF at a corner, and the
count over supply on the worst die of the yield samples.

'python3 -m allodet.sweep' is the command of the sweep bench (benches/records.toml) and prints the figures
of its corner. 'python3 -m allodet.sweep supply FOLDER' reads the yield samples that signoff left in FOLDER
and prints the supply table of their worst die.
"""

import statistics
import sys
from pathlib import Path

from allodet import mismatch, model, runs
from allodet.measure import TableError

PINS_PF = range(5, 21)
SUPPLIES = [1.08, 1.14, 1.2, 1.26, 1.32]
NOMINAL_VDD = 1.2


def sweep(folder, values):
    """The model's count at each pin capacitance, and its slope by central differences where both sides exist."""
    counts = {pin: model.count(folder / f"model_{pin}pf", values, cpin=pin * 1e-12)[0] for pin in PINS_PF}
    slopes = {pin: (counts[pin + 1] - counts[pin - 1]) / 2 for pin in PINS_PF if pin - 1 in counts and pin + 1 in counts}
    return counts, slopes


def corner():
    bench = runs.Bench()
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    figures = mismatch.block_figures(folder, header, netlist, vdd)
    counts, slopes = sweep(folder, model.parameters(figures, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for pin in PINS_PF:
        print(f"count_{pin}pf = {counts[pin]}")
    for pin, slope in slopes.items():
        print(f"sensitivity_{pin}pf = {slope:g}")


def samples(folder):
    """The block figures that each yield sample printed, from signoff's run folders under FOLDER."""
    logs = sorted(Path(folder).glob("spec/yield/*sample_*/command.log"))
    if not logs:
        raise TableError(f"no yield samples under {folder}")
    names = ["offset_mv", "ratio_error_mv", "step_counts"]
    return [runs.printed(log.read_text(), names, str(log)) for log in logs]


def worst_dies(found):
    """The typical die and the two dies at three sigma of the fixed offset, comparator and reference together."""
    offsets = [sample["offset_mv"] + sample["ratio_error_mv"] for sample in found]
    if len(offsets) < 2:
        raise TableError("the worst die needs at least two samples")
    mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
    step = statistics.fmean(sample["step_counts"] for sample in found)
    return {
        "typical": {"offset_mv": 0.0, "ratio_error_mv": 0.0, "step_counts": step},
        "low": {"offset_mv": mean - 3 * sigma, "ratio_error_mv": 0.0, "step_counts": step},
        "high": {"offset_mv": mean + 3 * sigma, "ratio_error_mv": 0.0, "step_counts": step},
    }


def supply(folder):
    found = samples(folder)
    dies = worst_dies(found)
    print(f"samples = {len(found)}")
    for name, die in dies.items():
        print(f"die_{name}_offset_mv = {die['offset_mv']:.3f}")
    work = Path(folder) / "supply"
    for name, die in dies.items():
        counts = {vdd: model.count(work / f"{name}_{vdd:g}", model.parameters(die, vdd))[0] for vdd in SUPPLIES}
        for vdd, count in counts.items():
            print(f"count_{name}_{vdd:g}v = {count}")
        print(f"shift_{name}_counts = {max(abs(count - counts[NOMINAL_VDD]) for count in counts.values())}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["supply"] and len(sys.argv) == 3:
            supply(sys.argv[2])
        elif len(sys.argv) == 1:
            corner()
        else:
            print("usage: python3 -m allodet.sweep [supply FOLDER]", file=sys.stderr)
            sys.exit(2)
    except (KeyError, OSError, ValueError, TableError) as error:
        print(f"error: sweep: {error}", file=sys.stderr)
        sys.exit(1)
