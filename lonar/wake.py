# =============================================================================
# wake.py    Idle exit and gate opening decks on transistors
# =============================================================================

import math
import threading

import numpy as np

from lonar import bench, measure, stimulus
from lonar.decks import (STROBE_LEGS, deck_head, delay_nodesets, instance, pwl, run_part,
                         slice_nets, slice_part, strobe_idle_state, subckt_ports)
from lonar.model import CONTROLLER_CLOCK, ModelError, crossings

# -----------------------------------------------------------------------------
# Deck settings
# -----------------------------------------------------------------------------
EN_AT          = 0.2e-9      # s, idle exit
GATE_LEAD      = 0.2e-9      # s, GATE_EN ahead of the first rising strobe edge
STATIC         = 2.5e-9      # s, static strobe before the second opening
BURST          = 3           # strobe periods with GATE_EN high
POSTAMBLE      = 2           # strobe periods after GATE_EN falls
WAKE_RUNS      = 3           # runs at most, the wait doubled each time
OPENING_TOLERANCE = 1e-12    # s, RCK less CK4 after an idle exit against a normal opening
STEP           = stimulus.MAX_STEP
# The pin's sampler pair stays in as the load of CK and CKB, with its inputs
# held apart so that the StrongARMs do not rest on equal inputs.
KEEP = {"xterm_dqst", "xterm_dqsc", "xgain_dqst", "xgain_dqsc", "xstrobe", "xgate", "xref_div",
        "xdelay", "xdiv_r", "xdiv_f", "xsamp_r", "xsamp_f"}
EXPOSE = ("ck", "ckr4", "gck", "dq_samp", "vref")
PROBES = ["v(rx_dqst)", "v(rx_dqsc)", "v(en)", "v(gate_en)", "v(rck)", "v(ck)", "v(ckr4)", "v(gck)",
          "v(xrx.dqs_t_gain)", "v(xrx.dqs_c_gain)", "v(xrx.clk)", "v(xrx.clkb)", "i(vrx)"]

# idle-exit runs of this process, so that the capture timing at both rates
# and the idle rows share one deck
_RUNS = {}
_RUNS_LOCK = threading.Lock()


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------
def schedule(rate, wait, tail=None):
    """Times (s) of one deck: EN, both GATE_EN edges of each opening, the
    first rising strobe edge of each burst and the end. The first opening
    follows the wake wait, the second comes after a static preamble with EN
    long high. The run ends a UI after the second burst, or `tail` s after
    its first rising strobe edge when that is given."""
    if not wait > 0:
        raise ModelError(f"wake wait {wait!r} is not a time")
    ui = 1e-9 / rate
    period = 2 * ui
    first = ui * math.ceil((EN_AT + wait + GATE_LEAD) / ui - 1e-9)
    static = first + (BURST + POSTAMBLE) * period
    second = ui * math.ceil((static + STATIC) / ui - 1e-9)
    stop = second + BURST * period + ui if tail is None else second + tail
    return dict(en=EN_AT, wait=wait, ui=ui,
                open=(first - GATE_LEAD, second - GATE_LEAD),
                close=(first + BURST * period, second + BURST * period),
                first=(first, second), static=static, stop=stop)


def strobe_bits(plan):
    """DQS_t a UI at a time from t = 0: low, a burst, low, a burst."""
    ui = plan["ui"]
    count = int(round(plan["stop"] / ui)) + 2
    bits = np.zeros(count, dtype=int)
    for first, length in ((plan["first"][0], BURST + POSTAMBLE), (plan["first"][1], BURST + 1)):
        start = int(round(first / ui))
        bits[start:start + 2 * length:2] = 1
    return bits


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def gate_rows(plan, vdd):
    edge = 20e-12
    times, levels = [0.0], [0.0]
    for rise, fall in zip(plan["open"], plan["close"]):
        times += [rise, rise + edge, fall, fall + edge]
        levels += [0.0, vdd, vdd, 0.0]
    return [f"vgate gate_src 0 {pwl(times, levels)}", "rgate gate_src gate_en 200"]


def strobe_pads(plan, vdd):
    """Strobe pair from the far-end driver through the strobe line, as in
    the lane. Its sources hold two PWL points an edge, because every PWL
    point is a breakpoint where ngspice cuts its step."""
    bits = strobe_bits(plan)
    rows = ["vtx vdd_tx 0 {vdd}"]
    for name, pattern in (("dqst", bits), ("dqsc", 1 - bits)):
        rows += [f"vsrc_{name} src_{name} 0 PWL({stimulus.pwl(pattern, plan['ui'], vdd)})",
                 f"rsrc_{name} src_{name} d_{name} 50",
                 f"xtx_{name} d_{name} tx_{name} vdd_tx 0 tx_driver",
                 f"xpad_tx_{name} tx_{name} 0 pad", f"xpad_{name} rx_{name} 0 pad"]
    return rows + ["xline_dqs tx_dqst tx_dqsc rx_dqst rx_dqsc 0 line_dqs"]


