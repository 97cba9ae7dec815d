# =============================================================================
# test_capture.py    Capture distance and word framing measures
# =============================================================================

import subprocess
import types

import numpy as np
import pytest

from lonar import capture, delay
from lonar.bench import BenchError
from lonar.measure import MeasureError

VDD = 0.7
NS = 1e-9
PS = 1e-12


def logic(t, changes, start=0):
    """Rail-to-rail output toggling at each change time, 10 ps edges."""
    wave = np.full(t.size, float(start))
    level = start
    for at in sorted(changes):
        ramp = np.clip((t - at) / 10e-12 + 0.5, 0, 1)
        wave = np.where(t >= at - 5e-12, level + (1 - 2 * level) * ramp, wave)
        level = 1 - level
    return wave * VDD


def clock(t, first, period, duty=0.5):
    """Clock rising at first + k period, low before first."""
    rises = first + period * np.arange(int((t[-1] - first) / period) + 1)
    changes = np.sort(np.concatenate((rises, rises + duty * period)))
    return logic(t, changes[changes < t[-1]])


def lane_waves(qf_delay=0.28 * NS, rck_first=0.25 * NS, stop=4.5 * NS):
    """CK from 0.3 ns and CKB 100 ps after it, each divider's CK4 20 ps after
    edges 0, 4, 8, ..., QR changing 230 ps after its CK4 and QF qf_delay
    after its own, every word, and RCK rising at rck_first + k 800 ps."""
    t = np.arange(0, stop, 0.5 * PS)
    words = np.arange(5) * 0.8 * NS
    waves = {"v(rck)": clock(t, rck_first, 0.8 * NS), "v(ck)": clock(t, 0.3 * NS, 0.2 * NS),
             "v(xrx.ckb)": clock(t, 0.4 * NS, 0.2 * NS), "v(ckr4)": clock(t, 0.32 * NS, 0.8 * NS),
             "v(xrx.ckf4)": clock(t, 0.42 * NS, 0.8 * NS)}
    for bit in range(4):
        waves[f"v(qr{bit})"] = logic(t, 0.55 * NS + words)
        waves[f"v(qf{bit})"] = logic(t, 0.42 * NS + qf_delay + words)
    return t, waves


# -----------------------------------------------------------------------------
# Capture distances
# -----------------------------------------------------------------------------
def test_nearest_distance_known_answer():
    edges = np.array([0.0, 800, 1600]) * PS
    assert capture.nearest_distance([250 * PS, 1130 * PS], edges) == pytest.approx(250 * PS)
    assert capture.nearest_distance([1130 * PS, 520 * PS], edges) == pytest.approx(280 * PS)
    assert capture.nearest_distance([800 * PS], edges) == 0.0


def test_nearest_distance_needs_an_edge_each_side():
    edges = np.array([100.0, 900]) * PS
    with pytest.raises(MeasureError):
        capture.nearest_distance([950 * PS], edges)
    with pytest.raises(MeasureError):
        capture.nearest_distance([50 * PS], edges)
    with pytest.raises(MeasureError):
        capture.nearest_distance([], edges)
    with pytest.raises(MeasureError):
        capture.nearest_distance([500 * PS], edges[:1])


def test_latest_after_takes_the_edge_before():
    edges = np.array([0.0, 800, 1600]) * PS
    assert capture.latest_after([450 * PS, 1330 * PS], edges) == pytest.approx(530 * PS)
    assert capture.latest_after([1330 * PS, 450 * PS], edges) == pytest.approx(530 * PS)
    with pytest.raises(MeasureError):
        capture.latest_after([-10 * PS], edges)


def test_whole_word_start_skips_partial_nibbles():
    t_open = 0.2 * NS
    clock_rises = 0.3 * NS + 0.2 * NS * np.arange(20)
    # CK4 raised by CK edge 0: its nibble holds three stale bits
    ck4 = clock_rises[0::4] + 20 * PS
    assert capture.whole_word_start(clock_rises, ck4, t_open) == pytest.approx(ck4[1])
    # raised by CK edge 3: the first nibble is whole
    ck4 = clock_rises[3::4] + 20 * PS
    assert capture.whole_word_start(clock_rises, ck4, t_open) == pytest.approx(ck4[0])
    with pytest.raises(MeasureError):
        capture.whole_word_start(clock_rises, np.array([]), t_open)


