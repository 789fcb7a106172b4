import math

import numpy
import pytest

from allodet import measure


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")
    return path


# ideal recurrence

def test_ideal_count_near_first_order_count():
    counted = measure.ideal_count(50e-15, 500e-15, 10.1e-12, 1.2, 0.6)
    assert counted == pytest.approx(measure.expected_count(50e-15, 500e-15, 10.1e-12), abs=3)
    assert 155 <= counted <= 170


def test_ideal_count_per_picofarad():
    step = measure.ideal_count(50e-15, 500e-15, 11.1e-12, 1.2, 0.6) - measure.ideal_count(50e-15, 500e-15, 10.1e-12, 1.2, 0.6)
    assert 14 <= step <= 16


def test_ideal_count_is_ratiometric():
    assert measure.ideal_count(50e-15, 500e-15, 10.1e-12, 1.08, 0.54) == measure.ideal_count(50e-15, 500e-15, 10.1e-12, 1.32, 0.66)


def test_crossing_of_recurrence_matches_count():
    samples = measure.ideal_samples(50e-15, 500e-15, 10.1e-12, 1.2, 300) - 0.6
    crossed = measure.crossing(samples)
    assert math.ceil(crossed) == measure.ideal_count(50e-15, 500e-15, 10.1e-12, 1.2, 0.6)


def test_crossing_of_exponential():
    # v_k = 1 - 0.99^k crosses 1/2 at k = ln 2 / -ln 0.99 = 68.97
    samples = 1 - 0.99 ** numpy.arange(1, 200) - 0.5
    assert measure.crossing(samples) == pytest.approx(68.97, abs=0.02)


def test_crossing_needs_a_rise():
    with pytest.raises(measure.TableError):
        measure.crossing([-0.3, -0.2, -0.1])
    with pytest.raises(measure.TableError):
        measure.crossing([0.1, 0.2])
    with pytest.raises(measure.TableError):
        measure.crossing([])


# edges and energy

