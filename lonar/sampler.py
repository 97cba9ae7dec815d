# =============================================================================
# sampler.py    Sampler offset and resolve bench, with its timing decks
# =============================================================================

import argparse
import re
import sys
from typing import NamedTuple

import numpy as np

from lonar import bench, capture, measure, spice

SEEDS = range(1, 21)
NEEDED_CELLS = ["sampler", "vref_replica", "fe_gain", "divider", "demux", "preamble_gate", "delay_line"]

# aperture cases of sampler_resolve.sp: (name, direction of the IN step)
APERTURE_CASES = {1: ("20mv_rise", +1), 2: ("20mv_fall", -1), 3: ("full_rise", +1), 4: ("full_fall", -1)}

SLACK_NAMES = [f"{side}_slack_{edge}_{data}_ps"
               for edge in ("rise", "fall") for data in ("20mv", "full") for side in ("setup", "hold")]

# drive levels that the first run of sampler_demux.sp finds on fe_gain
DRIVE_LEVELS = ["small_high", "small_low", "full_high", "full_low"]
STATE_FILE = "state.ic"

# resolve thresholds on the set-reset latch outputs, as fractions of VDD
HIGH_LEVEL = 0.9
LOW_LEVEL  = 0.1


class Unresolved(measure.MeasureError):
    """The latch did not reach its logic level while CK was high."""

    def __init__(self, message, phase):
        super().__init__(message)
        self.phase = phase


class NoFlip(measure.MeasureError):
    """An aperture search without one clean flip: every step took the same
    decision, or the decisions were not monotonic in the step time."""


class Threshold(NamedTuple):
    value:  float   # V, IN - VREF at the decision threshold
    beyond: bool    # the search never saw one of the two decisions


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def subckt(text, name):
    """The .subckt ... .ends block of one cell in a netlist text."""
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", text)
    if not found:
        raise bench.BenchError(f"sampler: the netlist holds no subcircuit {name}")
    return found.group(0) + "\n"


def bench_cells(ctx, needed=NEEDED_CELLS):
    """The bench's cells as text, every cell it needs checked present."""
    text = bench.expand_includes(ctx.cells)
    for name in needed:
        subckt(text, name)
    return text


def internal_nodes(text):
    """Nodes of a subcircuit text that are not its ports, in order of use."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    header = next(fields for fields in lines if fields and fields[0].lower() == ".subckt")
    ports = {port.lower() for port in header[2:]}
    nodes = {}
    for fields in lines:
        if not fields or fields[0][0].lower() not in "nrc":
            continue
        count = 4 if fields[0][0].lower() == "n" else 2
        for node in fields[1:1 + count]:
            if node.lower() not in ports and node != "0":
                nodes.setdefault(node.lower(), None)
    return list(nodes)


def nodeset_guess(node):
    """DC guess for an inner node of a unit-inverter stage: headers at VDD,
    footers and the inverted enable at ground, the rest at the trip point."""
    if re.match(r"hd\d*$", node) or node in ("en_footer", "trunk", "base"):
        return "{vdd}"
    if re.match(r"ft\d*$", node) or node in ("enb", "trunk_b", "base_b", "footer_b"):
        return "0"
    return "{0.474*vdd}"


def front_end_nodesets(cells):
    """Nodesets for the inner nodes of fe_gain (Xgain) and vref_replica (Xvref),
    so that every deck starts from their known DC state."""
    lines = []
    for instance, cell in (("xgain", "fe_gain"), ("xvref", "vref_replica")):
        for node in internal_nodes(subckt(cells, cell)):
            lines.append(f".nodeset v({instance}.{node})={nodeset_guess(node)}")
    return "\n".join(lines) + "\n"


def seed_cells(cells, seed):
    """Cells with a mismatched copy of the sampler added as sampler_dut.

    Every FinFET of that copy gets DELVTRAND ~ N(0, 7.07 mV / sqrt(nfin x nf))
    from the seed, so that a pair of one-fin devices has 10 mV sigma."""
    return cells + bench.mismatch(subckt(cells, "sampler"), seed, suffix="dut")


# -----------------------------------------------------------------------------
# Log parsing
# -----------------------------------------------------------------------------
def tagged_rows(log, tag, columns):
    """Numbers of every 'tag n v1 v2 ...' line of a log, as rows of floats."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise measure.MeasureError(f"'{line.strip()[:80]}' does not have {columns} values")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise measure.MeasureError(f"'{line.strip()[:80]}' is not numeric") from None
    if not rows:
        raise measure.MeasureError(f"the log has no {tag} line")
    return rows