def test_capture_distances_known_answer():
    t, waves = lane_waves()
    found = capture.capture_distances(t, waves, VDD, 0.2 * NS)
    # QR at 0.55 + 0.8k ns, QF at 0.70 + 0.8k ns, RCK up at 0.25 and down at 0.65
    assert found["qr_rise"] == pytest.approx(300 * PS, abs=0.5 * PS)
    assert found["qr_fall"] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert found["qf_rise"] == pytest.approx(350 * PS, abs=0.5 * PS)
    assert found["qf_fall"] == pytest.approx(50 * PS, abs=0.5 * PS)
    assert found["qf_latest"] == pytest.approx(450 * PS, abs=0.5 * PS)
    assert found["qr_latest"] == pytest.approx(300 * PS, abs=0.5 * PS)


def test_capture_distances_swapped_sides_and_edges():
    t, waves = lane_waves()
    swapped = dict(waves)
    for bit in range(4):
        swapped[f"v(qr{bit})"], swapped[f"v(qf{bit})"] = waves[f"v(qf{bit})"], waves[f"v(qr{bit})"]
    found = capture.capture_distances(t, swapped, VDD, 0.2 * NS)
    assert found["qr_rise"] == pytest.approx(350 * PS, abs=0.5 * PS)
    assert found["qf_rise"] == pytest.approx(300 * PS, abs=0.5 * PS)
    # RCK inverted: its rising edges are the old falling ones
    inverted = dict(waves, **{"v(rck)": VDD - waves["v(rck)"]})
    found = capture.capture_distances(t, inverted, VDD, 0.7 * NS)
    assert found["qr_rise"] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert found["qr_fall"] == pytest.approx(300 * PS, abs=0.5 * PS)
    assert found["qf_rise"] == pytest.approx(50 * PS, abs=0.5 * PS)
    assert found["qf_fall"] == pytest.approx(350 * PS, abs=0.5 * PS)


def test_capture_distances_leave_out_the_partial_word():
    t, waves = lane_waves()
    # a change of the first, partial word 5 ps from an RCK rise is not counted
    waves["v(qr2)"] = logic(t, [1.05 * NS - 5 * PS] + list(1.35 * NS + 0.8 * NS * np.arange(4)))
    found = capture.capture_distances(t, waves, VDD, 0.2 * NS)
    assert found["qr_rise"] == pytest.approx(300 * PS, abs=0.5 * PS)
    # the same change inside the whole words is counted
    waves["v(qr2)"] = logic(t, [1.85 * NS - 5 * PS] + list(2.15 * NS + 0.8 * NS * np.arange(3)))
    found = capture.capture_distances(t, waves, VDD, 0.2 * NS)
    assert found["qr_rise"] == pytest.approx(5 * PS, abs=0.5 * PS)


def test_capture_distances_fail_without_changes_or_edges():
    t, waves = lane_waves()
    with pytest.raises(MeasureError):
        capture.capture_distances(t, dict(waves, **{"v(qf3)": np.zeros(t.size)}), VDD, 0.2 * NS)
    with pytest.raises(MeasureError):
        capture.capture_distances(t, dict(waves, **{"v(rck)": np.zeros(t.size)}), VDD, 0.2 * NS)
    with pytest.raises(MeasureError):
        capture.capture_distances(t, dict(waves, **{"v(xrx.ckf4)": np.zeros(t.size)}), VDD, 0.2 * NS)
    with pytest.raises(KeyError):
        capture.capture_distances(t, {"v(rck)": waves["v(rck)"]}, VDD, 0.2 * NS)
    garbled = dict(waves, **{"v(qr0)": np.full(t.size, np.nan)})
    with pytest.raises(MeasureError):
        capture.capture_distances(t, garbled, VDD, 0.2 * NS)


# -----------------------------------------------------------------------------
# Data placement
# -----------------------------------------------------------------------------
def test_aligned_edges_follow_the_far_end_strobe():
    plan = capture.distance_plan(97)
    edges = capture.aligned_edges(plan)
    assert edges[0] == pytest.approx(plan["first"])
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, capture.UI))
    assert edges[-1] >= plan["stop"] - capture.UI
    assert plan["open"] < plan["first"] < plan["clocks"] < plan["stop"]


def test_kept_nodes_drop_only_the_left_out_instances():
    state = {"xrx.xdemux_r.bit0": 0.0, "xrx.xsamp_r.tail": 0.3, "xrx.qr": 0.0, "qr0": 0.0, "gck": 0.0}
    assert capture.kept_nodes(state, capture.CLOCK_KEEP) == {"xrx.xsamp_r.tail": 0.3, "xrx.qr": 0.0,
                                                             "qr0": 0.0, "gck": 0.0}
    assert capture.kept_nodes(state, capture.DISTANCE_KEEP) == state


