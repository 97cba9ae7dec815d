# =============================================================================
# lane.py    Transistor lane bench: codes, PRBS run, compare
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lonar import bench, characterise, delay, measure, model, spice, zq
from lonar.stimulus import (GATE_OPEN_UI, LEAD_WORDS, MAX_DELAY, MAX_STEP, PREAMBLE_UI,
                            bit_pattern, prbs_count, pwl)

ROOT = spice.ROOT
CELLS = ["tx_driver", "fe_term", "fe_gain", "vref_replica", "zq_replica",
         "zq_comparator", "strobe_amp", "preamble_gate", "delay_line",
         "sampler", "divider", "demux"]

# time order of the demux outputs, earliest bit first
DEMUX_ORDER = ["Q0", "Q1", "Q2", "Q3"]
# fe_term inverts and fe_gain inverts once more
DATA_INVERTED = False

MAX_LAG = 128            # bits between the first sent and the first recovered
RETRY_STEP = 1e-12       # step of a second try when ngspice stops on its time step
SEND_RELTOL = 1e-2       # relative tolerance of a sending run


# -----------------------------------------------------------------------------
# Run context
# -----------------------------------------------------------------------------
class Context(bench.Context):
    def __init__(self, args):
        super().__init__(args.corner, args.folder, "lane")
        self.standins = args.standins
        self.rate = args.rate
        self.ui = 1.0 / (args.rate * 1e9)
        self.bits = args.bits
        if self.standins:
            real = [name for name in args.real.split(",") if name]
            self.cells = standin_netlist(self.folder, real)


