import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from allodet import false_alarm, post
from allodet.false_alarm import CONDITIONS, NOMINAL
from allodet.measure import Conversion, TableError

ROOT = Path(__file__).resolve().parent.parent

# counts that the stand-in ngspice gives each condition, by its label
COUNTS = {"1v20_27c": 160, "1v08_0c": 158, "1v08_70c": 161, "1v32_0c": 163, "1v32_70c": 159}

# A stand-in for ngspice: it reads the supply from the deck and writes a table with one conversion of the
# run's count from $STUB_COUNTS, or none for $EMPTY_RUN, and it fails $FAIL_RUN with an error line. For
# $ABORT_RUN it writes the table and then ends as the drive deck does after an aborted analysis, with its
# error line and exit status 1, so a table on disk cannot pass for a finished run.
STUB = r"""
import json, os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
name = Path(sys.argv[-1]).stem
if name == os.environ.get("FAIL_RUN"):
    print("Error: no such vector v(pad)")
    sys.exit(0)
count = json.loads(os.environ["STUB_COUNTS"])[name]
empty = name == os.environ.get("EMPTY_RUN")
vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", deck)[-1])
columns = os.environ["STUB_COLUMNS"].split()
times = [0, 1.0, 1.001, 2.0, 2.001, 5.0, 5.001, 5.2, 5.201, 6.0]
rst_req = [0, 0, 1, 1, 0, 0, 0, 0, 0, 0]
valid = [0] * 10 if empty else [0, 0, 0, 0, 0, 0, 1, 1, 0, 0]
rows = []
for index, time in enumerate(times):
    values = dict.fromkeys(columns, 0.0)
    values["rst_req"] = vdd * rst_req[index]
    values["valid"] = vdd * valid[index]
    for bit in range(9):
        values[f"count{bit}"] = vdd * (count >> bit & 1)
    values["xanalog.vref"] = vdd / 2
    values["decision"] = 0.5 * (index == 3)
    rows.append(" ".join(f"{value:.9g}" for value in [time * 1e-6, *(values[column] for column in columns)]))
table = re.search(r"(?m)^wrdata (\S+)", deck)[1]
Path(table).write_text(" ".join(["time", *columns]) + "\n" + "\n".join(rows) + "\n")
if name == os.environ.get("ABORT_RUN"):
    print("doAnalyses: TRAN:  Timestep too small; time = 6.363e-05, timestep = 1.25e-21: trouble with node \"pad\"")
    print("error: drive: the transient analysis aborted at 6.363E-05 s, before rst_req's edge 0")
    sys.exit(1)
"""


def stub_bench(tmp_path, **variables):
    """A run of the bench module against the stand-in ngspice, in a fresh run folder."""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n{STUB}")
    script.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.sp"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = os.environ | {
        "PATH": f"{tools}{os.pathsep}{os.environ['PATH']}",
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "27",
        "STUB_COUNTS": json.dumps(COUNTS),
        "STUB_COLUMNS": " ".join(post.COLUMNS.values()),
    } | variables
    done = subprocess.run([sys.executable, "-m", "allodet.false_alarm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return done, folder


def converted(count):
    return [Conversion(1e-6, 20e-6, count, 0)]


# names

def test_labels_give_supply_and_temperature():
    assert [false_alarm.label(*condition) for condition in CONDITIONS] == list(COUNTS)
    assert false_alarm.label(1.2, -40.0) == "1v20_m40c"
    assert false_alarm.label(1.2, 27.5) == "1v20_27p5c"


def test_conditions_are_nominal_and_four_extremes():
    assert CONDITIONS[0] == NOMINAL == (1.2, 27.0)
    assert sorted(CONDITIONS[1:]) == [(1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]


# shift

def test_report_names_each_count_and_the_largest_shift():
    counts = {(1.2, 27.0): 160, (1.08, 0.0): 158, (1.08, 70.0): 161, (1.32, 0.0): 163, (1.32, 70.0): 159}
    assert false_alarm.report(counts) == [
        "count_1v20_27c = 160", "count_1v08_0c = 158", "count_1v08_70c = 161", "count_1v32_0c = 163",
        "count_1v32_70c = 159", "max_shift_counts = 3"]


def test_shift_counts_a_fall_as_much_as_a_rise():
    counts = {(1.2, 27.0): 160, (1.08, 0.0): 156, (1.08, 70.0): 161, (1.32, 0.0): 163, (1.32, 70.0): 160}
    assert false_alarm.report(counts)[-1] == "max_shift_counts = 4"


def test_equal_counts_shift_nothing():
    counts = dict.fromkeys(CONDITIONS, 160)
    assert false_alarm.report(counts)[-1] == "max_shift_counts = 0"


# workers

@pytest.mark.parametrize("cores, expected", [(1, 1), (3, 3), (5, 5), (8, 5)])
def test_workers_follow_the_cores_allowed(monkeypatch, cores, expected):
    monkeypatch.setattr(false_alarm.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert false_alarm.worker_count(CONDITIONS) == expected


def test_every_condition_is_converted_once():
    asked = []

    def convert(vdd, temp):
        asked.append((vdd, temp))
        return converted(COUNTS[false_alarm.label(vdd, temp)])

    counts = false_alarm.convert_all(CONDITIONS, convert, 3)
    assert sorted(asked) == sorted(CONDITIONS)
    assert list(counts) == CONDITIONS
    assert counts[NOMINAL] == 160


# failures

def test_a_failed_run_fails_the_lot_after_all_have_run():
    asked = []

    def convert(vdd, temp):
        asked.append((vdd, temp))
        if (vdd, temp) == (1.32, 70.0):
            raise TableError("ngspice failed in 1v32_70c: timestep too small")
        return converted(160)

    with pytest.raises(TableError, match=r"1v32_70c: ngspice failed"):
        false_alarm.convert_all(CONDITIONS, convert, 2)
    assert len(asked) == len(CONDITIONS)


def test_a_run_without_a_conversion_fails_the_lot():
    def convert(vdd, temp):
        return [] if (vdd, temp) == NOMINAL else converted(160)

    with pytest.raises(TableError, match="1v20_27c: the run ended without a valid conversion"):
        false_alarm.convert_all(CONDITIONS, convert, 5)


def test_every_failure_is_named():
    def convert(vdd, temp):
        raise TableError("no table")

    with pytest.raises(TableError) as raised:
        false_alarm.convert_all(CONDITIONS, convert, 5)
    assert all(name in str(raised.value) for name in COUNTS)


# the bench as signoff runs it, on a stand-in ngspice

def test_bench_prints_every_count_and_the_shift(tmp_path):
    done, folder = stub_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert figures == {f"count_{name}": str(count) for name, count in COUNTS.items()} | {"max_shift_counts": "3"}
    for name in COUNTS:
        assert (folder / name / f"{name}.txt").is_file()
        assert re.search(r"(?m)^\.param vdd=" + re.escape(f"{float(name[:4].replace('v', '.')):g}") + "$",
                         (folder / name / f"{name}.sp").read_text())


@pytest.mark.parametrize("variable", ["FAIL_RUN", "EMPTY_RUN", "ABORT_RUN"])
def test_bench_fails_without_a_figure(tmp_path, variable):
    done, _ = stub_bench(tmp_path, **{variable: "1v08_70c"})
    assert done.returncode != 0
    assert re.search(r"(?m)^error: false_alarm: .*1v08_70c", done.stderr)
    assert " = " not in done.stdout
