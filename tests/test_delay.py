# =============================================================================
# test_delay.py    Known-answer checks of the delay bench measurements
# =============================================================================

import numpy as np
import pytest

from lonar import delay, logic
from lonar.bench import BenchError

VDD  = 0.7
STEP = 0.25e-12


# -----------------------------------------------------------------------------
# Synthetic clocks
# -----------------------------------------------------------------------------

def clock(time, rises, falls, edge=10e-12, start_high=False):
    """Rail-to-rail clock with linear edges of full length `edge` centred on
    the given crossing times."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1.0 if start_high else 0.0
    for when, target in events:
        ramp = np.clip((time - (when - edge / 2)) / edge, 0.0, 1.0)
        wave = np.where(time >= when - edge / 2,
                        VDD * (level + (target - level) * ramp), wave)
        level = target
    return wave


def sweep_waves(delays, launch, t0, skew=0.0):
    """CK_IN, CK and CKB for a stepped sweep with a known delay at each code."""
    stop = t0 + (launch[-1] + 3) * delay.PERIOD + 600e-12
    time = np.arange(0.0, stop, STEP)
    periods = int(stop / delay.PERIOD) + 1
    ins = [t0 + 20e-12 + k * delay.PERIOD for k in range(periods)]
    ck_in = clock(time, ins, [t + delay.PERIOD / 2 for t in ins])

    # every input edge leaves with the delay of the code in force at launch
    code_at = np.zeros(periods, dtype=int)
    for code, index in enumerate(launch):
        code_at[index:] = code
    rises = [t + delays[code_at[k]] for k, t in enumerate(ins)]
    falls = [t + delay.PERIOD / 2 + delays[code_at[k]] for k, t in enumerate(ins)]
    ck = clock(time, rises, falls)
    ckb = clock(time, [t + skew for t in falls], [t + skew for t in rises], start_high=True)
    return time, ck_in, ck, ckb


# -----------------------------------------------------------------------------
# Crossings and duty error
# -----------------------------------------------------------------------------

def test_crossings_known_times():
    time = np.arange(0.0, 1e-9, STEP)
    wave = clock(time, [100e-12, 300e-12], [200e-12])
    assert delay.crossings(time, wave, VDD / 2) == pytest.approx([100e-12, 300e-12], abs=0.01e-12)
    assert delay.crossings(time, wave, VDD / 2, rising=False) == pytest.approx([200e-12], abs=0.01e-12)


def test_duty_error_sign_and_size():
    time = np.arange(0.0, 1e-9, STEP)
    rises = [50e-12, 250e-12, 450e-12]
    long_high = clock(time, rises, [t + 103e-12 for t in rises])
    short_high = clock(time, rises, [t + 96e-12 for t in rises])
    assert delay.duty_error(time, long_high, VDD, edge=1) == pytest.approx(3e-12, abs=0.02e-12)
    assert delay.duty_error(time, short_high, VDD, edge=1) == pytest.approx(-4e-12, abs=0.02e-12)


def test_duty_error_missing_edge_fails():
    time = np.arange(0.0, 1e-9, STEP)
    wave = clock(time, [50e-12], [])
    with pytest.raises(BenchError):
        delay.duty_error(time, wave, VDD, edge=1)
    with pytest.raises(BenchError):
        delay.duty_error(time, wave, VDD, edge=0)


def test_garbled_waveform_fails():
    time = np.arange(0.0, 1e-9, STEP)
    wave = clock(time, [50e-12], [150e-12])
    wave[100] = np.nan
    with pytest.raises(BenchError):
        delay.crossings(time, wave, VDD / 2)
    with pytest.raises(BenchError):
        delay.crossings(time[::-1], wave, VDD / 2)
    with pytest.raises(BenchError):
        delay.crossings(time[:10], wave, VDD / 2)


def test_worst_magnitude_both_orders():
    assert delay.worst_magnitude([1.0, -3.0, 2.0]) == 3.0
    assert delay.worst_magnitude([2.0, -3.0, 1.0]) == 3.0
    assert delay.worst_magnitude([-1.0, 4.0]) == 4.0
    assert delay.worst_magnitude([4.0, -1.0]) == 4.0
    with pytest.raises(BenchError):
        delay.worst_magnitude([])
    with pytest.raises(BenchError):
        delay.worst_magnitude([1.0, float("nan")])


# -----------------------------------------------------------------------------
# Reach code and capture codes
# -----------------------------------------------------------------------------

def test_reach_code_two_ui_above_code_zero():
    line = 95e-12 + 2e-12 * np.arange(128)
    assert delay.reach_code(line) == 100
    assert delay.reach_code(line, limit=80) == 80
    assert delay.reach_code(95e-12 + 1.5e-12 * np.arange(128)) == 127
    with pytest.raises(BenchError):
        delay.reach_code(line[:1])
    with pytest.raises(BenchError):
        delay.reach_code(np.append(line, np.nan))


@pytest.mark.parametrize("step, width", [(2.3e-12, 60e-12), (2.3e-12, 90e-12), (1.5e-12, 70e-12),
                                         (2.0e-12, 40e-12)])
def test_every_early_end_lies_within_the_reach_code(step, width):
    """Windows of one width repeating every UI, at every offset of each
    pin, end the sweep at or below the reach code."""
    line = 95e-12 + step * np.arange(128)
    reach = delay.reach_code(line)
    for start in np.arange(0, delay.UI, 0.5e-12):
        offsets = start + np.linspace(0, delay.UI, 8, endpoint=False)
        passes = [sum(1 << pin for pin, offset in enumerate(offsets)
                      if (value - line[0] - offset) % delay.UI < width) for value in line]
        end = logic.sweep_end(passes, delay.SWEEP_LIMIT)
        assert end is not None and end <= reach


def test_capture_codes_run_to_the_reach_code():
    assert delay.capture_codes(127) == (0, 63, 97, 127)
    assert delay.capture_codes(88) == (0, 44, 67, 88)


def test_capture_figures_over_the_codes_to_reach():
    def distances(rise):
        return dict(qr_rise_ps=rise + 50, qr_fall_ps=1.0, qf_rise_ps=rise, qf_fall_ps=2.0, qf_latest_ps=800 - rise,
                    data_margin_ps=rise / 4)

    found = {0: distances(300), 44: distances(250), 67: distances(200), 88: distances(150)}
    out = delay.capture_figures(found, 88)
    assert out["capture_reach_code"] == 88
    assert out["capture_rise_worst_ps"] == 150
    assert out["capture_qf_latest_ps"] == 650
    assert out["capture_data_margin_ps"] == 37.5
    assert out["capture_qf_rck_rise_code_67_ps"] == 200
    with pytest.raises(BenchError):
        delay.capture_figures(found, 127)


# -----------------------------------------------------------------------------
# Stepped sweep
# -----------------------------------------------------------------------------

def test_sweep_recovers_known_delays():
    codes = 24
    launch = delay.schedule(codes)
    known = 70e-12 + 2.5e-12 * np.arange(codes)
    known[9] -= 3.5e-12
    time, ck_in, ck, ckb = sweep_waves(known, launch, 40e-12, skew=1.2e-12)
    found, skews = delay.sweep_delays(time, ck_in, ck, ckb, launch, 40e-12, VDD)
    assert found == pytest.approx(known, abs=0.02e-12)
    assert skews == pytest.approx(np.full(codes, 1.2e-12), abs=0.02e-12)

    figures = delay.step_figures(found)
    assert figures["step_max"] == pytest.approx(6.0e-12, abs=0.03e-12)
    assert figures["step_min"] == pytest.approx(-1.0e-12, abs=0.03e-12)
    assert figures["range"] == pytest.approx(2.5e-12 * (codes - 1), abs=0.03e-12)
    assert figures["insertion"] == pytest.approx(70e-12, abs=0.02e-12)


def test_sweep_delay_longer_than_a_period():
    codes = 16
    launch = delay.schedule(codes)
    known = 150e-12 + 12e-12 * np.arange(codes)
    known[8:] -= 20e-12
    time, ck_in, ck, ckb = sweep_waves(known, launch, 40e-12)
    found, _ = delay.sweep_delays(time, ck_in, ck, ckb, launch, 40e-12, VDD)
    assert found == pytest.approx(known, abs=0.02e-12)


def test_sweep_slower_than_schedule_fails():
    codes = 16
    launch = delay.schedule(codes)
    known = 60e-12 + 40e-12 * np.arange(codes)
    time, ck_in, ck, ckb = sweep_waves(known, launch, 40e-12)
    with pytest.raises(BenchError):
        delay.sweep_delays(time, ck_in, ck, ckb, launch, 40e-12, VDD)


def test_sweep_missing_output_fails():
    codes = 8
    launch = delay.schedule(codes)
    known = 70e-12 + 2.5e-12 * np.arange(codes)
    time, ck_in, ck, ckb = sweep_waves(known, launch, 40e-12)
    with pytest.raises(BenchError):
        delay.sweep_delays(time, ck_in, np.zeros_like(ck), ckb, launch, 40e-12, VDD)
    with pytest.raises(BenchError):
        delay.sweep_delays(time, ck_in, ck, np.zeros_like(ckb), launch, 40e-12, VDD)


def test_sweep_part_from_a_later_code():
    codes, first = 16, 40
    launch = delay.schedule(codes, first=first)
    known = 260e-12 + 3e-12 * np.arange(codes)
    known[8] += 4e-12
    time, ck_in, ck, ckb = sweep_waves(known, launch, 40e-12)
    found, _ = delay.sweep_delays(time, ck_in, ck, ckb, launch, 40e-12, VDD, first=first)
    assert found == pytest.approx(known, abs=0.02e-12)
    assert np.diff(found).max() == pytest.approx(7e-12, abs=0.03e-12)

    # the tap change of this part is at code 48, not at its ninth code
    gaps = np.diff(launch)
    assert gaps[7] >= 2 and all(gap == 1 for index, gap in enumerate(gaps) if index != 7)


def test_code_waves_start_at_the_first_code():
    launch = delay.schedule(9, first=39)
    waves = delay.code_pwl(launch, 40e-12, VDD, first=39)
    starts = [float(wave.split()[1]) for wave in waves]
    assert starts == [0.0, VDD, 0.0, 0.0, VDD, VDD, VDD]
    # code 47 at the end
    assert [float(wave.split()[-1]) for wave in waves] == [0.0, VDD, 0.0, VDD, VDD, VDD, VDD]


def test_enable_nodesets_follow_the_zq_code():
    text = " ".join(delay.enable_nodesets(VDD, True))
    assert "v(xterm_dqst.en0)=0.7" in text and "v(xterm_dqst.enb0)=0" in text
    assert "v(xterm_dqst.en5)=0.7" in text and "v(xterm_dqst.en1)=0 " in text + " "
    assert "v(xstrobe.enb)=0 " in text + " " and "v(xgain_dqsc.en_footer)=0.7" in text
    off = " ".join(delay.enable_nodesets(VDD, False))
    assert "v(xterm_dqsc.en0)=0 " in off + " " and "v(xterm_dqsc.enb5)=0.7" in off


def test_chain_state_starts_the_gate_open_and_the_line_at_code_0():
    on = delay.chain_state(VDD, True)
    assert on["xgate.en"] == VDD and on["gck"] == 0 and on["rst_div"] == 0
    assert on["xterm_dqst.en5"] == VDD and on["dqs_c_gain"] == VDD and on["clk"] == 0
    assert on["xdelay.xgroup1.pstack"] == VDD and on["xdelay.tapsel0"] == VDD
    assert on["xref_div.d4"] == VDD * delay.LOAD_STATE["xdiv_r.d4"]
    assert on["rck"] == VDD * delay.LOAD_STATE["ckr4"]
    off = delay.chain_state(VDD, False)
    assert off["en"] == 0 and off["xstrobe.enb"] == VDD and off["dqs_t_term"] == 0
    assert off["pad_c"] == pytest.approx(VDD / 2 + delay.PAD_SWING)


def test_step_figures_reject_short_input():
    with pytest.raises(BenchError):
        delay.step_figures([1e-12])
    with pytest.raises(BenchError):
        delay.step_figures([1e-12, float("nan")])


# -----------------------------------------------------------------------------
# Schedule and DC state
# -----------------------------------------------------------------------------

def test_schedule_waits_only_at_tap_changes():
    launch = delay.schedule()
    gaps = np.diff(launch)
    assert len(launch) == delay.CODES
    assert all(gap == 1 for code, gap in enumerate(gaps, 1) if code % delay.FINE)
    assert all(gap >= 2 for code, gap in enumerate(gaps, 1) if code % delay.FINE == 0)


def test_nodesets_follow_the_code():
    state = delay.line_state(23, VDD)
    assert state["codeb4"] == 0 and state["codeb3"] == VDD
    assert state["tapsel2"] == VDD and state["tapsel0"] == 0
    assert state["groupsel0"] == VDD and state["groupsel1"] == 0
    assert state["fine0"] == VDD and state["xfine.xout6.load"] == VDD
    assert state["xfine.xout0.load"] == VDD and state["xfine.xmid0.load"] == 0
    assert state["finein"] == VDD and state["xfine.mid"] == 0 and state["fineout"] == VDD
    low = delay.line_state(0, VDD)
    assert low["xfine.xout0.load"] == 0 and low["tap15"] == 0 and low["xstage15.mid"] == VDD

    lines = delay.nodesets(path="xrx.xdelay", code=23, vdd=VDD)
    assert all(line.startswith((".nodeset", "*")) for line in lines)
    assert "v(xrx.xdelay.tapsel2)=0.7" in " ".join(lines)
    with pytest.raises(ValueError):
        delay.nodesets(code=128)


def test_group_stacks_leak_high_outside_the_selected_group():
    stacks = delay.group_stacks(70, VDD)
    assert stacks == {"xgroup0.pstack": VDD, "xgroup1.pstack": VDD, "xgroup2.pstack": 0.0,
                      "xgroup3.pstack": VDD}
    assert "v(xdelay.xgroup1.pstack)=0 " in " ".join(delay.nodesets(code=0, vdd=VDD)) + " "
    assert "v(xdelay.xgroup1.pstack)=0.7" in " ".join(delay.nodesets(code=0, vdd=VDD, stacks=True))


def test_stepped_operating_point_fails():
    assert delay.check_plain("No. of Data Rows : 1", "deck") == "No. of Data Rows : 1"
    for note in ("Note: Starting dynamic gmin stepping", "Note: Transient op started"):
        with pytest.raises(BenchError):
            delay.check_plain(note, "deck")


# -----------------------------------------------------------------------------
# Netlist copies for the mismatch draw
# -----------------------------------------------------------------------------

NETLIST = """
.subckt leaf A Y VDD VSS
N1 Y A VSS VSS nmos_slvt nfin=2 nf=1
.ends leaf
.subckt top IN OUT VDD VSS
XA IN MID VDD VSS leaf
XB MID OUT VDD VSS leaf
.ends top
"""


def test_uniquify_gives_each_instance_its_own_draw():
    blocks = delay.subckts(NETLIST)
    text = delay.mismatched(blocks, "top", seed=3, suffix="s1")
    assert ".subckt top_s1 " in text
    assert "top_xa_s1" in text and "top_xb_s1" in text
    draws = [line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand=" in line]
    assert len(draws) == 2 and draws[0] != draws[1]



# -----------------------------------------------------------------------------
# Bench order
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("workers", ["1", "2", "8"])
def test_capture_decks_follow_the_reach_of_the_sweep(monkeypatch, tmp_path, capsys, workers):
    """The capture codes past code 0 come from the corner's own sweep, on a
    pool of any size."""
    monkeypatch.setenv("LONAR_WORKERS", workers)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    line = 95e-12 + 2.3e-12 * np.arange(delay.CODES)
    codes = []

    def sweep(ctx, first):
        part = line[first:first + delay.SWEEP_CODES]
        return part, np.zeros(part.size)

    def capture(ctx, code, state=None):
        codes.append(code)
        return dict(qr_rise_ps=200.0, qr_fall_ps=100.0, qf_rise_ps=300.0 - code, qf_fall_ps=100.0,
                    qf_latest_ps=500.0 + code, data_margin_ps=40.0)

    monkeypatch.setattr(delay, "run_sweep", sweep)
    monkeypatch.setattr(delay, "run_capture", capture)
    monkeypatch.setattr(delay, "run_capture_idle", lambda ctx: tmp_path / "idle.ic")
    monkeypatch.setattr(delay, "run_chain", lambda ctx, seed, nominal=None: dict(
        error=1e-12, first=1e-12, power=1e-5, stop=1e-9, state={}))
    monkeypatch.setattr(delay, "run_idle", lambda ctx: dict(amp_current_na=1.0, clk_v=0.0, clkb_v=0.7))
    assert delay.main(["--corner", "ss", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert sorted(codes) == [0, 43, 66, 87]
    assert "capture_reach_code = 87" in printed
    assert "capture_rise_worst_ps = 200" in printed
    assert "capture_qf_latest_ps = 587" in printed


def test_a_failed_sweep_fails_the_capture_decks(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("LONAR_WORKERS", "2")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def sweep(ctx, first):
        raise BenchError(f"part {first} failed")

    monkeypatch.setattr(delay, "run_sweep", sweep)
    monkeypatch.setattr(delay, "run_capture", lambda ctx, code, state=None: {})
    monkeypatch.setattr(delay, "run_capture_idle", lambda ctx: tmp_path / "idle.ic")
    monkeypatch.setattr(delay, "run_chain", lambda ctx, seed, nominal=None: dict(
        error=1e-12, first=1e-12, power=1e-5, stop=1e-9, state={}))
    monkeypatch.setattr(delay, "run_idle", lambda ctx: dict(amp_current_na=1.0, clk_v=0.0, clkb_v=0.7))
    assert delay.main(["--corner", "ss", "--folder", str(tmp_path)]) == 1