def standin_netlist(folder, real):
    """Stand-ins for every block but those named, which are the cells."""
    kept, skip = [], False
    for line in (ROOT / "benches/standins.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in real:
            skip = True
        if not skip:
            kept.append(line)
        if words[:1] == [".ends"] and skip:
            skip = False
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standins.sp").write_text("\n".join(kept) + "\n")
    return f'.include "{folder / "standins.sp"}"\n' + spice.cell_includes(real)


need = bench.need


# -----------------------------------------------------------------------------
# Codes from block runs
# -----------------------------------------------------------------------------
def pick_zq_code(nodes, tap):
    """Lowest code whose replica node lies below the tap, and whether it is in range."""
    below = [code for code, node in enumerate(nodes) if node < tap]
    if not below:
        return len(nodes) - 1, False
    return below[0], below[0] > 0


def zq_code(ctx):
    nodes, tap = zq.node_table(ctx)
    if len(nodes) != 32:
        raise bench.BenchError(f"lane: the ZQ node table holds {len(nodes)} codes, not 32")
    code, in_range = pick_zq_code(nodes, tap)
    return code, tap, in_range


def bisect_code(delay_of, wanted, codes=128):
    """Code whose added delay lies nearest the wanted one, on a monotonic line.
    Each step guesses by interpolation, and bisects instead whenever the last
    guess did not halve the interval, so that it takes at most twice the runs
    of a plain bisection."""
    base = delay_of(0)
    if wanted <= 0:
        return 0
    if delay_of(codes - 1) - base <= wanted:
        return codes - 1

    # added(low) <= wanted < added(high)
    low, high = 0, codes - 1
    interpolate = True
    while high - low > 1:
        below, above = delay_of(low) - base, delay_of(high) - base
        if interpolate and above > below:
            middle = low + int(round((wanted - below) / (above - below) * (high - low)))
            middle = min(max(middle, low + 1), high - 1)
        else:
            middle = (low + high) // 2
        width = high - low
        if delay_of(middle) - base <= wanted:
            low = middle
        else:
            high = middle
        interpolate = 2 * (high - low) <= width
    below, above = delay_of(low) - base, delay_of(high) - base
    return low if wanted - below <= above - wanted else high


def line_delay(ctx):
    """Delay of the line at one code (s), from benches/delay_line.sp, each code run once."""
    cache = {}

    def delay_of(code):
        if code not in cache:
            figures = ctx.block("delay_line.sp", f"delay_{code}", f".param code={code}\n")
            cache[code] = need(figures, "delay_ps", "delay_line.sp") * 1e-12
        return cache[code]
    return delay_of


# -----------------------------------------------------------------------------
# Lane deck
# -----------------------------------------------------------------------------
def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def lane_deck(ctx, count, zq, delay_code, title, op_only=False, state=None, power_up=False,
              step=MAX_STEP):
    # A sending run holds every source at its first level through the power-up
    # time before the first bit, because a run started with uic gives the
    # front end's enable nets a kick that takes nanoseconds to settle.
    hold = 0.0 if power_up or op_only else POWER_UP
    start = hold + PREAMBLE_UI * ctx.ui
    stop = start + count * ctx.ui
    victim, aggressor_a, aggressor_b, strobe = bit_pattern(ctx.ui, count)
    vdd = ctx.vdd
    lines = [f"* LONAR lane {ctx.corner}: {title}",
             ".include corner.inc", ".include cells.inc",
             f'.include "{ROOT / "benches/channel.sp"}"',
             f'.include "{ROOT / "cells/rx_slice.sp"}"', ""]
    if ctx.standins:
        lines += [f".param standin_delay={20e-12 + 2e-12 * delay_code:.4e}", ""]
    lines += [
             "* supplies: receiver and far end",
             "vrx vdd_rx 0 {vdd}", "vtx vdd_tx 0 {vdd}", ""]

    # far-end drivers
    sources = [("dq", victim), ("na", aggressor_a), ("nb", aggressor_b),
               ("dqst", strobe), ("dqsc", [1 - b for b in strobe])]
    for name, bits in sources:
        wave = f"{vdd * bits[0]:.4f}" if power_up else f"PWL({pwl(bits, ctx.ui, vdd, hold)})"
        lines += [f"vsrc_{name} src_{name} 0 {wave}",
                  f"rsrc_{name} src_{name} d_{name} 50",
                  f"xtx_{name} d_{name} tx_{name} vdd_tx 0 tx_driver"]

    # pads and channel
    for name, _ in sources:
        lines += [f"xpad_tx_{name} tx_{name} 0 pad", f"xpad_rx_{name} rx_{name} 0 pad"]
    lines += ["xline_dq tx_na tx_dq tx_nb rx_na rx_dq rx_nb 0 line_dq",
              "xline_dqs tx_dqst tx_dqsc rx_dqst rx_dqsc 0 line_dqs",
              "* neighbours end in their own termination and gain stage at the lane's code,",
              "* on a supply of their own so that the energy is one slice's",
              "vnb vdd_nb 0 {vdd}"]
    for name in ("na", "nb"):
        lines += [f"xterm_{name} rx_{name} term_{name} en zq4 zq3 zq2 zq1 zq0 vdd_nb 0 fe_term",
                  f"xgain_{name} term_{name} samp_{name} en vdd_nb 0 fe_gain",
                  f"cw_term_{name} term_{name} 0 {{cwire*cscale}}",
                  f"cw_samp_{name} samp_{name} 0 {{2*cwire*cscale}}"]
    lines.append("")

    # static controls
    for bit, value in zip(range(4, -1, -1), code_bits(zq, 5)):
        lines.append(f"vzq{bit} zq{bit} 0 {vdd * value}")
    for bit, value in zip(range(6, -1, -1), code_bits(delay_code, 7)):
        lines.append(f"vcode{bit} code{bit} 0 {vdd * value}")
    gate_at = hold + GATE_OPEN_UI * ctx.ui
    lines += ["ven en 0 {vdd}", "vzq_en zq_en 0 0", "vzq_ck zq_ck 0 0",
              "vgate src_gate 0 0" if power_up else
              f"vgate src_gate 0 PWL(0 0 {gate_at:.4e} 0 {gate_at + 30e-12:.4e} {vdd})",
              "rgate src_gate gate_en 200",
              "rzq zq_pad vdd_rx 40", ""]

    # receiver
    lines += ["xrx rx_dq rx_dqst rx_dqsc zq_pad zq4 zq3 zq2 zq1 zq0",
              "+ code6 code5 code4 code3 code2 code1 code0 en zq_en zq_ck gate_en zq_out",
              "+ qr3 qr2 qr1 qr0 qf3 qf2 qf1 qf0 rck vdd_rx 0 rx_slice", ""]

    # KLU finds the lane's operating point where the default solver needs
    # minutes. The operating-point check switches gmin and source stepping off
    # to see whether plain Newton iterations from the nodesets converge.
    known = nodesets(ctx, delay_code, zq)
    if power_up:
        lines += bench.initial_conditions(known)
        lines += [".options klu rshunt=1e12", ".control", "set filetype=ascii",
                  f"tran 1p {POWER_UP:.4e} {POWER_UP - 10e-12:.4e} 1p uic",
                  "write power_up.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n", start, victim
    # A 1 TOhm shunt on every node gives the far-end driver's output a DC
    # path while both its devices are off in the first time step.
    options = ".options klu rshunt=1e12"
    if op_only:
        lines += known + (bench.nodeset_lines(state) + [""] if state else [])
        lines += [options + " gminsteps=0 srcsteps=0", ".control"]
    elif ctx.standins:
        lines += known + [options, ".control"]
    else:
        # The run starts from rest (uic) rather than from an operating point,
        # which ngspice does not find at ff and -40 C. The enable nets and the
        # delay line start at their known state, and the rest settles while
        # the sources hold.
        lines += bench.initial_conditions(known) + [""]
        lines += [options + f" reltol={SEND_RELTOL:g}", ".control"]
    if op_only:
        lines += ["op", "let op_vref = v(xrx.vref)", "let op_dq_samp = v(xrx.dq_samp)",
                  "print op_vref op_dq_samp", ".endc", ".end"]
        return "\n".join(lines) + "\n", start, victim
    probes = PROBES
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"tran {step:.3g} {stop:.4e} 0 {step:.3g}" + ("" if ctx.standins else " uic"),
              "wrdata lane.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", start, victim


def nodesets(ctx, delay_code, zq):
    """Known DC state of the lane before the gate opens: the delay line's
    nodes at the code, from the delay bench's own rule, and the enable nets
    of every front-end cell at the ZQ code."""
    if ctx.standins:
        return []
    state = bench.front_end_state(FRONT_END, ctx.vdd, zq)
    state |= bench.front_end_state(ZQ_PATH, ctx.vdd, zq, enabled=False)
    return delay.nodesets(path="xrx.xdelay", code=delay_code, vdd=ctx.vdd) + bench.nodeset_lines(state) + [""]


FRONT_END = {"term": ("xrx.xterm_dq", "xrx.xterm_dqst", "xrx.xterm_dqsc", "xterm_na", "xterm_nb"),
             "gain": ("xrx.xgain_dq", "xrx.xgain_dqst", "xrx.xgain_dqsc", "xgain_na", "xgain_nb", "xrx.xvref")}
ZQ_PATH = {"term": ("xrx.xzq_rep.xterm",), "gain": ("xrx.xzq_rep.xgain",)}


# A run starts every node at 0 V with the supplies on and the sources at
# their first level, and holds them this long for VREF and the front end to
# settle near their DC state. VREF needs 2.3 ns to settle within 1 mV at ss,
# and the first compared bit comes 0.8 ns after the hold.
POWER_UP = 2.2e-9


def power_up_state(ctx, zq):
    """Node voltages of the lane at the end of a power-up transient with the
    gate shut, as nodesets for the operating-point check."""
    folder = ctx.run_folder("power_up")
    deck, _, _ = lane_deck(ctx, 8, zq, 0, "power up", power_up=True)
    spice.run(deck, folder, "power_up", timeout=1800)
    return read_last_point(folder / "power_up.raw")


def read_last_point(path):
    """Voltage of every circuit node at the last point of an ascii raw file."""
    text = Path(path).read_text()
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise bench.BenchError(f"{path}: no Values section")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[-1], re.M)
    count = len(names)
    numbers = body.split()
    # each point is its index followed by one value per variable
    if count == 0 or len(numbers) % (count + 1):
        raise bench.BenchError(f"{path}: {len(numbers)} numbers for {count} variables")
    last = [float(value) for value in numbers[-count:]]
    state = {}
    for (name, kind), value in zip(names, last):
        # the raw file names a node voltage as v(node)
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind != "voltage" or node is None:
            continue
        node = node.group(1)
        if "#" not in node and not node.startswith("xrx.xdelay."):
            state[node] = value
    if not state:
        raise bench.BenchError(f"{path}: no node voltages")
    return state


# Log lines of an operating point that did not come from plain iterations
_STEPPING = ("gmin stepping", "source stepping", "transient op", "gillespie")


def op_check(ctx, zq, delay_code, state):
    """1 where the whole lane deck's operating point at a code comes from
    plain Newton iterations, 0 where it fails or needs a fallback."""
    name = f"op_code_{delay_code}"
    folder = ctx.run_folder(name)
    deck, _, _ = lane_deck(ctx, 8, zq, delay_code, name, op_only=True, state=state)
    try:
        log = spice.run(deck, folder, name, timeout=1800)
    except spice.SpiceError:
        return 0
    if any(word in log.lower() for word in _STEPPING):
        return 0
    return int("op_vref" in spice.values(log))


PROBES = ["v(xrx.dq_samp)", "v(xrx.vref)", "v(xrx.ck)", "v(xrx.ckb)", "v(xrx.gck)", "i(vrx)",
          "v(rx_dq)", "v(rx_dqst)", "v(rx_dqsc)"]
PROBES += [f"v(qr{b})" for b in range(3, -1, -1)] + [f"v(qf{b})" for b in range(3, -1, -1)]


def run_lane(ctx, name, count, zq, delay_code):
    """A sending run at MAX_STEP, run again at RETRY_STEP if ngspice stops on
    a time step too small; the step used is returned with the waves."""
    folder = ctx.run_folder(name)
    for step in (MAX_STEP, RETRY_STEP):
        deck, start, victim = lane_deck(ctx, count, zq, delay_code, name, step=step)
        try:
            spice.run(deck, folder, name, timeout=3600)
            break
        except spice.SpiceError as error:
            if step == RETRY_STEP or "Timestep too small" not in str(error):
                raise
            print(f"lane: {error}; run again at a {RETRY_STEP * 1e12:g} ps step", file=sys.stderr)
    time, waves = measure.read_wrdata(folder / "lane.dat", PROBES)
    return time, waves, start, victim, step


# -----------------------------------------------------------------------------
# Figures from one run
# -----------------------------------------------------------------------------
def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def crossings(time, wave, level):
    side = wave > level
    index = np.nonzero(side[:-1] != side[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def capture_phase(edges, period):
    """Phase (s) within a period farthest from every edge, and that distance (s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no output edges to place a capture phase against")
    folded = np.sort(np.mod(edges, period))
    gaps = np.diff(np.concatenate([folded, [folded[0] + period]]))
    widest = int(np.argmax(gaps))
    return float(np.mod(folded[widest] + gaps[widest] / 2, period)), float(gaps[widest] / 2)


def recover_bits(ctx, time, waves, start):
    """Demux outputs sampled once a word at the phase farthest from their edges."""
    word = 8 * ctx.ui
    level = ctx.vdd / 2
    outputs = [f"v(qr{b})" for b in range(3, -1, -1)] + [f"v(qf{b})" for b in range(3, -1, -1)]
    first = start + LEAD_WORDS * word
    edges = np.concatenate([crossings(time, waves[name], level) for name in outputs])
    edges = edges[edges > first]
    if edges.size == 0:
        raise SystemExit("lane: the demux outputs never toggle after the gate opens")
    phase, margin = capture_phase(edges, word)
    instants = first - np.mod(first, word) + phase + word * np.arange(1, int((time[-1] - first) / word) + 1)
    instants = instants[instants < time[-1] - ctx.ui]
    if len(instants) * 8 < ctx.bits:
        raise SystemExit(f"lane: only {len(instants) * 8} bits recovered, {ctx.bits} needed")
    sampled = {name: measure.sample_bits(time, waves[name], instants, level) for name in outputs}
    rising = [sampled[f"v(qr{name[1]})"] for name in DEMUX_ORDER]
    falling = [sampled[f"v(qf{name[1]})"] for name in DEMUX_ORDER]
    stream = []
    for index in range(len(instants)):
        for slot in range(4):
            stream += [int(rising[slot][index]), int(falling[slot][index])]
    stream = np.array(stream)
    if DATA_INVERTED:
        stream = 1 - stream
    return stream, margin


def sampler_bits(ctx, time, waves, start, victim):
    """Bit centres at the sampler input, from the PRBS bits sent after the preamble."""
    return measure.find_bit_times(time, waves["v(xrx.dq_samp)"], waves["v(xrx.vref)"],
                                  victim[PREAMBLE_UI:], ctx.ui, start, max_delay=MAX_DELAY)


def lane_figures(ctx, time, waves, start, victim, aperture):
    figures = {}
    stream, margin = recover_bits(ctx, time, waves, start)
    result = measure.compare_bits(stream, victim, max_lag=MAX_LAG, min_bits=ctx.bits)
    figures["bit_errors"] = result.bit_errors
    figures["bits_compared"] = result.bits_compared
    figures["bit_lag"] = result.lag
    figures["capture_margin_ps"] = margin * 1e12

    align = sampler_bits(ctx, time, waves, start, victim)
    wave, ref = waves["v(xrx.dq_samp)"], waves["v(xrx.vref)"]
    opening = measure.eye(time, wave, ref, align.bit_times, align.bits, ctx.ui)
    figures["eye_height_mv"] = opening.height_mv
    figures["eye_width_ui"] = opening.width_ui
    figures["eye_inverted"] = int(align.inverted)

    # margins at each sampler's instant, the clock edge plus the aperture offset
    lefts, rights = [], []
    for sampler, clock in (("rise", "v(xrx.ck)"), ("fall", "v(xrx.ckb)")):
        phase = sampling_phase(ctx, time, waves[clock], align.bit_times, aperture)
        left, right = measure.margins(time, wave, ref, align.bit_times, align.bits, ctx.ui, phase)
        figures[f"sampling_phase_{sampler}_ps"] = phase * 1e12
        figures[f"left_margin_{sampler}_ps"] = left * 1e12
        figures[f"right_margin_{sampler}_ps"] = right * 1e12
        lefts.append(left)
        rights.append(right)
    figures["left_margin_ps"] = min(lefts) * 1e12
    figures["right_margin_ps"] = min(rights) * 1e12

    stop = start + ctx.bits * ctx.ui
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(time, waves["i(vrx)"], ctx.vdd, start, stop, ctx.bits)
    return figures


def sampling_phase(ctx, time, clock, bit_times, aperture):
    """Median sampling instant of one sampler (s) from the nearest bit centre."""
    edges = rising_edges(time, clock, ctx.vdd / 2) + aperture
    edges = edges[(edges > bit_times[0]) & (edges < bit_times[-1])]
    if edges.size < 4:
        raise bench.BenchError("lane: fewer than four sampling clock edges inside the compared bits")
    nearest = bit_times[np.clip(np.searchsorted(bit_times, edges), 1, bit_times.size - 1)]
    before = bit_times[np.clip(np.searchsorted(bit_times, edges) - 1, 0, bit_times.size - 1)]
    centre = np.where(np.abs(edges - before) < np.abs(edges - nearest), before, nearest)
    return float(np.median(edges - centre))


MODEL_FIGURES = ["eye_height_mv", "eye_width_ui", "left_margin_ps", "right_margin_ps"]


def model_errors(measured, modelled):
    """Relative error (%) of each model figure against the transistors, and the worst."""
    errors = {}
    for name in MODEL_FIGURES:
        if name not in measured or name not in modelled:
            raise bench.BenchError(f"lane: no {name} to compare with the model")
        if measured[name] <= 0:
            raise bench.BenchError(f"lane: {name} is {measured[name]:g} on transistors, so no relative error exists")
        errors[name] = 100.0 * abs(modelled[name] - measured[name]) / measured[name]
    return errors, max(errors.values())


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=float, default=10)
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--folder")
    parser.add_argument("--op-only", action="store_true", help="only the operating-point runs")
    parser.add_argument("--op-code", type=int, help="with --op-only, one more delay code")
    parser.add_argument("--no-model", action="store_true", help="skip the model, development only")
    parser.add_argument("--against", help="only the model, against the transistor figures of a lane record")
    parser.add_argument("--standins", action="store_true", help="behavioural stand-ins, development only")
    parser.add_argument("--real", default="", help="with --standins, blocks taken from cells/")
    args = parser.parse_args(argv)
    ctx = Context(args)
    if args.against:
        return report(model_against(ctx, Path(args.against)), ctx.folder)
    out = {}

    # ZQ and delay codes by rule, from block runs at this corner
    if ctx.standins:
        zq = 16
        out["standins"] = 1
    else:
        zq, tap, in_range = zq_code(ctx)
        out["zq_tap_v"] = tap
        out["zq_in_range"] = int(in_range)
    out["zq_code"] = zq

    # review checks at the chosen ZQ code
    if not ctx.standins and not args.op_only:
        fe = ctx.block("fe_rin.sp", "fe_rin", f".param zq_code={zq}\n")
        for name in ["trip_v", "rin_small_ohm", "rin_high_ohm", "rin_low_ohm", "a1", "replica_rin_ohm", "replica_error_pct"]:
            out[name] = need(fe, name, "fe_rin.sp")
        out["zq_off_current_ua"] = need(ctx.block("zq_off.sp", "zq_off"), "zq_off_current_ua", "zq_off.sp")

    # known DC state, then operating points at fixed codes by plain Newton
    if args.op_only:
        state = None if ctx.standins else power_up_state(ctx, zq)
        codes = list(OP_CODES) + [args.op_code] * (args.op_code is not None)
        for code, done in zip(codes, bench.pool(lambda code: op_check(ctx, zq, code, state), codes)):
            out[f"op_plain_code_{code}"] = done
        return report(out, ctx.folder)

    # the model at code 0, then the delay code that centres the rising
    # sampler on the model's eye
    params = None
    if ctx.standins or args.no_model:
        code = 0
    else:
        params = characterise.characterise(ctx, zq, 0, full=True)
        wanted = model.centre_delay(params, rate=ctx.rate)
        delay_of = line_delay(ctx)
        code = bisect_code(delay_of, wanted)
        params.delay_code = code
        params.added_delay = delay_of(code) - delay_of(0)
        out["delay_wanted_ps"] = wanted * 1e12
        out["delay_added_ps"] = params.added_delay * 1e12
    out["delay_code"] = code
    aperture = 0.0 if params is None else params.aperture

    count = prbs_count(ctx.bits)
    time, waves, start, victim, step = run_lane(ctx, "prbs", count, zq, code)
    figures = lane_figures(ctx, time, waves, start, victim, aperture)
    out.update(figures)
    out["max_step_ps"] = step * 1e12
    out["aperture_ps"] = aperture * 1e12
    out["bits_simulated"] = count

    if params is not None:
        modelled = model.lane_eye(params, rate=ctx.rate)
        errors, worst = model_errors(figures, modelled)
        for name in MODEL_FIGURES:
            out[f"model_{name}"] = modelled[name]
            out[f"model_error_{name}_pct"] = errors[name]
        out["model_eye_error_pct"] = worst
    return report(out, ctx.folder)


def model_against(ctx, record):
    """The model at a recorded lane run's codes, against its transistor figures."""
    figures = spice.values(record.read_text())
    for name in ["zq_code", "delay_code"] + MODEL_FIGURES:
        need(figures, name, record)
    params = characterise.characterise(ctx, int(figures["zq_code"]), int(figures["delay_code"]), full=True)
    modelled = model.lane_eye(params, rate=ctx.rate)
    errors, worst = model_errors(figures, modelled)
    out = {"zq_code": int(figures["zq_code"]), "delay_code": int(figures["delay_code"])}
    for name in MODEL_FIGURES:
        out[name] = figures[name]
        out[f"model_{name}"] = modelled[name]
        out[f"model_error_{name}_pct"] = errors[name]
    out["model_eye_error_pct"] = worst
    return out


OP_CODES = (0, 23, 63, 127)


def report(out, folder=None):
    out["cpu_minutes"] = bench.cpu_minutes()
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in out.items()]
    print("\n".join(lines))
    if folder is not None:
        (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
