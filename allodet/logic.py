"""Figures of the logic bench, printed as 'name = value' for signoff.

Run from the project root as 'python3 -m allodet.logic'. It compiles the self-checking bench around
the model and the reset test with Icarus in $SIGNOFF_DIR (build/logic when that is unset), runs
both, and prints failures and unknown_outputs. Anything that keeps it from reading both figures
ends it with an 'error:' line and a non-zero exit.
"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class LogicError(RuntimeError):
    """A bench did not compile, did not finish, or printed no readable figure."""


@dataclass
class Bench:
    name: str
    top: str
    sources: list
    figure: str
    # every counted item prints one line with this prefix
    marker: str


BENCHES = [
    Bench("logic_bench", "allodet_control_tb",
          ["rtl/allodet_control.sv", "model/allodet_frontend.sv", "tb/allodet_control_tb.sv"], "failures", "fail:"),
    Bench("logic_reset", "allodet_reset_tb",
          ["rtl/allodet_control.sv", "tb/allodet_reset_tb.sv"], "unknown_outputs", "unknown:"),
]

# vvp's own note after $finish
FINISH = re.compile(r"^\S+:\d+: \$finish called at ")
STOPPED = re.compile(r"^(FATAL|ERROR)\b|^error:", re.I)


def figure(output, name, marker):
    """The figure from a bench's output, whose last line must be 'NAME = N' with one marked line per item."""
    lines = [line.strip() for line in output.splitlines() if line.strip() and not FINISH.match(line.strip())]
    stopped = [line for line in lines if STOPPED.match(line)]
    if stopped:
        raise LogicError(f"the bench stopped: {stopped[0][:200]}")
    named = [line for line in lines if re.match(rf"^{re.escape(name)}\s*=", line)]
    if not named:
        raise LogicError(f"no '{name} =' line in the bench's output")
    if len(named) > 1:
        raise LogicError(f"{len(named)} '{name} =' lines in the bench's output")
    if lines[-1] != named[0]:
        raise LogicError(f"'{name} =' is not the last line of the bench's output")
    found = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", named[0])
    if not found:
        raise LogicError(f"garbled line '{named[0][:80]}'")
    value = int(found.group(1))
    marked = sum(line.startswith(marker) for line in lines)
    if marked != value:
        raise LogicError(f"{name} = {value}, but the bench printed {marked} '{marker}' lines")
    return value


def run(bench, folder):
    """Compiles and runs one bench in folder; returns its figure and its marked lines."""
    image = folder / f"{bench.name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench.top, "-o", str(image),
                               *[str(ROOT / source) for source in bench.sources]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.top}: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = folder / f"{bench.name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exit code {done.returncode} on {bench.top}; see {log}")
    value = figure(done.stdout + done.stderr, bench.figure, bench.marker)
    marked = [line.strip() for line in done.stdout.splitlines() if line.strip().startswith(bench.marker)]
    return value, marked


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"error: {' and '.join(missing)} not found")
        return 1

    figures = {}
    errors = []
    for bench in BENCHES:
        try:
            value, marked = run(bench, folder)
        except (LogicError, OSError) as error:
            errors.append(f"{bench.name}: {error}")
            continue
        for line in marked:
            print(f"{bench.name} {line}")
        figures[bench.figure] = value

    if errors:
        for error in errors:
            print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
