# =============================================================================
# lane.py    Transistor lane bench: codes, PRBS run, compare
# =============================================================================

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from lonar import bench, characterise, cores, delay, logic, measure, model, spice, train, zq
from lonar.stimulus import LANE_BITS, MAX_DELAY, MAX_STEP, lane_end, lane_read, pwl

ROOT = spice.ROOT
CELLS = ["tx_driver", "fe_term", "fe_gain", "vref_replica", "zq_replica",
         "zq_comparator", "strobe_amp", "preamble_gate", "delay_line",
         "sampler", "divider", "demux"]

RETRY_STEP = 1e-12       # step of a second try when ngspice stops on its time step
SEND_RELTOL = 1e-2       # relative tolerance of a sending run


# -----------------------------------------------------------------------------
# Run context
# -----------------------------------------------------------------------------
class Context(bench.Context):
    def __init__(self, args):
        super().__init__(args.corner, args.folder, "lane")
        self.rate = args.rate
        self.ui = 1.0 / (args.rate * 1e9)


need = bench.need


def lane_skews(pin):
    """Skews (s) of the lane's victim and its two neighbours: the model's
    skews of the pin and of the pins beside it, the traces outside the byte
    at zero as in the model."""
    skews = [0.0] + list(model.skews()) + [0.0]
    return tuple(float(skew) for skew in skews[pin:pin + 3])


# -----------------------------------------------------------------------------
# Lane deck
# -----------------------------------------------------------------------------
def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


@dataclasses.dataclass
class Read:
    """Times (s) of the lane's read on the deck's axis."""
    hold:     float          # sources held at their first level until here
    first:    float          # first data bit leaves the victim's source
    gate:     float          # GATE_EN starts to rise
    stop:     float
    skews:    tuple          # victim's neighbours and victim, as in lane_skews
    data:     np.ndarray     # victim's data bits


