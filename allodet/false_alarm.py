"""False-alarm bench: the 10 pF count at 1.2 V and 27 C and at the four supply and temperature extremes of the
process corner, and the largest shift of an extreme from the nominal count.

Run from the project root as 'python3 -m allodet.false_alarm' with the SIGNOFF_ variables set.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from allodet import measure, runs
from allodet.measure import TableError

NOMINAL = (1.2, 27.0)
EXTREMES = [(1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]
CONDITIONS = [NOMINAL, *EXTREMES]


def label(vdd, temp):
    """A condition as a word, 1v08_0c for 1.08 V and 0 C, m40c for -40 C."""
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"{abs(temp):g}".replace(".", "p")
    return f"{volts}_{'m' if temp < 0 else ''}{degrees}c"


def worker_count(conditions):
    return min(len(conditions), len(os.sched_getaffinity(0)))


def convert_all(conditions, convert, workers):
    """The first conversion's count at each condition, the runs side by side on that many workers.

    Every run is waited for, and any that failed fails the lot, so no figure is printed from part of them.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(convert, *condition) for condition in conditions]
    counts = {}
    failures = []
    for condition, future in zip(conditions, futures):
        try:
            found = future.result()
        except (OSError, ValueError) as error:
            failures.append(f"{label(*condition)}: {error}")
            continue
        if not found:
            failures.append(f"{label(*condition)}: the run ended without a valid conversion")
            continue
        counts[condition] = found[0].count
    if failures:
        raise TableError("; ".join(failures))
    return counts


def report(counts, nominal=NOMINAL):
    """Lines of figures: each count by its condition, then the largest shift from the nominal count."""
    lines = [f"count_{label(*condition)} = {count}" for condition, count in counts.items()]
    shifts = [measure.shift(count, counts[nominal]) for condition, count in counts.items() if condition != nominal]
    lines.append(f"max_shift_counts = {max(shifts)}")
    return lines


def main():
    bench = runs.Bench()

    def convert(vdd, temp):
        name = label(vdd, temp)
        return runs.conversions(bench.folder / name, bench.header, bench.netlist, vdd, temp, name)

    counts = convert_all(CONDITIONS, convert, worker_count(CONDITIONS))
    print("\n".join(report(counts)))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"error: false_alarm: {error}", file=sys.stderr)
        sys.exit(1)
