"""Writes the transfer-bench tables of tests/test_blocks.py and the whole-circuit tables of tests/test_open_pin.py
and tests/test_pair_probe.py:
python3 tests/cases/write_cases.py"""

from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
PERIOD = 250e-9
START = 50e-9
EDGE = 0.1e-9
RESET_CYCLES = range(3, 7)
FIRST_TRANSFER_CYCLE = 7
# the transfer bench's phase edges at tt, from the start of a clock cycle
PHI1_RISE = 4.6e-9
PHI1_FALL = 125.6e-9

SLOW = 1 - 1 / 230
FAST = 1 - 1 / 220


def pulse_points(intervals):
    """Breakpoints of a train of pulses, 0 to 1, with linear edges centred on the given times."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    return points


def write(name, ratio=SLOW, vdd=1.2, cycles=50, gaps=None, skip_latch=(), flat=False):
    """One table: two idle cycles with stray pulses, four of reset, then a transfer in every cycle.

    gaps maps a cycle to its own (phi1 to phi2, phi2 to phi1, phi1 to latch, latch to phi1) in ns; the others
    are 4.0, 3.8, 4.0 and 3.8. The pin after transfer k is vdd (1 - r^k) less a fast mode, 0.104 vdd 0.05^k,
    and while latch is high a kickback of 0.4 mV that changes sign every cycle.
    """
    gaps = gaps or {}

    # a stray phi1 with rst low and a stray latch before rst_req, as an undecided operating point gives
    phi1 = [(START + PHI1_RISE, START + PHI1_FALL)]
    latch = [(START + PERIOD + PHI1_FALL + 4e-9, START + 2 * PERIOD)]
    rst = [(0.0, 0.0), (START + PERIOD - EDGE / 2, 0.0), (START + PERIOD + EDGE / 2, 1.0)]
    pin = [(0.0, 0.69), (START + PERIOD, 0.69), (START + PERIOD + 20e-9, 0.0)]
    phi2 = []
    request = START + RESET_CYCLES.start * PERIOD + 1e-9
    rst_req = [(0.0, 0.0), (request - EDGE / 2, 0.0), (request + EDGE / 2, 1.0),
               (request + 4 * PERIOD - EDGE / 2, 1.0), (request + 4 * PERIOD + EDGE / 2, 0.0)]

    level = 0.0
    for cycle in range(cycles):
        start = START + cycle * PERIOD
        if cycle < RESET_CYCLES.start:
            continue
        to_phi2, from_phi2, to_latch, from_latch = [value * 1e-9 for value in gaps.get(cycle, (4.0, 3.8, 4.0, 3.8))]
        rise, fall = start + PHI1_RISE, start + PHI1_FALL
        following = start + PERIOD + PHI1_RISE
        phi1.append((rise, fall))
        if cycle not in skip_latch:
            latch.append((fall + to_latch, following - from_latch))
        if cycle >= FIRST_TRANSFER_CYCLE:
            transfer = cycle - FIRST_TRANSFER_CYCLE + 1
            phi2.append((fall + to_phi2, following - from_phi2))
            new = 0.0 if flat else vdd * (1 - ratio ** transfer) - 0.104 * vdd * 0.05 ** transfer
            kick = 0.4e-3 * (-1) ** cycle
            pin += [(rise, level), (rise + 2e-9, new), (fall + to_latch + 0.5e-9, new),
                    (fall + to_latch + 1.5e-9, new + kick), (following - from_latch, new + kick),
                    (following - from_latch + 1e-9, new)]
            level = new
        if cycle == FIRST_TRANSFER_CYCLE:
            rst += [(start - EDGE / 2, 1.0), (start + EDGE / 2, 0.0)]
    end = START + cycles * PERIOD

    columns = {"pad": pin, "phi1": pulse_points(phi1), "phi2": pulse_points(phi2), "latch": pulse_points(latch),
               "rst": rst, "rst_req": rst_req}
    # rounded to the femtosecond, so that no two rows print with the same time
    times = numpy.unique(numpy.round([when for points in columns.values() for when, _ in points if when <= end]
                                     + [end], 15))
    scale = {"pad": 1.0, "phi1": vdd, "phi2": vdd, "latch": vdd, "rst": vdd, "rst_req": vdd}
    names = list(columns)
    data = [times]
    for column in names:
        points = columns[column] + [(end + 1e-9, columns[column][-1][1])]
        when, value = zip(*points)
        data.append(scale[column] * numpy.interp(times, when, value))
    rows = numpy.column_stack(data)
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_open_pin(name, count=11, tamper=1, valid=True, probe=True, vdd=1.2, count_b=None, probe_b=True):
    """A whole-circuit table of one conversion, sampled every 50 ns, with its wake cut short.

    rst_req rises at 0.51 us and holds the four reset cycles, the pin rises by vdd / 20 on each transfer, and
    valid rises with the next rst_req after count + 2 cycles of COUNT. The decision probe swings once the pin is
    near vref, unless probe is false. With count_b, the pair deck's columns of channel b follow, its pin and
    its probe as channel a's unless probe_b is false, as both channels transfer until the later one trips.
    """
    request = 2 * PERIOD + 10e-9
    counting = request + 4 * PERIOD
    ended = counting + (count + 2) * PERIOD
    times = numpy.round(numpy.arange(0.0, ended + PERIOD + 0.4e-6, 50e-9), 15)
    names = ["time", "enable", "rst_req", "valid", "tamper", *[f"count{bit}" for bit in range(9)], "pad",
             "xanalog.xchannel.phi1", "xanalog.xchannel.latch", "xanalog.xchannel.rst", "xanalog.vref", "charge", "decision"]
    if count_b is not None:
        names += [*[f"count_b{bit}" for bit in range(9)], "pad_b", "decision_b"]
    rows = []
    for now in times:
        resetting = request <= now < counting or now >= ended
        done = now >= ended and valid
        phase = (now - START) % PERIOD
        transfers = min(count, int((now - counting) // PERIOD) + 1) if counting <= now < ended else 0
        pin = vdd * transfers / 20
        decision = vdd * (-1) ** int(now // PERIOD) if probe and pin > 0.9 * vdd / 2 else 0.0
        row = [now, vdd, vdd * resetting, vdd * (done and now < ended + PERIOD), vdd * (done and tamper),
               *[vdd * (done and count >> bit & 1) for bit in range(9)], pin,
               vdd * (phase < PERIOD / 2), vdd * (phase >= PERIOD / 2), vdd * resetting, vdd / 2, now * 1e-6,
               decision]
        if count_b is not None:
            decision_b = decision if probe_b else 0.0
            row += [*[vdd * (done and count_b >> bit & 1) for bit in range(9)], pin, decision_b]
        rows.append(row)
    lines = [" ".join(names)] + [" ".join(f"{float(value):.12g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("transfer_slow.txt")
    write("transfer_fast.txt", ratio=FAST)
    write("transfer_low_supply.txt", vdd=1.08)
    write("transfer_short.txt", cycles=40)
    write("transfer_flat.txt", flat=True)
    write("transfer_lost_latch.txt", skip_latch=(20,))
    write("gaps_leading.txt", gaps={20: (3.2, 3.8, 4.0, 3.8), 25: (4.0, 3.8, 4.0, 7.5)})
    write("gaps_trailing.txt", gaps={20: (4.0, 3.3, 4.0, 3.8), 25: (4.0, 3.8, 7.0, 3.8)})
    write("gaps_overlap.txt", gaps={15: (4.0, 3.8, -0.5, 3.8)})
    (HERE / "transfer_empty.txt").write_text("")
    text = (HERE / "transfer_slow.txt").read_text().split("\n")
    text[300] = " ".join(text[300].split()[:-1])
    (HERE / "transfer_garbled.txt").write_text("\n".join(text))
    write_open_pin("open_pin_flagged.txt")
    write_open_pin("open_pin_missed.txt", tamper=0)
    write_open_pin("open_pin_no_valid.txt", valid=False)
    write_open_pin("open_pin_no_probe.txt", probe=False)
    write_open_pin("pair_probe_flagged.txt", count=27, count_b=12)
    write_open_pin("pair_probe_missed.txt", count=27, count_b=12, tamper=0)
    write_open_pin("pair_probe_b_at_once.txt", count=27, count_b=1)
    write_open_pin("pair_probe_no_valid.txt", count=27, count_b=12, valid=False)
    write_open_pin("pair_probe_no_probe_b.txt", count=27, count_b=12, probe_b=False)


if __name__ == "__main__":
    main()
