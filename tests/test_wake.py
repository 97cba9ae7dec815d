# =============================================================================
# test_wake.py    Idle exit deck schedule and measures
# =============================================================================

import numpy as np
import pytest

from lonar import wake
from lonar.model import ModelError


def square(t, first, period, vdd=0.7, stop=np.inf):
    """Rail-to-rail clock rising at first + k period, 10 ps edges."""
    phase = np.mod(t - first, period)
    wave = np.clip(np.minimum(phase, period / 2 - phase) / 10e-12 + 0.5, 0, 1) * vdd
    return np.where((t >= first - 5e-12) & (t < stop), wave, 0.0)


def opening_waves(rck_at, ck4_at, pad_at=1.0e-9, ui=100e-12):
    t = np.arange(0, 4e-9, 0.5e-12)
    period = 2 * ui
    strobe = square(t, pad_at, period) - 0.35
    return t, {"v(rx_dqst)": 0.35 + strobe / 2, "v(rx_dqsc)": 0.35 - strobe / 2,
               "v(gck)": square(t, pad_at + 50e-12, period),
               "v(ck)": square(t, pad_at + 120e-12, period),
               "v(rck)": square(t, rck_at, 4 * period),
               "v(ckr4)": square(t, ck4_at, 4 * period)}


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
def test_schedule_opens_in_the_static_strobe():
    plan = wake.schedule(10, 1.6e-9)
    first, second = plan["first"]
    assert plan["open"][0] == pytest.approx(wake.EN_AT + 1.6e-9)
    assert first - plan["open"][0] == pytest.approx(wake.GATE_LEAD)
    assert second - plan["static"] >= wake.STATIC - 1e-15
    bits = wake.strobe_bits(plan)
    ui = plan["ui"]
    rises = np.flatnonzero(np.diff(bits) == 1) + 1
    assert rises[0] * ui == pytest.approx(first)
    # static low from the end of the first burst to the second
    gap = bits[int(round(plan["static"] / ui)):int(round(second / ui))]
    assert gap.size > 0 and not gap.any()
    assert np.count_nonzero(np.diff(bits[:int(round(plan["static"] / ui))]) == 1) == wake.BURST + wake.POSTAMBLE


def test_schedule_can_end_after_the_second_burst_starts():
    plan = wake.schedule(10, 1.6e-9)
    short = wake.schedule(10, 1.6e-9, tail=0.5e-9)
    assert short["first"] == plan["first"] and short["open"] == plan["open"]
    assert short["stop"] == pytest.approx(plan["first"][1] + 0.5e-9)
    assert plan["stop"] == pytest.approx(plan["first"][1] + (wake.BURST * 2 + 1) * plan["ui"])


def test_schedule_refuses_no_wait():
    with pytest.raises(ModelError):
        wake.schedule(10, 0.0)


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def test_rck_minus_ck4_is_taken_modulo_the_period():
    assert wake.rck_minus_ck4(75e-12, 150e-12, 800e-12) == pytest.approx(725e-12)
    assert wake.rck_minus_ck4(150e-12, 75e-12, 800e-12) == pytest.approx(75e-12)
    with pytest.raises(ModelError):
        wake.rck_minus_ck4(0.0, 0.0, 0.0)


def test_raising_edge_is_the_last_clock_before_the_output():
    clock = np.array([1.0, 1.2, 1.4, 1.6]) * 1e-9
    assert wake.raising_edge(clock, 1.03e-9) == 0
    assert wake.raising_edge(clock, 1.43e-9) == 2
    with pytest.raises(ModelError):
        wake.raising_edge(clock, 0.9e-9)


def test_opening_timing_on_known_clocks():
    # RCK 25 ps after GCK, CK4 one CK period late: 200 ps less
    t, waves = opening_waves(rck_at=1.075e-9, ck4_at=1.345e-9)
    found = wake.opening_timing(t, waves, 0.7, 0.8e-9, 2.5e-9, 100e-12)
    assert found["gck_first"] == pytest.approx(50e-12, abs=1e-12)
    assert found["ck_first"] == pytest.approx(120e-12, abs=1e-12)
    assert found["rck_first"] == pytest.approx(75e-12, abs=1e-12)
    assert found["ck4_first"] == pytest.approx(345e-12, abs=1e-12)
    assert found["ck4_edge"] == 1
    assert found["rck_edge"] == 0
    assert found["rck_minus_ck4"] == pytest.approx(530e-12, abs=1e-12)
    # swapped: CK4 ahead of RCK
    t, waves = opening_waves(rck_at=1.345e-9, ck4_at=1.145e-9)
    found = wake.opening_timing(t, waves, 0.7, 0.8e-9, 2.5e-9, 100e-12)
    assert found["rck_minus_ck4"] == pytest.approx(200e-12, abs=1e-12)
    assert found["ck4_edge"] == 0 and found["rck_edge"] == 1


def test_opening_timing_fails_without_edges():
    t, waves = opening_waves(rck_at=1.075e-9, ck4_at=1.145e-9)
    flat = dict(waves, **{"v(ckr4)": np.zeros(t.size)})
    with pytest.raises(ModelError):
        wake.opening_timing(t, flat, 0.7, 0.8e-9, 2.5e-9, 100e-12)
    with pytest.raises(KeyError):
        wake.opening_timing(t, {"v(rck)": waves["v(rck)"]}, 0.7, 0.8e-9, 2.5e-9, 100e-12)
    # the strobe starts only after GATE_EN has fallen
    with pytest.raises(ModelError):
        wake.opening_timing(t, waves, 0.7, 0.8e-9, 0.9e-9, 100e-12)


def opening(rck_edge=0, ck4_edge=0, rck_minus_ck4=725e-12):
    return {"rck_edge": rck_edge, "ck4_edge": ck4_edge, "rck_minus_ck4": rck_minus_ck4}


def test_openings_agree_on_the_same_framing():
    assert wake.openings_agree(opening(), opening(rck_minus_ck4=725.5e-12), 1e-12)
    # either side late by more than the tolerance
    for shift in (1.5e-12, -1.5e-12):
        assert not wake.openings_agree(opening(), opening(rck_minus_ck4=725e-12 + shift), 1e-12)
    # one extra reference count moves RCK by a CK period, whatever the time left
    assert not wake.openings_agree(opening(rck_edge=1), opening(), 1e-12)
    assert not wake.openings_agree(opening(), opening(ck4_edge=1), 1e-12)
