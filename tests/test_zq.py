# =============================================================================
# test_zq.py    ZQ bench pieces and the RTL search
# =============================================================================

import math
import re

import numpy as np
import pytest

from lonar import zq

SLICE_TEXT = """\
* lane top
.subckt rx_slice PAD_DQ ZQ_PAD
+ EN VDD VSS
+ ztap_high=120k ztap_low=0.18meg
xzq_cmp ZQ_PAD zq_tap ZQ_CK ZQ_OUT VDD VSS zq_comparator
rtap_high  VDD zq_tap {ztap_high*rscale}
rtap_low   zq_tap vref {ztap_low*rscale}
ctap       zq_tap VSS {12p*cscale}
cw_zq_tap  zq_tap VSS {cwire*cscale}
.ends rx_slice
"""


# -----------------------------------------------------------------------------
# Tap reader
# -----------------------------------------------------------------------------
def test_tap_from_continued_subckt_line():
    high, low, cap = zq.read_tap(SLICE_TEXT)
    assert high == pytest.approx(120e3)
    assert low == pytest.approx(180e3)
    assert cap == pytest.approx(12e-12)


def test_tap_of_the_lane_top_reads():
    high, low, cap = zq.read_tap()
    assert high > 0 and low > 0 and cap > 0


@pytest.mark.parametrize("text", [
    SLICE_TEXT.replace(" ztap_low=0.18meg", ""),
    SLICE_TEXT.replace("ztap_high=120k", "ztap_high=abc"),
    SLICE_TEXT.replace("ztap_high=120k", "ztap_high=120k ztap_high=100k"),
    SLICE_TEXT.replace("ctap       zq_tap VSS {12p*cscale}\n", ""),
    SLICE_TEXT.replace("{12p*cscale}", "12p"),
    SLICE_TEXT.replace(".subckt rx_slice", ".subckt rx_lane"),
])
def test_tap_reader_refuses_garbled_tops(text):
    with pytest.raises(zq.ZqError):
        zq.read_tap(text)


def test_spice_numbers():
    assert zq.spice_number("133.2k") == pytest.approx(133.2e3)
    assert zq.spice_number("2MEG") == pytest.approx(2e6)
    assert zq.spice_number("10p") == pytest.approx(10e-12)
    assert zq.spice_number("1e3") == pytest.approx(1e3)
    with pytest.raises(zq.ZqError):
        zq.spice_number("k10")


# -----------------------------------------------------------------------------
# Error terms
# -----------------------------------------------------------------------------
def test_node_resistance_known_answer():
    # 0.3 V + 0.4 V x 40 / 80 puts the node at 0.5 V for 40 Ohm
    assert zq.resistance_at(0.5, 0.7, 0.3) == pytest.approx(40.0)
    assert zq.resistance_at(0.54, 0.7, 0.3) == pytest.approx(60.0)
    with pytest.raises(zq.ZqError):
        zq.resistance_at(0.25, 0.7, 0.3)


def test_comparator_error_known_answers():
    # slope 0.4 x 40 / 80^2 = 2.5 mV/Ohm, so 1 mV is 0.4 Ohm, 1% of 40 Ohm
    assert zq.comparator_error_pct(1e-3, 40.0, 0.7, 0.3) == pytest.approx(1.0)
    assert zq.comparator_error_pct(-2e-3, 40.0, 0.7, 0.3) == pytest.approx(-2.0)
    # slope 0.4 x 40 / 100^2 = 1.6 mV/Ohm, so 1 mV is 0.625 Ohm of 60
    assert zq.comparator_error_pct(1e-3, 60.0, 0.7, 0.3) == pytest.approx(1.0416667)
    with pytest.raises(zq.ZqError):
        zq.comparator_error_pct(math.nan, 40.0, 0.7, 0.3)


def test_worst_keeps_sign_in_either_order():
    assert zq.worst([0.5, -1.2, 1.0]) == -1.2
    assert zq.worst([1.0, -1.2, 0.5]) == -1.2
    assert zq.worst([1.3, -1.2]) == 1.3
    assert zq.worst([-1.2, 1.3]) == 1.3
    with pytest.raises(zq.ZqError):
        zq.worst([])
    with pytest.raises(zq.ZqError):
        zq.worst([1.0, math.nan])


