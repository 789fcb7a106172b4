"""ngspice runs made by the command benches, on the header and the netlist that signoff gives."""

import math
import os
import re
import subprocess
from pathlib import Path

from allodet import measure, post
from allodet.measure import TableError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
# a line of an ngspice log that voids the run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)
COSIM = "$ROOT/build/rtl/allodet_soc.vvp"


class Bench:
    """What signoff gives a command bench: its run folder, the model header, the netlist and the condition."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])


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
    """Run one deck in the folder and return what it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}\n.include \"{netlist}\"\n" + "\n".join(lines) + "\n.end\n")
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


def conversions(folder, header, netlist, vdd, temp, name):
    """The whole circuit's conversions of the single-conversion deck at this supply and temperature.

    The Icarus co-simulation inside ngspice cannot be started again after a reset, so every condition is a
    run of its own. The folder is made if it is missing, so that runs side by side can each have their own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "allodet_soc.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/allodet_soc.vvp")
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", "", header) + f"\n.param vdd={vdd:g}"
    lines = deck_lines(ROOT / "benches/single.sp", defined(Path(netlist).read_text()))
    lines = [line.replace(COSIM, "./allodet_soc.vvp").replace("wrdata single.txt", f"wrdata {name}.txt")
             for line in lines]
    simulate(folder, header, netlist, name, lines)
    return measure.conversions(post.load(folder, f"{name}.txt"), vdd)
