import shutil
from pathlib import Path

import pytest

from allodet import post

CASES = Path(__file__).resolve().parent / "cases"


def run_post(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "pair_probe.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return post.main(["post", "pair_probe"])


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_flagged_pair(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "pair_probe_flagged.txt") == 0
    figures = printed(capsys)
    assert {name: figures[name] for name in ["count", "count_b", "difference_counts", "tamper"]} == {
        "count": 27, "count_b": 12, "difference_counts": 15, "tamper": 1}
    # charge rises by 1e-6 C a second from the rise of rst_req at 0.525 us to valid at 8.775 us, at 1.2 V
    assert figures["energy_pj"] == pytest.approx(9.9, rel=1e-3)


def test_missed_tamper_is_printed(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "pair_probe_missed.txt") == 0
    figures = printed(capsys)
    assert figures["tamper"] == 0
    assert figures["difference_counts"] == 15


def test_channel_b_at_once_gives_a_large_difference(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "pair_probe_b_at_once.txt") == 0
    figures = printed(capsys)
    assert figures["count_b"] == 1
    assert figures["difference_counts"] == 26


@pytest.mark.parametrize("case, reason", [("pair_probe_no_valid.txt", "without a valid conversion"),
                                          ("pair_probe_no_probe_b.txt", "decision probe never swung"),
                                          ("open_pin_flagged.txt", "no column count_b0")])
def test_run_without_a_figure(tmp_path, monkeypatch, capsys, case, reason):
    assert run_post(tmp_path, monkeypatch, case) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: pair_probe:")
    assert reason in captured.err