def test_spread_known_answer():
    assert zq.spread_pct([38.0, 40.0, 42.0]) == pytest.approx(10.0)
    assert zq.spread_pct([42.0, 38.0, 40.0]) == pytest.approx(10.0)
    with pytest.raises(zq.ZqError):
        zq.spread_pct([40.0, math.nan])
    with pytest.raises(zq.ZqError):
        zq.spread_pct([40.0])


# -----------------------------------------------------------------------------
# RTL search
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def search(tmp_path_factory):
    return zq.Search(tmp_path_factory.mktemp("zq_rtl"))


def expected(answer):
    """Code and status for a table whose lowest code below the tap is `answer`
    (32 when none is)."""
    if answer == 0:
        return 0, 1
    if answer == 32:
        return 31, 2
    return answer, 0


@pytest.mark.parametrize("answer", range(33))
def test_rtl_matches_reference(search, answer):
    above = lambda code: int(code < answer)
    code, status, visited = search.search(above, f"answer_{answer}")
    reference = zq.reference_search(above)
    assert (code, status) == expected(answer)
    assert (code, status, visited) == reference
    assert len(visited) == (6 if answer <= 1 else 5)


def test_rtl_search_asks_only_visited_codes(search):
    asked = []

    def above(code):
        asked.append(code)
        return int(code < 13)
    code, status, visited = search.search(above, "asked")
    assert (code, status) == (13, 0)
    assert asked == visited == [16, 8, 12, 14, 13]


def test_search_clock_counts():
    # 4096 + 6 for the first visit, 64 + 6 for each of four more
    assert zq.search_clocks(5) == 4382
    assert zq.search_clocks(6, 16, 8) == 92
    assert zq.search_clocks(1, 100, 3) == 106
    with pytest.raises(zq.ZqError):
        zq.search_clocks(0)


def test_rtl_ends_on_its_clock_count(search):
    run = search.run({code: int(code < 13) for code in range(32)}, "count")
    assert (run.code, run.status, run.visited) == (13, 0, [16, 8, 12, 14, 13])
    assert run.clocks == 4382


def test_rtl_takes_the_settings(tmp_path):
    short = zq.Search(tmp_path, settle=16, step=8)
    run = short.run({code: int(code < 1) for code in range(32)}, "short")
    assert (run.code, run.status, len(run.visited)) == (1, 0, 6)
    assert run.clocks == 92
    rises = zq.answer_times(zq.signal_levels(run.edges))
    assert rises[0][0] == pytest.approx(17 * 1.6e-9, abs=1e-13)
    assert rises[1][0] - rises[0][0] == pytest.approx(14 * 1.6e-9, abs=1e-13)


def stale(above):
    """Answers of a comparator that is always one visit late, OUT low at first."""
    previous = [0]

    def late(code):
        answer, previous[0] = previous[0], int(above(code))
        return answer
    return late


def test_answer_is_taken_two_clocks_after_the_rise(search):
    table = {code: int(code < 13) for code in range(32)}
    on_time = search.run(table, "on_time", delay=3.0e-9)
    late = search.run(table, "late", delay=3.4e-9)
    assert (on_time.code, on_time.status) == (13, 0)
    code, status, visited = zq.reference_search(stale(lambda code: code < 13))
    assert (late.code, late.status, late.visited) == (code, status, visited)
    assert (late.code, late.status) != (13, 0)


def test_bad_decision_fails(search):
    with pytest.raises(zq.ZqError):
        search.search(lambda code: 2, "bad_decision")


@pytest.mark.parametrize("text", [
    "",
    "zq_tb visit 16\n",
    "zq_tb visit 16\nzq_tb result 13 0\n",
    "zq_tb visit 16\nzq_tb result 13 x 90\n",
    "zq_tb visit 16\nzq_tb need 40\n",
    "zq_tb visit 16\nzq_tb result 33 0 90\n",
    "zq_tb visit 16\nzq_tb result 13 3 90\n",
    "zq_tb visit 16\nzq_tb result 13 0 90\nzq_tb result 12 0 90\n",
    "zq_tb visit 16\nzq_tb result 13 0 90\nzq_tb visit 12\n",
    "zq_tb visit 16\nwarning: something\nzq_tb result 13 0 90\n",
    "zq_tb edge 800 0 0\nzq_tb result 13 0 90\n",
    "zq_tb edge 800 0 0 0 1\nzq_tb result 13 0 90\n",
    "zq_tb error search stalled after 70000 clocks\n",
])
def test_garbled_rtl_output_fails(text):
    with pytest.raises(zq.ZqError):
        zq.parse_search_log(text)


