# =============================================================================
# test_sampler.py    Known-answer checks of the sampler bench measurements
# =============================================================================

import numpy as np
import pytest

from lonar import bench, sampler, spice
from lonar.measure import MeasureError

VDD  = 0.7
STEP = 0.25e-12


# -----------------------------------------------------------------------------
# Synthetic comparator and waveforms
# -----------------------------------------------------------------------------

def bisect(offset, low=-0.25, high=0.25, steps=10):
    """Search points of an ideal comparator with the given offset (V)."""
    points, decisions = [], []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = 0.7 if middle > offset else -0.7
        points.append(middle)
        decisions.append(decision)
        if decision > 0:
            high = middle
        else:
            low = middle
    return points, decisions


def ramp(time, start, stop, begin, end):
    """Linear move from start to stop (V) between the times begin and end (s)."""
    return start + (stop - start) * np.clip((time - begin) / (end - begin), 0, 1)


def latch_waves(resolve_up, resolve_down, high=True):
    """CK rising through VDD/2 at 100 ps and falling at 200 ps; the latch output
    that goes up reaches 90% and the one that goes down reaches 10% of VDD
    resolve_up and resolve_down after the CK crossing."""
    time = np.arange(0, 300e-12, STEP)
    clock = ramp(time, 0, VDD, 90e-12, 110e-12) - ramp(time, 0, VDD, 190e-12, 210e-12)
    up = ramp(time, 0, VDD, 100e-12, 100e-12 + resolve_up / 0.9)
    down = ramp(time, VDD, 0, 100e-12, 100e-12 + resolve_down / 0.9)
    hold_q, hold_qb = (up, down) if high else (down, up)
    return time, clock, hold_q, hold_qb


def aperture_points(instant, direction, delay=4e-12, clock=78e-12, steps=8):
    """Search points of a sampler that takes an IN edge arriving before
    clock + instant, with the drive-to-IN delay given."""
    early, late = clock - 50e-12, clock + 50e-12
    midpoints, decisions = [early, late], []
    for _ in range(steps):
        midpoints.append((early + late) / 2)
        taken = midpoints[-1] + delay < clock + instant
        if taken:
            early = midpoints[-1]
        else:
            late = midpoints[-1]
    for midpoint in midpoints:
        taken = midpoint + delay < clock + instant
        decisions.append(0.7 * direction if taken else -0.7 * direction)
    return midpoints, [clock] * len(midpoints), decisions, delay


# -----------------------------------------------------------------------------
# Threshold and offset
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0052, -0.0127, 0.0, 0.18])
def test_threshold_known_offset(offset):
    points, decisions = bisect(offset)
    found = sampler.threshold(points, decisions)
    assert not found.beyond
    assert found.value == pytest.approx(offset, abs=0.5e-3)


def test_threshold_beyond_search_is_a_bound():
    points, decisions = bisect(0.4)
    found = sampler.threshold(points, decisions)
    assert found.beyond
    assert found.value > 0.24
    points, decisions = bisect(-0.4)
    found = sampler.threshold(points, decisions)
    assert found.beyond
    assert found.value < -0.24


@pytest.mark.parametrize("points, decisions", [
    ([], []),
    ([0.01, 0.02], [0.7]),
    ([0.01, 0.02], [0.7, 0.0]),
    ([0.01, 0.02], [0.7, -0.7]),
    ([0.01, float("nan")], [-0.7, 0.7]),
])
def test_threshold_rejects_bad_points(points, decisions):
    with pytest.raises(MeasureError):
        sampler.threshold(points, decisions)


def test_offset_figures_worst_in_both_orders():
    for offsets in ({1: 0.003, 2: -0.012, 3: 0.009}, {1: -0.012, 2: 0.009, 3: 0.003}):
        figures = sampler.offset_figures(offsets)
        assert figures["offset_worst_mv"] == pytest.approx(12.0)
        assert figures["offset_mean_mv"] == pytest.approx(0.0)
        assert figures["offset_sigma_mv"] == pytest.approx(np.std([3, -12, 9], ddof=1))
    assert sampler.offset_figures({4: -0.012})["offset_seed_4_mv"] == pytest.approx(-12.0)


