"""False-alarm bench: one 10 pF conversion at a supply and temperature extreme, and one at 1.2 V and 27 C.

The Icarus co-simulation inside ngspice cannot be started again after a reset, so each condition is a run
of its own, both on the header (models at the process corner) and the netlist that signoff gives.
Run from the project root as 'python3 -m allodet.false_alarm' with the SIGNOFF_ variables set.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from allodet import measure, post

NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27.0
ROOT = Path(__file__).resolve().parent.parent
COSIM = "$ROOT/build/rtl/allodet_soc.vvp"
# a line of an ngspice log that voids the run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)


def expanded(path, top=True):
    """A deck's lines with the project's own includes read in; the top file loses its title line and .end."""
    lines = []
    for line in path.read_text().split("\n")[1 if top else 0:]:
        found = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if found:
            lines += expanded(path.parent / found[1], top=False)
        elif not (top and line.strip().lower() == ".end"):
            lines.append(line)
    return lines


def run(folder, header, netlist, vdd, temp, name):
    """One conversion of the single-conversion deck at this supply and temperature, written to NAME.txt."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    link = folder / "allodet_soc.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/allodet_soc.vvp")
    body = "\n".join(expanded(ROOT / "benches/single.sp")).replace(COSIM, "./allodet_soc.vvp")
    body = body.replace("wrdata single.txt", f"wrdata {name}.txt")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* false alarm, {name}, {vdd:g} V, {temp:g} C\n{header}\n.param vdd={vdd:g}\n"
                    f'.include "{netlist}"\n{body}\n.end\n')
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FATAL.search(done.stdout + done.stderr):
        line = (FATAL.search(done.stdout + done.stderr) or [f"exit code {done.returncode}"])[0]
        raise measure.TableError(f"ngspice failed in {name}: {line.strip()}; see {folder / name}.log")
    return measure.conversions(post.load(folder, f"{name}.txt"), vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    extreme = run(folder, header, netlist, vdd, temp, "extreme")
    nominal = run(folder, header, netlist, NOMINAL_VDD, NOMINAL_TEMP, "nominal")
    if not extreme or not nominal:
        raise measure.TableError("a run ended without a valid conversion")
    print(f"count_extreme = {extreme[0].count}")
    print(f"count_nominal = {nominal[0].count}")
    print(f"max_shift_counts = {measure.shift(extreme[0].count, nominal[0].count)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, measure.TableError) as error:
        print(f"error: false_alarm: {error}", file=sys.stderr)
        sys.exit(1)
