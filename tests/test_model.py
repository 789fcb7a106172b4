import math
from pathlib import Path

import pytest

from allodet import measure, model, sweep
from allodet.measure import TableError

CASES = Path(__file__).resolve().parent / "cases"


def step_of(cp1, cp2=model.CP2, pin=model.PIN + model.PAD):
    series = cp1 * cp2 / (cp1 + cp2)
    return math.log(2) / -math.log(1 - series / (cp2 + pin))


def test_effective_cp1_inverts_the_step():
    for cp1 in (40e-15, 50e-15, 60e-15):
        assert model.effective_cp1(step_of(cp1)) == pytest.approx(cp1, rel=1e-9)


def test_larger_step_means_smaller_cp1():
    # twice the count is about half the charge a cycle
    assert model.effective_cp1(320) == pytest.approx(model.effective_cp1(160) / 2, rel=0.02)
    assert model.effective_cp1(150) > model.effective_cp1(170)


def test_effective_cp1_matches_the_ideal_recurrence():
    cp1 = model.effective_cp1(158.5)
    count = measure.ideal_count(cp1, model.CP2, model.PIN + model.PAD, 1.2, 0.6)
    assert abs(count - 160) <= 2


@pytest.mark.parametrize("step", [0, -5, float("nan")])
def test_effective_cp1_refuses_a_bad_step(step):
    with pytest.raises(TableError):
        model.effective_cp1(step)


def test_parameters_take_offsets_in_volts():
    values = model.parameters({"step_counts": 158.5, "ratio_error_mv": 1.2, "offset_mv": -3.0}, 1.2)
    assert values["REF_RATIO"] == pytest.approx(0.501)
    assert values["OFFSET"] == pytest.approx(-3e-3)
    assert values["VDD"] == 1.2


def test_counts_read_in_order():
    assert model.counts_printed((CASES / "model_good.txt").read_text()) == [160, 161]


@pytest.mark.parametrize("case", ["model_missing.txt", "model_garbled.txt", "model_error.txt"])
def test_bad_model_output_fails(case):
    with pytest.raises(TableError):
        model.counts_printed((CASES / case).read_text())


def test_empty_model_output_fails():
    with pytest.raises(TableError):
        model.counts_printed("")


def test_yield_samples_read():
    found = sweep.samples(CASES / "yield_run")
    assert [sample["offset_mv"] for sample in found] == [2, -4, 1]


def test_missing_samples_fail(tmp_path):
    with pytest.raises(TableError):
        sweep.samples(tmp_path)


def test_worst_dies_at_three_sigma():
    found = [{"offset_mv": 2, "ratio_error_mv": 0.5, "step_counts": 158},
             {"offset_mv": -4, "ratio_error_mv": -0.5, "step_counts": 160}]
    dies = sweep.worst_dies(found)
    # fixed offsets 2.5 and -4.5 mV: mean -1, sample sigma 4.95
    sigma = 7 / math.sqrt(2)
    assert dies["high"]["offset_mv"] == pytest.approx(-1 + 3 * sigma)
    assert dies["low"]["offset_mv"] == pytest.approx(-1 - 3 * sigma)
    assert dies["typical"]["step_counts"] == pytest.approx(159)
    assert dies["high"]["offset_mv"] > dies["low"]["offset_mv"]


def test_one_sample_has_no_sigma():
    with pytest.raises(TableError):
        sweep.worst_dies([{"offset_mv": 2, "ratio_error_mv": 0.5, "step_counts": 158}])


@pytest.mark.parametrize("pin", [5e-12, 10e-12, 20e-12])
def test_model_counts_as_the_ideal_recurrence(tmp_path, pin):
    values = {"VDD": 1.2, "CP1": 50e-15, "CP2": 500e-15, "CPAD": 0.1e-12, "REF_RATIO": 0.5, "OFFSET": 0.0}
    expected = measure.ideal_count(50e-15, 500e-15, pin + 0.1e-12, 1.2, 0.6)
    assert model.count(tmp_path, values, cpin=pin) == [expected]


def test_model_offset_raises_the_count(tmp_path):
    values = {"VDD": 1.2, "CP1": 50e-15, "CP2": 500e-15, "CPAD": 0.1e-12, "REF_RATIO": 0.5, "OFFSET": 0.0}
    plain = model.count(tmp_path / "plain", values)[0]
    # 2.9 mV is one step at the trip, so about one count
    raised = model.count(tmp_path / "raised", values | {"OFFSET": 6e-3})[0]
    assert 1 <= raised - plain <= 3


def test_model_flags_a_lost_pin_in_window_mode(tmp_path):
    # the pad alone counts about 11; with the stored 10 pF count of 160 it is far below 160 - 5
    values = {"VDD": 1.2, "CP1": 50e-15, "CP2": 500e-15, "CPAD": 0.1e-12, "REF_RATIO": 0.5, "OFFSET": 0.0,
              "BASELINE": 160, "THRESHOLD": 5}
    plain = model.run(tmp_path / "plain", values | {"WINDOW": 0}, cpin=0.0)
    window = model.run(tmp_path / "window", values | {"WINDOW": 1}, cpin=0.0)
    assert model.counts_printed(plain) == model.counts_printed(window)
    assert model.counts_printed(window)[0] < 20
    assert model.tampers_printed(plain) == [0]
    assert model.tampers_printed(window) == [1]


@pytest.mark.parametrize("text", ["count = 11\n", "count = 11\ntamper = x\n"])
def test_bad_tamper_output_fails(text):
    with pytest.raises(TableError):
        model.tampers_printed(text)