def test_edges_by_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(time, signal, 0.25) == pytest.approx([0.25])
    assert measure.edges(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_energy_of_constant_current():
    time = numpy.linspace(0, 20e-6, 201)
    charge = 1e-6 * time
    assert measure.energy(time, charge, 2e-6, 12e-6, 1.2) == pytest.approx(12e-12, rel=1e-6)


def test_energy_refuses_wrong_sign_and_window():
    time = numpy.linspace(0, 20e-6, 201)
    with pytest.raises(measure.TableError):
        measure.energy(time, -1e-6 * time, 2e-6, 12e-6, 1.2)
    with pytest.raises(measure.TableError):
        measure.energy(time, 1e-6 * time, 12e-6, 30e-6, 1.2)


def test_shift_either_order():
    assert measure.shift(170, 178) == 8
    assert measure.shift(178, 170) == 8
    assert measure.shift(160, 160) == 0


# conversions from a table

def conversion_table(path, counts, tampers, vdd=1.2):
    """Four reset cycles and 21 transfers for each count, on a 250 ns clock sampled every 25 ns.

    As in the logic, valid rises with the next conversion's rst_req, and count and tamper change with it.
    """
    names = ["time", "rst_req", "valid", "tamper", *[f"count{bit}" for bit in range(9)], "phi1", "latch", "rst", "pin", "vref"]
    rows, step, now = [[0.0] * (len(names) - 1) + [vdd / 2]], 25e-9, 25e-9
    count, tamper = 0, 0
    for index in range(len(counts) + 1):
        for cycle in range(25 if index < len(counts) else 1):
            for tick in range(10):
                reset = cycle < 4
                valid = cycle == 0 and index > 0
                if valid:
                    count, tamper = counts[index - 1], tampers[index - 1]
                phi1 = vdd if 1 <= tick <= 4 else 0.0
                latch = vdd if 6 <= tick <= 9 else 0.0
                transfers = max(0, cycle - 4 + (tick >= 5))
                pin = 0.0 if reset else vdd * transfers / 40
                rows.append([now, vdd * reset, vdd * valid, vdd * tamper, *[vdd * (count >> bit & 1) for bit in range(9)],
                             phi1, latch, vdd * reset, pin, vdd / 2])
                now += step
    rows.append([now, 0.0, 0.0, vdd * tamper, *[vdd * (count >> bit & 1) for bit in range(9)], 0.0, 0.0, 0.0, 0.0, vdd / 2])
    return write(path, names, rows)


def test_conversions_read_counts_and_tamper(tmp_path):
    path = conversion_table(tmp_path / "table.txt", [163, 163, 178], [1, 0, 1])
    table = measure.read_table(path, ["rst_req", "valid", "tamper", *[f"count{bit}" for bit in range(9)]])
    found = measure.conversions(table, 1.2)
    assert [one.count for one in found] == [163, 163, 178]
    assert [one.tamper for one in found] == [1, 0, 1]
    assert found[1].start == pytest.approx(25 * 250e-9 + 25e-9, abs=15e-9)
    assert found[1].end == pytest.approx(2 * 25 * 250e-9 + 25e-9, abs=15e-9)


def test_decisions_follow_transfers(tmp_path):
    path = conversion_table(tmp_path / "table.txt", [163], [0])
    table = measure.read_table(path, ["rst_req", "valid", "tamper", "phi1", "latch", "rst", "pin", "vref",
                                      *[f"count{bit}" for bit in range(9)]])
    found = measure.decisions(table, measure.conversions(table, 1.2)[0], 1.2)
    # pin = vdd k / 40 after the k-th transfer, so it passes vdd/2 at the 20th
    assert len(found) == 21
    assert found[0] == pytest.approx(1.2 / 40 - 0.6, abs=1e-6)
    assert measure.crossing(found) == pytest.approx(20.0, abs=1e-6)


def test_release_ends_each_reset(tmp_path):
    path = conversion_table(tmp_path / "table.txt", [163, 170], [0, 0])
    table = measure.read_table(path, ["rst_req", "valid", "tamper", "rst", *[f"count{bit}" for bit in range(9)]])
    found = measure.conversions(table, 1.2)
    # rst falls exactly four cycles after rst_req rises
    for one in found:
        assert measure.released(table, one, 1.2) == pytest.approx(one.start + 4 * 250e-9, abs=5e-9)
    assert measure.released(table, found[1], 1.2) > found[0].end


# missing and garbled tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.TableError):
        measure.read_table(tmp_path / "none.txt", ["valid"])


def test_empty_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.TableError):
        measure.read_table(tmp_path / "empty.txt", ["valid"])


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "table.txt", ["time", "valid"], [[0, 0], [1e-9, 1.2], [2e-9, 1.2]])
    path.write_text(path.read_text().replace("1.2\n", "1.2 7\n", 1))
    with pytest.raises(measure.TableError):
        measure.read_table(path, ["valid"])
    path.write_text("time valid\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(measure.TableError):
        measure.read_table(path, ["valid"])
    path.write_text("time valid\n0 0\n1e-9 nan\n2e-9 0\n")
    with pytest.raises(measure.TableError):
        measure.read_table(path, ["valid"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "table.txt", ["time", "valid"], [[0, 0], [1e-9, 1.2], [2e-9, 1.2]])
    with pytest.raises(measure.TableError):
        measure.read_table(path, ["tamper"])


def test_time_must_rise(tmp_path):
    path = write(tmp_path / "table.txt", ["time", "valid"], [[0, 0], [2e-9, 1.2], [1e-9, 1.2]])
    with pytest.raises(measure.TableError):
        measure.read_table(path, ["valid"])


def test_decisions_skip_the_cycle_before_reset(tmp_path):
    # The phases lag rst_req by a cycle, so the cycle in which valid rises still transfers with rst low and
    # the pin high. That decision belongs to the conversion that just ended.
    vdd, step = 1.2, 25e-9
    names = ["time", "rst_req", "valid", "tamper", *[f"count{bit}" for bit in range(9)], "phi1", "latch", "rst", "pin", "vref"]
    rows, now, pin = [[0.0] * (len(names) - 1) + [vdd / 2]], step, 0.0
    for index in range(3):
        for cycle in range(26 if index < 2 else 2):
            for tick in range(10):
                request = cycle < 4 and index < 2
                reset = 1 <= cycle <= 4 and index < 2
                valid = cycle == 0 and index > 0
                if reset:
                    pin = 0.0
                elif cycle > 4 and tick == 5:
                    pin += vdd / 40
                rows.append([now, vdd * request, vdd * valid, 0.0, *[vdd * (21 >> bit & 1) for bit in range(9)],
                             vdd * (1 <= tick <= 4), vdd * (6 <= tick <= 9), vdd * reset, pin, vdd / 2])
                now += step
    path = write(tmp_path / "table.txt", names, rows)
    table = measure.read_table(path, names[1:])
    found = measure.conversions(table, vdd)
    assert len(found) == 2
    for conversion in found:
        samples = measure.decisions(table, conversion, vdd)
        assert samples[0] < 0
        assert measure.crossing(samples) == pytest.approx(20.0, abs=1e-6)


# decision probe of the whole-circuit harness

def test_probe_that_swings_passes():
    measure.probe_followed(numpy.array([0.0, 0.01, -1.1, 0.0, 1.05]))


@pytest.mark.parametrize("column", [[0.0, 0.0, 0.0], [0.01, -0.02, 0.29], []])
def test_probe_without_swing_fails(column):
    with pytest.raises(measure.TableError):
        measure.probe_followed(numpy.array(column))


def test_repeated_times_are_dropped(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text("time valid\n0 0\n1e-9 0.5\n1e-9 0.6\n2e-9 1\n")
    table = measure.read_table(path, ["valid"])
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["valid"]) == [0, 0.5, 1]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("time valid\n0 0\n2e-9 0.5\n1e-9 0.6\n")
    with pytest.raises(measure.TableError, match="time does not rise"):
        measure.read_table(path, ["valid"])