def test_predicted_instants_carry_on_at_the_strobe_period():
    ck, ckb = np.array([400.0, 598]) * PS, np.array([489.0, 694]) * PS
    found = capture.predicted_instants(ck, ckb, 1.2 * NS)
    assert list(found / PS) == pytest.approx([400, 489, 598, 694, 798, 894, 998, 1094, 1198, 1294])
    with pytest.raises(MeasureError):
        capture.predicted_instants(ck[:1], ckb[:1], 1.2 * NS)


def test_placed_well_holds_every_edge_near_midway():
    instants = np.array([0.0, 90, 200, 299, 400, 499]) * PS
    midway = capture.midway_edges(instants)
    assert capture.placed_well(midway, instants)
    assert capture.placed_well(np.append(midway, 550 * PS), instants)
    # later edges 0.8 ps off leave the margin of the first gap
    later = midway + np.where(np.arange(midway.size) > 2, 0.8 * PS, 0.0)
    assert capture.placed_well(later, instants)
    assert not capture.placed_well(midway + np.where(np.arange(midway.size) > 2, 1.5 * PS, 0.0), instants)
    # the edge in the first gap 0.5 ps off loses margin
    assert not capture.placed_well(midway + np.where(np.arange(midway.size) == 1, 0.5 * PS, 0.0), instants)
    assert not capture.placed_well(midway[:-1], instants)


def clock_deck(calls, ck_first, gap, full_shift=0.0):
    """A distance_deck stand-in whose CK rises every strobe period from
    ck_first after the first far-end strobe edge, with CKB gap after it.
    The whole deck's clocks come full_shift later than the clock run's."""
    def deck(ctx, code, edges, name, **options):
        plan = capture.distance_plan(code)
        calls.append((name, np.array(edges, dtype=float)))
        shift = 0.0 if name.endswith("_clocks") else full_shift
        t = np.arange(0, options.get("stop") or plan["stop"], 0.5 * PS)
        first = plan["first"] + ck_first + shift
        return plan, t, {"v(ck)": clock(t, first, capture.PERIOD), "v(xrx.ckb)": clock(t, first + gap, capture.PERIOD)}
    return deck


class Bench:
    vdd = VDD


def test_distance_run_places_the_data_from_the_clock_run(monkeypatch):
    monkeypatch.setattr(capture, "capture_distances", lambda *args: {})
    calls = []
    monkeypatch.setattr(capture, "distance_deck", clock_deck(calls, 320 * PS, 90 * PS))
    found = capture.distance_run(Bench, 97)
    assert [name for name, _ in calls] == ["capture_code_97_clocks", "capture_code_97"]
    plan = capture.distance_plan(97)
    assert calls[1][1][:3] - plan["first"] == pytest.approx(np.array([270, 365, 465]) * PS, abs=0.1 * PS)
    assert found["data_margin"] == pytest.approx(45 * PS, abs=0.1 * PS)


def test_distance_run_keeps_aligned_data_with_room_to_spare(monkeypatch):
    monkeypatch.setattr(capture, "capture_distances", lambda *args: {})
    calls = []
    monkeypatch.setattr(capture, "distance_deck", clock_deck(calls, 350 * PS, 100 * PS))
    found = capture.distance_run(Bench, 0)
    assert [name for name, _ in calls] == ["capture_code_0_clocks", "capture_code_0"]
    assert calls[1][1] == pytest.approx(capture.aligned_edges(capture.distance_plan(0)))
    assert found["data_margin"] == pytest.approx(50 * PS, abs=0.1 * PS)


def test_distance_run_places_again_when_the_deck_disagrees(monkeypatch):
    monkeypatch.setattr(capture, "capture_distances", lambda *args: {})
    calls = []
    monkeypatch.setattr(capture, "distance_deck", clock_deck(calls, 320 * PS, 90 * PS, full_shift=3 * PS))
    capture.distance_run(Bench, 63)
    assert [name for name, _ in calls] == ["capture_code_63_clocks", "capture_code_63", "capture_code_63_placed"]
    plan = capture.distance_plan(63)
    assert calls[2][1][1] - plan["first"] == pytest.approx(368 * PS, abs=0.1 * PS)
    # aligned data would have kept the margin in the whole deck, so it runs aligned
    calls.clear()
    monkeypatch.setattr(capture, "distance_deck", clock_deck(calls, 320 * PS, 100 * PS, full_shift=30 * PS))
    capture.distance_run(Bench, 63)
    assert [name for name, _ in calls] == ["capture_code_63_clocks", "capture_code_63", "capture_code_63_aligned"]