def test_offset_figures_need_offsets():
    with pytest.raises(MeasureError):
        sampler.offset_figures({})


def test_tagged_rows():
    log = "noise\noffset_step 0 0.0012 -0.69\noffset_step 1 2.5E-03 0.7\n"
    assert sampler.tagged_rows(log, "offset_step", 3) == [[0, 0.0012, -0.69], [1, 0.0025, 0.7]]
    with pytest.raises(MeasureError):
        sampler.tagged_rows("offset_step 0 0.0012\n", "offset_step", 3)
    with pytest.raises(MeasureError):
        sampler.tagged_rows("offset_step 0 0.0012 nan-ish\n", "offset_step", 3)
    with pytest.raises(MeasureError):
        sampler.tagged_rows("nothing here\n", "offset_step", 3)


# -----------------------------------------------------------------------------
# Resolve time
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("high", [True, False])
def test_resolve_time_takes_the_later_output(high):
    for up, down in ((30e-12, 35e-12), (35e-12, 30e-12)):
        time, clock, hold_q, hold_qb = latch_waves(up, down, high)
        found = sampler.resolve_time(time, clock, hold_q, hold_qb, VDD, 0, high)
        assert found == pytest.approx(35e-12, abs=0.3e-12)


def test_resolve_time_wrong_sign_fails():
    time, clock, hold_q, hold_qb = latch_waves(30e-12, 30e-12, high=True)
    with pytest.raises(MeasureError):
        sampler.resolve_time(time, clock, hold_q, hold_qb, VDD, 0, False)


def test_resolve_time_after_ck_falls_is_unresolved():
    time, clock, hold_q, hold_qb = latch_waves(30e-12, 150e-12, high=True)
    with pytest.raises(sampler.Unresolved) as missed:
        sampler.resolve_time(time, clock, hold_q, hold_qb, VDD, 0, True)
    assert missed.value.phase == pytest.approx(100e-12, abs=0.3e-12)


def test_resolve_time_missing_edge_fails():
    time, clock, hold_q, hold_qb = latch_waves(30e-12, 30e-12)
    with pytest.raises(MeasureError):
        sampler.resolve_time(time, clock, hold_q, hold_qb, VDD, 1, True)
    with pytest.raises(MeasureError):
        sampler.resolve_time(time[:10], clock[:10], hold_q[:10], hold_qb[:9], VDD, 0, True)


# -----------------------------------------------------------------------------
# Aperture offset
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("instant", [3e-12, -6e-12])
@pytest.mark.parametrize("direction", [1, -1])
def test_flip_instant_known_answer(instant, direction):
    midpoints, clocks, decisions, delay = aperture_points(instant, direction)
    found = sampler.flip_instant(midpoints, clocks, decisions, direction, delay)
    assert found == pytest.approx(instant, abs=0.5e-12)


def test_flip_instant_sign_of_direction_matters():
    midpoints, clocks, decisions, delay = aperture_points(3e-12, 1)
    with pytest.raises(MeasureError):
        sampler.flip_instant(midpoints, clocks, decisions, -1, delay)


def test_flip_instant_without_flip_fails():
    midpoints, clocks, decisions, delay = aperture_points(80e-12, 1)
    with pytest.raises(sampler.NoFlip):
        sampler.flip_instant(midpoints, clocks, decisions, 1, delay)


def test_flip_instant_garbled_input_fails():
    with pytest.raises(MeasureError):
        sampler.flip_instant([1e-12], [78e-12], [0.7], 1, 4e-12)
    with pytest.raises(sampler.NoFlip):
        sampler.flip_instant([30e-12, 120e-12, 70e-12], [78e-12] * 3, [-0.7, 0.7, 0.7], 1, 4e-12)
    with pytest.raises(MeasureError):
        sampler.flip_instant([30e-12, 120e-12], [78e-12, 90e-12], [0.7, -0.7], 1, 4e-12)


