# =============================================================================
# test_zq.py    ZQ bench pieces and the RTL search
# =============================================================================

import math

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


def test_rtl_times_out_without_answer(search):
    kind, value, visited = search.run({code: 1 for code in range(32)}, "mute", mute=True)
    assert kind == "result"
    assert value == (16, 3)
    assert visited == [16]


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
    "zq_tb visit 16\nzq_tb result 13 0 90\nzq_tb result 12 0 90\n",
    "zq_tb visit 16\nwarning: something\nzq_tb result 13 0 90\n",
    "zq_tb error search stalled after 4000 clocks\n",
])
def test_garbled_rtl_output_fails(text):
    with pytest.raises(zq.ZqError):
        zq.parse_search_log(text)


def test_rtl_output_parses():
    text = "zq_tb visit 16\nzq_tb visit 8\nzq_tb need 8\nx.sv:43: $finish called at 1 (1ps)\n"
    assert zq.parse_search_log(text) == ("need", 8, [16, 8])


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
