import shutil
from pathlib import Path

import pytest

from allodet import post

CASES = Path(__file__).resolve().parent / "cases"


def run_post(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "open_pin.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return post.main(["post", "open_pin"])


def test_flagged_conversion(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "open_pin_flagged.txt") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed == {"count": "11", "tamper": "1"}


def test_missed_tamper_is_printed(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "open_pin_missed.txt") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed == {"count": "11", "tamper": "0"}


@pytest.mark.parametrize("case, reason", [("open_pin_no_valid.txt", "without a valid conversion"),
                                          ("open_pin_no_probe.txt", "decision probe never swung")])
def test_run_without_a_figure(tmp_path, monkeypatch, capsys, case, reason):
    assert run_post(tmp_path, monkeypatch, case) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: open_pin:")
    assert reason in captured.err