def test_aperture_figures():
    figures = sampler.aperture_figures({"20mv_rise": 1e-12, "20mv_fall": 3e-12,
                                        "full_rise": -2e-12, "full_fall": 2e-12})
    assert figures["aperture_ps"] == pytest.approx(1.0)
    assert figures["aperture_spread_ps"] == pytest.approx(5.0)
    assert figures["aperture_cases_without_flip"] == 0
    with pytest.raises(MeasureError):
        sampler.aperture_figures({"20mv_rise": 1e-12})
    figures = sampler.aperture_figures({"20mv_rise": 1e-12, "20mv_fall": None,
                                        "full_rise": -2e-12, "full_fall": 2e-12})
    assert figures == {"aperture_cases_without_flip": 1}


# -----------------------------------------------------------------------------
# Demux slack
# -----------------------------------------------------------------------------

def test_slack_worst_in_both_orders():
    names = sampler.SLACK_NAMES
    for low in (names[0], names[-1]):
        figures = {name: 90.0 for name in names}
        figures[low] = 61.5
        figures["demux_bit_errors"] = 0
        out = sampler.slack_figures(figures)
        assert out["slack_worst_ps"] == pytest.approx(61.5)
        assert out["demux_bit_errors"] == 0


def test_slack_with_wrong_bits_keeps_only_the_count():
    assert sampler.slack_figures({"demux_bit_errors": 24}) == {"demux_bit_errors": 24}


def test_slack_missing_figure_fails():
    figures = {name: 90.0 for name in sampler.SLACK_NAMES[1:]}
    figures["demux_bit_errors"] = 0
    with pytest.raises(bench.BenchError):
        sampler.slack_figures(figures)
    with pytest.raises(bench.BenchError):
        sampler.slack_figures({name: 90.0 for name in sampler.SLACK_NAMES})
    with pytest.raises(MeasureError):
        sampler.slack_figures({"demux_bit_errors": 1.5})


# Synthetic clocks, closing clocks and data at the nets of sampler_demux.sp.
# CK rises through VDD/2 at 115 ps + n x 200 ps and CKB 100 ps later, each
# divider output crosses 30 ps after every rise of its clock, and each D
# toggles `setup` before every closing crossing, so that bits alternate from
# a low bit 0. shift moves the D edge into one bit later.
EDGE = 10e-12


def toggles(first, count):
    """PWL points of a signal from 0 V that crosses VDD/2 at first + k x 200 ps."""
    level = 0.0
    points = [(0.0, level)]
    for index in range(count):
        middle = first + index * 200e-12
        points += [(middle - EDGE / 2, level), (middle + EDGE / 2, VDD - level)]
        level = VDD - level
    return points


def clock(first, start_high=False):
    points = [(0.0, VDD if start_high else 0.0)]
    for index in range(12):
        rise = first + index * 200e-12
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + 100e-12 - EDGE / 2, VDD), (rise + 100e-12 + EDGE / 2, 0.0)]
    if start_high:
        points.insert(1, (first - 100e-12 - EDGE / 2, VDD))
        points.insert(2, (first - 100e-12 + EDGE / 2, 0.0))
    return points