def lane_deck(ctx, zq, delay_code, title, op_only=False, state=None, power_up=False, step=MAX_STEP,
              skews=(0.0, 0.0, 0.0)):
    # A sending run holds every source at its first level through the power-up
    # time, because a run started with uic gives the front end's enable nets a
    # kick that takes nanoseconds to settle. The strobe stays low through it,
    # so the hold is part of the read's static preamble.
    hold = 0.0 if power_up or op_only else POWER_UP
    (neighbour_a, victim, neighbour_b), strobe, first = lane_read(ctx.ui)
    edge = hold + strobe.index(1) * ctx.ui
    read = Read(hold=hold, first=hold + first * ctx.ui, gate=edge - model.GATE_LEAD,
                stop=hold + lane_end(ctx.ui, first) * ctx.ui, skews=tuple(skews),
                data=np.asarray(victim[first:first + LANE_BITS]))
    vdd = ctx.vdd
    lines = [f"* LONAR lane {ctx.corner}: {title}",
             ".include corner.inc", ".include cells.inc",
             f'.include "{ROOT / "benches/channel.sp"}"',
             f'.include "{ROOT / "cells/rx_slice.sp"}"', "",
             "* supplies: receiver and far end",
             "vrx vdd_rx 0 {vdd}", "vtx vdd_tx 0 {vdd}", ""]

    # far-end drivers, each DQ trace at its pin's skew
    sources = [("na", neighbour_a, skews[0]), ("dq", victim, skews[1]), ("nb", neighbour_b, skews[2]),
               ("dqst", strobe, 0.0), ("dqsc", [1 - b for b in strobe], 0.0)]
    for name, bits, skew in sources:
        wave = f"{vdd * bits[0]:.4f}" if power_up else f"PWL({pwl(bits, ctx.ui, vdd, hold + skew)})"
        lines += [f"vsrc_{name} src_{name} 0 {wave}",
                  f"rsrc_{name} src_{name} d_{name} 50",
                  f"xtx_{name} d_{name} tx_{name} vdd_tx 0 tx_driver"]

    # pads and channel
    for name, _, _ in sources:
        lines += [f"xpad_tx_{name} tx_{name} 0 pad", f"xpad_rx_{name} rx_{name} 0 pad"]
    lines += ["xline_dq tx_na tx_dq tx_nb rx_na rx_dq rx_nb 0 line_dq",
              "xline_dqs tx_dqst tx_dqsc rx_dqst rx_dqsc 0 line_dqs",
              "* neighbours end in their own termination and gain stage at the lane's code,",
              "* on a supply of their own so that the energy is one slice's",
              "vnb vdd_nb 0 {vdd}"]
    for name in ("na", "nb"):
        lines += [f"xterm_{name} rx_{name} term_{name} en term4 term3 term2 term1 term0 vdd_nb 0 fe_term",
                  f"xgain_{name} term_{name} samp_{name} en vdd_nb 0 fe_gain",
                  f"cw_term_{name} term_{name} 0 {{cwire*cscale}}",
                  f"cw_samp_{name} samp_{name} 0 {{2*cwire*cscale}}"]
    lines.append("")

    # static controls, GATE_EN inside the static preamble; after a search that
    # ended ok the replica's code and the terminations' result are equal
    for bit, value in zip(range(4, -1, -1), code_bits(zq, 5)):
        lines += [f"vzq{bit} zq{bit} 0 {vdd * value}", f"vterm{bit} term{bit} 0 {vdd * value}"]
    for bit, value in zip(range(6, -1, -1), code_bits(delay_code, 7)):
        lines.append(f"vcode{bit} code{bit} 0 {vdd * value}")
    lines += ["ven en 0 {vdd}", "vzq_en zq_en 0 0", "vzq_ck zq_ck 0 0",
              "vgate src_gate 0 0" if power_up or op_only else
              f"vgate src_gate 0 PWL(0 0 {read.gate:.4e} 0 {read.gate + 30e-12:.4e} {vdd})",
              "rgate src_gate gate_en 200",
              "rzq zq_pad vdd_rx 40", ""]

    # receiver
    lines += ["xrx rx_dq rx_dqst rx_dqsc zq_pad zq4 zq3 zq2 zq1 zq0 term4 term3 term2 term1 term0",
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
        return "\n".join(lines) + "\n", read
    # A 1 TOhm shunt on every node gives the far-end driver's output a DC
    # path while both its devices are off in the first time step.
    options = ".options klu rshunt=1e12"
    if op_only:
        lines += known + (bench.nodeset_lines(state) + [""] if state else [])
        lines += [options + " gminsteps=0 srcsteps=0", ".control",
                  "op", "let op_vref = v(xrx.vref)", "let op_dq_samp = v(xrx.dq_samp)",
                  "print op_vref op_dq_samp", ".endc", ".end"]
        return "\n".join(lines) + "\n", read

    # The run starts from rest (uic) rather than from an operating point,
    # which ngspice does not find at ff and -40 C. The enable nets and the
    # delay line start at their known state, and the rest settles while the
    # sources hold.
    lines += bench.initial_conditions(known) + [""]
    lines += [options + f" reltol={SEND_RELTOL:g}", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.3g} {read.stop:.4e} 0 {step:.3g} uic",
              "wrdata lane.dat " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n", read


def nodesets(ctx, delay_code, zq):
    """Known DC state of the lane before the gate opens: the delay line's
    nodes at the code, from the delay bench's own rule, and the enable nets
    of every front-end cell at the ZQ code."""
    state = bench.front_end_state(FRONT_END, ctx.vdd, zq)
    state |= bench.front_end_state(ZQ_PATH, ctx.vdd, zq, enabled=False)
    return delay.nodesets(path="xrx.xdelay", code=delay_code, vdd=ctx.vdd) + bench.nodeset_lines(state) + [""]


FRONT_END = {"term": ("xrx.xterm_dq", "xrx.xterm_dqst", "xrx.xterm_dqsc", "xterm_na", "xterm_nb"),
             "gain": ("xrx.xgain_dq", "xrx.xgain_dqst", "xrx.xgain_dqsc", "xgain_na", "xgain_nb", "xrx.xvref")}
ZQ_PATH = {"term": ("xrx.xzq_rep.xterm",), "gain": ("xrx.xzq_rep.xgain",)}


# A run starts every node at 0 V with the supplies on and the sources at
# their first level, and holds them this long for VREF and the front end to
# settle near their DC state. VREF needs 2.3 ns to settle within 1 mV at ss,
# and the first data bit comes 1.6 ns after the hold.
POWER_UP = 2.2e-9


def power_up_state(ctx, zq):
    """Node voltages of the lane at the end of a power-up transient with the
    gate shut, as nodesets for the operating-point check."""
    folder = ctx.run_folder("power_up")
    deck, _ = lane_deck(ctx, zq, 0, "power up", power_up=True)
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
    deck, _ = lane_deck(ctx, zq, delay_code, name, op_only=True, state=state)
    try:
        log = spice.run(deck, folder, name, timeout=1800)
    except spice.SpiceError:
        return 0
    if any(word in log.lower() for word in _STEPPING):
        return 0
    return int("op_vref" in spice.values(log))


PROBES = ["v(xrx.dq_samp)", "v(xrx.vref)", "v(xrx.ck)", "v(xrx.ckb)", "v(xrx.gck)", "i(vrx)",
          "v(rx_dq)", "v(rx_dqst)", "v(rx_dqsc)", "v(rck)"]
PROBES += [f"v(qr{b})" for b in range(3, -1, -1)] + [f"v(qf{b})" for b in range(3, -1, -1)]


def run_lane(ctx, name, zq, delay_code, skews):
    """A sending run at MAX_STEP, run again at RETRY_STEP if ngspice stops on
    a time step too small; the step used is returned with the waves."""
    folder = ctx.run_folder(name)
    for step in (MAX_STEP, RETRY_STEP):
        deck, read = lane_deck(ctx, zq, delay_code, name, step=step, skews=skews)
        try:
            spice.run(deck, folder, name, timeout=3600)
            break
        except spice.SpiceError as error:
            if step == RETRY_STEP or "Timestep too small" not in str(error):
                raise
            print(f"lane: {error}; run again at a {RETRY_STEP * 1e12:g} ps step", file=sys.stderr)
    time, waves = measure.read_wrdata(folder / "lane.dat", PROBES)
    return time, waves, read, step


# -----------------------------------------------------------------------------
# Termination at the trained code
# -----------------------------------------------------------------------------
def fe_rin(ctx, zq_code):
    """fe_rin.sp at a ZQ code, from the tt operating point scaled to the
    corner's supply as nodesets, with gmin and source stepping off. From
    0 V ngspice finds no operating point of this deck at ss and -40 C
    (doc/notes/lane_fe_rin_nodesets.rst)."""
    params = f".param zq_code={zq_code}\n"
    text = (ROOT / "benches/fe_rin.sp").read_text()
    state = bench.tt_state(ctx, "fe_rin", text, params)
    log = ctx.deck(text, "fe_rin", params + "\n".join(zq.nodeset_lines(state)) + "\n")
    return spice.values(zq.check_plain(log, "fe_rin"))


# -----------------------------------------------------------------------------
# Capture at RCK, as the gearbox does
# -----------------------------------------------------------------------------
def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def crossings(time, wave, level):
    side = wave > level
    index = np.nonzero(side[:-1] != side[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def gearbox_order(qr, qf):
    """Captured bits in the gearbox's time order, QR.Q0, QF.Q0, QR.Q1, ...,
    QF.Q3 at each capture. qr and qf hold one row a capture, column i Qi."""
    qr, qf = np.asarray(qr, dtype=int), np.asarray(qf, dtype=int)
    if qr.shape != qf.shape or qr.ndim != 2 or qr.shape[1] != 4:
        raise bench.BenchError(f"captures of shape {qr.shape} and {qf.shape} are not four bits each")
    stream = np.zeros((qr.shape[0], 8), dtype=int)
    stream[:, 0::2] = qr
    stream[:, 1::2] = qf
    return stream.ravel()


def rck_capture(ctx, time, waves, gate):
    """Demux outputs taken at every rising RCK edge after GATE_EN rises, in
    the gearbox's order, and those edges. Each output is read on its side
    of VDD/2 at the edge, as a flip-flop would settle."""
    level = ctx.vdd / 2
    edges = rising_edges(time, waves["v(rck)"], level)
    edges = edges[edges > gate]
    if edges.size == 0:
        raise bench.BenchError("lane: RCK never rises after the gate opens")
    nibbles = {side: np.column_stack([measure.sample_bits(time, waves[f"v({side}{slot})"], edges, level, guard=0.0)
                                      for slot in range(4)]) for side in ("qr", "qf")}
    return gearbox_order(nibbles["qr"], nibbles["qf"]), edges


def clock_period(edges):
    """Median spacing (s) of a clock's rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise bench.BenchError(f"lane: {edges.size} clock edges, too few or not times, so no period")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise bench.BenchError("lane: clock edges out of time order")
    return float(np.median(spacing))


def capture_distances(ctx, time, waves, edges):
    """Distance (s) from each RCK edge to the nearest transition of any QR
    output and of any QF output."""
    out = {}
    for side in ("qr", "qf"):
        changes = np.sort(np.concatenate([crossings(time, waves[f"v({side}{slot})"], ctx.vdd / 2)
                                          for slot in range(4)]))
        if changes.size == 0:
            raise bench.BenchError(f"lane: no {side.upper()} output ever changes")
        index = np.searchsorted(changes, edges)
        before = changes[np.clip(index - 1, 0, changes.size - 1)]
        after = changes[np.clip(index, 0, changes.size - 1)]
        out[side] = np.minimum(np.abs(edges - before), np.abs(after - edges))
    return out


def framed_errors(stream, data, lag):
    """Bit errors of the data against the captured stream from a lag on."""
    data = np.asarray(data, dtype=int)
    if lag < 0 or lag + data.size > stream.size:
        raise bench.BenchError(f"lane: {stream.size} bits captured, the compare at lag {lag} needs "
                               f"{lag + data.size}")
    return int(np.count_nonzero(stream[lag:lag + data.size] != data))


def searched_lag(stream, data):
    """Lag with the fewest bit errors over every lag the stream holds, and
    those errors. Ties go to the earliest lag."""
    data = np.asarray(data, dtype=int)
    lags = stream.size - data.size + 1
    if lags < 1:
        raise bench.BenchError(f"lane: {stream.size} bits captured, fewer than the {data.size} sent")
    errors = [framed_errors(stream, data, lag) for lag in range(lags)]
    best = int(np.argmin(errors))
    return best, errors[best]


def trained_lag(boundary, slip):
    """Lag of the first data bit in the captured stream from the byte's word
    boundary and the pin's slip as the RTL trained them: word k at slip s
    holds the stream from bit 16 (k - 3) + s."""
    if boundary is None or slip is None or not 0 <= slip < 32:
        raise bench.BenchError(f"lane: no lag from word boundary {boundary} and slip {slip}")
    lag = logic.WORD_BITS * (boundary - logic.HISTORY_WORDS) + slip
    if lag < 0:
        raise bench.BenchError(f"lane: word boundary {boundary} and slip {slip} put the first bit before the opening")
    return lag


# -----------------------------------------------------------------------------
# Figures from one run
# -----------------------------------------------------------------------------
def lane_figures(ctx, time, waves, read, aperture, lag):
    figures = {}
    stream, edges = rck_capture(ctx, time, waves, read.gate)
    figures["bit_errors"] = framed_errors(stream, read.data, lag)
    figures["bits_compared"] = int(read.data.size)
    figures["bit_lag"] = lag
    figures["bit_lag_searched"], figures["bit_errors_searched"] = searched_lag(stream, read.data)
    figures["rck_captures"] = int(edges.size)
    figures["rck_period_ps"] = clock_period(edges) * 1e12

    # the RCK edges whose captures hold compared bits
    used = slice(lag // 8, (lag + read.data.size - 1) // 8 + 1)
    distances = capture_distances(ctx, time, waves, edges[used])
    figures["capture_qr_ps"] = float(distances["qr"].min()) * 1e12
    figures["capture_qf_ps"] = float(distances["qf"].min()) * 1e12
    figures["capture_margin_ps"] = min(figures["capture_qr_ps"], figures["capture_qf_ps"])

    align = measure.find_bit_times(time, waves["v(xrx.dq_samp)"], waves["v(xrx.vref)"], read.data, ctx.ui,
                                   read.first + read.skews[1], max_delay=MAX_DELAY)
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

    stop = read.first + read.data.size * ctx.ui
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(time, waves["i(vrx)"], ctx.vdd, read.first, stop,
                                                             read.data.size)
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
    parser.add_argument("--rate", type=int, default=10, choices=train.RATES)
    parser.add_argument("--folder")
    parser.add_argument("--op-only", action="store_true", help="only the operating-point runs")
    parser.add_argument("--op-code", type=int, help="with --op-only, one more delay code")
    parser.add_argument("--against", help="only the model, against the transistor figures of a lane record")
    args = parser.parse_args(argv)
    ctx = Context(args)

    # the lane's transient sets the sign-off run's wall time
    cores.set_priority(cores.LANE)
    try:
        if args.against:
            return report(model_against(ctx, Path(args.against)), ctx.folder)
        if args.op_only:
            return report(operating_points(ctx, args.op_code), ctx.folder)
        out, status = trained_lane(ctx)
    except (spice.SpiceError, bench.BenchError, measure.MeasureError, model.ModelError, train.TrainError,
            OSError) as error:
        print(f"lane: {type(error).__name__}: {error}", file=sys.stderr)
        bench.print_usage()
        return 1
    report(out, ctx.folder)
    return status


def lane_pin(training):
    """The pin with the largest trained code, whose demux transitions lie
    closest to the capture edge."""
    if None in training.codes:
        raise bench.BenchError("lane: training left a pin without a code")
    return int(np.argmax(training.codes))


def training_figures(training, pin):
    """The codes of the lane's pin with the training step that found each,
    and every pin's trained code."""
    out = {"train_status": training.status,
           "zq_code": training.zq_code, "zq_code_step": train.STEP_ZQ,
           "delay_code": training.codes[pin], "delay_code_step": train.STEP_CENTRE,
           "bit_slip": training.slips[pin], "bit_slip_step": train.STEP_ALIGN,
           "word_boundary": training.word_boundary,
           "first_bit_model": training.first_bits[pin],
           "lane_pin": pin, "lane_pin_skew_ps": training.skews_ps[pin]}
    for index, code in enumerate(training.codes):
        out[f"train_code_pin{index}"] = code
    if None not in training.codes:
        out["largest_code_pin"] = int(np.argmax(training.codes))
        out["train_offset_worst_ps"] = max(abs(value) for value in training.offsets_ps)
    return out


def trained_lane(ctx):
    """The lane at the codes, slip and framing that lonar_top trained on the
    model at this corner. Returns the figures and the exit status."""
    out = {"rate_gbps": ctx.rate}
    params, training = train.trained(ctx, ctx.rate, ctx.folder / "train")
    for miss in training.misses:
        print(f"lane: training: {miss}", file=sys.stderr)
    if not training.ok:
        out.update(train_status=training.status, **bench.usage())
        print(f"lane: training ended with status {training.status}, so the lane has no codes", file=sys.stderr)
        return out, 1
    pin = lane_pin(training)
    out.update(training_figures(training, pin))
    zq_code, code = training.zq_code, training.codes[pin]
    lag = trained_lag(training.word_boundary, training.slips[pin])
    skews = lane_skews(pin)

    # the transistor run beside the review checks at the trained ZQ code
    jobs = {"lane": lambda: run_lane(ctx, "prbs", zq_code, code, skews),
            "fe_rin": lambda: fe_rin(ctx, zq_code),
            "zq_off": lambda: ctx.block("zq_off.sp", "zq_off")}
    results = dict(zip(jobs, bench.pool(lambda name: jobs[name](), list(jobs))))
    for name in ["trip_v", "rin_small_ohm", "rin_high_ohm", "rin_low_ohm", "a1", "replica_rin_ohm",
                 "replica_error_pct"]:
        out[name] = need(results["fe_rin"], name, "fe_rin.sp")
    out["zq_off_current_ua"] = need(results["zq_off"], "zq_off_current_ua", "zq_off.sp")

    time, waves, read, step = results["lane"]
    figures = lane_figures(ctx, time, waves, read, params.aperture, lag)
    out.update(figures)
    out["max_step_ps"] = step * 1e12
    out["aperture_ps"] = params.aperture * 1e12
    out["delay_added_ps"] = model.line_delay(params, code) * 1e12

    # the model at the trained code
    at_code = dataclasses.replace(params, delay_code=code, added_delay=model.line_delay(params, code))
    modelled = model.lane_eye(at_code, rate=ctx.rate, shifts=skews)
    errors, worst = model_errors(figures, modelled)
    for name in MODEL_FIGURES:
        out[f"model_{name}"] = modelled[name]
        out[f"model_error_{name}_pct"] = errors[name]
    out["model_eye_error_pct"] = worst
    return out, 0


def operating_points(ctx, extra_code=None):
    """Plain Newton operating points of the whole lane deck at fixed delay
    codes, at the ZQ code that lonar_zq's search finds on the node decks."""
    zq_code = characterise.zq_search_code(ctx)
    state = power_up_state(ctx, zq_code)
    codes = list(OP_CODES) + [extra_code] * (extra_code is not None)
    out = {"zq_code": zq_code}
    for code, done in zip(codes, bench.pool(lambda code: op_check(ctx, zq_code, code, state), codes)):
        out[f"op_plain_code_{code}"] = done
    return out


def model_against(ctx, record):
    """The model at a recorded lane run's codes and skews, against its
    transistor figures."""
    figures = spice.values(record.read_text())
    for name in ["zq_code", "delay_code", "lane_pin"] + MODEL_FIGURES:
        need(figures, name, record)
    params = train.corner_params(ctx, int(figures["zq_code"]))
    code = int(figures["delay_code"])
    at_code = dataclasses.replace(params, delay_code=code, added_delay=model.line_delay(params, code))
    modelled = model.lane_eye(at_code, rate=ctx.rate, shifts=lane_skews(int(figures["lane_pin"])))
    errors, worst = model_errors(figures, modelled)
    out = {"zq_code": int(figures["zq_code"]), "delay_code": code}
    for name in MODEL_FIGURES:
        out[name] = figures[name]
        out[f"model_{name}"] = modelled[name]
        out[f"model_error_{name}_pct"] = errors[name]
    out["model_eye_error_pct"] = worst
    return out


OP_CODES = (0, 23, 63, 127)


def report(out, folder=None):
    out.update(bench.usage())
    lines = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in out.items()]
    print("\n".join(lines))
    if folder is not None:
        (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
