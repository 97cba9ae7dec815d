# =============================================================================
# zq_idle_step.py    Time step study of the ZQ idle transient
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from lonar import bench, measure, spice, zq

# (name, step held through each decision, EN driven through its 200 Ohm)
VARIANTS = [("free", None, True),
            ("free_en_direct", None, False),
            ("hold_20ps", 20e-12, True),
            ("hold_10ps", 10e-12, True),
            ("hold_5ps", 5e-12, True),
            ("hold_1ps", 1e-12, True)]

# SET_N - RESET_N window for the regeneration time constant
SPLIT_LOW = 0.02
SPLIT_HIGH = 0.2


def comparisons(time, waves, levels, vdd):
    """Per ZQ_CK rise: decision time, answer, node - tap at the rise, largest
    time step from the rise to the decision (or to the end of the run), and
    the growth time constant of SET_N - RESET_N from 20 to 200 mV."""
    half = vdd / 2
    rows = []
    for rise, sample in zq.answer_times(levels):
        if rise >= time[-1]:
            break
        ck = zq.crossing(time, waves["v(ck)"], half, rise, falling=False)
        if ck is None:
            break
        falls = [zq.crossing(time, waves[name], half, ck, falling=True)
                 for name in ("v(xcmp.set_n)", "v(xcmp.reset_n)")]
        falls = [value for value in falls if value is not None and value < sample]
        decision = min(falls) if falls else None
        end = decision if decision is not None else time[-1]
        inside = (time >= ck) & (time <= end)
        steps = np.diff(time[inside])
        split = np.abs(waves["v(xcmp.set_n)"] - waves["v(xcmp.reset_n)"])
        window = (time >= ck) & (time <= ck + 2e-9)
        low = np.flatnonzero(window & (split > SPLIT_LOW))
        high = np.flatnonzero(window & (split > SPLIT_HIGH))
        tau = math.nan
        if low.size and high.size and high[0] > low[0]:
            tau = (time[high[0]] - time[low[0]]) / math.log(split[high[0]] / split[low[0]])
        answer = None
        if sample <= time[-1]:
            answer = int(zq.at(time, waves["v(out)"], sample) > half)
        rows.append({"decision_ps": None if decision is None else 1e12 * (decision - ck),
                     "answer": answer,
                     "margin_mv": 1e3 * (zq.at(time, waves["v(pad)"], rise) - zq.at(time, waves["v(tap)"], rise)),
                     "largest_step_ps": 1e12 * steps.max() if steps.size else math.nan,
                     "regeneration_ps": 1e12 * tau})
    return rows


def enable_nodesets(text, run):
    """The deck with the replica's nodesets cut back to its enable nets."""
    state = zq.idle_state(run.table, run.vdd, run.vdd - 0.01)
    enables = bench.front_end_state({"term": ("xrep.xterm",), "gain": ("xrep.xgain", "xvref")},
                                    run.vdd, 0, enabled=False)
    state = {node: value for node, value in state.items() if not node.startswith("xrep.") or node in enables}
    lines = [line for line in text.splitlines()
             if not line.startswith((".nodeset", "+ ", zq.STEPPING_OFF))]
    at = lines.index(".control")
    return "\n".join(lines[:at] + zq.nodeset_lines(state) + lines[at:]) + "\n"


def op_iterations(run, text, name):
    """Newton iterations of the deck's operating point, and its error."""
    deck = text[:text.index(".control")] + ".control\nop\nrusage all\n.endc\n.end\n"
    error = None
    try:
        log = run.ctx.deck(deck, name, cells=run.cells)
    except spice.SpiceError as exc:
        error = str(exc).split(": ngspice failed ")[-1]
        log = (run.ctx.folder / name / f"{name}.log").read_text()
    found = re.findall(r"^Total iterations = (\d+)", log, re.M)
    return float(found[-1]) if found else math.nan, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zq_idle_step")
    parser.add_argument("--corner", default="ss_rc_low", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "zq_idle_step" / args.corner)
    run = zq.Bench(bench.Context(args.corner, folder, "zq_idle_step"))

    # DC table and the RTL waveform on its answers
    table = zq.code_table(run)
    nodes = [row["zq_node_v"] for row in table]
    tap_v = table[0]["zq_tap_v"]
    rtl = run.search.run({code: int(nodes[code] > tap_v) for code in range(zq.CODES)}, "idle")
    levels = zq.signal_levels(rtl.edges)
    stop = zq.answer_times(levels)[-1][1] + zq.CLOCK_PERIOD
    print(f"corner = {args.corner}")
    print(f"visited = {' '.join(str(code) for code in rtl.visited)}")

    # operating point from the bench's nodesets and from the enable nets alone
    for hold in (None, zq.IDLE_DECISION_STEP):
        text = zq.idle_deck(run.table, run.tap, run.vdd, levels, stop, run.vdd - 0.01, hold)
        for nodesets, deck in (("bench", text), ("enables", enable_nodesets(text, run))):
            name = f"op_{nodesets}_{'hold' if hold else 'free'}"
            iterations, error = op_iterations(run, deck, name)
            print(f"{name}_iterations = {iterations:.0f}")
            print(f"{name}_error = {error or 'none'}")

    failures = 0
    for name, hold, resistor in VARIANTS:
        text = zq.idle_deck(run.table, run.tap, run.vdd, levels, stop, run.vdd - 0.01, hold)
        text = text.replace("rusage time", "rusage all")
        if not resistor:
            text = text.replace("ren en_src en 200", "ren en_src en 1m")
        error = None
        try:
            log = run.ctx.deck(text, name, cells=run.cells)
        except spice.SpiceError as exc:
            error = str(exc).split(": ngspice failed ")[-1]
            log = (run.ctx.folder / name / f"{name}.log").read_text()
        values = spice.values(log)
        print(f"{name}_error = {error or 'none'}")
        print(f"{name}_reached_us = {1e6 * values.get('reached', math.nan):.6g}")
        print(f"{name}_points = {values.get('points', math.nan):.0f}")
        print(f"{name}_cpu_s = {zq.analysis_seconds(log, name):.3g}")
        for label, key in (("rejected_points", "Rejected timepoints"),
                           ("last_point_iterations", "Transient iterations for the last time point")):
            found = re.findall(rf"^{key} = (\d+)", log, re.M)
            print(f"{name}_{label} = {found[-1] if found else 'none'}")
        time, waves = measure.read_wrdata(run.ctx.folder / name / "idle.dat", zq.IDLE_VECTORS)
        print(f"{name}_end_set_n_v = {waves['v(xcmp.set_n)'][-1]:.4f}")
        print(f"{name}_end_reset_n_v = {waves['v(xcmp.reset_n)'][-1]:.4f}")
        for index, row in enumerate(comparisons(time, waves, levels, run.vdd)):
            for key, value in row.items():
                shown = "none" if value is None else f"{value:.6g}"
                print(f"{name}_compare_{index}_{key} = {shown}")
        failures += error is not None and hold is not None
    bench.print_usage()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