# -----------------------------------------------------------------------------
# Threshold and offset
# -----------------------------------------------------------------------------
def threshold(differences, decisions):
    """Decision threshold (V) from search points of IN - VREF and the StrongARM
    output difference (positive for a high decision)."""
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if differences.size == 0 or differences.shape != decisions.shape:
        raise measure.MeasureError("no search points, or unequal lists of points and decisions")
    if not (np.all(np.isfinite(differences)) and np.all(np.isfinite(decisions))):
        raise measure.MeasureError("a search point is NaN or infinite")
    if np.any(decisions == 0):
        raise measure.MeasureError("a search step gave no decision")

    high = differences[decisions > 0]
    low = differences[decisions < 0]
    if high.size == 0:
        return Threshold(float(differences.max()), True)
    if low.size == 0:
        return Threshold(float(differences.min()), True)
    if low.max() >= high.min():
        raise measure.MeasureError(f"decisions are not monotonic in the input: low at {low.max():.6g} V, "
                                   f"high at {high.min():.6g} V")
    return Threshold(float(low.max() + high.min()) / 2, False)


def offset_figures(offsets):
    """Printed offset figures (mV) from the threshold of each seed (V), by seed."""
    if not offsets:
        raise measure.MeasureError("no offsets")
    values = np.array([offsets[seed] for seed in sorted(offsets)]) * 1e3
    figures = {f"offset_seed_{seed}_mv": offsets[seed] * 1e3 for seed in sorted(offsets)}
    figures["offset_worst_mv"] = float(np.max(np.abs(values)))
    figures["offset_mean_mv"] = float(np.mean(values))
    figures["offset_sigma_mv"] = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    return figures


def offset_run(ctx, cells, seed):
    log = ctx.deck(read_deck("sampler_offset.sp"), f"offset_seed_{seed:02d}",
                   front_end_nodesets(cells), seed_cells(cells, seed))
    rows = np.array(tagged_rows(log, "offset_step", 3))
    return threshold(rows[:, 1], rows[:, 2])


# -----------------------------------------------------------------------------
# Resolve time
# -----------------------------------------------------------------------------
def crossings(time, wave, level, rising):
    """Interpolated times (s) at which a waveform crosses a level upwards or downwards."""
    time, wave = measure._waveform(time, wave)
    above = wave >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resolve_time(time, clock, hold_q, hold_qb, vdd, edge, high):
    """Time (s) from the CK rising crossing number `edge` (0 first) to both
    set-reset latch outputs at their logic level, for a high or low decision.
    The outputs must get there while CK is high."""
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    if rises.size <= edge:
        raise measure.MeasureError(f"CK has {rises.size} rising edges, edge {edge} asked for")
    start = rises[edge]
    later = falls[falls > start]
    stop = later[0] if later.size else time[-1]
    rising, falling = (hold_q, hold_qb) if high else (hold_qb, hold_q)
    up = crossings(time, rising, HIGH_LEVEL * vdd, True)
    down = crossings(time, falling, LOW_LEVEL * vdd, False)
    up = up[(up > start) & (up < stop)]
    down = down[(down > start) & (down < stop)]
    if up.size == 0 or down.size == 0:
        raise Unresolved(f"the latch did not reach a logic level between {start:.4g} s and {stop:.4g} s",
                         float(stop - start))
    return float(max(up[0], down[0]) - start)


def resolve_run(ctx, cells):
    """Resolve times (s) for +small and -small, each after a decision of the
    other sign. A decision that never reaches its level while CK is high is
    returned as the length of that phase, a lower bound, and counted."""
    ctx.deck(read_deck("sampler_resolve.sp"), "resolve", ".csparam case = 0\n" + front_end_nodesets(cells), cells)
    names = ["v(ck)", "v(xdut.hold_q)", "v(xdut.hold_qb)"]
    time, waves = measure.read_wrdata(ctx.folder / "resolve" / "resolve.txt", names)
    clock, hold_q, hold_qb = (waves[name] for name in names)
    out = {"unresolved": 0}
    for sign, edge, high in (("rise", 1, True), ("fall", 2, False)):
        try:
            out[sign] = resolve_time(time, clock, hold_q, hold_qb, ctx.vdd, edge, high)
        except Unresolved as missed:
            print(f"sampler: {missed}", file=sys.stderr)
            out[sign] = missed.phase
            out["unresolved"] += 1
    return out


