import pytest

from allodet import post


# the drive deck quits on an aborted analysis before the including deck's wrdata, so the folder holds no table

@pytest.mark.parametrize("bench", ["single", "conversion", "wake", "open_pin", "pair_probe"])
def test_aborted_run_gives_an_error_and_no_figure(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["post", bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"error: {bench}:")
    assert f"{bench}.txt" in captured.err