def test_rtl_output_parses():
    text = "zq_tb edge 800 0 0 0\nzq_tb visit 16\nzq_tb visit 8\nzq_tb need 8\nx.sv:43: $finish called at 1 (1ps)\n"
    run = zq.parse_search_log(text)
    assert (run.need, run.visited) == (8, [16, 8])
    assert run.edges == [(pytest.approx(0.8e-9), 0, 0, 0)]
    run = zq.parse_search_log("zq_tb visit 16\nzq_tb result 17 0 4102\n")
    assert (run.need, run.code, run.status, run.clocks) == (None, 17, 0, 4102)


# -----------------------------------------------------------------------------
# ZQ path from idle
# -----------------------------------------------------------------------------
EDGES = [(0.8e-9, 0, 0, 0), (7.2e-9, 1, 0, 16), (20e-9, 1, 1, 16), (26.4e-9, 1, 0, 16),
         (28e-9, 1, 0, 8), (40e-9, 1, 1, 8), (46.4e-9, 1, 0, 8), (48e-9, 0, 0, 9)]


def test_signal_levels_from_the_zq_en_rise():
    levels = zq.signal_levels(EDGES)
    assert levels["zq_en"] == (0, [(0.0, 1), (pytest.approx(40.8e-9), 0)])
    assert levels["zq_ck"][0] == 0
    assert [time for time, _ in levels["zq_ck"][1]] == pytest.approx([12.8e-9, 19.2e-9, 32.8e-9, 39.2e-9])
    assert [value for _, value in levels["zq_ck"][1]] == [1, 0, 1, 0]
    assert levels["zq4"] == (0, [(0.0, 1), (pytest.approx(20.8e-9), 0)])
    assert levels["zq3"] == (0, [(pytest.approx(20.8e-9), 1)])
    assert levels["zq0"] == (0, [(pytest.approx(40.8e-9), 1)])
    assert zq.code_at(levels, "zq4", 15e-9) == 1 and zq.code_at(levels, "zq3", 15e-9) == 0


@pytest.mark.parametrize("edges", [
    [],
    EDGES[1:],
    [(0.8e-9, 0, 1, 0)] + EDGES[1:],
    [(0.8e-9, 0, 0, 0)],
])
def test_signal_levels_refuse_a_run_without_idle(edges):
    with pytest.raises(zq.ZqError):
        zq.signal_levels(edges)


def test_answer_times_two_clocks_after_each_rise():
    times = zq.answer_times(zq.signal_levels(EDGES))
    assert [rise for rise, _ in times] == pytest.approx([12.8e-9, 32.8e-9])
    assert [sample - rise for rise, sample in times] == pytest.approx([3.2e-9, 3.2e-9])


def test_pwl_edges():
    assert zq.pwl(0, [(0.0, 1), (1e-9, 0)], 0.7) == "PWL(0 0 5e-11 0.7 1e-09 0.7 1.05e-09 0)"
    assert zq.pwl(1, [], 0.7) == "PWL(0 0.7)"
    with pytest.raises(zq.ZqError):
        zq.pwl(0, [(1e-9, 1), (1e-9, 0)], 0.7)
    with pytest.raises(zq.ZqError):
        zq.pwl(0, [(2e-9, 1), (1e-9, 0)], 0.7)


def test_crossing_known_answers():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 1.0, 0.0, 1.0]
    assert zq.crossing(time, wave, 0.25, 0.0, falling=False) == pytest.approx(0.25)
    assert zq.crossing(time, wave, 0.25, 0.5, falling=False) == pytest.approx(2.25)
    assert zq.crossing(time, wave, 0.25, 0.0, falling=True) == pytest.approx(1.75)
    assert zq.crossing(time, wave, 2.0, 0.0, falling=False) is None


def comparison(levels, decide_set, decision=0.4e-9, vdd=0.7):
    """Waves of one comparison: CK at mid-rail 25 ps after its rise, and
    SET_N (decide_set) or RESET_N falling `decision` later."""
    rise, sample = zq.answer_times(levels)[0]
    time = np.arange(0.0, sample + 2e-9, 1e-12)
    ramp = lambda start: np.clip((time - start) / 50e-12, 0.0, 1.0)
    ck = vdd * ramp(rise)
    falling = vdd * (1.0 - ramp(rise + 25e-12 + decision - 25e-12))
    high = np.full_like(time, vdd)
    out = vdd * ramp(rise + decision + 50e-12) if decide_set else np.zeros_like(time)
    waves = {"v(ck)": ck, "v(xcmp.set_n)": falling if decide_set else high,
             "v(xcmp.reset_n)": high if decide_set else falling, "v(out)": out,
             "v(tap)": np.full_like(time, 0.517), "v(pad)": np.full_like(time, 0.519)}
    return time, waves


