# =============================================================================
# delay.py    Delay-line sweep, strobe-chain duty error and capture distances
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from lonar import bench, cores, spice
from lonar.bench import BenchError, Context
from lonar.measure import MeasureError, read_wrdata

CODES     = 128
FINE      = 8                  # codes per coarse tap
PERIOD    = 200e-12            # strobe period at 10 Gb/s
SEEDS     = range(1, 21)
ZQ_CODE   = 16                 # middle of the termination's range
PAD_SWING = 0.30               # source swing about VDD/2, V_T +- 150 mV at the pad
REST      = 0.474              # of VDD, rest level of the front end's output

# sweep schedule
SWEEP_CODES  = 32              # codes a transient, one worker each
SWEEP_STEP   = 2e-12           # largest time step of a sweep run
CHAIN_STEP   = 2e-12
SWEEP_LEAD   = 2               # the third edge from DC is the first settled one
CODE_LEAD    = 150e-12         # code change ahead of the launching source edge
CODE_EDGE    = 10e-12
EXIT_MARGIN  = 20e-12
WINDOW_EARLY = 25e-12          # how far a step may fall before its prediction

# A relative tolerance of 1e-2, against ngspice's 1e-3, saves about a tenth
# of the Newton iterations and moves no delay or duty figure by 0.01 ps.
RELTOL       = 1e-2

# The sweep and chain decks find their operating point from nodesets of
# their known DC state, with gmin and source stepping off, and a log that
# shows ngspice falling back to a transient operating point fails the deck.
STEPPING_OFF = "gminsteps=0 srcsteps=0"
STEPPING     = ("gmin stepping", "source stepping", "transient op")

# capture distances, one deck a code
UI              = 100e-12      # at 10 Gb/s
SWEEP_LIMIT     = 127          # reset of SWEEP_LIMIT_10G
CAPTURE_SHARES  = (0, 63, 97, 127)   # of the reach code, in 127ths
CAPTURE_FIGURES = ("qr_rise_ps", "qr_fall_ps", "qf_rise_ps", "qf_fall_ps", "qf_latest_ps", "data_margin_ps")

# Upper bound of the line's delay at a code over every corner, used only to
# space the tap changes. The sweep checks every measured edge against it.
DELAY_BOUND_BASE = 120e-12
DELAY_BOUND_STEP = 2.9e-12

# -----------------------------------------------------------------------------
# Known DC state of the line
# -----------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ValueError(f"delay code {code} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(7)]


def _select(high, low):
    """One-hot select of a two-bit field, as the NOR decode gives it."""
    return [int(high == (index >> 1) and low == (index & 1)) for index in range(4)]


def _nor_stack(a, b, vdd):
    """Node between the two PMOS of a NOR2. With both inputs high it is
    left between two off devices and leaks up to VDD."""
    if not a:
        return vdd
    return 0.0 if not b else vdd


def line_state(code, vdd):
    """Node voltages of a delay_line instance at a code with CK_IN low,
    keyed by the node's path inside the instance."""
    b = code_bits(code)
    state = {}

    # decode
    for bit in range(7):
        state[f"codeb{bit}"] = vdd * (1 - b[bit])
    for bit in range(3):
        state[f"fine{bit}"] = vdd * b[bit]
        state[f"fineb{bit}"] = vdd * (1 - b[bit])
    taps = _select(b[4], b[3])
    groups = _select(b[6], b[5])
    for index in range(4):
        state[f"tapsel{index}"] = vdd * taps[index]
        state[f"tapselb{index}"] = vdd * (1 - taps[index])
        state[f"groupsel{index}"] = vdd * groups[index]
        state[f"groupselb{index}"] = vdd * (1 - groups[index])
    pairs = [(b[4], b[3]), (b[4], 1 - b[3]), (1 - b[4], b[3]), (1 - b[4], 1 - b[3])]
    for index, (a, c) in enumerate(pairs):
        state[f"xseltap{index}.stack"] = _nor_stack(a, c, vdd)
    pairs = [(b[6], b[5]), (b[6], 1 - b[5]), (1 - b[6], b[5]), (1 - b[6], 1 - b[5])]
    for index, (a, c) in enumerate(pairs):
        state[f"xselgroup{index}.stack"] = _nor_stack(a, c, vdd)

    # input inverter, fine stage, its loads and the coarse chain
    state["finein"] = vdd
    state["xfine.mid"] = 0.0
    state["fineout"] = vdd
    weights = [2, 2, 2, 2, 1, 1, 0]
    for unit, bit in enumerate(weights):
        state[f"xfine.xmid{unit}.load"] = 0.0
        state[f"xfine.xout{unit}.load"] = vdd * b[bit]
    for tap in range(16):
        state[f"tap{tap}"] = 0.0
    for stage in range(1, 16):
        state[f"xstage{stage}.mid"] = vdd
    state["tapend"] = vdd

    # tap and group muxes: every group node is driven high by its own tap
    for tap in range(16):
        state[f"xtap{tap}.pstack"] = vdd
        state[f"xtap{tap}.nstack"] = vdd if taps[tap % 4] else 0.0
    # The lane and model decks keep the PMOS stack nodes at VSS. The delay
    # bench's decks take their leakage level from group_stacks, without which
    # the sweep parts at ss found no operating point by plain iterations.
    for group in range(4):
        state[f"group{group}"] = vdd
        state[f"xgroup{group}.nstack"] = 0.0
        state[f"xgroup{group}.pstack"] = 0.0
    state["mux"] = 0.0

    # output split
    state["true1"] = 0.0
    state["comp1"] = vdd
    state["true2"] = vdd
    state["comp2"] = 0.0
    return state


