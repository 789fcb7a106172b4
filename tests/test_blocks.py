import importlib.util
import math
import shutil
from pathlib import Path

import numpy
import pytest

from allodet import blocks, mismatch, post, runs
from allodet.measure import TableError

CASES = Path(__file__).resolve().parent / "cases"


def counts_of(ratio):
    return math.log(2) / -math.log(ratio)


def read(name):
    return blocks.read_transfer(CASES / name)


# effective step

def test_levels_follow_transfers():
    levels = blocks.transfer_levels(read("transfer_slow.txt"), 1.2)
    # 43 transfers with rst low, the first of them in the cycle in which rst falls; the stray phi1 before
    # rst_req is no transfer
    assert len(levels) == 43
    ratio = 1 - 1 / 230
    for transfer in (1, 5, 20, 40):
        fast_mode = 0.104 * 1.2 * 0.05 ** transfer
        assert levels[transfer - 1] == pytest.approx(1.2 * (1 - ratio ** transfer) - fast_mode, abs=1e-9)


def test_step_of_a_known_ratio():
    ratio, residual = blocks.step_ratio(blocks.transfer_levels(read("transfer_slow.txt"), 1.2))
    assert ratio == pytest.approx(1 - 1 / 230, abs=1e-7)
    assert blocks.step_counts(ratio) == pytest.approx(counts_of(1 - 1 / 230), abs=0.01)
    assert residual < 1e-4


def test_step_skips_the_fast_mode():
    levels = blocks.transfer_levels(read("transfer_slow.txt"), 1.2)
    with pytest.raises(TableError, match="no geometric series"):
        blocks.step_ratio(levels, first=1, last=40)
    late, _ = blocks.step_ratio(levels, first=5, last=40)
    assert counts_of(late) == pytest.approx(counts_of(1 - 1 / 230), abs=0.01)


def test_step_of_another_ratio():
    ratio, _ = blocks.step_ratio(blocks.transfer_levels(read("transfer_fast.txt"), 1.2))
    assert blocks.step_counts(ratio) == pytest.approx(counts_of(1 - 1 / 220), abs=0.01)


def test_step_is_ratiometric():
    low, _ = blocks.step_ratio(blocks.transfer_levels(read("transfer_low_supply.txt"), 1.08))
    high, _ = blocks.step_ratio(blocks.transfer_levels(read("transfer_slow.txt"), 1.2))
    assert blocks.step_counts(low) == pytest.approx(blocks.step_counts(high), abs=1e-4)


def test_step_counts_needs_a_decay():
    for ratio in (0.0, 1.0, 1.01, -0.5):
        with pytest.raises(TableError):
            blocks.step_counts(ratio)


def test_step_refuses_a_short_run():
    levels = blocks.transfer_levels(read("transfer_short.txt"), 1.2)
    with pytest.raises(TableError, match="fit needs 40"):
        blocks.step_ratio(levels)


def test_step_refuses_a_flat_pin():
    with pytest.raises(TableError, match="does not rise"):
        blocks.step_ratio(blocks.transfer_levels(read("transfer_flat.txt"), 1.2))


def test_step_refuses_a_growing_series():
    levels = 1e-3 * 1.01 ** numpy.arange(1, 45)
    with pytest.raises(TableError, match="do not decay"):
        blocks.step_ratio(levels)


def test_step_refuses_levels_off_a_geometric_series():
    levels = 1.2 * (1 - (1 - 1 / 230) ** numpy.arange(1, 45))
    levels[20:] += 0.5e-3 * (-1) ** numpy.arange(24)
    with pytest.raises(TableError, match="no geometric series"):
        blocks.step_ratio(levels)


def test_levels_need_a_latch_after_every_transfer():
    with pytest.raises(TableError, match="no latch edge"):
        blocks.transfer_levels(read("transfer_lost_latch.txt"), 1.2)


# non-overlap

