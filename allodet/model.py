"""The real-number model: its parameters from block figures, and its counts in Icarus."""

import re
import subprocess
from pathlib import Path

from allodet.measure import TableError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/allodet_control.sv", "model/allodet_frontend.sv", "model/allodet_count.sv"]
TOP = "allodet_count"

PIN = 10e-12
CP2 = 500e-15
# kit ESD pair, pad route and comparator gate on the pin
PAD = 0.1e-12
TYPICAL_COUNT = 160

COUNT = re.compile(r"^count = (\S+)$", re.M)
TAMPER = re.compile(r"^tamper = (\S+)$", re.M)


def effective_cp1(step_counts, cp2=CP2, pin=PIN + PAD):
    """Cp1 that gives the fitted step into the pin, from r = 1 - Cs / (Cpin + Cp2) and Cs = Cp1 Cp2 / (Cp1 + Cp2)."""
    if not step_counts > 0:
        raise TableError(f"a step of {step_counts} counts has no effective Cp1")
    ratio = 2 ** (-1 / step_counts)
    series = (1 - ratio) * (cp2 + pin)
    if series >= cp2:
        raise TableError(f"a step of {step_counts} counts needs Cs = {series:.3g} F, not below Cp2")
    return series * cp2 / (cp2 - series)


def parameters(figures, vdd):
    """The model's parameters from the block figures of one corner or one mismatch sample."""
    return {
        "VDD": vdd,
        "CP1": effective_cp1(figures["step_counts"]),
        "CP2": CP2,
        "CPAD": PAD,
        "REF_RATIO": 0.5 + figures["ratio_error_mv"] * 1e-3 / vdd,
        "OFFSET": figures["offset_mv"] * 1e-3,
    }


def counts_printed(output):
    """The counts that the model's top printed, one a conversion; an error line or no count fails."""
    if re.search(r"(?m)^(error|fatal)\b|^\S*FATAL", output, re.I):
        raise TableError("the model run stopped with an error")
    found = []
    for value in COUNT.findall(output):
        try:
            found.append(int(value))
        except ValueError:
            raise TableError(f"the model printed count = {value}") from None
    if not found:
        raise TableError("the model printed no count")
    return found


def tampers_printed(output):
    """TAMPER of each conversion as the model's top printed it, 0 or 1."""
    counts_printed(output)
    found = TAMPER.findall(output)
    if not found or any(value not in ("0", "1") for value in found):
        raise TableError(f"the model printed tamper = {found}")
    return [int(value) for value in found]


def count(folder, values, cpin=PIN, conversions=1):
    """The model's counts at this pin capacitance, compiled with the parameters and run in Icarus."""
    return counts_printed(run(folder, values, cpin, conversions))


def run(folder, values, cpin=PIN, conversions=1):
    """What the model's top printed at this pin capacitance, compiled with the parameters and run in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "allodet_count.vvp"
    overrides = [f"-P{TOP}.{name}={value!r}" for name, value in values.items()]
    overrides += [f"-P{TOP}.CPIN={cpin!r}", f"-P{TOP}.CONVERSIONS={conversions}"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *overrides,
                               *[str(ROOT / source) for source in SOURCES]], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise TableError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TableError(f"vvp exit code {done.returncode}; see {folder / 'model.log'}")
    return done.stdout + done.stderr