def group_stacks(code, vdd):
    """PMOS stack nodes of the group muxes. The selected group's node follows
    MUX low through its enable device, and every other one sits between two
    off devices and leaks to within about 30 mV of VDD."""
    groups = _select(*code_bits(code)[6:4:-1])
    return {f"xgroup{group}.pstack": 0.0 if groups[group] else vdd for group in range(4)}


def nodesets(path="xdelay", code=0, vdd=0.7, stacks=False):
    """.nodeset lines that give a delay_line instance its DC state at a code
    with CK_IN low, for the instance at `path` (e.g. "xrx.xdelay"). With
    `stacks` the group muxes' stack nodes sit at their leakage level."""
    state = line_state(code, vdd)
    if stacks:
        state |= group_stacks(code, vdd)
    items = [f"v({path}.{node})={value:.4g}" for node, value in state.items()]
    lines = [f"* delay line {path} at code {code}"]
    for start in range(0, len(items), 4):
        lines.append(".nodeset " + " ".join(items[start:start + 4]))
    return lines


# -----------------------------------------------------------------------------
# Code schedule of the stepped sweep
# -----------------------------------------------------------------------------

def delay_bound(code):
    return DELAY_BOUND_BASE + DELAY_BOUND_STEP * code


def schedule(codes=CODES, period=PERIOD, first=0):
    """Index of the source period whose rising edge measures each of `codes`
    codes from `first`. Fine codes follow one another each period. Before a
    tap change the last measured edge must have left the line, because the
    mux would cut it."""
    launch = [SWEEP_LEAD]
    for code in range(first + 1, first + codes):
        gap = 1
        if code % FINE == 0:
            gap = math.floor((CODE_LEAD + 20e-12 + delay_bound(code - 1) + EXIT_MARGIN) / period) + 1
        launch.append(launch[-1] + gap)
    return launch