ONE_VISIT = [(0.8e-9, 0, 0, 0), (7.2e-9, 1, 0, 16), (20e-9, 1, 1, 16), (26.4e-9, 1, 0, 16)]


@pytest.mark.parametrize("decide_set", [True, False])
def test_idle_steps_read_the_decision(decide_set):
    levels = zq.signal_levels(ONE_VISIT)
    time, waves = comparison(levels, decide_set)
    steps = zq.idle_steps(time, waves, levels, 0.7)
    assert len(steps) == 1
    assert steps[0]["code"] == 16
    assert steps[0]["answer"] == int(decide_set)
    assert steps[0]["decision_ps"] == pytest.approx(400.0, abs=2.0)
    assert steps[0]["node_v"] - steps[0]["tap_v"] == pytest.approx(2e-3)


def test_idle_steps_refuse_a_late_or_split_decision():
    levels = zq.signal_levels(ONE_VISIT)
    time, waves = comparison(levels, True, decision=3.5e-9)
    with pytest.raises(zq.ZqError):
        zq.idle_steps(time, waves, levels, 0.7)
    time, waves = comparison(levels, True)
    waves["v(xcmp.reset_n)"] = waves["v(xcmp.set_n)"]
    with pytest.raises(zq.ZqError):
        zq.idle_steps(time, waves, levels, 0.7)
    time, waves = comparison(levels, True)
    waves["v(out)"] = np.zeros_like(time)
    with pytest.raises(zq.ZqError):
        zq.idle_steps(time, waves, levels, 0.7)


IDLE_REPLICA = """\
.subckt zq_replica PAD ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 EN VDD VSS
.subckt term_copy IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS
Nh1 hd1 enb1 VDD VDD pmos_slvt nfin=1 nf=1
Np1 OUT g1 hd1 VDD pmos_slvt nfin=1 nf=1
Nn1 OUT g1 ft1 VSS nmos_slvt nfin=1 nf=1
rtap1 IN g1 1k
rfb1 g1 x1 1k
.ends term_copy
xterm PAD out EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS term_copy
.ends zq_replica
"""


def test_idle_deck_sources_and_options():
    levels = zq.signal_levels(EDGES)
    comparator = ".subckt zq_comparator INP INN CK OUT VDD VSS\nNa SET_N CK VDD VDD pmos_rvt nfin=1 nf=1\n.ends\n"
    table = zq.subckt_table(TERM_CELLS + IDLE_REPLICA + comparator)
    deck = zq.idle_deck(table, (150e3, 150e3, 10e-12), 0.7, levels, 40e-9, 0.69)
    lines = deck.splitlines()
    assert "ren en_src en 200" in lines and "rck ck_src ck 100" in lines
    assert "rzq_en zq_en_src zq_en 200" in lines and "rzq4 zq4_src zq4 200" in lines
    assert ".options method=gear chgtol=1e-18" in lines
    assert any(line.startswith("tran 1n 4e-08 0 5e-08") for line in lines)
    hold = [line for line in lines if line.startswith("vhold hold 0 PWL(")]
    assert len(hold) == 1
    corners = [float(word) for word in hold[0][len("vhold hold 0 PWL("):-1].split()[2::2]]
    assert len(corners) == 2 * 321
    assert corners[0] == pytest.approx(12.8e-9) and corners[320] == pytest.approx(16.0e-9)
    assert np.diff(corners[:321]) == pytest.approx(np.full(320, 10e-12))
    assert corners[321] == pytest.approx(32.8e-9)
    assert re.search(r"v\(tap\)=0\.69(\s|$)", deck, re.M) and re.search(r"v\(pad\)=0\.7(\s|$)", deck, re.M)