def test_gaps_of_the_regular_table():
    found = blocks.gaps(read("transfer_slow.txt"), 1.2)
    # the last phi2 and latch pulses end after the table
    assert found["phi1 to phi2"] == pytest.approx(numpy.full(42, 4e-9), abs=1e-12)
    assert found["phi2 to phi1"] == pytest.approx(numpy.full(42, 3.8e-9), abs=1e-12)
    assert found["phi1 to latch"] == pytest.approx(numpy.full(46, 4e-9), abs=1e-12)
    assert found["latch to phi1"] == pytest.approx(numpy.full(46, 3.8e-9), abs=1e-12)


def test_smallest_gap_after_phi1():
    found = blocks.gaps(read("gaps_leading.txt"), 1.2)
    assert found["phi1 to phi2"].min() == pytest.approx(3.2e-9, abs=1e-12)
    assert found["phi2 to phi1"].min() == pytest.approx(3.8e-9, abs=1e-12)
    assert found["latch to phi1"].max() == pytest.approx(7.5e-9, abs=1e-12)
    assert found["phi1 to latch"].max() == pytest.approx(4e-9, abs=1e-12)


def test_smallest_gap_before_phi1():
    found = blocks.gaps(read("gaps_trailing.txt"), 1.2)
    assert found["phi2 to phi1"].min() == pytest.approx(3.3e-9, abs=1e-12)
    assert found["phi1 to phi2"].min() == pytest.approx(4e-9, abs=1e-12)
    assert found["phi1 to latch"].max() == pytest.approx(7e-9, abs=1e-12)
    assert found["latch to phi1"].max() == pytest.approx(3.8e-9, abs=1e-12)


def test_overlap_is_a_negative_gap():
    found = blocks.gaps(read("gaps_overlap.txt"), 1.2)
    assert found["phi1 to latch"].min() == pytest.approx(-0.5e-9, abs=1e-12)


def test_gaps_need_both_trains():
    table = read("transfer_slow.txt")
    table["phi2"] = numpy.zeros_like(table["phi2"])
    with pytest.raises(TableError, match="no gap"):
        blocks.gaps(table, 1.2)


def test_figures_need_the_reset_request():
    table = read("transfer_slow.txt")
    table["rst_req"] = numpy.zeros_like(table["rst_req"])
    with pytest.raises(TableError, match="rst_req"):
        blocks.transfer_levels(table, 1.2)
    with pytest.raises(TableError, match="rst_req"):
        blocks.gaps(table, 1.2)


# the transfer bench's figures

def figures(corner, nominal):
    return blocks.transfer_figures(CASES / corner, CASES / nominal, 1.2)


def test_drift_either_order():
    slow, fast = counts_of(1 - 1 / 230), counts_of(1 - 1 / 220)
    one = figures("transfer_slow.txt", "transfer_fast.txt")
    other = figures("transfer_fast.txt", "transfer_slow.txt")
    assert one["step_counts"] == pytest.approx(slow, abs=0.01)
    assert other["step_counts"] == pytest.approx(fast, abs=0.01)
    assert one["drift_counts"] == pytest.approx(slow - fast, abs=0.01)
    assert other["drift_counts"] == pytest.approx(slow - fast, abs=0.01)


def test_worst_gap_from_either_run():
    one = figures("gaps_leading.txt", "gaps_trailing.txt")
    other = figures("gaps_trailing.txt", "gaps_leading.txt")
    for found in (one, other):
        assert found["gap_ns"] == pytest.approx(3.2, abs=1e-3)
        assert found["gap_widest_ns"] == pytest.approx(7.5, abs=1e-3)


@pytest.mark.parametrize("name", ["transfer_missing.txt", "transfer_empty.txt", "transfer_garbled.txt"])
def test_bad_table_fails(name):
    with pytest.raises(TableError):
        figures("transfer_slow.txt", name)
    with pytest.raises(TableError):
        figures(name, "transfer_slow.txt")