# -----------------------------------------------------------------------------
# Aperture offset
# -----------------------------------------------------------------------------
def flip_instant(midpoints, clock_edges, decisions, direction, data_delay):
    """Data-edge time (s) after the CK crossing at which the decision flips.

    Each search point is a drive midpoint with its CK crossing and decision.
    An edge is taken when the decision has the sign of the step's direction.
    data_delay carries the drive midpoint to the IN midpoint."""
    midpoints, clock_edges, decisions = (np.asarray(x, dtype=float) for x in (midpoints, clock_edges, decisions))
    if midpoints.size < 2 or not (midpoints.shape == clock_edges.shape == decisions.shape):
        raise measure.MeasureError("fewer than two aperture points, or unequal lists")
    if np.any(decisions == 0) or not np.all(np.isfinite(np.concatenate((midpoints, clock_edges, decisions)))):
        raise measure.MeasureError("an aperture point gave no decision or a non-finite value")
    if not np.isfinite(data_delay):
        raise measure.MeasureError("no data delay")
    if np.ptp(clock_edges) > 0.5e-12:
        raise measure.MeasureError("the CK crossing moved between aperture runs")

    offsets = midpoints + data_delay - clock_edges
    taken = np.sign(decisions) == np.sign(direction)
    if not taken.any() or taken.all():
        raise NoFlip("every step of the aperture search took the same decision")
    latest_taken = offsets[taken].max()
    earliest_missed = offsets[~taken].min()
    if latest_taken >= earliest_missed:
        raise NoFlip("aperture decisions are not monotonic in the step time")
    return float(latest_taken + earliest_missed) / 2


def aperture_case(ctx, cells, case):
    """Flip instant (s) of one aperture case, or None when the search found
    no clean flip (a sampler far off balance)."""
    name, direction = APERTURE_CASES[case]
    log = ctx.deck(read_deck("sampler_resolve.sp"), f"aperture_{name}",
                   f".csparam case = {case}\n" + front_end_nodesets(cells), cells)
    rows = np.array(tagged_rows(log, "aperture_step", 4))
    delay = tagged_rows(log, "aperture_delay", 1)[0][0]
    try:
        return flip_instant(rows[:, 1], rows[:, 2], rows[:, 3], direction, delay)
    except NoFlip as missed:
        print(f"sampler: aperture {name}: {missed}", file=sys.stderr)
        return None


def aperture_figures(instants):
    """Printed aperture figures (ps) from the flip instant (s) of each case.
    A case without a flip is counted, and the figures are then left out."""
    if set(instants) != {name for name, _ in APERTURE_CASES.values()}:
        raise measure.MeasureError(f"aperture cases missing: {sorted(instants)}")
    missing = sum(value is None for value in instants.values())
    figures = {"aperture_cases_without_flip": missing}
    if missing:
        return figures
    figures.update({f"aperture_{name}_ps": instants[name] * 1e12 for name in sorted(instants)})
    values = np.array(list(instants.values()))
    figures["aperture_ps"] = float(values.mean()) * 1e12
    figures["aperture_spread_ps"] = float(np.ptp(values)) * 1e12
    return figures


def aperture(ctx):
    """Aperture offset (s): mean flip instant after the CK crossing over the
    20 mV and full-swing steps in both directions."""
    cells = bench_cells(ctx, ["sampler", "vref_replica", "fe_gain"])
    cases = sorted(APERTURE_CASES)
    instants = bench.pool(lambda case: aperture_case(ctx, cells, case), cases)
    figures = aperture_figures({APERTURE_CASES[case][0]: value for case, value in zip(cases, instants)})
    if "aperture_ps" not in figures:
        raise measure.MeasureError("the sampler took one decision at every step of an aperture search")
    return figures["aperture_ps"] * 1e-12


# -----------------------------------------------------------------------------
# Demux slack
# -----------------------------------------------------------------------------
def wrnodev_state(text):
    """Node voltages (V) of a wrnodev file, device-internal nodes left out."""
    state = {}
    for line in text.splitlines():
        found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if not found or "#" in found.group(1):
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise measure.MeasureError(f"'{line.strip()[:80]}' is not numeric") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"node {found.group(1)} is {value} in the DC state")
        state[found.group(1).lower()] = value
    if not state:
        raise measure.MeasureError("the DC state holds no node")
    return state


