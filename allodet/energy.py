"""Energy of one 10 pF conversion split by analog block, a record outside CI.

The single-conversion deck runs with each analog block on its own 0 V ammeter from the analog
supply, and each block's charge is integrated over the same window as the energy row. Run from the project
root as 'python3 -m allodet.energy' with the SIGNOFF_ variables set (make energy).
"""

import re
import sys

from allodet import measure, post, runs
from allodet.measure import TableError

BLOCKS = ["phases", "transfer", "comparator", "reference"]
# the instance that holds each block in allodet_analog
HOLDERS = {"phases": "xanalog.xchannel", "transfer": "xanalog.xchannel", "comparator": "xanalog.xchannel",
           "reference": "xanalog"}


def split(lines):
    """The deck's lines with each block's supply through its own ammeter, and that ammeter's charge written out."""
    found = set()
    result = []
    for line in lines:
        instance = re.match(r"^x(phases|transfer|comparator|reference) vdd (.*)$", line)
        if instance:
            block = instance[1]
            found.add(block)
            result += [f"x{block} vdd_{block} {instance[2]}", f"vsupply_{block} vdd vdd_{block} 0"]
            continue
        if line.startswith("save "):
            line += "".join(f" v.{HOLDERS[block]}.vsupply_{block}#branch" for block in BLOCKS)
        elif line.startswith("let charge = "):
            line += "".join(f"\nlet charge_{block} = integ(v.{HOLDERS[block]}.vsupply_{block}#branch)" for block in BLOCKS)
        elif line.startswith("wrdata "):
            line += "".join(f" charge_{block}" for block in BLOCKS)
        result.append(line)
    if found != set(BLOCKS):
        raise TableError(f"the deck's analog top has no instance of {', '.join(sorted(set(BLOCKS) - found))}")
    return result


def main():
    bench = runs.Bench()
    folder, header, netlist, vdd = bench.folder, bench.header, bench.netlist, bench.vdd
    cells = runs.defined(netlist.read_text())
    lines = split(runs.deck_lines(runs.ROOT / "benches/single.sp", cells))
    lines = [line.replace(runs.COSIM, "./allodet_soc.vvp") for line in lines]
    link = folder / "allodet_soc.vvp"
    if not link.exists():
        link.symlink_to(runs.ROOT / "build/rtl/allodet_soc.vvp")
    runs.simulate(folder, header, netlist, "energy", lines)

    table = post.load(folder, "single.txt")
    columns = measure.read_table(folder / "single.txt", [f"charge_{block}" for block in BLOCKS])
    found = measure.conversions(table, vdd)
    if not found:
        raise TableError("the run ended without a valid conversion")
    conversion = found[0]
    total = measure.energy(table["time"], table["charge"], conversion.start, conversion.end, vdd)
    print(f"count = {conversion.count}")
    print(f"energy_pj = {total * 1e12:.6g}")
    for block in BLOCKS:
        part = measure.energy(columns["time"], columns[f"charge_{block}"], conversion.start, conversion.end, vdd)
        print(f"energy_{block}_pj = {part * 1e12:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, TableError) as error:
        print(f"error: energy: {error}", file=sys.stderr)
        sys.exit(1)