def data(rise, setup, shift=None):
    """D of one chain: the edge into bit n lies setup before its closing
    crossing, at rise + 30 ps + (n + 1) x 200 ps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for bit in range(1, 10):
        middle = rise + 30e-12 + (bit + 1) * 200e-12 - setup
        if shift and shift[0] == bit:
            middle += shift[1]
        points += [(middle - EDGE / 2, level), (middle + EDGE / 2, VDD - level)]
        level = VDD - level
    return points


def pwl(name, node, points):
    return f"v{name} {node} 0 PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def slack_deck(setup_rise, setup_fall, shift=None):
    measure_text = sampler.read_deck("sampler_demux.sp")
    measure_text = measure_text[measure_text.index("tran 1p 2.2n"):measure_text.index(".endc")]
    rise = 115e-12
    lines = ["synthetic slack check", f"vvdd vdd 0 {VDD}",
             pwl("ck", "ck", clock(rise)), pwl("ckb", "ckb", clock(rise + 100e-12, start_high=True)),
             pwl("ckr2", "ckr2", toggles(rise + 30e-12, 11)),
             pwl("ckf2", "ckf2", toggles(rise + 130e-12, 11)),
             pwl("qr", "qr", data(rise, setup_rise, shift)), pwl("qf", "qf", data(rise + 100e-12, setup_fall))]
    lines += [f"r{node} {node} 0 1k" for node in ("ck", "ckb", "ckr2", "ckf2", "qr", "qf")]
    return "\n".join(lines) + "\n.control\n" + measure_text + ".endc\n.end\n"


def test_slack_deck_measures_each_chain(tmp_path):
    log = spice.run(slack_deck(94e-12, 90e-12, shift=(6, 5e-12)), tmp_path, "slack")
    figures = sampler.slack_figures(spice.values(log))
    assert figures["demux_bit_errors"] == 0
    assert figures["setup_slack_rise_20mv_ps"] == pytest.approx(94.0, abs=0.05)
    assert figures["hold_slack_rise_20mv_ps"] == pytest.approx(106.0, abs=0.05)
    assert figures["setup_slack_rise_full_ps"] == pytest.approx(89.0, abs=0.05)
    assert figures["hold_slack_rise_full_ps"] == pytest.approx(106.0, abs=0.05)
    assert figures["setup_slack_fall_20mv_ps"] == pytest.approx(90.0, abs=0.05)
    assert figures["hold_slack_fall_20mv_ps"] == pytest.approx(110.0, abs=0.05)
    assert figures["setup_slack_fall_full_ps"] == pytest.approx(90.0, abs=0.05)
    assert figures["slack_worst_ps"] == pytest.approx(89.0, abs=0.05)


def test_slack_deck_counts_a_late_bit(tmp_path):
    # the edge into bit 3 of the rising chain arrives after its latch closes
    log = spice.run(slack_deck(94e-12, 90e-12, shift=(3, 120e-12)), tmp_path, "slack_late")
    figures = sampler.slack_figures(spice.values(log))
    assert figures["demux_bit_errors"] > 0
    assert "slack_worst_ps" not in figures


# -----------------------------------------------------------------------------
# Start of the slack transient
# -----------------------------------------------------------------------------

STATE = """\
* Intermediate Transient Solution
.ic v(vdd) = 0.7
.ic v(drive_src) = 0.35
.ic v(vref) = 0.331995
.ic v(in) = 0.0405773
.ic v(xsamp_f.hold_q) = 0.699984
.ic v(qf) = 0.390013
.ic v(xsamp_f.keep_q_p) = 0.44321
.ic v(n.xdiv.nm1#t) = 0.1
"""

SLACK_DECK = """\
title
VDD       vdd        0  {vdd}
VDRIVE    drive_src  0  PWL(0 {small_low} 240p {small_low})
Xsamp_f   in vref ckb ck  qf qfb vdd 0 sampler
.nodeset v(vref)={0.474*vdd}
+ v(xsamp_f.hold_q)=0 v(xsamp_f.hold_qb)={vdd}  $ falling sampler low
+ v(qf)=0
.control
.endc
"""


def test_wrnodev_state_reads_nodes():
    state = sampler.wrnodev_state(STATE)
    assert state["vref"] == pytest.approx(0.331995)
    assert state["xsamp_f.hold_q"] == pytest.approx(0.699984)
    assert not any("#" in node for node in state)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic v(in) = 0.3x\n", ".ic v(in) = nan\n"])
def test_wrnodev_state_refuses_garbled_files(text):
    with pytest.raises(MeasureError):
        sampler.wrnodev_state(text)


def test_start_state_takes_samplers_from_the_deck():
    start = sampler.start_state(SLACK_DECK, sampler.wrnodev_state(STATE))
    assert start["vref"] == "0.331995"
    assert start["in"] == "0.0405773"
    assert start["xsamp_f.hold_q"] == "0"
    assert start["qf"] == "0"
    assert start["xsamp_f.keep_q_p"] == "0.44321"
    assert "vdd" not in start and "drive_src" not in start


def test_start_state_needs_its_nodes():
    state = sampler.wrnodev_state(STATE)
    with pytest.raises(MeasureError):
        sampler.start_state(SLACK_DECK.replace("sampler\n", "other\n", 1), state)
    del state["in"]
    with pytest.raises(MeasureError):
        sampler.start_state(SLACK_DECK, state)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

CELLS = """\
.subckt other A VDD VSS
N1 A A VSS VSS nmos_slvt nfin=1 nf=1
.ends other
.subckt sampler IN VREF CK CKB Q QB VDD VSS
Ninput_in  d IN  t VSS nmos_slvt nfin=4 nf=4 $ pair
Ninput_ref e VREF t VSS nmos_slvt nfin=4 nf=4 $ pair
C1 d VSS 1f
.ends sampler
"""


def test_seed_cells_adds_one_mismatched_copy():
    text = sampler.seed_cells(CELLS, 3)
    copy = sampler.subckt(text, "sampler_dut")
    assert copy.count("delvtrand=") == 2
    assert ".ends sampler_dut" in copy
    assert "delvtrand" not in sampler.subckt(text, "sampler")
    assert "delvtrand" not in sampler.subckt(text, "other")
    assert sampler.seed_cells(CELLS, 3) == text
    assert sampler.seed_cells(CELLS, 4) != text


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError):
        sampler.subckt(CELLS, "demux")


STAGE = """\
.subckt fe_gain IN OUT EN VDD VSS
Nebp  enb  EN   VDD VDD pmos_slvt nfin=2 nf=1 $ enable
Nh1   hd1  enb  VDD VDD pmos_slvt nfin=4 nf=2 $ header
Np1   mid1 IN   hd1 VDD pmos_slvt nfin=1 nf=2 $ stage
Nn1   mid1 IN   ft1 VSS nmos_slvt nfin=1 nf=2 $ stage
Nf1   ft1  en   VSS VSS nmos_slvt nfin=4 nf=2 $ footer
rf1   IN   mid1 {2200*rscale}
Np3   OUT  mid1 hd1 VDD pmos_slvt nfin=1 nf=2 $ stage
cmid1 mid1 VSS {cwire*cscale}
.ends fe_gain
"""


def test_internal_nodes_and_guesses():
    nodes = sampler.internal_nodes(STAGE)
    assert nodes == ["enb", "hd1", "mid1", "ft1"]
    guesses = {node: sampler.nodeset_guess(node) for node in nodes}
    assert guesses == {"enb": "0", "hd1": "{vdd}", "mid1": "{0.474*vdd}", "ft1": "0"}


# -----------------------------------------------------------------------------
# Bench split
# -----------------------------------------------------------------------------
def test_offset_bench_and_timing_bench_share_out_every_deck():
    offset, timing = set(sampler.JOBS), set(sampler.TIMING_JOBS)
    assert not offset & timing
    assert {kind for kind, _ in offset} == {"offset", "resolve"}
    assert {argument for kind, argument in offset if kind == "offset"} == set(sampler.SEEDS)
    assert {kind for kind, _ in timing} == {"framing", "slack", "aperture"}
    assert {argument for kind, argument in timing if kind == "aperture"} == set(sampler.APERTURE_CASES)


def test_timing_figures_need_no_offsets():
    jobs = [("aperture", case) for case in sorted(sampler.APERTURE_CASES)] + [("slack", None)]
    results = [1e-12, 2e-12, 3e-12, 4e-12, {"slack_worst_ps": 90.0}]
    out, offsets = sampler.figures_of(jobs, results)
    assert offsets == {} and "offset_worst_mv" not in out
    assert out["slack_worst_ps"] == 90.0 and out["aperture_ps"] == pytest.approx(2.5)