def code_pwl(launch, t0, vdd, period=PERIOD, first=0):
    """PWL text of each of the seven code bits, MSB first."""
    waves = []
    for bit in range(6, -1, -1):
        points = [(0.0, vdd * ((first >> bit) & 1))]
        for index in range(1, len(launch)):
            level = vdd * (((first + index) >> bit) & 1)
            if level == points[-1][1]:
                continue
            start = t0 + launch[index] * period - CODE_LEAD
            points += [(start, points[-1][1]), (start + CODE_EDGE, level)]
        waves.append(" ".join(f"{t:.5e} {v:.4g}" for t, v in points))
    return waves


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Interpolated times at which a waveform crosses a level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BenchError("crossings: time and wave must be equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError("crossings: the waveform holds NaN or infinite points")
    if np.any(np.diff(time) < 0):
        raise BenchError("crossings: time goes backwards")
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _first_in(times, start, stop):
    found = times[(times >= start) & (times < stop)]
    return float(found[0]) if found.size else None


def sweep_delays(time, ck_in, ck, ckb, launch, t0, vdd, period=PERIOD, first=0):
    """Delay (s) from CK_IN rising to CK rising at each code of the stepped
    sweep, and the CKB falling edge less the CK rising edge. Each CK edge is
    looked for near the previous code's delay, since a step is far smaller
    than a period. The first code's window comes from the first edge of the
    run, since the line's delay may exceed a period."""
    half = vdd / 2
    ins = crossings(time, ck_in, half, rising=True)
    outs = crossings(time, ck, half, rising=True)
    comps = crossings(time, ckb, half, rising=False)
    opening = _first_in(ins, t0 - 20e-12, t0 + period / 2)
    if opening is None:
        raise BenchError(f"no CK_IN rising edge after {t0 * 1e12:.1f} ps")
    reply = _first_in(outs, opening + 20e-12, opening + delay_bound(CODES))
    if reply is None:
        raise BenchError(f"code {first}: the first CK_IN edge gave no CK rising edge")
    delays, skews = [], []
    for number, index in enumerate(launch):
        code = first + number
        source = t0 + index * period
        launched = _first_in(ins, source - 20e-12, source + period / 2)
        if launched is None:
            raise BenchError(f"code {code}: no CK_IN rising edge after {source * 1e12:.1f} ps")
        previous = delays[-1] if delays else reply - opening
        start = launched + previous - WINDOW_EARLY
        stop = launched + previous + period / 2
        arrived = _first_in(outs, start, stop)
        if arrived is None:
            raise BenchError(f"code {code}: no CK rising edge between {start * 1e12:.1f} "
                             f"and {stop * 1e12:.1f} ps")
        if number + 1 < len(launch) and (code + 1) % FINE == 0:
            change = t0 + launch[number + 1] * period - CODE_LEAD
            if arrived > change + EXIT_MARGIN:
                raise BenchError(f"code {code}: its CK edge at {arrived * 1e12:.1f} ps came after "
                                 f"the next code change at {change * 1e12:.1f} ps")
        complement = _first_in(comps, arrived - period / 4, arrived + period / 4)
        if complement is None:
            raise BenchError(f"code {code}: no CKB falling edge near CK at {arrived * 1e12:.1f} ps")
        delays.append(arrived - launched)
        skews.append(complement - arrived)
    return np.array(delays), np.array(skews)


def step_figures(delays):
    """Largest and smallest step, range and insertion (all in s)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise BenchError("step figures need at least two finite delays")
    steps = np.diff(delays)
    return dict(step_max=float(steps.max()), step_min=float(steps.min()),
                range=float(delays[-1] - delays[0]), insertion=float(delays[0]))


def duty_error(time, ck, vdd, period=PERIOD, edge=1):
    """Half of CK's high time less its low time (s), on the rise numbered
    `edge` (from 0) and the fall after it. The source period is exact, so the
    low time is the period less the high time."""
    half = vdd / 2
    rises = crossings(time, ck, half, rising=True)
    falls = crossings(time, ck, half, rising=False)
    if rises.size <= edge:
        raise BenchError(f"duty error: CK gave {rises.size} rising edges, rise {edge} wanted")
    rise = rises[edge]
    after = falls[falls > rise]
    if not after.size:
        raise BenchError(f"duty error: no CK falling edge after {rise * 1e12:.1f} ps")
    high = after[0] - rise
    if not 0 < high < period:
        raise BenchError(f"duty error: CK high for {high * 1e12:.1f} ps")
    return high - period / 2


def reach_code(delays, ui=UI, limit=SWEEP_LIMIT):
    """Last code that training can read at 10 Gb/s: the first code whose
    delay lies at least two UI above code 0's, or the limit.

    A pin passes in a window of width W < UI that repeats every UI. From
    code 0 it reaches a failing code within W, the next window within
    UI - W more, and the failing code after that window within W more, so
    its first whole window closes within UI + W plus a step, short of two
    UI. The sweep ends there once every pin has closed one. A training
    that finds no whole window on some pin runs on to the limit, but it
    ends with no_window and its codes are never used."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise BenchError("the reach code needs at least two finite delays")
    beyond = np.nonzero(delays >= delays[0] + 2 * ui)[0]
    return int(min(limit, beyond[0] if beyond.size else delays.size - 1))


def capture_codes(reach):
    """Codes of the capture decks, from code 0 to the reach code."""
    return tuple(sorted({int(round(reach * share / 127)) for share in CAPTURE_SHARES}))


def worst_magnitude(values):
    """Largest magnitude of a set of signed figures."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("worst of an empty or non-finite set")
    return float(np.abs(values).max())


# -----------------------------------------------------------------------------
# Netlist helpers
# -----------------------------------------------------------------------------

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


def subckts(text):
    """Every .subckt block of a netlist, by lower-case name, as lines."""
    blocks, current = {}, None
    for line in bench.expand_includes(text).splitlines():
        found = _SUBCKT.match(line)
        if found:
            current = found.group(1).lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if _ENDS.match(line):
                current = None
    return blocks


def _instance_target(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower() if names else None


def uniquify(blocks, top, name=None):
    """Netlist text of `top` in which every subcircuit instance below it has
    a copy of its own, named after the instance path, so that a mismatch draw
    reaches each instance separately."""
    name = name or top
    out, body = [], []
    for index, line in enumerate(blocks[top]):
        if index == 0:
            body.append(re.sub(rf"(?i)(\.subckt\s+){re.escape(top)}\b", rf"\g<1>{name}", line))
            continue
        if _ENDS.match(line):
            body.append(f".ends {name}")
            continue
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and _instance_target(tokens) in blocks:
            child = _instance_target(tokens)
            copy = f"{name}_{tokens[0].lower()}"
            out.append(uniquify(blocks, child, copy))
            position = max(i for i, token in enumerate(tokens) if token.lower() == child)
            tokens[position] = copy
            line = " ".join(tokens)
        body.append(line)
    return "\n".join(out + body) + "\n"


def mismatched(blocks, cell, seed, suffix):
    """Cell text with its own draw on every FinFET, renamed CELL_SUFFIX."""
    return bench.mismatch(uniquify(blocks, cell), seed, suffix=suffix)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _load_lines():
    """Two samplers, two dividers and their wire, as the lane loads CK and CKB."""
    return [
        "* sampler-side load, VREF from the bench since vref_replica is not a cell of this bench",
        "vvref vref_src 0 {vdd/2}",
        "rvref vref_src vref 250",
        "vdin din_src 0 {vdd/2+0.1}",
        "rdin din_src din 1k",
        "xsamp_r din vref ck ckb qr qrb vdd 0 sampler",
        "xsamp_f din vref ckb ck qf qfb vdd 0 sampler",
        "xdiv_r ck rst_load ckr2 ckr2b ckr4 ckr4b vdd 0 divider",
        "xdiv_f ckb rst_load ckf2 ckf2b ckf4 ckf4b vdd 0 divider",
        "vrst rst_load 0 0",
    ] + [f"c{net} {net} 0 {{2f*cscale}}" for net in
         ("ckr2", "ckr2b", "ckr4", "ckr4b", "ckf2", "ckf2b", "ckf4", "ckf4b")] + [
        f"cw_{net} {net} 0 {{cwire*cscale}}" for net in
        ("ck", "ckb", "din", "vref", "qr", "qrb", "qf", "qfb")]


# DC state of the samplers and dividers that load the line, as fractions of
# VDD with CK low, read from the operating point of the sweep deck at ff.
# Without it the deck found its operating point only by gmin stepping at
# every corner.
LOAD_STATE = {
    "ckf2": 1, "ckf2b": 1, "ckf4": 0, "ckf4b": 0, "ckr2": 1, "ckr2b": 1, "ckr4": 1, "ckr4b": 0,
    "qf": 0, "qfb": 1, "qr": 1, "qrb": 0, "xdiv_f.am1": 1, "xdiv_f.am2": 0, "xdiv_f.as1": 0,
    "xdiv_f.as2": 1, "xdiv_f.ax1": 0, "xdiv_f.ax2": 1, "xdiv_f.ax3": 1, "xdiv_f.ax4": 1,
    "xdiv_f.ax5": 1, "xdiv_f.ax6": 0, "xdiv_f.bm1": 1, "xdiv_f.bm2": 0, "xdiv_f.bs1": 0,
    "xdiv_f.bs2": 1, "xdiv_f.bx1": 1, "xdiv_f.bx2": 1, "xdiv_f.bx3": 1, "xdiv_f.bx4": 0,
    "xdiv_f.bx5": 1, "xdiv_f.bx6": 0, "xdiv_f.ck2n": 0, "xdiv_f.ck4n": 1, "xdiv_f.ckn": 0,
    "xdiv_f.ckp": 1, "xdiv_f.cm1": 0, "xdiv_f.cm2": 1, "xdiv_f.cs1": 1, "xdiv_f.cs2": 0,
    "xdiv_f.cx1": 0, "xdiv_f.cx2": 0, "xdiv_f.cx3": 0, "xdiv_f.cx4": 1, "xdiv_f.cx5": 1,
    "xdiv_f.cx6": 0, "xdiv_f.d4": 0, "xdiv_f.d4b": 1, "xdiv_f.dm1": 0, "xdiv_f.dm2": 1,
    "xdiv_f.ds1": 1, "xdiv_f.ds2": 0, "xdiv_f.dx1": 1, "xdiv_f.dx2": 0, "xdiv_f.dx3": 0,
    "xdiv_f.dx4": 0, "xdiv_f.dx5": 1, "xdiv_f.dx6": 0, "xdiv_f.rstn": 1, "xdiv_r.am1": 0,
    "xdiv_r.am2": 1, "xdiv_r.as1": 0, "xdiv_r.as2": 1, "xdiv_r.ax1": 0, "xdiv_r.ax2": 1,
    "xdiv_r.ax3": 0, "xdiv_r.ax4": 1, "xdiv_r.ax5": 0, "xdiv_r.ax6": 0, "xdiv_r.bm1": 1,
    "xdiv_r.bm2": 0, "xdiv_r.bs1": 0, "xdiv_r.bs2": 1, "xdiv_r.bx1": 1, "xdiv_r.bx2": 1,
    "xdiv_r.bx3": 0, "xdiv_r.bx4": 0, "xdiv_r.bx5": 0, "xdiv_r.bx6": 0, "xdiv_r.ck2n": 0,
    "xdiv_r.ck4n": 0, "xdiv_r.ckn": 1, "xdiv_r.ckp": 0, "xdiv_r.cm1": 1, "xdiv_r.cm2": 0,
    "xdiv_r.cs1": 0, "xdiv_r.cs2": 1, "xdiv_r.cx1": 0, "xdiv_r.cx2": 1, "xdiv_r.cx3": 0,
    "xdiv_r.cx4": 1, "xdiv_r.cx5": 0, "xdiv_r.cx6": 0, "xdiv_r.d4": 1, "xdiv_r.d4b": 0,
    "xdiv_r.dm1": 0, "xdiv_r.dm2": 1, "xdiv_r.ds1": 1, "xdiv_r.ds2": 0, "xdiv_r.dx1": 1,
    "xdiv_r.dx2": 1, "xdiv_r.dx3": 0, "xdiv_r.dx4": 0, "xdiv_r.dx5": 1, "xdiv_r.dx6": 1,
    "xdiv_r.rstn": 1, "xsamp_f.drain_in": 0, "xsamp_f.drain_ref": 0, "xsamp_f.hold_q": 0,
    "xsamp_f.hold_qb": 1, "xsamp_f.keep_q_n": 1, "xsamp_f.keep_q_p": 1, "xsamp_f.keep_qb_n": 0,
    "xsamp_f.keep_qb_p": 0, "xsamp_f.nor_reset_mid": 1, "xsamp_f.nor_set_mid": 1,
    "xsamp_f.out_in": 1, "xsamp_f.out_ref": 0, "xsamp_f.pass_q_n": 0, "xsamp_f.pass_q_p": 1,
    "xsamp_f.pass_qb_n": 0, "xsamp_f.pass_qb_p": 1, "xsamp_f.reset": 1, "xsamp_f.set": 0,
    "xsamp_f.store_q": 0, "xsamp_f.store_qb": 1, "xsamp_f.tail": 0, "xsamp_r.drain_in": 0.94,
    "xsamp_r.drain_ref": 1, "xsamp_r.hold_q": 1, "xsamp_r.hold_qb": 0, "xsamp_r.keep_q_n": 0,
    "xsamp_r.keep_q_p": 1, "xsamp_r.keep_qb_n": 0, "xsamp_r.keep_qb_p": 1,
    "xsamp_r.nor_reset_mid": 1, "xsamp_r.nor_set_mid": 1, "xsamp_r.out_in": 1,
    "xsamp_r.out_ref": 1, "xsamp_r.pass_q_n": 0, "xsamp_r.pass_q_p": 0, "xsamp_r.pass_qb_n": 1,
    "xsamp_r.pass_qb_p": 1, "xsamp_r.reset": 0, "xsamp_r.set": 0, "xsamp_r.store_q": 1,
    "xsamp_r.store_qb": 0, "xsamp_r.tail": 0.62,
}


def sweep_deck(ctx, launch, t0, first=0):
    last = first + len(launch) - 1
    # the run ends once the last measured edge and its CKB complement are out
    stop = t0 + launch[-1] * PERIOD + delay_bound(last) + 3 * EXIT_MARGIN
    lines = [f"* LONAR delay line, codes {first} to {last} in one stepped run ({ctx.corner})",
             ".include corner.inc", ".include cells.inc", "",
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", "",
             "* strobe at the line input, 5 GHz through two inverters",
             f"vclk clksrc 0 PULSE(0 {{vdd}} {t0:.4e} 15p 15p 85p {PERIOD:.4e})",
             "rclk clksrc clkr 50",
             "NPS1 clkm clkr vdd vdd pmos_slvt nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07",
             "NNS1 clkm clkr 0 0 nmos_slvt nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07",
             "NPS2 ck_in clkm vdd vdd pmos_slvt nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07",
             "NNS2 ck_in clkm 0 0 nmos_slvt nfin=4 nf=1 asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07",
             "cw_clkm clkm 0 {cwire*cscale}", "cw_ck_in ck_in 0 {cwire*cscale}", "",
             "* code bits, stepped between measured edges"]
    for bit, wave in zip(range(6, -1, -1), code_pwl(launch, t0, ctx.vdd, first=first)):
        lines += [f"vcode{bit} codesrc{bit} 0 PWL({wave})", f"rcode{bit} codesrc{bit} code{bit} 200",
                  f"cw_code{bit} code{bit} 0 {{cwire*cscale}}"]
    lines += ["", "xdelay ck_in code6 code5 code4 code3 code2 code1 code0 ck ckb vdd 0 delay_line", ""]
    lines += _load_lines() + [""]
    lines += [".nodeset v(ck_in)=0 v(clkm)={vdd} v(ck)=0 v(ckb)={vdd}"]
    lines += bench.nodeset_lines({node: ctx.vdd * level for node, level in LOAD_STATE.items()})
    lines += nodesets("xdelay", first, ctx.vdd, stacks=True) + [""]
    lines += [f".options klu reltol={RELTOL:g} {STEPPING_OFF}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SWEEP_STEP:.1e} {stop:.4e} 0 {SWEEP_STEP:.1e}",
              "wrdata sweep.dat v(ck_in) v(ck) v(ckb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_state(vdd, enabled):
    """Enable nets of the front-end cells and of strobe_amp in the chain.
    The base leg of fe_term follows EN and leg K follows ZQ bit K-1."""
    state = {"en": vdd if enabled else 0.0, "xstrobe.enb": 0.0 if enabled else vdd}
    for path in ("xterm_dqst", "xterm_dqsc"):
        state |= bench.enable_state(path, vdd, ZQ_CODE, enabled)
    for path in ("xgain_dqst", "xgain_dqsc"):
        state |= bench.enable_state(path, vdd, 0, enabled, legs=0)
    return state


def enable_nodesets(vdd, enabled):
    items = [f"v({node})={value:.4g}" for node, value in sorted(enable_state(vdd, enabled).items())]
    return [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


# preamble_gate open, with CLK low and GATE_EN high, as fractions of VDD
GATE_STATE = {
    "held": 1, "or_stack": 1, "open_n": 0, "latch": 0, "en": 1, "enb": 0, "keep1": 1, "keep2": 0,
    "gate_n": 1, "stack1": 0, "gate_p": 0, "stack2": 1,
}

# reference divider outputs against the loads' divider on CK
REFERENCE_OUTPUTS = {"ckr2": "rck2", "ckr2b": "rck2b", "ckr4": "rck", "ckr4b": "rckb"}


def chain_state(vdd, enabled):
    """Known DC state of the chain deck, with DQS_T low and DQS_C high at
    the pads, CLK low and the line at code 0. The front end's analog nodes
    start at its rest level when enabled and at the pad or VSS when not,
    and its internal nodes are left to Newton. A stack node between two off
    devices is placed at the rail it leaks to."""
    low, high = vdd / 2 - PAD_SWING, vdd / 2 + PAD_SWING

    # front end and strobe_amp
    state = enable_state(vdd, enabled)
    if enabled:
        rest = REST * vdd
        state |= {"pad_t": rest, "pad_c": rest, "dqs_t_term": rest, "dqs_c_term": rest,
                  "dqs_t_gain": 0.0, "dqs_c_gain": vdd,
                  "xstrobe.hpa": vdd, "xstrobe.hna": 0.0, "xstrobe.hpb": vdd, "xstrobe.hnb": 0.0}
    else:
        state |= {"pad_t": low, "pad_c": high, "dqs_t_term": 0.0, "dqs_c_term": 0.0,
                  "dqs_t_gain": 0.0, "dqs_c_gain": 0.0,
                  "xstrobe.hpa": vdd, "xstrobe.hna": 0.0, "xstrobe.hpb": 0.0, "xstrobe.hnb": 0.0}
    state |= {"xstrobe.a1": vdd, "xstrobe.b1": 0.0, "clk": 0.0, "clkb": vdd}

    # gate and reference divider, which starts as the loads' divider on CK
    state |= {f"xgate.{node}": vdd * level for node, level in GATE_STATE.items()}
    state |= {"gck": 0.0, "gckb": vdd, "rst_div": 0.0}
    for node, level in LOAD_STATE.items():
        if node.startswith("xdiv_r."):
            state["xref_div." + node.split(".", 1)[1]] = vdd * level
        elif node in REFERENCE_OUTPUTS:
            state[REFERENCE_OUTPUTS[node]] = vdd * level

    # line and its loads
    line = line_state(0, vdd) | group_stacks(0, vdd)
    state |= {f"xdelay.{node}": value for node, value in line.items()}
    state |= {node: vdd * level for node, level in LOAD_STATE.items()}
    state |= {"vref": vdd / 2, "din": vdd / 2 + 0.1}
    return state


def chain_deck(ctx, names, stop, enable=True, op_only=False, state=None, report=False, plain=True):
    """The strobe chain of the lane top, pads to CK, at delay code 0. `names`
    maps each instance to the subcircuit it uses and `state` gives node
    voltages for the nodesets, else the chain's known state. With `report`
    the deck prints its operating point, and without `plain` ngspice may
    step to it."""
    low, high = f"{{vdd/2-{PAD_SWING}}}", f"{{vdd/2+{PAD_SWING}}}"
    zq = [(ZQ_CODE >> bit) & 1 for bit in range(4, -1, -1)]
    lines = [f"* LONAR strobe chain, pads to CK ({ctx.corner})",
             ".include corner.inc", ".include cells.inc", "",
             "vsup vdd 0 {vdd}", "vamp vdd_amp 0 {vdd}",
             f"ven en_src 0 {{vdd*{int(enable)}}}", "ren en_src en 200",
             "vgate gate_src 0 {vdd}", "rgate gate_src gate_en 200"]
    lines += [f"vzq{4 - i} zq{4 - i} 0 {{vdd*{bit}}}" for i, bit in enumerate(zq)]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(6, -1, -1)]
    lines += ["", "* far end, 40 Ohm with real edges into 200 fF pads",
              f"vdqst dqst_src 0 PULSE({low} {high} 10p 30p 30p 70p {PERIOD:.4e})",
              f"vdqsc dqsc_src 0 PULSE({high} {low} 10p 30p 30p 70p {PERIOD:.4e})",
              "rdqst dqst_src pad_t 40", "rdqsc dqsc_src pad_c 40",
              "cpad_t pad_t 0 {200f*cscale}", "cpad_c pad_c 0 {200f*cscale}", "",
              "* strobe receiver and gate, as in the lane top",
              f"xterm_dqst pad_t dqs_t_term en zq4 zq3 zq2 zq1 zq0 vdd 0 {names['xterm_dqst']}",
              f"xterm_dqsc pad_c dqs_c_term en zq4 zq3 zq2 zq1 zq0 vdd 0 {names['xterm_dqsc']}",
              f"xgain_dqst dqs_t_term dqs_t_gain en vdd 0 {names['xgain_dqst']}",
              f"xgain_dqsc dqs_c_term dqs_c_gain en vdd 0 {names['xgain_dqsc']}",
              f"xstrobe dqs_t_gain dqs_c_gain en clk clkb vdd_amp 0 {names['xstrobe']}",
              f"xgate clk clkb gate_en gck gckb rst_div vdd 0 {names['xgate']}",
              "xref_div gck rst_div rck2 rck2b rck rckb vdd 0 divider",
              f"xdelay gck code6 code5 code4 code3 code2 code1 code0 ck ckb vdd 0 {names['xdelay']}"]
    lines += [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in
              ("dqs_t_term", "dqs_c_term", "dqs_t_gain", "dqs_c_gain", "clk", "clkb", "gck", "gckb",
               "rst_div", "rck2", "rck2b", "rck", "rckb", "en", "gate_en")]
    lines += [""] + _load_lines() + [""]
    if state:
        items = [f"v({node})={value:.5g}" for node, value in state.items()]
        lines += [".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    else:
        lines += bench.nodeset_lines(chain_state(ctx.vdd, enable))

    # A 1 TOhm shunt on every node gives the switched-off front-end legs a DC
    # path. Without it the ff operating point failed at EN.
    options = f".options klu rshunt=1e12 reltol={RELTOL:g}" + (f" {STEPPING_OFF}" if plain else "")
    lines += ["", options, ".control"]
    if op_only:
        lines += ["op", "let amp_current_na = -i(vamp)*1e9", "let clk_v = v(clk)", "let clkb_v = v(clkb)",
                  "print amp_current_na clk_v clkb_v"]
        if report:
            lines += ["echo operating point", "print all"]
        lines += [".endc", ".end"]
    else:
        if report:
            lines += ["op", "echo operating point", "print all", "destroy all"]
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"tran {CHAIN_STEP:.1e} {stop:.4e} 0 {CHAIN_STEP:.1e}",
                  "wrdata chain.dat v(ck) v(clk) i(vamp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def check_plain(log, name):
    """The log, or an error where the operating point needed a fallback."""
    stepped = [word for word in STEPPING if word in log.lower()]
    if stepped:
        raise BenchError(f"{name}: the operating point needed {stepped[0]}")
    return log


def run_sweep(ctx, first=0, codes=SWEEP_CODES):
    t0 = 40e-12
    launch = schedule(codes, first=first)
    name = f"sweep_{first}"
    folder = ctx.run_folder(name)
    check_plain(spice.run(sweep_deck(ctx, launch, t0, first), folder, name, timeout=3600), name)
    time, waves = read_wrdata(folder / "sweep.dat", ["v(ck_in)", "v(ck)", "v(ckb)"])
    return sweep_delays(time, waves["v(ck_in)"], waves["v(ck)"], waves["v(ckb)"], launch, t0, ctx.vdd,
                        first=first)


CHAIN_STOP = 660e-12
CHAIN_TAIL = 25e-12             # covers a seed's fall later than the nominal one
CHAIN_INSTANCES = {"xterm_dqst": "fe_term", "xterm_dqsc": "fe_term", "xgain_dqst": "fe_gain",
                   "xgain_dqsc": "fe_gain", "xstrobe": "strobe_amp", "xgate": "preamble_gate",
                   "xdelay": "delay_line"}


_NODE = re.compile(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", re.M | re.I)


def operating_point(log):
    """Node voltages printed after 'operating point' in a log, internal
    device nodes left out."""
    _, found, rest = log.partition("operating point")
    if not found:
        raise BenchError("the log holds no printed operating point")
    state = {name.lower(): float(value) for name, value in _NODE.findall(rest)
             if not name.lower().startswith("n.")}
    if not state:
        raise BenchError("the printed operating point holds no node")
    return state


def run_chain(ctx, seed, nominal=None):
    """Duty error of CK (s) for one seed, or for the chain without mismatch
    when seed is None, with the strobe_amp power, the first period's duty
    error, the CK fall that ends the measurement and the DC state."""
    if seed is None:
        names, extra, name, stop, state = dict(CHAIN_INSTANCES), "", "chain_nominal", CHAIN_STOP, None
    else:
        blocks = subckts(ctx.cells)
        names, parts = {}, []
        for number, (instance, cell) in enumerate(CHAIN_INSTANCES.items()):
            suffix = f"s{seed}{instance}"
            parts.append(mismatched(blocks, cell, 1000 * seed + number, suffix))
            names[instance] = f"{cell}_{suffix}"
        extra, name = "".join(parts), f"chain_seed_{seed}"
        stop, state = nominal["stop"], nominal["state"]
    folder = ctx.run_folder(name, cells=ctx.cells + "\n" + extra)
    log = check_plain(spice.run(chain_deck(ctx, names, stop, state=state, report=seed is None),
                                folder, name, timeout=3600), name)
    time, waves = read_wrdata(folder / "chain.dat", ["v(ck)", "v(clk)", "i(vamp)"])
    result = dict(error=duty_error(time, waves["v(ck)"], ctx.vdd, edge=1))
    if seed is None:
        result["first"] = duty_error(time, waves["v(ck)"], ctx.vdd, edge=0)
        rises = crossings(time, waves["v(clk)"], ctx.vdd / 2, rising=True)
        if rises.size < 2:
            raise BenchError(f"{name}: CLK gave fewer than two rising edges")
        window = (time >= rises[0]) & (time <= rises[0] + PERIOD)
        span = time[window][-1] - time[window][0]
        result["power"] = -float(np.trapezoid(waves["i(vamp)"][window], time[window])) / span * ctx.vdd
        rise = crossings(time, waves["v(ck)"], ctx.vdd / 2, rising=True)[1]
        falls = crossings(time, waves["v(ck)"], ctx.vdd / 2, rising=False)
        result["stop"] = float(falls[falls > rise][0]) + CHAIN_TAIL
        result["state"] = operating_point(log)
    return result


def run_idle(ctx):
    """Operating point with EN low: strobe_amp current and its held outputs.
    With EN low at ss the front end's nodes settle on leakage far from
    their levels at tt, and ngspice reaches this point only through dynamic
    gmin stepping, so the deck keeps its fallbacks."""
    name = "chain_idle"
    folder = ctx.run_folder(name)
    log = spice.run(chain_deck(ctx, dict(CHAIN_INSTANCES), 0, enable=False, op_only=True, plain=False),
                    folder, name, timeout=600)
    figures = spice.values(log)
    return {key: bench.need(figures, key, name) for key in ("amp_current_na", "clk_v", "clkb_v")}


def _capture_process(ctx, deck, *options):
    """A deck of lonar.capture, which builds on the lane top's decks. Those
    import this module, so the deck runs as a process of its own."""
    command = [sys.executable, "-m", "lonar.capture", deck, "--corner", ctx.corner,
               "--folder", str(ctx.folder), *options]
    env = dict(os.environ, LONAR_PRIORITY=str(cores.LONG))
    return subprocess.run(command, cwd=spice.ROOT, env=env, capture_output=True, text=True)


def run_capture_idle(ctx):
    """Idle operating point of the capture deck, which every capture deck
    of the run takes as its nodesets. Returns its file."""
    done = _capture_process(ctx, "idle")
    if done.returncode != 0:
        raise BenchError(f"capture idle state: {done.stderr.strip()[-400:]}")
    path = Path(ctx.folder) / "capture_idle" / "idle.ic"
    if not path.is_file():
        raise BenchError(f"capture idle state: no {path}")
    return path


def run_capture(ctx, code, state=None):
    """Capture distances (ps) at a code, from the idle state file if one is
    given."""
    done = _capture_process(ctx, "distance", "--code", str(code), *(["--state", str(state)] if state else []))
    if done.returncode != 0:
        raise BenchError(f"capture deck at code {code}: {done.stderr.strip()[-400:]}")
    figures = spice.values(done.stdout)
    return {name: bench.need(figures, name, f"capture deck at code {code}") for name in CAPTURE_FIGURES}


def capture_figures(found, reach):
    """Printed capture figures (ps) from the distances of each code, by code:
    QR and QF to both RCK edges, the latest QF change after an RCK rise, the
    reach code, the worst of the rising-edge distances and latest QF change
    over the codes up to it, and the least distance from a sampling instant
    to a data edge."""
    codes = capture_codes(reach)
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"no capture distances at code {missing[0]}")
    out = {}
    for code in codes:
        for side in ("qr", "qf"):
            for edge in ("rise", "fall"):
                out[f"capture_{side}_rck_{edge}_code_{code}_ps"] = found[code][f"{side}_{edge}_ps"]
        out[f"capture_qf_latest_code_{code}_ps"] = found[code]["qf_latest_ps"]
    out["capture_reach_code"] = reach
    out["capture_rise_worst_ps"] = min(min(found[code]["qr_rise_ps"], found[code]["qf_rise_ps"]) for code in codes)
    out["capture_qf_latest_ps"] = max(found[code]["qf_latest_ps"] for code in codes)
    out["capture_data_margin_ps"] = min(found[code]["data_margin_ps"] for code in codes)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lonar.delay")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    ctx = Context(args.corner, args.folder, name="delay")

    # The capture decks are the longest jobs, so code 0 goes first. The other
    # capture codes follow from the reach code of this corner's sweep, so
    # they come after every sweep part. The pool starts its jobs in order,
    # so a capture job that waits for the sweep never holds a part back.
    parts = [("sweep", first) for first in range(0, CODES, SWEEP_CODES)]
    captures = [("capture", index) for index in range(len(CAPTURE_SHARES))]
    jobs = captures[:1] + parts + captures[1:] + list(SEEDS) + ["idle"]
    lock = threading.Lock()
    swept = threading.Event()
    sweep_lock = threading.Lock()
    sweep_results = {}
    sweeps_left = [len(parts)]
    nominal = {}
    state_lock = threading.Lock()
    state = {}

    # Every seed starts from the DC state of the chain without mismatch and
    # stops just after its measured CK fall, so the nominal run comes first.
    def chain(seed):
        with lock:
            if "failed" in nominal:
                raise BenchError(f"seed {seed}: the chain without mismatch failed")
            if not nominal:
                nominal["failed"] = True
                nominal.update(run_chain(ctx, None))
                del nominal["failed"]
        return run_chain(ctx, seed, nominal)

    def sweep(first):
        try:
            sweep_results[first] = run_sweep(ctx, first)
            return sweep_results[first]
        finally:
            with sweep_lock:
                sweeps_left[0] -= 1
                if not sweeps_left[0]:
                    swept.set()

    def reach():
        swept.wait()
        if len(sweep_results) != len(parts):
            raise BenchError("the sweep failed, so the capture codes past code 0 are not known")
        return reach_code(np.concatenate([sweep_results[first][0] for first in sorted(sweep_results)]))

    # The first capture job finds the idle operating point that every
    # capture deck then starts from.
    def capture(index):
        codes = capture_codes(reach()) if index else (0,)
        if index >= len(codes):
            return None
        code = codes[index]
        with state_lock:
            if "failed" in state:
                raise BenchError(f"capture deck at code {code}: the idle state failed")
            if not state:
                state["failed"] = True
                state["file"] = run_capture_idle(ctx)
                del state["failed"]
        return code, run_capture(ctx, code, state["file"])

    def job(item):
        if isinstance(item, tuple) and item[0] == "capture":
            return capture(item[1])
        if isinstance(item, tuple):
            return sweep(item[1])
        if item == "idle":
            return run_idle(ctx)
        return chain(item)

    try:
        results = bench.pool(job, jobs)
    except (spice.SpiceError, BenchError, MeasureError, OSError, ValueError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

    done = list(zip(jobs, results))
    sweeps = [result for item, result in done if item in parts]
    distances = dict(result for item, result in done if item in captures and result is not None)
    seeds = [result for item, result in done if item in SEEDS]
    idle = results[jobs.index("idle")]
    delays = np.concatenate([result[0] for result in sweeps])
    skews = np.concatenate([result[1] for result in sweeps])
    figures = step_figures(delays)
    try:
        captured = capture_figures(distances, reach_code(delays))
    except BenchError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    out = {f"delay_code_{code}_ps": value * 1e12 for code, value in enumerate(delays)}
    out.update(step_max_ps=figures["step_max"] * 1e12, step_min_ps=figures["step_min"] * 1e12,
               range_ps=figures["range"] * 1e12, insertion_ps=figures["insertion"] * 1e12,
               ckb_skew_worst_ps=worst_magnitude(skews) * 1e12)
    out["duty_error_nominal_ps"] = nominal["error"] * 1e12
    out["duty_error_first_period_ps"] = nominal["first"] * 1e12
    out["strobe_amp_power_uw"] = nominal["power"] * 1e6
    for seed, result in zip(SEEDS, seeds):
        out[f"duty_error_seed_{seed}_ps"] = result["error"] * 1e12
    out["duty_error_worst_ps"] = worst_magnitude(result["error"] for result in seeds) * 1e12
    out["strobe_amp_idle_current_na"] = idle["amp_current_na"]
    out["clk_idle_v"] = idle["clk_v"]
    out["clkb_idle_v"] = idle["clkb_v"]
    out.update(captured)

    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    bench.print_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
