"""Figures of the whole-circuit benches, printed as 'name = value' for signoff.

Run from the project root after a deck, as 'python3 -m allodet.post BENCH'; the deck's tables are in
$SIGNOFF_DIR and the supply is $SIGNOFF_VDD.
"""

import os
import sys
from pathlib import Path

from allodet import blocks, measure

# columns as the decks name them, by the names that measure uses
COLUMNS = {name: name for name in ["enable", "rst_req", "valid", "tamper", "charge", *[f"count{bit}" for bit in range(9)]]}
COLUMNS |= {"phi1": "xanalog.xchannel.phi1", "latch": "xanalog.xchannel.latch", "rst": "xanalog.xchannel.rst", "vref": "xanalog.vref", "pin": "pad"}
COLUMNS |= {"decision": "decision"}

# channel b of the pair decks
PAIR_COLUMNS = [*[f"count_b{bit}" for bit in range(9)], "pad_b", "decision_b"]

# the bench clock's period
CLOCK_PERIOD = 250e-9


def load(folder, name):
    table = measure.read_table(Path(folder) / name, list(COLUMNS.values()))
    table = {"time": table["time"]} | {name: table[column] for name, column in COLUMNS.items()}
    measure.probe_followed(table["decision"])
    return table


def conversion(folder, vdd):
    table = load(folder, "conversion.txt")
    found = measure.conversions(table, vdd)
    if len(found) < 3:
        raise measure.TableError(f"{len(found)} conversions ended with valid, and the bench needs 3 (two at 10 pF, one at 11 pF)")
    baseline, again, probed = found[:3]
    crossed = [measure.crossing(measure.decisions(table, one, vdd)) for one in (again, probed)]
    figures = {
        "count_baseline": baseline.count,
        "count_10pf": again.count,
        "count_11pf": probed.count,
        "repeat_counts": measure.shift(again.count, baseline.count),
        "tamper_10pf": again.tamper,
        "tamper_11pf": probed.tamper,
        "flags_probe": int(again.tamper == 0 and probed.tamper == 1),
        "probe_counts": probed.count - again.count,
        "sensitivity_per_pf": crossed[1] - crossed[0],
        "crossing_10pf": crossed[0],
        "energy_pj": measure.energy(table["time"], table["charge"], baseline.end, again.end, vdd) * 1e12,
        "valid_to_valid_cycles": round((again.end - baseline.end) / CLOCK_PERIOD, 2),
    }
    return figures


def narrowest(table, name, start, end, vdd):
    """The narrowest complete pulse of a phase inside a window, in ns; a runt or a cut phase shows here."""
    widths = [fall - rise for rise, fall in blocks.pulses(table["time"], table[name], vdd / 2) if start < rise and fall < end]
    if not widths:
        raise measure.TableError(f"no {name} pulse inside the conversion")
    return min(widths) * 1e9


def first_conversion(table, vdd):
    found = measure.conversions(table, vdd)
    if not found:
        raise measure.TableError("the run ended without a valid conversion")
    return found[0]


def single(folder, vdd):
    table = load(folder, "single.txt")
    first = first_conversion(table, vdd)
    return {"count": first.count, "tamper": first.tamper,
            "phi1_narrowest_ns": narrowest(table, "phi1", first.start, first.end, vdd),
            "latch_narrowest_ns": narrowest(table, "latch", first.start, first.end, vdd)}


def wake(folder, vdd):
    table = load(folder, "wake.txt")
    found = measure.conversions(table, vdd)
    if len(found) < 2:
        raise measure.TableError(f"{len(found)} conversions ended with valid, and the bench needs 2")
    enabled = measure.edges(table["time"], table["enable"], vdd / 2)
    if len(enabled) != 1:
        raise measure.TableError(f"enable rose {len(enabled)} times")
    first, later = found[:2]
    figures = {"count_first": first.count, "count_second": later.count}
    if measure.shift(first.count, later.count) > 1:
        raise measure.TableError(f"the first conversion ({first.count}) is not within 1 of the second ({later.count}), "
                                 "so it is not valid and the run shows no valid conversion")
    figures["wake_us"] = (measure.released(table, first, vdd) - enabled[0]) * 1e6
    return figures


def open_pin(folder, vdd):
    first = first_conversion(load(folder, "open_pin.txt"), vdd)
    return {"count": first.count, "tamper": first.tamper}


def pair_probe(folder, vdd):
    """Channel a at 11 pF against channel b at 10 pF with equal baselines: both counts, their difference and TAMPER."""
    table = load(folder, "pair_probe.txt")
    channel_b = measure.read_table(Path(folder) / "pair_probe.txt", PAIR_COLUMNS)
    measure.probe_followed(channel_b["decision_b"])
    first = first_conversion(table, vdd)
    count_b = measure.word(channel_b, "count_b", measure.valid_middle(table, first, vdd), vdd)
    return {"count": first.count, "count_b": count_b, "difference_counts": first.count - count_b,
            "tamper": first.tamper,
            "energy_pj": measure.energy(table["time"], table["charge"], first.start, first.end, vdd) * 1e12}


def transfer(folder, vdd):
    return blocks.transfer_figures(Path(folder) / "transfer_corner.txt", Path(folder) / "transfer_nominal.txt", vdd)


BENCHES = {"single": single, "conversion": conversion, "wake": wake, "open_pin": open_pin, "pair_probe": pair_probe,
           "transfer": transfer}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m allodet.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[argv[1]](folder, vdd)
    except (KeyError, ValueError, measure.TableError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
