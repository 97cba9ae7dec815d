# =============================================================================
# test_train.py    Training record, lane read and report
# =============================================================================

import sys

import numpy as np
import pytest

from lonar import stimulus, train


def record(**overrides):
    figures = {"train_status": 0, "train_zq_code": 14, "train_sweep_limit": 97, "train_half_window_5g": 48,
               "train_codes": [68, 31, 69, 26, 73, 68, 28, 74],
               "train_slips": [16, 17, 16, 17, 16, 16, 17, 17], "train_word_boundary": 3,
               "train_first_bits": [16, 17, 16, 17, 16, 16, 17, 17],
               "train_window_first": [47] * 8, "train_window_last": [90] * 8,
               "train_window_whole": [1] * 8, "train_offsets_ps": [-1.9, 0.2, 0, 0, 0, 0, 0, 3.1],
               "train_skews_ps": [0.0] * 8,
               "train_trace": [{"code": 0, "passed": 255, "locked": 255, "errors": [0] * 8}]}
    figures.update(overrides)
    return {"case": "train", "passed": True, "figures": figures, "misses": []}


# -----------------------------------------------------------------------------
# Training record
# -----------------------------------------------------------------------------
def test_parse_takes_every_pin():
    training = train.parse(record(), "tt", 10, None)
    assert training.ok
    assert training.codes[7] == 74 and training.slips[1] == 17 and training.first_bits[3] == 17
    assert training.word_boundary == 3
    lines = train.report_lines(training)
    assert "code_pin7 = 74" in lines and "slip_pin3 = 17" in lines and "word_boundary = 3" in lines
    assert "offset_worst_ps = 3.1" in lines


def test_parse_failed_training_has_no_codes():
    training = train.parse(record(train_status=6), "ss", 10, None)
    assert not training.ok
    assert training.codes == [None] * 8
    assert not any(line.startswith("code_pin") for line in train.report_lines(training))


def test_parse_missing_record_or_status_raises():
    with pytest.raises(train.TrainError, match="no result"):
        train.parse(None, "tt", 10, None)
    broken = record()
    del broken["figures"]["train_status"]
    with pytest.raises(train.TrainError, match="status"):
        train.parse(broken, "tt", 10, None)


def test_training_with_misses_is_not_ok():
    broken = record()
    broken["misses"] = ["pin 3 trained slip 1, the model's framing puts the first bit at 16"]
    assert not train.parse(broken, "tt", 10, None).ok


def test_plot_without_trace_raises(tmp_path):
    training = train.parse(record(train_trace=[]), "tt", 10, None)
    with pytest.raises(train.TrainError, match="no centring"):
        train.plot_trace(training, tmp_path / "trace.png")


def test_run_training_rejects_other_rates(tmp_path):
    with pytest.raises(train.TrainError, match="rate"):
        train.run_training(None, 8, tmp_path)


# -----------------------------------------------------------------------------
# Lane read
# -----------------------------------------------------------------------------
def test_lane_read_preamble_then_data():
    ui = 100e-12
    (neighbour_a, victim, neighbour_b), strobe, first = stimulus.lane_read(ui)
    rise = strobe.index(1)
    assert rise * ui >= stimulus.LANE_STATIC - 1e-15
    # two toggling periods, DQ static low, before the first data bit
    assert first - rise == 2 * stimulus.READ_TOGGLES
    assert strobe[rise:first] == [1, 0, 1, 0]
    for trace in (neighbour_a, victim, neighbour_b):
        assert not any(trace[:first])
        assert not any(trace[first + stimulus.LANE_BITS:])
    data = np.asarray(victim[first:first + stimulus.LANE_BITS])
    assert np.array_equal(data, stimulus.prbs.prbs7(stimulus.LANE_BITS, seed=stimulus.VICTIM_SEED))
    # the run ends inside the toggling postamble
    end = stimulus.lane_end(ui, first)
    assert end == first + stimulus.LANE_BITS + 2 * stimulus.LANE_POSTAMBLE
    assert strobe[end - 2:end] == [1, 0]


# -----------------------------------------------------------------------------
# Report and plot
# -----------------------------------------------------------------------------
def test_report_prints_figures_before_a_plot_that_cannot_be_drawn(tmp_path, monkeypatch, capsys):
    training = train.parse(record(), "tt", 10, None)
    for name in [name for name in sys.modules if name == "matplotlib" or name.startswith("matplotlib.")]:
        monkeypatch.delitem(sys.modules, name)
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    status = train.report(training, tmp_path / "trace.png")
    out, err = capsys.readouterr()
    assert status == 1
    assert "code_pin7 = 74" in out and "slip_pin1 = 17" in out and "train_status = 0" in out
    assert "matplotlib" in err
    assert not (tmp_path / "trace.png").exists()


def test_report_draws_the_trace(tmp_path, capsys):
    training = train.parse(record(), "tt", 10, None)
    assert train.report(training, tmp_path / "trace.png") == 0
    assert "code_pin0 = 68" in capsys.readouterr().out
    assert (tmp_path / "trace.png").stat().st_size > 1000