def test_idle_state_puts_the_replica_legs_at_the_pad():
    comparator = ".subckt zq_comparator INP INN CK OUT VDD VSS\nNa SET_N CK VDD VDD pmos_rvt nfin=1 nf=1\n.ends\n"
    state = zq.idle_state(zq.subckt_table(IDLE_REPLICA + comparator), 0.7, 0.69)
    for net in ("g1", "x1", "hd1"):
        assert state[f"xrep.xterm.{net}"] == pytest.approx(0.7)
    assert state["xrep.xterm.ft1"] == 0.0 and state["xrep.out"] == 0.0
    assert state["xrep.xterm.enb1"] == pytest.approx(0.7) and state["xrep.xterm.en1"] == 0.0
    assert state["pad"] == pytest.approx(0.7) and state["tap"] == pytest.approx(0.69)


def test_analysis_time_parses():
    log = "Total analysis time (seconds) = 0.5\nTotal analysis time (seconds) = 12.25\n"
    assert zq.analysis_seconds(log, "run") == pytest.approx(12.25)
    with pytest.raises(zq.ZqError):
        zq.analysis_seconds("Total elapsed time (seconds) = 3\n", "run")


# -----------------------------------------------------------------------------
# Tap RC
# -----------------------------------------------------------------------------
HEADER = """\
* ss
.include /pdk/7nm_SS.pm
.temp 105
.param vdd=0.665
.param rscale=1.15
.param cscale=1.1
.param cwire=1.5e-16
"""


def test_corner_scales_from_the_header():
    assert zq.corner_scale(HEADER, "rscale") == pytest.approx(1.15)
    assert zq.corner_scale(HEADER, "cscale") == pytest.approx(1.1)
    assert zq.corner_scale(".param vdd=0.7 rscale=0.85 cscale=0.9\n", "rscale") == pytest.approx(0.85)
    with pytest.raises(zq.ZqError):
        zq.corner_scale(HEADER.replace(".param rscale=1.15\n", ""), "rscale")
    with pytest.raises(zq.ZqError):
        zq.corner_scale(HEADER + ".param rscale=1.0\n", "rscale")
    with pytest.raises(zq.ZqError):
        zq.corner_scale(HEADER.replace("rscale=1.15", "rscale=-1"), "rscale")


def test_tap_time_constant():
    high, low, capacitor, tau = zq.tap_rc((150e3, 150e3, 10e-12), 1.0, 1.0)
    assert tau == pytest.approx(0.75e-6)
    high, low, capacitor, tau = zq.tap_rc((100e3, 300e3, 10e-12), 1.15, 1.1)
    assert (high, low, capacitor) == (pytest.approx(115e3), pytest.approx(345e3), pytest.approx(11e-12))
    assert tau == pytest.approx(75e3 * 1.15 * 11e-12)


# -----------------------------------------------------------------------------
# Netlist handling
# -----------------------------------------------------------------------------
NESTED = """\
.subckt rep PAD EN VDD VSS
.subckt inner IN OUT VDD VSS
Na OUT IN VDD VDD pmos_slvt nfin=1 nf=2
Nb OUT IN VSS VSS nmos_slvt nfin=1 nf=2
.ends inner
xinner PAD mid VDD VSS inner
Nc mid EN VSS VSS nmos_slvt nfin=2 nf=1
.ends rep
"""

FLAT = """\
.subckt inner IN OUT VDD VSS
Na OUT IN VDD VDD pmos_slvt nfin=1 nf=2
Nb OUT IN VSS VSS nmos_slvt nfin=1 nf=2
.ends inner

.subckt rep PAD EN VDD VSS
xinner PAD mid VDD VSS inner
Nc mid EN VSS VSS nmos_slvt nfin=2 nf=1
.ends rep
"""


class Cells:
    def __init__(self, text):
        self.cells = text


