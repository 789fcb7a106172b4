"""Figures of the block benches: the transfer network's effective step and the non-overlap of the phases.

allodet.post prints them after the transfer deck.
"""

import math

import numpy

from allodet import measure
from allodet.measure import TableError

NOMINAL_VDD = 1.2
COLUMNS = ["pad", "phi1", "phi2", "latch", "rst", "rst_req"]

# transfers over which the step is fitted, counted from 1, after the fast mode has died
FIRST_TRANSFER = 5
LAST_TRANSFER = 40

# the largest fit residual, as a share of the mean increment, that still reads as one geometric step
RESIDUAL_LIMIT = 0.01


def pulses(time, signal, level):
    """Complete pulses above the level, as (rise, fall) pairs."""
    rises = measure.edges(time, signal, level)
    falls = measure.edges(time, signal, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    return found


def started(table, vdd):
    """The first rise of rst_req. The phases can pulse before it, from latches that the operating point left
    undecided, so the figures are taken after it."""
    rises = measure.edges(table["time"], table["rst_req"], vdd / 2)
    if not rises.size:
        raise TableError("rst_req never rises")
    return rises[0]


def transfer_levels(table, vdd):
    """The pin after each transfer, read halfway between the fall of phi1 and the rise of latch.

    A transfer is a phi1 pulse with rst low at its middle, and its decision is the first rise of latch after
    the rise of phi1, which must come before the next phi1. The pin is read in the gap because the
    comparator's kickback moves it by a few hundred microvolts from the rise of latch until the fall.
    """
    half = vdd / 2
    time = table["time"]
    start = started(table, vdd)
    phases = [(rise, fall) for rise, fall in pulses(time, table["phi1"], half) if rise > start]
    latches = measure.edges(time, table["latch"], half)
    levels = []
    for index, (rise, fall) in enumerate(phases):
        if measure.level_at(time, table["rst"], (rise + fall) / 2) > half:
            continue
        decide = latches[latches > rise]
        following = phases[index + 1][0] if index + 1 < len(phases) else time[-1]
        if not decide.size or decide[0] > following:
            if index + 1 < len(phases):
                raise TableError(f"the transfer at {rise * 1e6:.4f} us has no latch edge before the next one")
            break
        levels.append(measure.level_at(time, table["pad"], fall + max(0.0, decide[0] - fall) / 2))
    return numpy.array(levels)


def step_ratio(levels, first=FIRST_TRANSFER, last=LAST_TRANSFER):
    """The per-transfer ratio r of successive pin increments, and the fit residual over the mean increment.

    The pin follows p[k+1] = r p[k] + c, so r is fitted by least squares over transfers first to last, which
    weighs every level once instead of taking ratios of small differences.
    """
    levels = numpy.asarray(levels, dtype=float)
    if levels.size < last:
        raise TableError(f"{levels.size} transfers, and the fit needs {last}")
    window = levels[first - 1:last]
    increments = numpy.diff(window)
    if numpy.any(increments <= 0):
        raise TableError(f"the pin does not rise at every transfer from {first} to {last}")
    before, after = window[:-1], window[1:]
    spread = before - before.mean()
    ratio = float(numpy.dot(spread, after - after.mean()) / numpy.dot(spread, spread))
    if not 0 < ratio < 1:
        raise TableError(f"the increments do not decay (r = {ratio:.6g})")
    residual = after - (ratio * before + (after.mean() - ratio * before.mean()))
    share = float(numpy.sqrt(numpy.mean(residual ** 2)) / increments.mean())
    if share > RESIDUAL_LIMIT:
        raise TableError(f"the levels are no geometric series (fit residual {share:.2%} of an increment)")
    return ratio, share


def step_counts(ratio):
    """Transfers to half the final level at this ratio, ln 2 / -ln r."""
    if not 0 < ratio < 1:
        raise TableError(f"a ratio of {ratio:g} gives no count")
    return math.log(2) / -math.log(ratio)


def separations(first, second):
    """Gaps from each pulse of the second train to the pulses of the first on either side of it.

    Both orders are kept apart, as (first before second, second before first), and an overlap is negative.
    """
    leading, trailing = [], []
    for rise, fall in second:
        before = [end for start, end in first if start < rise]
        after = [start for start, end in first if end > fall]
        if before:
            leading.append(rise - before[-1])
        if after:
            trailing.append(after[0] - fall)
    return numpy.array(leading), numpy.array(trailing)


def gaps(table, vdd):
    """Non-overlap gaps in seconds, by edge order: phi1 against phi2 and against latch."""
    half = vdd / 2
    time = table["time"]
    start = started(table, vdd)

    def after(name):
        return [(rise, fall) for rise, fall in pulses(time, table[name], half) if rise > start]

    transfer = after("phi1")
    found = {}
    for name in ["phi2", "latch"]:
        leading, trailing = separations(transfer, after(name))
        found[f"phi1 to {name}"] = leading
        found[f"{name} to phi1"] = trailing
    for order, values in found.items():
        if not values.size:
            raise TableError(f"no gap from {order}")
    return found


def read_transfer(path):
    return measure.read_table(path, COLUMNS)


def transfer_figures(corner_path, nominal_path, vdd):
    """Step, its drift against the nominal run, and the gaps of both runs."""
    corner, nominal = read_transfer(corner_path), read_transfer(nominal_path)
    ratio, residual = step_ratio(transfer_levels(corner, vdd))
    nominal_ratio, nominal_residual = step_ratio(transfer_levels(nominal, NOMINAL_VDD))
    counts, nominal_counts = step_counts(ratio), step_counts(nominal_ratio)
    everything = numpy.concatenate([*gaps(corner, vdd).values(), *gaps(nominal, NOMINAL_VDD).values()])
    return {
        "step_counts": counts,
        "step_counts_nominal": nominal_counts,
        "drift_counts": abs(counts - nominal_counts),
        "step_residual": max(residual, nominal_residual),
        "gap_ns": everything.min() * 1e9,
        "gap_widest_ns": everything.max() * 1e9,
    }


def transistors(netlist, cell):
    """MOS devices in a cell of a SPICE netlist, its subcircuit instances expanded.

    A subcircuit that the netlist does not define, or an instance with m= on it, fails the count.
    """
    bodies = {}
    current = None
    for raw in netlist.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)

    def count(name, seen):
        if name not in bodies:
            raise TableError(f"no subcircuit {name} in the netlist")
        if name in seen:
            raise TableError(f"subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            if not words[0].startswith("x"):
                continue
            if any(word.startswith("m=") for word in words):
                raise TableError(f"{words[0]} in {name} carries m=")
            model = next((word for word in reversed(words) if "=" not in word), None)
            if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
                total += 1
            else:
                total += count(model, seen | {name})
        return total

    return count(cell.lower(), frozenset())