def idle_state(vdd, zq_code):
    """Known DC state with EN low and the gate shut: strobe legs off,
    strobe_amp outputs low, every divider in reset, the line at code 0
    with its input low."""
    state = bench.front_end_state(STROBE_LEGS, vdd, zq_code, enabled=False) | strobe_idle_state(vdd)
    state |= {"xrx.xgate.open_n": vdd, "xrx.xgate.latch": vdd, "xrx.xgate.en": 0.0,
              "xrx.xgate.enb": vdd, "xrx.xgate.gate_n": vdd, "xrx.xgate.gate_p": 0.0,
              "gck": 0.0, "xrx.gckb": vdd, "xrx.rst_div": vdd}
    for true, complement in (("xrx.rck2", "xrx.rck2b"), ("rck", "xrx.rckb"), ("xrx.ckr2", "xrx.ckr2b"),
                             ("ckr4", "xrx.ckr4b"), ("xrx.ckf2", "xrx.ckf2b"), ("xrx.ckf4", "xrx.ckf4b")):
        state |= {true: 0.0, complement: vdd}
    return state


def wake_deck(ctx, zq_code, rate, wait, step=STEP, tail=None, options=""):
    """Idle exit with the gate shut through the wake wait, the gate opened in
    the static strobe, then closed and opened again after a static preamble.
    `options` is added to the deck's .options line. Returns the run's time
    points and waves."""
    vdd = ctx.vdd
    plan = schedule(rate, wait, tail)
    part = slice_part(keep=KEEP, expose=EXPOSE)
    ports = subckt_ports(part, "rx_part")
    nets = slice_nets(zq_code, 0, {name: name for name in EXPOSE})
    enable = pwl([0, EN_AT - 10e-12, EN_AT + 10e-12], [0, 0, vdd])
    # With EN low at ff and -40 C most nodes hang on femtoamperes, so the
    # idle operating point needs a 1 GOhm shunt on every node.
    head = deck_head(f"idle exit and gate openings at {rate:g} Gb/s", shunt=1e9)
    if options:
        head = [f"{line} {options}" if line.startswith(".options") else line for line in head]
    rows = head + [
        "vrx vdd_rx 0 {vdd}", f"ven en_src 0 {enable}", "ren en_src en 200",
        "rzq zq_pad vdd_rx 40", "rdq rx_dq 0 40",
        "* sampler inputs apart, as the clock load",
        f"vsamp samp_src 0 {0.474 * vdd + 0.1:.4f}", "rsamp samp_src dq_samp 200",
        f"vref_in ref_src 0 {0.474 * vdd:.4f}", "rref_in ref_src vref 200"]
    rows += gate_rows(plan, vdd) + strobe_pads(plan, vdd)
    rows += [instance("xrx", "rx_part", ports, nets), ""]
    rows += bench.nodeset_lines(idle_state(vdd, zq_code)) + delay_nodesets(0, vdd) + [""]
    rows += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.3g} {plan['stop']:.4e} 0 {step:.3g}", "wrdata wake.dat " + " ".join(PROBES),
             ".endc", ".end"]
    name = f"model_wake_{rate:g}g_{wait * 1e9:.1f}ns_{step * 1e12:g}ps"
    if tail is not None:
        name += "_short"
    folder, _ = run_part(ctx, name, "\n".join(rows) + "\n", part)
    time, waves = measure.read_wrdata(folder / "wake.dat", PROBES)
    return plan, time, waves


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def first_after(edges, t_start, what):
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > t_start]
    if later.size == 0:
        raise ModelError(f"no {what} after {t_start * 1e9:.3f} ns")
    return float(later[0])


def raising_edge(clock, output):
    """0-based index of the clock rise that raised a divider output: the
    last clock rise before it."""
    before = np.count_nonzero(np.asarray(clock, dtype=float) < output)
    if before == 0:
        raise ModelError("a divider output rose before any clock edge")
    return int(before - 1)


def rck_minus_ck4(rck, ck4, period):
    """RCK rise less CK4 rise (s), modulo the CK4 period."""
    if not period > 0:
        raise ModelError(f"CK4 period {period!r} is not a time")
    return float(np.mod(rck - ck4, period))