def test_post_prints_nothing_without_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "transfer"]) == 1
    assert capsys.readouterr().out == ""


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "gaps_leading.txt", tmp_path / "transfer_corner.txt")
    shutil.copy(CASES / "transfer_fast.txt", tmp_path / "transfer_nominal.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", "transfer"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["gap_ns"]) == pytest.approx(3.2, abs=1e-3)
    assert float(printed["drift_counts"]) == pytest.approx(counts_of(1 - 1 / 230) - counts_of(1 - 1 / 220), abs=0.01)


# yield bench

def test_deck_drops_the_copy_of_a_listed_cell():
    lines = [line.strip() for line in runs.deck_lines(CASES / "deck_top.sp", {"allodet_phases"})]
    assert "deck_top" not in lines[0]
    assert ".end" not in lines
    assert ".subckt allodet_pin pad vdd vss" in lines
    assert not [line for line in lines if line.startswith(".subckt allodet_phases")]
    assert "xphases vdd 0 clk allodet_phases" in lines


def test_deck_keeps_a_cell_that_is_not_listed():
    text = "\n".join(runs.deck_lines(CASES / "deck_top.sp", {"allodet_comparator"}))
    assert ".subckt allodet_phases" in text


def test_printed_figures():
    output = "offset_mv = -1.25\nNote: done\nratio_error_mv = 0.5\n"
    assert runs.printed(output, ["offset_mv", "ratio_error_mv"], "deck") == {"offset_mv": -1.25, "ratio_error_mv": 0.5}


@pytest.mark.parametrize("output", ["", "offset_mv = nan\n", "offset_mv = x\n", "offset = 1\n"])
def test_missing_figure_fails(output):
    with pytest.raises(TableError):
        runs.printed(output, ["offset_mv"], "deck")


def test_cases_are_current(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    monkeypatch.setattr(writer, "HERE", tmp_path)
    writer.main()
    for written in tmp_path.iterdir():
        assert written.read_text() == (CASES / written.name).read_text(), written.name


# yield decks on stand-in blocks

def stub_run(tmp_path, comparator=0.0, ratio=0.0, boost=0.0):
    header = (f".param vdd=1.2 comparator_offset={comparator:g} ratio_offset={ratio:g} boost_offset={boost:g}\n"
              ".temp 27")
    netlist = CASES / "block_stubs.sp"
    return tmp_path, header, netlist, runs.defined(netlist.read_text())


@pytest.mark.parametrize("known", [3.1e-3, -7.3e-3])
def test_offset_search_finds_a_known_offset(tmp_path, known):
    found = mismatch.offset(*stub_run(tmp_path, comparator=known))
    assert found["offset_mv"] == pytest.approx(known * 1e3, abs=0.04)


def test_offset_search_refuses_its_bound(tmp_path):
    with pytest.raises(TableError, match="bound"):
        mismatch.offset(*stub_run(tmp_path, comparator=105e-3))


def test_reference_figures_have_their_signs(tmp_path):
    found = mismatch.reference(*stub_run(tmp_path, ratio=1.5e-3, boost=-2e-3))
    assert found["ratio_error_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["release_step_mv"] == pytest.approx(2.0, abs=1e-3)


# transistor count of the phase generator

def test_phase_generator_has_at_most_sixty_transistors():
    text = (Path(__file__).resolve().parent.parent / "blocks/allodet_phases.sp").read_text()
    assert blocks.transistors(text, "allodet_phases") <= 60


def test_transistor_count_expands_instances():
    text = """.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends
.subckt top a y vdd vss
xone a b vdd vss inv
xtwo b y vdd vss inv $ second stage
cw b vss 2f
.ends
"""
    assert blocks.transistors(text, "top") == 4


def test_transistor_count_refuses_an_unknown_cell():
    with pytest.raises(TableError, match="no subcircuit"):
        blocks.transistors(".subckt top a\nxone a missing\n.ends\n", "top")


def test_transistor_count_refuses_m():
    text = ".subckt inv a\nxn a a 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt top a\nxone a inv m=2\n.ends\n"
    with pytest.raises(TableError, match="m="):
        blocks.transistors(text, "top")
