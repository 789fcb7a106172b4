from pathlib import Path

import pytest

from allodet import logic

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_bench():
    assert logic.figure(read("logic_good.txt"), "failures", "fail:") == 0


def test_failures_counted():
    assert logic.figure(read("logic_failed.txt"), "failures", "fail:") == 2


def test_reset_test_figure():
    assert logic.figure(read("logic_reset_found.txt"), "unknown_outputs", "unknown:") == 1


@pytest.mark.parametrize("case", ["logic_missing.txt", "logic_fatal.txt", "logic_garbled.txt",
                                  "logic_miscounted.txt", "logic_not_last.txt"])
def test_unreadable_output(case):
    with pytest.raises(logic.LogicError):
        logic.figure(read(case), "failures", "fail:")


def test_other_figure_missing():
    with pytest.raises(logic.LogicError):
        logic.figure(read("logic_good.txt"), "unknown_outputs", "unknown:")


def test_missing_tool(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() != 0
    assert capsys.readouterr().out.startswith("error:")


def test_no_figure_without_both(monkeypatch, tmp_path, capsys):
    def run(bench, folder):
        if bench.figure == "unknown_outputs":
            raise logic.LogicError("vvp exit code 1")
        return 0, []

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: "/usr/bin/" + tool)
    monkeypatch.setattr(logic, "run", run)
    assert logic.main() != 0
    printed = capsys.readouterr().out
    assert "error: logic_reset" in printed
    assert "failures =" not in printed