_NODESET_ITEM = re.compile(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", re.I)


def start_state(deck, state):
    """Held start of the slack deck's transient: every node of the DC state
    except those that an independent voltage source drives, with the sampler
    nodes that the deck's own nodesets name taken from them instead."""
    driven, instances, outputs, known = set(), set(), set(), {}
    for line in spice.logical_lines(deck):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "v" and len(fields) > 2:
            driven.update(node.lower() for node in fields[1:3])
        elif kind == "x" and fields[-1].lower() == "sampler" and len(fields) == 10:
            instances.add(fields[0].lower())
            outputs.update(node.lower() for node in fields[5:7])
        elif fields[0].lower() == ".nodeset":
            known.update((name.lower(), value) for name, value in _NODESET_ITEM.findall(line))
    if not instances:
        raise measure.MeasureError("the slack deck has no sampler")

    start = {node: f"{value:.6g}" for node, value in state.items() if node not in driven}
    for node, value in known.items():
        if node in outputs or node.split(".")[0] in instances:
            start[node] = value
    for needed in ("in", "vref"):
        if needed not in start:
            raise measure.MeasureError(f"the DC state has no node {needed}")
    return start


def slack_figures(figures):
    """The slack figures (ps) of sampler_demux.sp and their worst. With wrong
    bits at the demux the deck prints no slack, and only the count is kept."""
    errors = bench.need(figures, "demux_bit_errors", "sampler_demux.sp")
    if errors != int(errors) or errors < 0:
        raise measure.MeasureError(f"demux_bit_errors is {errors}")
    out = {"demux_bit_errors": int(errors)}
    if errors > 0:
        print(f"sampler: {int(errors)} wrong bits or missing edges at the demux, so no slack", file=sys.stderr)
        return out
    for name in SLACK_NAMES:
        value = bench.need(figures, name, "sampler_demux.sp")
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        out[name] = value
    out["slack_worst_ps"] = min(out[name] for name in SLACK_NAMES)
    return out


def demux_slack(ctx, cells=None):
    """Slack figures of sampler_demux.sp, from its two runs: drive levels and
    DC state first, then the transient from that state."""
    cells = bench_cells(ctx) if cells is None else cells
    deck = read_deck("sampler_demux.sp")

    # a state left by an earlier run must not stand in for this one
    state_path = ctx.folder / "sampler_demux_levels" / STATE_FILE
    state_path.unlink(missing_ok=True)
    first = ctx.block("sampler_demux.sp", "sampler_demux_levels", front_end_nodesets(cells), cells)
    levels = {}
    for name in DRIVE_LEVELS:
        levels[name] = bench.need(first, f"{name}_drive", "sampler_demux.sp")
        if not np.isfinite(levels[name]):
            raise measure.MeasureError(f"drive level {name} is {levels[name]}")
    if not state_path.exists():
        raise measure.MeasureError(f"sampler_demux.sp wrote no {STATE_FILE}")
    start = start_state(deck, wrnodev_state(state_path.read_text()))

    params = [".csparam from_state = 1"]
    params += [f".param {name} = {value!r}" for name, value in levels.items()]
    params += [f".ic v({node})={value}" for node, value in start.items()]
    figures = ctx.block("sampler_demux.sp", "sampler_demux", "\n".join(params) + "\n", cells)
    return slack_figures(figures)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def read_deck(name):
    return (bench.ROOT / "benches" / name).read_text()


def run_job(ctx, cells, job):
    kind, argument = job
    if kind == "framing":
        return capture.framing_run(ctx)
    if kind == "slack":
        return demux_slack(ctx, cells)
    if kind == "resolve":
        return resolve_run(ctx, cells)
    if kind == "aperture":
        return aperture_case(ctx, cells, argument)
    return offset_run(ctx, cells, argument)


def figures_of(jobs, results):
    out = {}
    offsets, beyond, instants = {}, [], {}
    for (kind, argument), result in zip(jobs, results):
        if kind == "offset":
            offsets[argument] = result.value
            if result.beyond:
                beyond.append(argument)
        elif kind == "aperture":
            instants[APERTURE_CASES[argument][0]] = result
        elif kind == "resolve":
            out["resolve_rise_ps"] = result["rise"] * 1e12
            out["resolve_fall_ps"] = result["fall"] * 1e12
            out["resolve_unresolved"] = result["unresolved"]
        else:
            out.update(result)
    if offsets:
        out.update(offset_figures(offsets))
        out["offset_seeds_beyond_search"] = len(beyond)
    if instants:
        out.update(aperture_figures(instants))
    return out, offsets


def report(out, offsets):
    lines = [f"offset_mv = {abs(offsets[seed]) * 1e3:.4f}" for seed in sorted(offsets)]
    if "resolve_rise_ps" in out:
        lines += [f"resolve_ps = {out['resolve_rise_ps']:.3f}", f"resolve_ps = {out['resolve_fall_ps']:.3f}"]
    lines += [f"{name} = {value:.4f}" for name, value in out.items()]
    print("\n".join(lines), flush=True)
    bench.print_usage()


# The offset seeds and the resolve deck stand alone, because the planted
# sampler fault reruns this bench at every corner. The aperture, demux slack
# and framing decks are the sampler timing bench (lonar.sampler_timing).
JOBS = [("resolve", None)] + [("offset", seed) for seed in SEEDS]
TIMING_JOBS = [("framing", None), ("slack", None)] + [("aperture", case) for case in sorted(APERTURE_CASES)]


def run_bench(name, jobs, argv=None):
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    try:
        ctx = bench.Context(args.corner, args.folder, name=name)
        cells = bench_cells(ctx)
        results = bench.pool(lambda job: run_job(ctx, cells, job), jobs)
        out, offsets = figures_of(jobs, results)
    except (bench.BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    report(out, offsets)
    return 0


def main(argv=None):
    return run_bench("sampler", JOBS, argv)


if __name__ == "__main__":
    sys.exit(main())