def draws(text):
    return [line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand=" in line]


def test_nested_and_flat_netlists_draw_alike(monkeypatch):
    monkeypatch.setattr(zq, "CELLS", ["rep"])
    nested = zq.cells_text(Cells(NESTED), seed=4)
    flat = zq.cells_text(Cells("* other\n" + FLAT), seed=4)
    assert len(draws(nested)) == 3
    assert draws(nested) == draws(flat)
    assert flat.index(".subckt inner") < flat.index(".subckt rep")


def test_missing_cell_fails(monkeypatch):
    monkeypatch.setattr(zq, "CELLS", ["rep", "absent"])
    with pytest.raises(zq.ZqError):
        zq.cells_text(Cells(FLAT))
    with pytest.raises(zq.ZqError):
        zq.top_blocks(FLAT.replace(".ends rep", ""))


def test_internal_nodes_of_nested_instances():
    table = zq.subckt_table(NESTED)
    nodes = {node for node, _, _ in zq.internal_nodes(table, "rep", "xrep")}
    assert nodes == {"xrep.mid"}
    assert table["rep"][2] == {"xinner": "inner"}


def test_enable_guesses_follow_the_code():
    legged = ["in", "out", "en", "zq4", "zq3", "zq2", "zq1", "zq0", "vdd", "vss"]
    # leg 2 carries ZQ1
    assert zq.net_guess("enb2", legged, 0b00010, 0.7) == 0.0
    assert zq.net_guess("enb2", legged, 0b00001, 0.7) == 0.7
    assert zq.net_guess("en2", legged, 0b00001, 0.7) == 0.0
    assert zq.net_guess("enb0", legged, 0, 0.7) == 0.0
    assert zq.net_guess("hd3", legged, 0, 0.7) is None
    assert zq.net_guess("hd1", ["in", "out", "en", "vdd", "vss"], 0, 0.7) == 0.7
    assert zq.net_guess("mid", legged, 31, 0.7) is None


# -----------------------------------------------------------------------------
# Boundary tap and comparator decisions
# -----------------------------------------------------------------------------
def test_moved_tap_known_answer():
    # unloaded tap at 0.5 V; 0.48 V needs 0.18/0.4 of 300 kOhm below the tap
    high, low = zq.moved_tap((150e3, 150e3, 10e-12), 0.7, 0.3, 0.5, 0.48)
    assert (high, low) == (pytest.approx(165e3), pytest.approx(135e3))
    # a tap loaded 1 mV low is aimed 1 mV higher
    high, low = zq.moved_tap((150e3, 150e3, 10e-12), 0.7, 0.3, 0.499, 0.48)
    assert low == pytest.approx(300e3 * 0.181 / 0.4)
    with pytest.raises(zq.ZqError):
        zq.moved_tap((150e3, 150e3, 10e-12), 0.7, 0.3, 0.5, 0.71)


def decision(out, set_n, reset_n, reached=1.4e-9):
    return {"reached": reached, "out_end": out, "set_end": set_n, "reset_end": reset_n}


def test_comparator_decisions():
    assert zq.decided(decision(0.7, 0.0, 0.7), 0.7, "high") == 1
    assert zq.decided(decision(0.0, 0.7, 0.0), 0.7, "low") == 0


@pytest.mark.parametrize("values", [
    decision(0.7, 0.0, 0.0),
    decision(0.0, 0.7, 0.7),
    decision(0.0, 0.0, 0.7),
    decision(0.7, 0.0, 0.7, reached=1.0e-9),
])
def test_undecided_comparator_fails(values):
    with pytest.raises(zq.ZqError):
        zq.decided(values, 0.7, "bad")


def test_chord_sign_and_value():
    assert zq.chord(0.5, 0.3, 5e-3, "high") == pytest.approx(40.0)
    assert zq.chord(0.1, 0.3, -4e-3, "low") == pytest.approx(50.0)
    with pytest.raises(zq.ZqError):
        zq.chord(0.1, 0.3, 4e-3, "swapped")


# -----------------------------------------------------------------------------
# Rin deck
# -----------------------------------------------------------------------------
TERM_CELLS = """\
.subckt fe_term IN OUT EN ZQ4 ZQ3 ZQ2 ZQ1 ZQ0 VDD VSS
Nn OUT IN VSS VSS nmos_slvt nfin=1 nf=1
.ends fe_term
.subckt fe_gain IN OUT EN VDD VSS
Nn OUT IN VSS VSS nmos_slvt nfin=1 nf=1
.ends fe_gain
"""


def test_rin_sweeps_reach_each_rail_in_small_steps():
    deck = zq.rin_deck(zq.subckt_table(TERM_CELLS), 0.7, 13)
    sweeps = [line.split()[2:] for line in deck.splitlines() if line.startswith("dc vsrc")]
    assert len(sweeps) == 2
    trip = round(zq.trip_guess(0.7), 4)
    for (start, stop, step), rail in zip(sweeps, (0.0, 0.7)):
        start, stop, step = float(start), float(stop), float(step)
        assert (start, stop) == (pytest.approx(trip), pytest.approx(rail))
        assert (stop - start) / step == pytest.approx(zq.RIN_STEPS)
        assert abs(step) < 0.02
