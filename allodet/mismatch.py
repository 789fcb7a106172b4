"""Yield bench: the block figures of one fixed-seed mismatch sample.

Each block deck runs in its own ngspice process on the header (models with mismatch, and the sample's
seed) and the netlist that signoff gives. Run from the project root as 'python3 -m allodet.mismatch' with
the SIGNOFF_ variables set.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from allodet import blocks
from allodet.measure import TableError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
# a line of an ngspice log that voids the run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)

# a settled reference moves less than this from 5 to 6 us
SETTLED_MV = 0.01
# the offset search of benches/yield_offset.sp spans plus and minus this
OFFSET_RANGE_MV = 40


def defined(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}


def deck_lines(path, cells, top=True):
    """A deck's lines with its includes read in, less the title line and .end of the top file.

    An included file that defines a cell of the netlist is left out, as signoff drops a deck's own copy of
    a listed cell.
    """
    text = path.read_text()
    if not top and defined(text) & cells:
        return []
    lines = []
    for line in text.split("\n")[1 if top else 0:]:
        found = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if found:
            lines += deck_lines(path.parent / found[1], cells, top=False)
        elif not (top and line.strip().lower() == ".end"):
            lines.append(line)
    return lines


def simulate(folder, header, netlist, name, lines):
    """Run one deck in the sample's folder and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* yield, {name}\n{header}\n.include \"{netlist}\"\n" + "\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    fatal = FATAL.search(output)
    if done.returncode != 0 or fatal:
        reason = fatal[0].strip() if fatal else f"exit code {done.returncode}"
        raise TableError(f"ngspice failed in {name}: {reason}; see {folder / name}.log")
    return output


def printed(output, names, deck):
    """Figures printed by a deck as 'name = number'; each named one must be there and finite."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    for name in names:
        if name not in found:
            raise TableError(f"{deck} printed no {name}")
        if not math.isfinite(found[name]):
            raise TableError(f"{deck} printed {name} = {found[name]}")
    return {name: found[name] for name in names}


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
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    figures = block_figures(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, TableError) as error:
        print(f"error: yield: {error}", file=sys.stderr)
        sys.exit(1)