def opening_timing(time, waves, vdd, t_open, t_close, ui):
    """First edges after one gate opening, in s from the first rising strobe
    crossing at the pads after GATE_EN rises."""
    pads = crossings(time, waves["v(rx_dqst)"] - waves["v(rx_dqsc)"], 0.0)
    pad = first_after(pads, t_open, "rising strobe crossing at the pads")
    if pad > t_close:
        raise ModelError("the strobe did not toggle while GATE_EN was high")
    edges = {name: crossings(time, waves[f"v({net})"], vdd / 2) for name, net in
             (("gck", "gck"), ("rck", "rck"), ("ck", "ck"), ("ck4", "ckr4"))}
    found = {f"{name}_first": first_after(edges[name], t_open, f"{name.upper()} rise") - pad
             for name in edges}
    for output, clock in (("ck4", "ck"), ("rck", "gck")):
        later = edges[clock][edges[clock] > t_open]
        found[f"{output}_edge"] = raising_edge(later, found[f"{output}_first"] + pad)
    found["rck_minus_ck4"] = rck_minus_ck4(found["rck_first"], found["ck4_first"], 8 * ui)
    found["pad"] = pad
    return found


def openings_agree(idle, normal, tolerance):
    """True when an idle-exit opening frames as a normal one: the same GCK
    and CK edges raise the first RCK and CK4, and RCK less CK4 agrees."""
    if idle["rck_edge"] != normal["rck_edge"] or idle["ck4_edge"] != normal["ck4_edge"]:
        return False
    return abs(idle["rck_minus_ck4"] - normal["rck_minus_ck4"]) <= tolerance


# -----------------------------------------------------------------------------
# Idle exit and capture timing
# -----------------------------------------------------------------------------
def idle_exit(ctx, zq_code, rate=10):
    """Idle exit on transistors, the wait one controller clock and doubled
    while the idle-exit opening does not frame as the normal one. Returns
    the idle current (A), the wait used (s after EN) and the timing of both
    openings. Runs once a corner and ZQ code in a process."""
    key = (str(ctx.folder), ctx.corner, zq_code, rate)
    with _RUNS_LOCK:
        if key not in _RUNS:
            _RUNS[key] = wake_runs(ctx, zq_code, rate)
        return _RUNS[key]


def wake_runs(ctx, zq_code, rate, **settings):
    """idle_exit's runs without its cache. `settings` go to wake_deck."""
    wait = CONTROLLER_CLOCK
    for _ in range(WAKE_RUNS):
        plan, time, waves = wake_deck(ctx, zq_code, rate, wait, **settings)
        openings = [opening_timing(time, waves, ctx.vdd, plan["open"][index], plan["close"][index], plan["ui"])
                    for index in range(2)]
        if openings_agree(*openings, OPENING_TOLERANCE):
            break
        wait *= 2
    else:
        raise ModelError(f"the opening {wait / 2 * 1e9:g} ns after EN still frames apart from a normal one "
                         f"at {rate:g} Gb/s")
    idle = (time > plan["en"] / 2) & (time < plan["en"] - 20e-12)
    if not idle.any():
        raise ModelError("no time points before EN rises")
    return dict(current=-float(np.mean(waves["i(vrx)"][idle])), wait=wait,
                idle=openings[0], normal=openings[1])


def capture_timing(ctx, zq_code, rate, found=None):
    """Capture timing at code 0 after a normal opening (EN long high, the
    gate opened in a static preamble), in s from the first rising strobe
    crossing at the pads (DQS_t less DQS_c) after GATE_EN rises:

    ``gck_first``, ``rck_first``, ``ck_first``: first GCK, RCK and CK rises
    (mid-rail) after the opening, CK being the pin's line at code 0.
    ``ck4_first``: first CK4 rise of the pin's rising-sampler divider.
    ``ck4_edge``: 0-based index of the CK rise, counted from the first after
    the opening, that raised that CK4. ``rck_edge``: the same for the GCK
    rise that raised the first RCK.
    ``rck_minus_ck4``: RCK rise less CK4 rise, modulo four strobe periods.

    Later edges follow the strobe period. The reference divider and both of
    the pin's dividers are released by the same RST_DIV. Every rate takes
    the first edges of the 10 Gb/s deck, which agreed with a 5 Gb/s deck
    within 0.1 ps at tt, and only the modulus of RCK less CK4 follows the
    rate. found is the result of idle_exit, when it has been run already."""
    found = idle_exit(ctx, zq_code) if found is None else found
    timing = {key: value for key, value in found["normal"].items() if key != "pad"}
    timing["rck_minus_ck4"] = rck_minus_ck4(timing["rck_first"], timing["ck4_first"], 8e-9 / rate)
    return timing
