"""Figures of the Allodet benches, from the tables that the decks write with wrdata."""

import math
from dataclasses import dataclass

import numpy


class TableError(ValueError):
    """The table is missing, empty or garbled, so no figure can be taken from it."""


@dataclass
class Conversion:
    start: float
    end: float
    count: int
    tamper: int


def read_table(path, columns):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise TableError(f"{path}: {len(lines)} lines, no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise TableError(f"{path}, line {number}: {len(words)} fields, the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}, line {number}: not a number in {' '.join(words)[:80]}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    # wrdata prints ten digits, so steps of a few femtoseconds, where the solver cuts its step, print
    # as equal times; the repeated rows are dropped, and time that falls still fails the table
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise TableError(f"{path}: time does not rise")
    data = data[numpy.concatenate([[True], steps > 0])]
    if len(data) < 2:
        raise TableError(f"{path}: time does not rise")
    table = {}
    for name in ["time", *columns]:
        if name.lower() not in names:
            raise TableError(f"{path}: no column {name} (there are {' '.join(names)})")
        table[name] = data[:, names.index(name.lower())]
    return table


# the harness's decision probe swings by about vdd at the decisions near the trip
PROBE_SWING = 0.3


def probe_followed(decision):
    """Fail a whole-circuit table whose decision probe never followed the comparator's latch outputs.

    The probe reads the latch by its node names in the comparator's netlist; a name that is not there gives a
    new node with no swing, and the decisions near the trip would no longer be taken in small steps.
    """
    if len(decision) == 0 or numpy.max(numpy.abs(decision)) < PROBE_SWING:
        raise TableError(f"the decision probe never swung by {PROBE_SWING} V, so it did not follow the comparator's latch")


def edges(time, signal, level, rising=True):
    """Times at which the signal crosses the level, interpolated between samples."""
    above = signal > level
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    found = [k for k in found if above[k + 1] == rising]
    return numpy.array([time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]) for k in found])


def level_at(time, signal, when):
    return float(numpy.interp(when, time, signal))


def word(table, prefix, when, vdd):
    """The unsigned value of the nine bits prefix0 to prefix8 at a time."""
    bits = [level_at(table["time"], table[f"{prefix}{bit}"], when) > vdd / 2 for bit in range(9)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def valid_middle(table, conversion, vdd):
    """The middle of the valid pulse that ends a conversion, where its outputs are read."""
    falls = [when for when in edges(table["time"], table["valid"], vdd / 2, rising=False) if when > conversion.end]
    if not falls:
        raise TableError(f"the valid pulse at {conversion.end * 1e6:.3f} us never falls")
    return (conversion.end + falls[0]) / 2


def conversions(table, vdd):
    """Each conversion that ended with a valid pulse, with its count and tamper, read in the middle of the pulse.

    A conversion starts at the rising edge of rst_req that leads it. valid rises with the next conversion's
    rst_req, so an edge of rst_req within a tenth of a microsecond of valid belongs to the next one.
    """
    half = vdd / 2
    time = table["time"]
    starts = edges(time, table["rst_req"], half)
    rises, falls = edges(time, table["valid"], half), edges(time, table["valid"], half, rising=False)
    found = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            break
        middle = (rise + fall) / 2
        earlier = [when for when in starts if when < rise - 0.1e-6]
        if not earlier:
            raise TableError(f"the valid pulse at {rise * 1e6:.3f} us has no reset before it")
        found.append(Conversion(earlier[-1], rise, word(table, "count", middle, vdd),
                                int(level_at(time, table["tamper"], middle) > half)))
    return found


def released(table, conversion, vdd):
    """The fall of rst that ends the conversion's reset, where its first transfer starts.

    The phases run one more cycle after valid, so the edge is looked for after the conversion's own rst_req.
    """
    falls = [when for when in edges(table["time"], table["rst"], vdd / 2, rising=False) if conversion.start < when < conversion.end]
    if not falls:
        raise TableError(f"the conversion that ended at {conversion.end * 1e6:.3f} us never released its reset")
    return falls[0]


def decisions(table, conversion, vdd):
    """pin - vref at each comparator decision of the counting part of a conversion, in order.

    A transfer is a phi1 pulse with rst low at its middle, and its decision is the next rising edge of latch,
    so the k-th value follows the k-th transfer into the pin. latch is low
    through phi1, and its edge is taken after the rise of phi1, because the two edges are only a few
    nanoseconds apart and the table may be coarser than that.
    """
    half = vdd / 2
    time = table["time"]
    window = (time >= released(table, conversion, vdd) - 1e-9) & (time <= conversion.end)
    rises = edges(time[window], table["phi1"][window], half)
    falls = edges(time[window], table["phi1"][window], half, rising=False)
    latches = edges(time[window], table["latch"][window], half)
    found = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        decide = next((when for when in latches if when > rise), None)
        if decide is None or fall is None:
            break
        if level_at(time, table["rst"], (rise + fall) / 2) < half:
            found.append(level_at(time, table["pin"], decide) - level_at(time, table["vref"], decide))
    return numpy.array(found)


def crossing(samples):
    """The fractional number of transfers at which the samples first go above zero.

    Sample k (counted from 1) follows transfer k. The crossing lies between the last sample at or below zero
    and the first above it, interpolated on a straight line.
    """
    samples = numpy.asarray(samples, dtype=float)
    if samples.size == 0:
        raise TableError("no decisions")
    above = numpy.nonzero(samples > 0)[0]
    if above.size == 0:
        raise TableError(f"the pin never rose above the reference in {samples.size} decisions")
    first = above[0]
    if first == 0:
        raise TableError("the pin was above the reference at the first decision")
    low, high = samples[first - 1], samples[first]
    return first + (-low) / (high - low)


def energy(time, charge, start, end, vdd):
    """Supply energy between two times, from the cumulative charge drawn from the supply."""
    if not time[0] <= start < end <= time[-1]:
        raise TableError(f"the window {start:g} to {end:g} s is not inside the run")
    drawn = level_at(time, charge, end) - level_at(time, charge, start)
    if drawn < 0:
        raise TableError("the supply took charge back over the window, so its current has the wrong sign")
    return drawn * vdd


def shift(count, reference):
    """The size of a count's move from its reference, either way."""
    return abs(count - reference)


def ideal_samples(cp1, cp2, cpin, vdd, transfers):
    """Pin voltage after each phi1 of an ideal two-stage transfer that starts with cp1 at vdd and the rest empty."""
    pump, share, pin = vdd, 0.0, 0.0
    found = []
    for _ in range(transfers):
        pump = vdd
        share = pin = (cp2 * share + cpin * pin) / (cp2 + cpin)
        found.append(pin)
        pump = share = (cp1 * pump + cp2 * share) / (cp1 + cp2)
    return numpy.array(found)


def ideal_count(cp1, cp2, cpin, vdd, vref, most=511):
    """The count of the ideal recurrence: transfers up to the first decision with the pin above vref."""
    samples = ideal_samples(cp1, cp2, cpin, vdd, most)
    above = numpy.nonzero(samples > vref)[0]
    return int(above[0]) + 1 if above.size else most


def expected_count(cp1, cp2, cpin):
    """First-order count, ln 2 (Cpin + Cp2) / Cs with Cs the series value of Cp1 and Cp2."""
    series = cp1 * cp2 / (cp1 + cp2)
    return math.log(2) * (cpin + cp2) / series
