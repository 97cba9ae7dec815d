# =============================================================================
# capture.py    Capture distance and word framing decks
# =============================================================================

import argparse
import math
import sys
import types

import numpy as np

from lonar import bench, measure, model, prbs, spice, stimulus, wake
from lonar.decks import deck_head, delay_nodesets, instance, pwl, run_part, slice_nets, slice_part, subckt_ports
from lonar.delay import ZQ_CODE, delay_bound
from lonar.measure import MeasureError
from lonar.model import CONTROLLER_CLOCK, ModelError

# -----------------------------------------------------------------------------
# Deck settings
# -----------------------------------------------------------------------------
RATE         = 10
UI           = 1e-9 / RATE
PERIOD       = 2 * UI                # strobe and CK
NIBBLE       = 4 * PERIOD            # CK4 and RCK
GATE_LEAD    = 0.2e-9                # s, GATE_EN ahead of the first rising strobe edge
STEP         = stimulus.MAX_STEP
EDGE         = stimulus.EDGE
REST         = 0.474                 # of VDD, sampler input rest level and VREF
DATA_SWING   = 0.1                   # V either side of VREF at the sampler input
DATA_MARGIN  = 30e-12                # s, least distance from a sampling instant to a data edge

# capture distances
DISTANCE_WORDS = 3                   # demux words measured from the first whole one
# The second byte is the first one inverted, so that every demux output
# changes at every word whatever bit the code puts on which sampler.
DISTANCE_BYTE  = (1, 0, 1, 1, 0, 0, 1, 0)
DISTANCE_KEEP  = wake.KEEP | {"xdemux_r", "xdemux_f"}
# The demuxes load only the dividers' outputs and move no sampling instant,
# so the clock run that places the data leaves them out.
CLOCK_KEEP     = wake.KEEP
CLOCK_PAIRS    = 2                   # CK and CKB rises that the clock run must give
EDGE_TOLERANCE = 1e-12               # s, data edge from midway between the deck's own instants
MARGIN_LOSS    = 0.1e-12             # s, data margin below that of edges exactly midway
# The step limit sets the distance decks' accuracy. A relative tolerance of
# 1e-2, as in the sweep and chain decks, saves a tenth of the iterations.
DISTANCE_OPTIONS = ".options reltol=1e-2"

# word framing
FRAMING_WORDS  = 3
FRAMING_SEED   = 0x24                # PRBS7 that starts 1, 1
FRAMING_LEAD   = 0.5e-9              # s of static strobe before the first rising edge
FRAMING_TRIAL  = 3                   # strobe periods of the clock run
FRAMING_KEEP   = {"xgate", "xref_div", "xdelay", "xsamp_r", "xsamp_f", "xdiv_r", "xdiv_f",
                  "xdemux_r", "xdemux_f"}
FRAMING_EXPOSE = ("clk", "clkb", "ck", "ckr4", "gck", "dq_samp", "vref")

OUTPUTS = {side: [f"v({side}{bit})" for bit in range(4)] for side in ("qr", "qf")}


# -----------------------------------------------------------------------------
# Known DC state
# -----------------------------------------------------------------------------
def stale_state(vdd):
    """Samplers and demuxes holding 0 everywhere, with CK low and the
    sampler input below VREF. The falling sampler's CK is CKB, high at DC,
    so its StrongARM rests on a low decision. Decks hold these nodes as
    initial conditions, because from nodesets the operating point settled
    with every demux output high."""
    state = {"xrx.qr": 0.0, "xrx.qrb": vdd, "xrx.qf": 0.0, "xrx.qfb": vdd}
    for path in ("xrx.xsamp_r", "xrx.xsamp_f"):
        state |= {f"{path}.hold_q": 0.0, f"{path}.hold_qb": vdd,
                  f"{path}.store_q": 0.0, f"{path}.store_qb": vdd}
    state |= {"xrx.xsamp_r.out_in": vdd, "xrx.xsamp_r.out_ref": vdd,
              "xrx.xsamp_r.set": 0.0, "xrx.xsamp_r.reset": 0.0,
              "xrx.xsamp_f.out_in": vdd, "xrx.xsamp_f.out_ref": 0.0,
              "xrx.xsamp_f.set": 0.0, "xrx.xsamp_f.reset": vdd}
    latches = [(f"first{bit}_store", f"bit{bit}") for bit in range(4)]
    latches += [(f"delay{bit}_store", f"late{bit}") for bit in (2, 3)]
    latches += [(f"out{bit}_store", f"q{bit}") for bit in range(4)]
    for side in ("r", "f"):
        for store, output in latches:
            state |= {f"xrx.xdemux_{side}.{store}": vdd}
            if not output.startswith("q"):
                state |= {f"xrx.xdemux_{side}.{output}": 0.0}
        state |= {f"q{side}{bit}": 0.0 for bit in range(4)}
    return state