def test_run_capture_idle_needs_its_state_file(monkeypatch, tmp_path):
    class Context:
        corner, folder = "tt", tmp_path

    def finishing(code):
        return lambda *args, **kwargs: subprocess.CompletedProcess(args, code, "", "no operating point")

    monkeypatch.setattr(subprocess, "run", finishing(0))
    with pytest.raises(BenchError):
        delay.run_capture_idle(Context)
    (tmp_path / "capture_idle").mkdir()
    (tmp_path / "capture_idle" / "idle.ic").write_text("")
    assert delay.run_capture_idle(Context) == tmp_path / "capture_idle" / "idle.ic"
    monkeypatch.setattr(subprocess, "run", finishing(1))
    with pytest.raises(BenchError):
        delay.run_capture_idle(Context)


# -----------------------------------------------------------------------------
# Delay bench figures
# -----------------------------------------------------------------------------
def distances(qr_rise, qf_rise, latest=500.0, margin=45.0):
    return dict(qr_rise_ps=qr_rise, qr_fall_ps=qr_rise + 400, qf_rise_ps=qf_rise, qf_fall_ps=qf_rise + 300,
                qf_latest_ps=latest, data_margin_ps=margin)


def test_capture_figures_worst_over_the_codes_to_reach():
    found = {0: distances(300, 200), 63: distances(250, 90, 700), 97: distances(80, 120, margin=41.0),
             127: distances(5, 2, 790)}
    out = delay.capture_figures(found, 127)
    assert out["capture_rise_worst_ps"] == 2
    assert out["capture_qf_latest_ps"] == 790
    assert out["capture_qr_rck_rise_code_97_ps"] == 80
    assert out["capture_qf_rck_fall_code_63_ps"] == 390
    assert out["capture_qf_latest_code_127_ps"] == 790

    # at a reach of 97 the decks sit at codes 0, 48, 74 and 97
    found = {0: distances(300, 200), 48: distances(250, 90, 700), 74: distances(80, 120, margin=41.0),
             97: distances(150, 110, 720)}
    out = delay.capture_figures(found, 97)
    assert out["capture_reach_code"] == 97
    assert out["capture_data_margin_ps"] == 41.0
    assert out["capture_rise_worst_ps"] == 80
    assert out["capture_qf_latest_ps"] == 720
    assert "capture_qf_latest_code_127_ps" not in out
    found[48] = distances(250, 60)
    assert delay.capture_figures(found, 97)["capture_rise_worst_ps"] == 60
    del found[48]
    with pytest.raises(BenchError):
        delay.capture_figures(found, 97)


def test_run_capture_refuses_a_garbled_or_failed_run(monkeypatch, tmp_path):
    class Context:
        corner, folder = "tt", tmp_path

    def printing(text, code=0):
        return lambda *args, **kwargs: subprocess.CompletedProcess(args, code, text, "no such deck")

    good = "\n".join(f"{name} = 1.5" for name in delay.CAPTURE_FIGURES)
    monkeypatch.setattr(subprocess, "run", printing(good))
    assert delay.run_capture(Context, 97) == {name: 1.5 for name in delay.CAPTURE_FIGURES}
    monkeypatch.setattr(subprocess, "run", printing(good.replace("qf_latest_ps = 1.5", "qf_latest_ps = x")))
    with pytest.raises(BenchError):
        delay.run_capture(Context, 97)
    monkeypatch.setattr(subprocess, "run", printing(good, code=1))
    with pytest.raises(BenchError):
        delay.run_capture(Context, 97)


# -----------------------------------------------------------------------------
# Word framing
# -----------------------------------------------------------------------------
def test_gearbox_words_order():
    # QR.Q3 of the second capture is bit 14, QF.Q3 bit 15
    assert capture.gearbox_words([0, 8], [0, 8], 1) == [0xC000]
    assert capture.gearbox_words([0, 8], [0, 0], 1) == [0x4000]
    assert capture.gearbox_words([0, 0], [0, 8], 1) == [0x8000]
    # QR.Q0 of the first capture is bit 0, QF.Q0 bit 1
    assert capture.gearbox_words([1, 0], [0, 0], 1) == [0x0001]
    assert capture.gearbox_words([0, 0], [1, 0], 1) == [0x0002]
    assert capture.gearbox_words([0, 1, 2, 0], [0, 0, 0, 4], 2) == [0x0100, 0x2004]
    with pytest.raises(MeasureError):
        capture.gearbox_words([0, 1, 2], [0, 1, 2], 2)
    with pytest.raises(MeasureError):
        capture.gearbox_words([0, 1], [0], 1)