def shut_state(vdd):
    """Gate shut and every divider in reset, from the idle state of the
    wake-up deck less its front end and strobe_amp."""
    front = ("xrx.xterm", "xrx.xgain", "xrx.xstrobe", "xrx.clk")
    return {node: value for node, value in wake.idle_state(vdd, 0).items() if not node.startswith(front)}


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def strobe_pads(bits, vdd):
    """Strobe pair from the far-end driver through the strobe line, as in the
    wake-up deck, from bits a UI at a time from t = 0."""
    bits = np.asarray(bits, dtype=int)
    rows = ["vtx vdd_tx 0 {vdd}"]
    for name, pattern in (("dqst", bits), ("dqsc", 1 - bits)):
        rows += [f"vsrc_{name} src_{name} 0 PWL({stimulus.pwl(pattern, UI, vdd)})",
                 f"rsrc_{name} src_{name} d_{name} 50",
                 f"xtx_{name} d_{name} tx_{name} vdd_tx 0 tx_driver",
                 f"xpad_tx_{name} tx_{name} 0 pad", f"xpad_{name} rx_{name} 0 pad"]
    return rows + ["xline_dqs tx_dqst tx_dqsc rx_dqst rx_dqsc 0 line_dqs"]


def data_points(edges, bits, vdd):
    """PWL times and levels of the sampler input: low before the first
    bit, bit k from edges[k] on, each edge centred on its time."""
    low, high = REST * vdd - DATA_SWING, REST * vdd + DATA_SWING
    times, levels, level = [0.0], [low], 0
    for at, bit in zip(edges, bits):
        if bit != level:
            times += [at - EDGE / 2, at + EDGE / 2]
            levels += [high if level else low, high if bit else low]
            level = bit
    return np.array(times), np.array(levels)


def data_rows(times, levels, vdd):
    return ["* sampler input and VREF", f"vsamp samp_src 0 {pwl(times, levels)}", "rsamp samp_src dq_samp 200",
            f"vref_in ref_src 0 {REST * vdd:.4f}", "rref_in ref_src vref 200"]


def gate_rows(t_open, vdd):
    return [f"vgate gate_src 0 {pwl([0, t_open, t_open + 20e-12], [0, 0, vdd])}", "rgate gate_src gate_en 200"]


def run_rows(stop, probes, name, after=(), before=()):
    return [".control", "set wr_singlescale", "set wr_vecnames", *before,
            f"tran {STEP:.3g} {stop:.4e} 0 {STEP:.3g}", f"wrdata {name}.dat " + " ".join(probes), *after,
            ".endc", ".end"]


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def rises(time, wave, vdd, after=-math.inf):
    found = model.crossings(time, wave, vdd / 2)
    return found[found > after]


def falls(time, wave, vdd, after=-math.inf):
    found = model.crossings(time, wave, vdd / 2, rising=False)
    return found[found > after]


def transitions(time, wave, vdd):
    """Mid-rail crossings (s) of a logic output, either way, in time order."""
    time, wave = measure._waveform(time, wave)
    both = [model.crossings(time, wave, vdd / 2, rising) for rising in (True, False)]
    return np.sort(np.concatenate(both))


def nearest_distance(changes, edges):
    """Smallest distance (s) from any change to its nearest clock edge. Every
    change must lie between two edges."""
    changes, edges = np.asarray(changes, dtype=float), np.asarray(edges, dtype=float)
    if changes.size == 0:
        raise MeasureError("no output change to measure")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} clock edges, at least two wanted")
    if changes.min() < edges[0] or changes.max() > edges[-1]:
        raise MeasureError("an output change lies outside the clock edges")
    index = np.clip(np.searchsorted(edges, changes, side="right"), 1, edges.size - 1)
    return float(np.minimum(changes - edges[index - 1], edges[index] - changes).min())


def latest_after(changes, edges):
    """Latest change (s) after the clock edge before it."""
    changes, edges = np.asarray(changes, dtype=float), np.asarray(edges, dtype=float)
    if changes.size == 0 or edges.size == 0:
        raise MeasureError("no output change or no clock edge")
    if changes.min() < edges[0]:
        raise MeasureError("an output change comes before the first clock edge")
    index = np.searchsorted(edges, changes, side="right") - 1
    return float((changes - edges[index]).max())


def whole_word_start(clock, ck4, t_open):
    """CK4 rise (s) that raises the first nibble whose four bits were all
    taken after the opening. clock and ck4 are the rising edges of the
    sampler's clock and of its divider's CK4."""
    clock = np.asarray(clock, dtype=float)
    ck4 = np.asarray(ck4, dtype=float)
    clock, ck4 = clock[clock > t_open], ck4[ck4 > t_open]
    if ck4.size == 0:
        raise MeasureError("CK4 does not rise after the opening")
    try:
        first = wake.raising_edge(clock, ck4[0])
    except ModelError as error:
        raise MeasureError(str(error)) from None
    skip = max(0, math.ceil((3 - first) / 4))
    if ck4.size <= skip:
        raise MeasureError("the run ends before the first whole nibble")
    return float(ck4[skip])


def capture_distances(time, waves, vdd, t_open):
    """Distance (s) from the nearest QR and the nearest QF change to the
    rising and the falling RCK edges, over every output bit and every change
    from the first whole word on, and each side's latest change after an
    RCK rise."""
    rck_rises = rises(time, waves["v(rck)"], vdd, t_open)
    rck_falls = falls(time, waves["v(rck)"], vdd, t_open)
    if rck_rises.size < 2 or rck_falls.size < 2:
        raise MeasureError("RCK has fewer than two rising or falling edges after the opening")
    stop = min(rck_rises[-1], rck_falls[-1])
    out = {}
    for side, clock, ck4 in (("qr", "v(ck)", "v(ckr4)"), ("qf", "v(xrx.ckb)", "v(xrx.ckf4)")):
        start = whole_word_start(rises(time, waves[clock], vdd), rises(time, waves[ck4], vdd), t_open)
        changes = []
        for bit, name in enumerate(OUTPUTS[side]):
            found = transitions(time, waves[name], vdd)
            found = found[(found > start) & (found < stop)]
            if found.size == 0:
                raise MeasureError(f"{side.upper()}{bit} does not change from the first whole word on")
            changes.append(found)
        changes = np.concatenate(changes)
        out[f"{side}_rise"] = nearest_distance(changes, rck_rises)
        out[f"{side}_fall"] = nearest_distance(changes, rck_falls)
        out[f"{side}_latest"] = latest_after(changes, rck_rises)
    return out