def test_nibbles_at_reads_q0_as_bit_0():
    t = np.arange(0, 2 * NS, PS)
    outputs = [logic(t, [0.5 * NS]), np.zeros(t.size), np.zeros(t.size), logic(t, [1.5 * NS])]
    assert list(capture.nibbles_at(t, outputs, [0.2 * NS, 1.0 * NS, 1.8 * NS], VDD)) == [0, 1, 9]
    with pytest.raises(MeasureError):
        capture.nibbles_at(t, outputs, [2.5 * NS], VDD)
    with pytest.raises(MeasureError):
        capture.nibbles_at(t, outputs[:3], [1.0 * NS], VDD)


def test_model_words_frame_a_contiguous_slice():
    bits = np.array([1, 1] + [int(b) for b in format(0xB5E3, "016b")] + [int(b) for b in format(0x2C4F, "016b")]
                    + [0] * 40)
    count = bits.size // 2
    ck = 0.2 * NS * np.arange(count)
    ckb = ck + 0.1 * NS
    rck = 20 * PS + 0.8 * NS * np.arange(6)
    words = capture.model_words((ck, ckb), (bits[0::2], bits[1::2]), 0, rck, 3)
    # capture 0 is stale, capture i holds nibble i - 1, so word 0 holds only
    # the first bit of each sampler, in Q3
    assert words[0] == 0xC000
    for index, first in ((1, 2), (2, 18)):
        assert words[index] == sum(int(bit) << slot for slot, bit in enumerate(bits[first:first + 16]))
    # the falling sampler's bits in the rising sampler's place reverse pairs
    swapped = capture.model_words((ck, ckb), (bits[1::2], bits[0::2]), 0, rck, 3)
    assert capture.mismatches(words, swapped) > 0
    with pytest.raises(MeasureError):
        capture.model_words((ck, ckb), (bits[0::2], bits[1::2]), 0, rck[:4], 3)


def test_mismatches_count_bits():
    assert capture.mismatches([0xC000, 0x0001], [0x4000, 0x0003]) == 2
    assert capture.mismatches([0xFFFF], [0xFFFF]) == 0
    with pytest.raises(MeasureError):
        capture.mismatches([1, 2], [1])


def test_interleave_and_data_margin():
    rising = np.array([0.0, 200, 400]) * PS
    falling = rising + 100 * PS
    assert list(capture.interleave(rising, falling) / PS) == pytest.approx([0, 100, 200, 300, 400, 500])
    with pytest.raises(MeasureError):
        capture.interleave(falling, rising)
    assert capture.data_margin([100 * PS, 200 * PS], [150 * PS, 260 * PS]) == pytest.approx(50 * PS)
    with pytest.raises(MeasureError):
        capture.data_margin([], [1 * PS])


def test_midway_edges_put_bit_k_on_instant_k():
    instants = np.array([0.0, 95, 200, 305]) * PS
    edges = capture.midway_edges(instants)
    assert list(edges / PS) == pytest.approx([-50, 47.5, 147.5, 252.5])
    assert capture.data_margin(instants, edges) == pytest.approx(47.5 * PS)
    with pytest.raises(MeasureError):
        capture.midway_edges(instants[::-1])
    with pytest.raises(MeasureError):
        capture.midway_edges(instants[:1])


def test_data_points_centre_each_edge():
    times, levels = capture.data_points([100 * PS, 200 * PS, 300 * PS], [1, 1, 0], VDD)
    low, high = capture.REST * VDD - capture.DATA_SWING, capture.REST * VDD + capture.DATA_SWING
    assert np.interp(100 * PS, times, levels) == pytest.approx((low + high) / 2)
    assert np.interp(200 * PS, times, levels) == pytest.approx(high)
    assert np.interp(300 * PS, times, levels) == pytest.approx((low + high) / 2)
    assert levels[0] == pytest.approx(low)


def test_distance_deck_takes_its_own_tolerances(monkeypatch, tmp_path):
    decks = []

    def stop(ctx, name, text, part):
        decks.append(text)
        raise OSError("not run")

    monkeypatch.setattr(capture, "run_part", stop)
    ctx = types.SimpleNamespace(corner="tt", vdd=VDD, folder=tmp_path)
    with pytest.raises(OSError):
        capture.distance_deck(ctx, 0, [], "capture_idle", stop=capture.STEP)
    assert capture.DISTANCE_OPTIONS in decks[0].splitlines()