def nibbles_at(time, outputs, instants, vdd):
    """Nibble (bit i is Qi) read from the four outputs Q0 to Q3 at each instant."""
    instants = np.asarray(instants, dtype=float)
    if len(outputs) != 4:
        raise MeasureError(f"{len(outputs)} demux outputs, four wanted")
    time = np.asarray(time, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an RCK edge lies outside the run")
    nibbles = np.zeros(instants.size, dtype=int)
    for bit, wave in enumerate(outputs):
        _, wave = measure._waveform(time, wave)
        nibbles |= (np.interp(instants, time, wave) > vdd / 2).astype(int) << bit
    return nibbles


def gearbox_words(qr, qf, count):
    """16-bit words that the gearbox forms from the nibbles taken at
    successive RCK rises from the first after reset: bit 2i of a capture is
    QR.Qi and bit 2i+1 is QF.Qi, and the earlier capture of a pair is the
    low byte."""
    qr, qf = [int(value) for value in qr], [int(value) for value in qf]
    if len(qr) != len(qf) or len(qr) < 2 * count:
        raise MeasureError(f"{len(qr)} QR and {len(qf)} QF captures for {count} words")
    words = []
    for index in range(count):
        word = 0
        for half in range(2):
            rising, falling = qr[2 * index + half], qf[2 * index + half]
            for slot in range(4):
                word |= ((rising >> slot) & 1) << (8 * half + 2 * slot)
                word |= ((falling >> slot) & 1) << (8 * half + 2 * slot + 1)
        words.append(word)
    return words


def model_words(edges, bits, ck4_edge, rck, count, stale=0):
    """Words that the model's framing gives for one pin: each sampler's
    nibbles at the RCK rises (edges and bits a pair of rising and falling),
    in the gearbox's bit order."""
    taken = [model.sampler_capture(np.asarray(edges[side], dtype=float), np.asarray(bits[side], dtype=int),
                                   ck4_edge, model.DEMUX_DELAY, np.asarray(rck, dtype=float), stale)[0]
             for side in range(2)]
    ordered = model.ordered_bits(types.SimpleNamespace(qr=[taken[0]], qf=[taken[1]]), 0)
    if ordered.size < 16 * count:
        raise MeasureError(f"the model frames {ordered.size} bits, {16 * count} wanted")
    return [int(sum(int(bit) << slot for slot, bit in enumerate(ordered[16 * index:16 * index + 16])))
            for index in range(count)]


def mismatches(words, expected):
    if len(words) != len(expected):
        raise MeasureError(f"{len(words)} words against {len(expected)}")
    return sum(bin(int(a) ^ int(b)).count("1") for a, b in zip(words, expected))


def interleave(rising, falling):
    """Sampling instants in time order, rising first: R0, F0, R1, F1, ..."""
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    count = min(rising.size, falling.size)
    if count == 0 or np.any(falling[:count] <= rising[:count]):
        raise MeasureError("the falling sampler's clock does not follow the rising one's")
    if count > 1 and np.any(rising[1:count] <= falling[:count - 1]):
        raise MeasureError("the rising sampler's clock does not follow the falling one's")
    return np.ravel(np.column_stack((rising[:count], falling[:count])))


def sampler_clocks(time, waves, vdd, t_open):
    """CK rises after the opening and CKB rises after the first of them (s)."""
    ck = rises(time, waves["v(ck)"], vdd, t_open)
    ckb = rises(time, waves["v(xrx.ckb)"], vdd, ck[0] if ck.size else math.inf)
    if ck.size == 0 or ckb.size == 0:
        raise MeasureError("CK or CKB does not rise after the opening")
    return ck, ckb


def midway_edges(instants):
    """Data edges (s) half a UI ahead of the first sampling instant and
    midway between successive ones, so that bit k is taken at instant k."""
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise MeasureError("sampling instants must be at least two, in time order")
    return np.concatenate(([instants[0] - UI / 2], (instants[:-1] + instants[1:]) / 2))


def data_margin(instants, edges):
    """Smallest distance (s) from a sampling instant to a data edge."""
    instants, edges = np.asarray(instants, dtype=float), np.asarray(edges, dtype=float)
    if instants.size == 0 or edges.size == 0:
        raise MeasureError("no sampling instant or no data edge")
    return float(np.abs(instants[:, None] - edges[None, :]).min())


# -----------------------------------------------------------------------------
# Capture distance deck
# -----------------------------------------------------------------------------
def distance_plan(code):
    """Times (s): EN, GATE_EN, the first rising strobe edge, the end of the
    clock run and the end, which leaves the words to measure and an RCK
    edge after the last."""
    first = UI * math.ceil((wake.EN_AT + CONTROLLER_CLOCK + GATE_LEAD) / UI - 1e-9)
    # nibble 1 reaches the outputs a strobe period after the fifth CK edge
    latency = 150e-12 + delay_bound(code)
    clocks = first + latency + (CLOCK_PAIRS + 1) * PERIOD
    stop = first + latency + (6 + 4 * DISTANCE_WORDS) * PERIOD + 100e-12
    return dict(en=wake.EN_AT, open=first - GATE_LEAD, first=first, clocks=clocks, stop=stop)


def distance_pattern(count):
    byte = np.asarray(DISTANCE_BYTE, dtype=int)
    return np.resize(np.concatenate((byte, 1 - byte)), count)


def aligned_edges(plan):
    """Data edges (s) on the far-end strobe edges, one a UI from the first."""
    return plan["first"] + UI * np.arange(int(math.ceil((plan["stop"] - plan["first"]) / UI)) + 1)


def kept_nodes(state, keep):
    """Nodes of a state that lie outside the lane top's instances, or in a
    kept one."""
    return {node: value for node, value in state.items()
            if not node.startswith("xrx.x") or node.split(".")[1] in keep}


def distance_deck(ctx, code, edges, name, zq_code=ZQ_CODE, stop=None, keep=DISTANCE_KEEP, state=None, after=(),
                  before=()):
    """Strobe path, gate, reference divider, the pin's line at a code, its
    samplers, dividers and demuxes, from idle: EN rises, the wake-up wait
    passes with the gate shut, and the gate opens in the static strobe.
    Data bit k reaches the sampler input at edges[k]. The run ends at `stop`
    (the plan's end by default), `keep` names the instances and `state`
    gives the node voltages of the idle operating point. Returns the plan,
    time points and waves."""
    vdd = ctx.vdd
    plan = distance_plan(code)
    part = slice_part(keep=keep, expose=wake.EXPOSE)
    ports = subckt_ports(part, "rx_part")
    nets = slice_nets(zq_code, code, {name: name for name in wake.EXPOSE})
    first_bit = int(round(plan["first"] / UI))
    count = int(math.ceil(plan["stop"] / UI)) + 2
    strobe = np.zeros(count, dtype=int)
    strobe[first_bit::2] = 1
    times, levels = data_points(edges, distance_pattern(len(edges)), vdd)

    enable = pwl([0, plan["en"] - 10e-12, plan["en"] + 10e-12], [0, 0, vdd])
    # as in the wake-up deck, the idle operating point needs a 1 GOhm shunt
    rows = deck_head(f"capture distances at code {code}", shunt=1e9) + [
        "vrx vdd_rx 0 {vdd}", f"ven en_src 0 {enable}", "ren en_src en 200",
        "rzq zq_pad vdd_rx 40", "rdq rx_dq 0 40", DISTANCE_OPTIONS]
    rows += data_rows(times, levels, vdd) + gate_rows(plan["open"], vdd) + strobe_pads(strobe, vdd)
    rows += [instance("xrx", "rx_part", ports, nets), ""]

    # From the idle state of code 0 the operating point takes a few Newton
    # steps, against about 20 CPU seconds of gmin stepping from the known
    # nodes alone. The line's own nodes follow the code.
    if state:
        idle = {node: value for node, value in state.items() if not node.startswith("xrx.xdelay.")}
        rows += bench.nodeset_lines(kept_nodes(idle, keep)) + delay_nodesets(code, vdd)
    else:
        rows += bench.nodeset_lines(wake.idle_state(vdd, zq_code)) + delay_nodesets(code, vdd)

    # The samplers' own nodes are left to the operating point. Held with the
    # demuxes, they left the deck at ff and code 0 without one.
    held = {node: value for node, value in stale_state(vdd).items() if ".xsamp_" not in node}
    rows += bench.initial_conditions(bench.nodeset_lines(kept_nodes(held, keep))) + [""]
    probes = ["v(rck)", "v(ck)", "v(xrx.ckb)", "v(ckr4)", "v(xrx.ckf4)"]
    if {"xdemux_r", "xdemux_f"} <= set(keep):
        probes += OUTPUTS["qr"] + OUTPUTS["qf"]
    rows += run_rows(plan["stop"] if stop is None else stop, probes, "capture", after, before)
    folder, _ = run_part(ctx, name, "\n".join(rows) + "\n", part)
    time, waves = measure.read_wrdata(folder / "capture.dat", probes)
    return plan, time, waves


def idle_run(ctx):
    """Idle operating point of the capture deck at code 0, written as node
    voltages to capture_idle/idle.ic for the nodesets of every capture deck
    at the corner. Returns the file."""
    distance_deck(ctx, 0, [], "capture_idle", stop=STEP, after=["wrnodev idle.ic"])
    path = ctx.folder / "capture_idle" / "idle.ic"
    bench.read_state(path)
    return path


def predicted_instants(ck, ckb, stop):
    """Sampling instants (s) up to stop from the first CK and CKB rises of a
    clock run, each side carried on at the strobe period from its last
    rise."""
    count = min(len(ck), len(ckb))
    if count < CLOCK_PAIRS:
        raise MeasureError(f"the clock run gave {count} CK and CKB rises, {CLOCK_PAIRS} wanted")
    sides = []
    for found in (np.asarray(ck[:count], dtype=float), np.asarray(ckb[:count], dtype=float)):
        later = found[-1] + PERIOD * np.arange(1, max(1, int(math.ceil((stop - found[-1]) / PERIOD))) + 1)
        sides.append(np.concatenate((found, later)))
    return interleave(*sides)


def placed_well(edges, instants):
    """Whether every data edge lies within EDGE_TOLERANCE of midway between
    the run's own sampling instants, and the margin within MARGIN_LOSS of
    that of exact placement. The data needs an edge for every instant."""
    edges, midway = np.asarray(edges, dtype=float), midway_edges(instants)
    if edges.size < midway.size:
        return False
    error = float(np.abs(edges[:midway.size] - midway).max())
    loss = data_margin(instants, midway) - data_margin(instants, edges)
    return error <= EDGE_TOLERANCE and loss <= MARGIN_LOSS


def distance_run(ctx, code, state=None):
    """Capture distances (s) at a code and the data margin of the run. A
    clock run without the demuxes gives the first sampling instants, and
    the later ones follow at the strobe period. The data runs edge-aligned
    with the strobe at the far end where every instant then lies
    DATA_MARGIN or more from a data edge, and otherwise with each data edge
    midway between the instants. The deck's own instants must bear that
    choice out, or it runs once more: with the data aligned where they would
    leave the margin, and with the edges midway between them where a placed
    edge lies off."""
    plan = distance_plan(code)
    aligned = aligned_edges(plan)

    # Clock run, which stops once CKB has risen twice: CKF4 rises at the
    # first CKB rise after the opening and CKF2 falls at the second.
    half = f"{ctx.vdd / 2:.4f}"
    halt = [f"stop when v(xrx.ckf4) > {half} when v(xrx.ckf2) < {half}"]
    _, time, waves = distance_deck(ctx, code, [], f"capture_code_{code}_clocks", stop=plan["clocks"],
                                   keep=CLOCK_KEEP, state=state, before=halt)
    predicted = predicted_instants(*sampler_clocks(time, waves, ctx.vdd, plan["open"]), plan["stop"] + PERIOD)
    edges = aligned if data_margin(predicted, aligned) >= DATA_MARGIN else midway_edges(predicted)

    # whole deck, at most three runs
    name, aligned_tried = f"capture_code_{code}", edges is aligned
    for _ in range(3):
        plan, time, waves = distance_deck(ctx, code, edges, name, state=state)
        instants = interleave(*sampler_clocks(time, waves, ctx.vdd, plan["open"]))
        if edges is aligned:
            if data_margin(instants, aligned) >= DATA_MARGIN:
                break
            edges, name = midway_edges(instants), f"capture_code_{code}_placed"
        elif data_margin(instants, aligned) >= DATA_MARGIN and not aligned_tried:
            edges, name = aligned, f"capture_code_{code}_aligned"
        elif placed_well(edges, instants):
            break
        else:
            edges, name = midway_edges(instants), f"capture_code_{code}_placed"
        aligned_tried |= edges is aligned
    else:
        raise MeasureError(f"code {code}: the sampling instants moved with each placement of the data")
    margin = data_margin(instants, edges)
    if margin < DATA_MARGIN:
        raise MeasureError(f"code {code}: a sampling instant lies {margin * 1e12:.1f} ps from a data edge")
    return capture_distances(time, waves, ctx.vdd, plan["open"]) | {"data_margin": margin}


# -----------------------------------------------------------------------------
# Framing deck
# -----------------------------------------------------------------------------
def framing_deck(ctx, stop, edges, bits, name):
    """Gate, reference divider, the line at code 0, samplers, dividers and
    demuxes from reset, the gate's strobe inputs driven as strobe_amp drives
    them: static low, GATE_EN raised, then toggling from FRAMING_LEAD."""
    vdd = ctx.vdd
    part = slice_part(keep=FRAMING_KEEP, expose=FRAMING_EXPOSE)
    ports = subckt_ports(part, "rx_part")
    nets = slice_nets(0, 0, {name: name for name in FRAMING_EXPOSE})
    times, levels = data_points(edges, bits, vdd)
    periods = int(math.ceil((stop - FRAMING_LEAD) / PERIOD)) + 1
    clock_times, clock_levels = [0.0], [0.0]
    for index in range(periods):
        rise = FRAMING_LEAD + index * PERIOD - EDGE / 2
        fall = rise + UI
        clock_times += [rise, rise + EDGE, fall, fall + EDGE]
        clock_levels += [0.0, vdd, vdd, 0.0]
    clock_times, clock_levels = np.array(clock_times), np.array(clock_levels)
    rows = deck_head("word framing from reset") + [
        "vrx vdd_rx 0 {vdd}",
        f"vclk clk_src 0 {pwl(clock_times, clock_levels)}", "rclk clk_src clk 50",
        f"vclkb clkb_src 0 {pwl(clock_times, vdd - clock_levels)}", "rclkb clkb_src clkb 50"]
    rows += data_rows(times, levels, vdd) + gate_rows(FRAMING_LEAD - GATE_LEAD, vdd)
    rows += [instance("xrx", "rx_part", ports, nets), ""]
    rows += bench.nodeset_lines(shut_state(vdd) | {"clk": 0.0, "clkb": vdd}) + delay_nodesets(0, vdd)
    rows += bench.initial_conditions(bench.nodeset_lines(stale_state(vdd))) + [""]
    probes = ["v(rck)", "v(xrx.rst_div)", "v(ck)", "v(xrx.ckb)", "v(ckr4)"] + OUTPUTS["qr"] + OUTPUTS["qf"]
    rows += run_rows(stop, probes, "framing")
    folder, _ = run_part(ctx, name, "\n".join(rows) + "\n", part)
    return measure.read_wrdata(folder / "framing.dat", probes)


def framing_run(ctx):
    """Words of the transistor deck and of the model's framing, both from the
    same data and the clock edges of the deck. A clock run first gives the
    sampling instants, so that the data edges can be placed midway between
    them."""
    vdd = ctx.vdd
    t_open = FRAMING_LEAD - GATE_LEAD
    stop = FRAMING_LEAD + (2 * FRAMING_WORDS - 1) * NIBBLE + 200e-12

    # clock run, data low
    trial = FRAMING_LEAD + FRAMING_TRIAL * PERIOD + 150e-12
    time, waves = framing_deck(ctx, trial, [], [], "framing_clocks")
    ck, ckb = sampler_clocks(time, waves, vdd, t_open)
    if ck.size < FRAMING_TRIAL or ckb.size < FRAMING_TRIAL - 1:
        raise MeasureError("the clock run gave too few CK and CKB edges")
    periods = np.arange(int(math.ceil(stop / PERIOD)) + 2)
    phase_r = float(np.median(ck[1:FRAMING_TRIAL] - np.arange(1, FRAMING_TRIAL) * PERIOD))
    phase_f = float(np.median(ckb[:FRAMING_TRIAL - 1] - np.arange(FRAMING_TRIAL - 1) * PERIOD))
    data_edges = midway_edges(interleave(phase_r + periods * PERIOD, phase_f + periods * PERIOD))
    bits = prbs.prbs7(data_edges.size, seed=FRAMING_SEED).astype(int)

    # framing run
    time, waves = framing_deck(ctx, stop, data_edges, bits, "framing")
    ck, ckb = sampler_clocks(time, waves, vdd, t_open)
    instants = interleave(ck, ckb)
    margin = data_margin(instants, data_edges)
    if margin < DATA_MARGIN:
        raise MeasureError(f"a sampling instant lies {margin * 1e12:.1f} ps from a data edge")
    times, levels = data_points(data_edges, bits, vdd)
    decided = (np.interp(instants, times, levels) > REST * vdd).astype(int)

    released = falls(time, waves["v(xrx.rst_div)"], vdd, t_open)
    if released.size == 0:
        raise MeasureError("RST_DIV does not fall after GATE_EN rises")
    rck = rises(time, waves["v(rck)"], vdd, released[0])[:2 * FRAMING_WORDS]
    if rck.size < 2 * FRAMING_WORDS:
        raise MeasureError(f"{rck.size} RCK rises after reset, {2 * FRAMING_WORDS} wanted")
    start = np.searchsorted(time, t_open)
    for name in OUTPUTS["qr"] + OUTPUTS["qf"]:
        if waves[name][start] > vdd / 2:
            raise MeasureError(f"{name} is high before the opening, so the demux did not start from 0")

    qr = nibbles_at(time, [waves[name] for name in OUTPUTS["qr"]], rck, vdd)
    qf = nibbles_at(time, [waves[name] for name in OUTPUTS["qf"]], rck, vdd)
    words = gearbox_words(qr, qf, FRAMING_WORDS)
    ck4 = rises(time, waves["v(ckr4)"], vdd, t_open)
    if ck4.size == 0:
        raise MeasureError("CK4 does not rise after the opening")
    try:
        ck4_edge = wake.raising_edge(ck, ck4[0])
    except ModelError as error:
        raise MeasureError(str(error)) from None
    count = instants.size // 2
    expected = model_words((ck[:count], ckb[:count]), (decided[0::2], decided[1::2]), ck4_edge, rck,
                           FRAMING_WORDS)
    out = {f"framing_word_{index}": word for index, word in enumerate(words)}
    out |= {f"framing_model_word_{index}": word for index, word in enumerate(expected)}
    out["framing_mismatches"] = mismatches(words, expected)
    out["framing_ck4_edge"] = ck4_edge
    out["framing_data_margin_ps"] = margin * 1e12
    return out


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lonar.capture")
    parser.add_argument("deck", choices=("distance", "framing", "idle"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--folder")
    parser.add_argument("--state", help="idle state of the capture deck, from the idle deck")
    args = parser.parse_args(argv)
    try:
        ctx = bench.Context(args.corner, args.folder, name="capture")
        if args.deck == "distance":
            state = bench.read_state(args.state) if args.state else None
            found = distance_run(ctx, args.code, state)
            out = {f"{key}_ps": value * 1e12 for key, value in found.items()}
        elif args.deck == "idle":
            idle_run(ctx)
            out = {}
        else:
            out = framing_run(ctx)
    except (bench.BenchError, MeasureError, ModelError, spice.SpiceError, OSError, ValueError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_minutes = {bench.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
