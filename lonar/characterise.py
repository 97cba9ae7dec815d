# =============================================================================
# characterise.py    Block decks and fits that give the model's parameters
# =============================================================================

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lonar import bench, channel, delay, measure, prbs, spice, stimulus, wake, zq
from lonar.decks import (STROBE_LEGS, decimate, deck_head, delay_nodesets, instance, pwl, run_part,
                         slice_nets, slice_part, spice_cscale, subckt_ports,
                         thevenin_emfs)
from lonar.model import (DT, FULL_SWING, VREF_BAND, ModelError, Params, bench_source, crossings, edge_table,
                         first_clean_word, lane_case, poles, soft_limit, timing_margin, wake_up, zq_search)

ROOT = spice.ROOT

# -----------------------------------------------------------------------------
# Deck settings
# -----------------------------------------------------------------------------
FE_BITS       = 32
FE_SETTLE     = 0.5e-9       # s before the first bit
EN_AT         = 0.2e-9       # s, idle exit
PREAMBLE_UI   = 3            # strobe low before it runs in the clock phase deck
PHASE_SETTLE  = 1.2e-9       # s of running strobe before the phases are read
PHASE_PERIODS = 3            # strobe periods over which they are read
# The clock phase and GCK wake-up decks take the step limit of the lane's
# sending run, so that the model's sampling instant carries the same
# integration error as the transistor lane it is held to.
CLOCK_STEP    = stimulus.MAX_STEP
VREF_SPAN     = 4.0e-9       # s after EN in the first VREF run
VREF_RUNS     = 8            # runs of the VREF deck at most, each four times longer
VREF_DRIFT    = 0.25         # of the band, allowed over the last half of a run
APERTURE_STEPS = np.arange(-20, 31, 2) * 1e-12     # s, data crossing from CK
FIT_ROUNDS     = 80
POLE_LOG       = (math.log(1e9), math.log(1e12))



# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def fit_cascade(u, y, dt, rounds=FIT_ROUNDS):
    """Least-squares gain, soft limit, two poles, delay and offset of y against u.
    Damped Gauss-Newton on (gain, v_sat, ln f1, ln f2, delay in ps, offset)."""
    lags = np.arange(0, int(100e-12 / dt))
    score = [np.dot(u[:u.size - lag] - u.mean(), y[lag:] - y.mean()) for lag in lags]
    best = int(np.argmax(np.abs(score)))
    gain = float(np.dot(u[:u.size - best], y[best:]) / np.dot(u, u))
    theta = np.array([gain, 1.2 * np.abs(y).max(), math.log(8e9), math.log(30e9), 0.5 * best * dt * 1e12, 0.0])
    steps = np.array([1e-3 * (abs(gain) + 0.1), 1e-4, 1e-3, 1e-3, 1e-2, 1e-5])

    def evaluate(th):
        x = poles(u, dt, math.exp(th[2]), math.exp(th[3]), th[4] * 1e-12)
        return soft_limit(x, th[0], abs(th[1])) + th[5]

    residual = evaluate(theta) - y
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(rounds):
        jacobian = np.empty((y.size, theta.size))
        for k in range(theta.size):
            step = np.zeros_like(theta)
            step[k] = steps[k]
            jacobian[:, k] = (evaluate(theta + step) - (residual + y)) / steps[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        accepted = False
        while damping < 1e8:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = theta + move
            trial_residual = evaluate(trial) - y
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                accepted = True
                break
            damping *= 4
        if not accepted:
            break
        # poles outside the band are left at its edge, where they no longer act
        if np.any(np.abs(trial[2:4] - np.clip(trial[2:4], POLE_LOG[0], POLE_LOG[1])) > 0):
            trial[2:4] = np.clip(trial[2:4], POLE_LOG[0], POLE_LOG[1])
            trial_residual = evaluate(trial) - y
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost >= cost:
                break
        improvement = (cost - trial_cost) / cost
        theta, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 4, 1e-9)
        if improvement < 1e-7:
            break
    first, second = sorted([math.exp(theta[2]), math.exp(theta[3])])
    return dict(gain=float(theta[0]), v_sat=float(abs(theta[1])), pole1=first, pole2=second,
                delay=float(theta[4] * 1e-12), y_offset=float(theta[5]),
                fit_error=math.sqrt(cost / y.size))


# -----------------------------------------------------------------------------
# Waveform measures
# -----------------------------------------------------------------------------
def phase_after(reference, edges, period):
    """Median delay (s) from each reference edge to the next edge, modulo period."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if reference.size < 3 or edges.size < 3:
        raise ModelError(f"{reference.size} reference and {edges.size} clock edges, at least 3 of each needed")
    offsets = np.mod(edges[:, None] - reference[None, :], period).min(axis=0)
    # a circular median, unwrapped about the first offset
    centre = offsets[0]
    unwrapped = centre + np.mod(offsets - centre + period / 2, period) - period / 2
    return float(np.mod(np.median(unwrapped), period))


def settle_time(time, wave, t_start, band, drift=VREF_DRIFT):
    """Time (s) after t_start when wave last lies outside +-band of its final
    value, or None when the last half of the run still drifts by more than
    drift x band, so that the run is too short to tell."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 4 or time[-1] <= t_start:
        raise ModelError("settling run holds no points after the start")
    half = time >= (t_start + time[-1]) / 2
    final = wave[-1]
    if np.abs(wave[half] - final).max() > drift * band:
        return None
    outside = np.flatnonzero((np.abs(wave - final) > band) & (time >= t_start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return None
    # interpolate the last exit from the band
    inner = wave[last + 1] - final
    outer = wave[last] - final
    side = math.copysign(band, outer)
    fraction = (outer - side) / (outer - inner) if outer != inner else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_start)


def first_full_swing(time, wave, vdd, t_start):
    """Mid crossing (s after t_start) of the first rising edge that starts
    below FULL_SWING x vdd and reaches (1 - FULL_SWING) x vdd, or None."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    low, high = FULL_SWING * vdd, (1 - FULL_SWING) * vdd
    after = time >= t_start
    t, v = time[after], wave[after]
    was_low = False
    for index in range(1, v.size):
        if v[index] < low:
            was_low = True
        if was_low and v[index - 1] < high <= v[index]:
            middle = crossings(t[:index + 1], v[:index + 1], vdd / 2)
            return float(middle[-1] - t_start)
    return None


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def strobe_rows(ctx, ui, stop, preamble=0):
    """Strobe pair, low through a preamble of some UI and then running, each
    pad driven through Z0."""
    t = np.arange(0, stop + 2 * ui, DT)
    periods = int(t[-1] / ui) + 1
    strobe = np.array([0] * preamble + [(index + 1) % 2 for index in range(periods - preamble)])
    sources = [bench_source(strobe, ui, t, ctx.vdd), bench_source(1 - strobe, ui, t, ctx.vdd)]
    rows = []
    for name, emf in zip(("dqst", "dqsc"), thevenin_emfs(ctx, sources)):
        times, levels = decimate(t, emf)
        rows += [f"vemf_{name} emf_{name} 0 {pwl(times, levels)}",
                 f"rline_{name} emf_{name} rx_{name} {channel.Z_PORT:g}",
                 f"xpad_{name} rx_{name} 0 pad"]
    return rows


def strobe_line_rows(ctx, ui, stop, preamble=0):
    """Strobe pair from the far-end driver through the strobe line, as in
    the lane, because an EMF behind Z0 gave pad swings 20% larger than the
    line's."""
    periods = int(stop / ui) + 2
    strobe = [0] * preamble + [(index + 1) % 2 for index in range(periods - preamble)]
    rows = ["vtx vdd_tx 0 {vdd}"]
    for name, bits in (("dqst", strobe), ("dqsc", [1 - bit for bit in strobe])):
        rows += [f"vsrc_{name} src_{name} 0 PWL({stimulus.pwl(bits, ui, ctx.vdd)})",
                 f"rsrc_{name} src_{name} d_{name} 50",
                 f"xtx_{name} d_{name} tx_{name} vdd_tx 0 tx_driver",
                 f"xpad_tx_{name} tx_{name} 0 pad", f"xpad_{name} rx_{name} 0 pad"]
    rows += ["xline_dqs tx_dqst tx_dqsc rx_dqst rx_dqsc 0 line_dqs"]
    return rows


def tx_deck(ctx):
    """Driver Thevenin levels, source resistance and edge shape."""
    vdd = ctx.vdd
    source = pwl([0, 1e-9, 1.015e-9, 2e-9, 2.015e-9], [0, 0, vdd, vdd, 0])
    rows = [f"* LONAR model: far-end driver", ".include corner.inc", ".include cells.inc", "",
            "vtx vdd_tx 0 {vdd}", f"vsrc src 0 {source}",
            "* two loads to mid-rail give the Thevenin source at every instant"]
    for load in (40, 80):
        rows += [f"rsrc{load} src d{load} 50", f"xtx{load} d{load} pad{load} vdd_tx 0 tx_driver",
                 f"rl{load} pad{load} mid {load}"]
    rows += ["vmid mid 0 {vdd/2}", ".control", "set wr_singlescale", "set wr_vecnames",
             "tran 0.5p 3n 0 0.5p", "wrdata tx.dat v(pad40) v(pad80) v(mid) v(src)", ".endc", ".end"]
    folder = ctx.run_folder("model_tx")
    spice.run("\n".join(rows) + "\n", folder, "model_tx")
    time, waves = measure.read_wrdata(folder / "tx.dat", ["v(pad40)", "v(pad80)", "v(mid)", "v(src)"])
    return thevenin(time, waves["v(pad40)"], waves["v(pad80)"], waves["v(mid)"], waves["v(src)"], vdd)


def thevenin(time, pad40, pad80, mid, source, vdd):
    """Source resistance, EMF levels and normalised edges from the two loads."""
    i40 = (pad40 - mid) / 40
    i80 = (pad80 - mid) / 80
    t_rise = crossings(time, source, vdd / 2)
    t_fall = crossings(time, source, vdd / 2, rising=False)
    if t_rise.size != 1 or t_fall.size != 1 or not t_rise[0] < t_fall[0]:
        raise ModelError("driver run does not hold one rising then one falling source edge")
    settled_low = (time > t_rise[0] - 0.2e-9) & (time < t_rise[0])
    settled_high = (time > t_fall[0] - 0.2e-9) & (time < t_fall[0])
    resistance = []
    for window in (settled_high, settled_low):
        dv = pad80[window].mean() - pad40[window].mean()
        di = i40[window].mean() - i80[window].mean()
        resistance.append(dv / di)
    r_source = float(np.mean(resistance))
    emf = pad40 + r_source * i40
    e_high, e_low = float(emf[settled_high].mean()), float(emf[settled_low].mean())
    grid, rise = edge_table(time, emf, t_rise[0], e_low, e_high)
    _, fall = edge_table(time, emf, t_fall[0], e_low, e_high)
    return dict(e_high=e_high, e_low=e_low, r_source=r_source, edge_time=grid,
                edge_rise=rise, edge_fall=fall)


def fe_rows(title, zq_code, rest, source):
    part = slice_part(keep={"xterm_dq", "xgain_dq", "xvref"}, expose=("dq_samp", "vref"))
    ports = subckt_ports(part, "rx_part")
    nets = slice_nets(zq_code, 0, {"dq_samp": "dq_samp", "vref": "vref"})
    rows = deck_head(title) + [
        "* The two samplers' input devices stand in for the samplers, which",
        "* would double the run time and hold their clocks stopped here anyway."]
    rows += input_loads("dq_samp", "in_r") + input_loads("dq_samp", "in_f")
    rows += input_loads("vref", "ref_r") + input_loads("vref", "ref_f")
    rows += ["vrx vdd_rx 0 {vdd}", "ven en 0 {vdd}", "vgate gate_en 0 0", "rzq zq_pad vdd_rx 40",
             "xpad rx_dq 0 pad"] + source + [
        instance("xrx", "rx_part", ports, nets),
        "* The chain rests at its trip point, where its gain is highest, so the",
        "* operating point starts there.",
        f".nodeset v(rx_dq)={rest:.4f} v(xrx.dq_term)={rest:.4f} v(dq_samp)={rest:.4f} v(vref)={rest:.4f}"]
    return part, rows


def zin_deck(ctx, zq_code):
    """Trip point and small-signal input impedance of the DQ front end, its
    pad left to bias itself."""
    part, rows = fe_rows("termination impedance", zq_code, 0.474 * ctx.vdd, ["iac 0 rx_dq dc 0 ac 1"])
    rows += [".control", "op", "let rest_pad_v = v(rx_dq)", "print rest_pad_v",
             "set wr_singlescale", "set wr_vecnames",
             "ac dec 10 1e7 1e11", "let zr = real(v(rx_dq))", "let zi = imag(v(rx_dq))",
             "wrdata zin.dat zr zi", ".endc", ".end"]
    folder, log = run_part(ctx, "model_zin", "\n".join(rows) + "\n", part)
    trip = bench.need(spice.values(log), "rest_pad_v", "model_zin")

    # the pad is part of the channel model, so it is taken out again
    table = np.loadtxt(folder / "zin.dat", skiprows=1)
    f = table[:, 0]
    y = 1 / (table[:, 1] + 1j * table[:, 2]) - 2j * np.pi * f * channel.default_line().c_pad * spice_cscale(ctx)
    if np.any((1 / y).real <= 0):
        raise ModelError("model_zin: input impedance with the pad removed is not passive")
    return trip, f, 1 / y


def fe_deck(ctx, zq_code):
    """DQ front end driven by a channel-shaped PRBS, for the cascade fit."""
    vdd, ui = ctx.vdd, 100e-12
    bits = prbs.prbs7(FE_BITS, seed=0x7F)
    quiet = np.zeros(FE_BITS, dtype=int)
    t = np.arange(0, FE_SETTLE + (FE_BITS + 2) * ui, DT)
    # the source rests near the trip point until the pattern starts
    rest = 0.474 * vdd
    sources = [np.where(t < FE_SETTLE, rest, bench_source(b, ui, t, vdd, shift=FE_SETTLE))
               for b in (quiet, bits, quiet)]
    times, levels = decimate(t, thevenin_emfs(ctx, sources)[1])
    source = [f"vemf emf 0 {pwl(times, levels)}", f"rline emf rx_dq {channel.Z_PORT:g}"]
    part, rows = fe_rows("front-end cascade", zq_code, rest, source)
    rows += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {t[-1]:.4e} 0 1p", "wrdata fe.dat v(rx_dq) v(dq_samp) v(vref)", ".endc", ".end"]
    folder, _ = run_part(ctx, "model_fe", "\n".join(rows) + "\n", part)
    return measure.read_wrdata(folder / "fe.dat", ["v(rx_dq)", "v(dq_samp)", "v(vref)"])


def fit_front_end(trace, trip):
    time, waves = trace
    grid = np.arange(FE_SETTLE - 0.2e-9, time[-1], DT)
    u = np.interp(grid, time, waves["v(rx_dq)"]) - trip
    y = np.interp(grid, time, waves["v(dq_samp)"] - waves["v(vref)"])
    return fit_cascade(u, y, DT)


def aperture_deck(ctx):
    """Data crossing (relative to the CK mid crossing) at which the sampler's
    decision flips, from one run that moves the data edge a step a cycle."""
    vdd, period = ctx.vdd, 200e-12
    first = 0.4e-9
    vref = 0.474 * vdd
    ck_t, ck_v, in_t, in_v = [0.0], [0.0], [0.0], [vref - 0.15]
    for index, offset in enumerate(APERTURE_STEPS):
        edge = first + index * period
        ck_t += [edge - 6e-12, edge + 6e-12, edge + period / 2 - 6e-12, edge + period / 2 + 6e-12]
        ck_v += [0.0, vdd, vdd, 0.0]
        in_t += [edge + offset - 10e-12, edge + offset + 10e-12,
                 edge + period / 2 - 10e-12, edge + period / 2 + 10e-12]
        in_v += [vref - 0.15, vref + 0.15, vref + 0.15, vref - 0.15]
    stop = first + len(APERTURE_STEPS) * period + 0.1e-9
    device = "nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07"
    rows = [f"* LONAR model: sampler aperture", ".include corner.inc", ".include cells.inc", "",
            "vdd vdd 0 {vdd}",
            f"vck ck_src 0 {pwl(ck_t, ck_v)}", "rck ck_src ck 50",
            f"vckb ckb_src 0 {pwl(ck_t, [vdd - v for v in ck_v])}", "rckb ckb_src ckb 50",
            f"vin in_src 0 {pwl(in_t, in_v)}", "rin in_src in 200",
            f"vref ref_src 0 {vref:.5f}", "rref ref_src ref 1k", "cref ref 0 {1p*cscale}",
            "xsamp in ref ck ckb q qb vdd 0 sampler",
            "* next stage, a small inverter on each output",
            f"Nlp ql q vdd vdd pmos_slvt {device}", f"Nln ql q 0 0 nmos_slvt {device}",
            f"Nlbp qbl qb vdd vdd pmos_slvt {device}", f"Nlbn qbl qb 0 0 nmos_slvt {device}",
            "cql ql 0 {cwire*cscale}", "cqbl qbl 0 {cwire*cscale}",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.4e} 0 1p", "wrdata aperture.dat v(q) v(qb) v(ck)", ".endc", ".end"]
    folder = ctx.run_folder("model_aperture")
    spice.run("\n".join(rows) + "\n", folder, "model_aperture")
    time, waves = measure.read_wrdata(folder / "aperture.dat", ["v(q)", "v(qb)", "v(ck)"])
    ck_edges = crossings(time, waves["v(ck)"], vdd / 2)
    if ck_edges.size != len(APERTURE_STEPS):
        raise ModelError(f"aperture run gave {ck_edges.size} CK edges for {len(APERTURE_STEPS)} steps")
    # the output latch passes the decision while CK is low
    decisions = measure.sample_bits(time, waves["v(q)"] - waves["v(qb)"], ck_edges + 0.95 * period, 0.0)
    return flip_point(APERTURE_STEPS, decisions)


def flip_point(offsets, decisions):
    """Middle of the single step where the decision turns from new data (1) to old (0)."""
    decisions = np.asarray(decisions, dtype=int)
    changes = np.flatnonzero(np.diff(decisions))
    if changes.size != 1 or decisions[0] != 1:
        raise ModelError(f"decisions {''.join(map(str, decisions))} do not flip exactly once from 1 to 0")
    index = changes[0]
    return float((offsets[index] + offsets[index + 1]) / 2)



# The chain decks keep the strobe path and leave out the DQ front end, whose
# idle current comes from its own deck, so the two idle currents add.
CHAIN_DROP = {"xterm_dq", "xgain_dq", "xvref", "xdiv_r", "xdiv_f", "xref_div",
              "xdemux_r", "xdemux_f", "xzq_rep", "xzq_cmp", "xsamp_r", "xsamp_f"}
IDLE_KEEP = {"xvref", "xterm_dq", "xgain_dq"}
# The clock phase deck keeps everything that the clocks drive.
CLOCK_DROP = {"xterm_dq", "xgain_dq", "xvref", "xdemux_r", "xdemux_f", "xzq_rep", "xzq_cmp"}


def device(name, drain, gate, source, kind, nfin, nf, reason):
    """One FinFET line with junction areas by the cell rule."""
    area, perimeter = nf * nfin * 7.29e-16, nf * 2 * (nfin + 1) * 27e-9
    rail = source if source in ("0", "vdd_rx") else ("0" if kind == "n" else "vdd_rx")
    return (f"{name} {drain} {gate} {source} {rail} {kind}mos_slvt nfin={nfin} nf={nf} "
            f"asej={area:.4e} adej={area:.4e} psej={perimeter:.4e} pdej={perimeter:.4e} $ {reason}")


def gate_loads(net, nmos_fins, pmos_fins, name):
    """The next stage's clock devices on a net, as an inverter of the same
    fins. Its output carries a wire load, because a device with drain and
    source on one rail leaves a singular inner node."""
    return [device(f"Nload_{name}_n", f"load_{name}", net, "0", "n", 2, nmos_fins // 2,
                   f"{nmos_fins} fins, the next stage's clock devices"),
            device(f"Nload_{name}_p", f"load_{name}", net, "vdd_rx", "p", 2, pmos_fins // 2,
                   f"{pmos_fins} fins, the next stage's clock devices"),
            f"cload_{name} load_{name} 0 {{cwire*cscale}}"]


def input_loads(net, name):
    """A sampler input device on a net, 16 fins between the rails. A drain
    held up by a small device left a high-gain node that lost the operating
    point at ff."""
    return [device(f"Nload_{name}", "vdd_rx", net, "0", "n", 4, 4, "sampler input device")]


def phase_deck(ctx, zq_code, rate, through_line=True, options=""):
    """Sampling clock phases against the strobe's pad crossing, with EN high
    from the start and the gate opened in a short preamble: CK and CKB at
    code 0, or GCK and GCKB without the delay line. `options` is added to
    the deck's .options line."""
    vdd, ui = ctx.vdd, 1e-9 / rate
    window = PHASE_PERIODS * 2 * ui
    stop = PREAMBLE_UI * ui + PHASE_SETTLE + window
    gate_at = PREAMBLE_UI * ui / 2
    if through_line:
        true, complement, drop = "ck", "ckb", CLOCK_DROP
        expose = (true, complement, "dq_samp", "vref")
    else:
        true, complement, drop = "gck", "gckb", CHAIN_DROP | {"xdelay"}
        expose = (true, complement)
    part = slice_part(drop=drop, expose=expose)
    ports = subckt_ports(part, "rx_part")
    nets = slice_nets(zq_code, 0, {name: name for name in expose})
    head = deck_head(f"strobe chain to {true.upper()} at {rate:g} Gb/s")
    if options:
        head = [f"{line} {options}" if line.startswith(".options") else line for line in head]
    rows = head + [
        "vrx vdd_rx 0 {vdd}", "ven en 0 {vdd}",
        f"vgate gate_src 0 {pwl([0, gate_at, gate_at + 20e-12], [0, 0, vdd])}",
        "rgate gate_src gate_en 200", "rzq zq_pad vdd_rx 40", "rdq rx_dq 0 40"]
    if through_line:
        # The samplers, dividers and reference divider of the lane load the
        # clocks, so their inputs are held at the data rest levels.
        rows += ["* sampler inputs at the data rest levels",
                 f"vsamp samp_src 0 {0.474 * vdd + 0.1:.4f}", "rsamp samp_src dq_samp 200",
                 f"vref_in ref_src 0 {0.474 * vdd:.4f}", "rref_in ref_src vref 200"]
    else:
        rows += ["* delay line and reference divider inputs as the GCK load"]
        rows += gate_loads("gck", 6, 6, "gck") + gate_loads("gckb", 2, 2, "gckb")
    rows += strobe_line_rows(ctx, ui, stop, PREAMBLE_UI)
    rows += [instance("xrx", "rx_part", ports, nets), ""]
    # The chain starts from rest (uic), because at ff and -40 C ngspice finds
    # no operating point for it by any of its fallbacks. The enable nets and
    # the delay line start at their DC state, and the rest settles while the
    # strobe runs ahead of the measured window.
    known = bench.nodeset_lines(bench.front_end_state(STROBE_LEGS, vdd, zq_code))
    if through_line:
        known += delay_nodesets(0, vdd)
    rows += bench.initial_conditions(known) + [""]
    probes = ["v(rx_dqst)", "v(rx_dqsc)", f"v({true})", f"v({complement})"]
    rows += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {CLOCK_STEP:.3g} {stop:.4e} 0 {CLOCK_STEP:.3g} uic", "wrdata chain.dat " + " ".join(probes),
             ".endc", ".end"]
    name = f"model_{true}_phase_{rate:g}g"
    folder, _ = run_part(ctx, name, "\n".join(rows) + "\n", part)
    time, waves = measure.read_wrdata(folder / "chain.dat", probes)
    late = time >= stop - window
    pads = crossings(time[late], (waves["v(rx_dqst)"] - waves["v(rx_dqsc)"])[late], 0.0)
    rise = crossings(time[late], waves[f"v({true})"][late], vdd / 2)
    fall = crossings(time[late], waves[f"v({complement})"][late], vdd / 2)
    period = 2 * ui
    found = dict(rise=phase_after(pads, rise, period), fall=phase_after(pads, fall, period))
    found["duty"] = float(np.mod(found["fall"] - found["rise"] - ui + period / 2, period) - period / 2)
    return found


def idle_deck(ctx, zq_code):
    """Supply current of the DQ front end and VREF with EN low."""
    part = slice_part(keep=IDLE_KEEP)
    ports = subckt_ports(part, "rx_part")
    # Every device is off with EN low, so at ff and -40 C the operating point
    # needs the enable nets' state as nodesets.
    idle = {"term": ("xrx.xterm_dq",), "gain": ("xrx.xgain_dq", "xrx.xvref")}
    rows = deck_head("DQ front end idle current") + [
        "vrx vdd_rx 0 {vdd}", "ven en 0 0", "vgate gate_en 0 0",
        "rzq zq_pad vdd_rx 40", "rdq rx_dq 0 40", "xpad rx_dq 0 pad",
        instance("xrx", "rx_part", ports, slice_nets(zq_code, 0)), ""]
    known = bench.front_end_state(idle, ctx.vdd, zq_code, enabled=False)
    tail = [".control", "op", "let idle_current_ua = -1e6 * i(vrx)", "print idle_current_ua", ".endc", ".end"]

    # At ss and -40 C the enable nets alone leave the pad without an
    # operating point, so the deck starts from its own state at tt.
    text = "\n".join(rows + bench.nodeset_lines(known) + tail) + "\n"
    known |= bench.tt_state(ctx, "model_idle", text, files={"rx_part.sp": part})
    _, log = run_part(ctx, "model_idle", "\n".join(rows + bench.nodeset_lines(known) + tail) + "\n", part)
    return bench.need(spice.values(log), "idle_current_ua", "model_idle") * 1e-6


def vref_deck(ctx, span, index):
    """VREF after EN rises, over one span, loaded by the samplers' reference devices."""
    vdd = ctx.vdd
    part = slice_part(keep={"xvref"}, expose=("vref",))
    ports = subckt_ports(part, "rx_part")
    enable = pwl([0, EN_AT - 10e-12, EN_AT + 10e-12], [0, 0, vdd])
    stop = EN_AT + span
    # The run reaches microseconds when VREF is slow, so the step is left to
    # the simulator after the edge rather than held at 1 ps.
    rows = deck_head("VREF wake-up") + [
        "vrx vdd_rx 0 {vdd}", f"ven en_src 0 {enable}", "ren en_src en 200", "vgate gate_en 0 0",
        "rzq zq_pad vdd_rx 40"]
    rows += input_loads("vref", "ref_r") + input_loads("vref", "ref_f") + [
        instance("xrx", "rx_part", ports, slice_nets(0, 0, {"vref": "vref"})),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 {max(1e-12, span / 4000):.4e}",
        "wrdata vref.dat v(vref) v(en)", ".endc", ".end"]
    name = f"model_vref_{index}"
    folder, _ = run_part(ctx, name, "\n".join(rows) + "\n", part)
    time, waves = measure.read_wrdata(folder / "vref.dat", ["v(vref)", "v(en)"])
    t_en = crossings(time, waves["v(en)"], vdd / 2)
    if t_en.size != 1:
        raise ModelError(f"{name}: EN crossed mid-rail {t_en.size} times")
    return time, waves["v(vref)"], float(t_en[0])


def vref_settling(ctx):
    """Settling time of VREF, each run four times longer until its end is quiet."""
    span = VREF_SPAN
    for index in range(VREF_RUNS):
        time, vref, t_en = vref_deck(ctx, span, index)
        settled = settle_time(time, vref, t_en, VREF_BAND)
        if settled is not None:
            after = time >= t_en
            return settled, (time[after] - t_en, vref[after] - vref[-1])
        span *= 4
    raise ModelError(f"VREF still drifts after {VREF_RUNS} runs, the last {span / 4 * 1e9:g} ns long")


# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------
def zq_table(ctx):
    """ZQ node for every code and the tap, from the zq bench's own decks. The
    comparator offset is left at zero, since the zq bench holds it apart."""
    nodes, tap = zq.node_table(ctx)
    return tuple(float(v) for v in nodes), float(tap), 0.0


def added_delay(ctx, code):
    """Added delay (s) of the line at a code over code 0, from the delay line deck."""
    if code == 0:
        return 0.0
    runs = bench.pool(lambda c: ctx.block("delay_line.sp", f"model_delay_{c}", f".param code={c}\n"),
                      [0, code])
    first, second = (bench.need(run, "delay_ps", "delay_line.sp") * 1e-12 for run in runs)
    return second - first


def characterise(ctx, zq_code, delay_code, full=True):
    """Model parameters from block simulations at the context's corner."""
    jobs = {
        "tx":       lambda: tx_deck(ctx),
        "zin":      lambda: zin_deck(ctx, zq_code),
        "fe":       lambda: fe_deck(ctx, zq_code),
        "aperture": lambda: aperture_deck(ctx),
        "phase10":  lambda: phase_deck(ctx, zq_code, 10, through_line=full),
        "wake":     lambda: wake.idle_exit(ctx, zq_code),
        "vref":     lambda: vref_settling(ctx),
        "idle":     lambda: idle_deck(ctx, zq_code),
    }
    if full:
        jobs["phase5"] = lambda: phase_deck(ctx, zq_code, 5)
        jobs["added"] = lambda: added_delay(ctx, delay_code)
        jobs["zq"] = lambda: zq_fields(ctx)
    names = list(jobs)
    results = dict(zip(names, bench.pool(lambda name: jobs[name](), names)))

    trip, z_freq, z_in = results["zin"]
    fit = fit_front_end(results["fe"], trip)
    settle, vref_trace = results["vref"]
    phase = {10: results["phase10"] if full else {}, 5: results.get("phase5", {})}
    params = Params(
        corner=ctx.corner, vdd=ctx.vdd, cscale=spice_cscale(ctx),
        zq_code=int(zq_code), delay_code=int(delay_code),
        trip=trip, z_freq=z_freq, z_in=z_in,
        ck_phase={rate: phase[rate].get("rise", math.nan) for rate in phase},
        ckb_phase={rate: phase[rate].get("fall", math.nan) for rate in phase},
        duty_error=results["phase10"]["duty"],
        aperture=results["aperture"],
        added_delay=results.get("added", 0.0),
        idle_current=results["idle"] + results["wake"]["current"],
        vref_settle=settle,
        gck_first={rate: results["wake"]["wait"] for rate in (10, 5)},
        vref_trace=vref_trace,
        capture={rate: wake.capture_timing(ctx, zq_code, rate, results["wake"]) for rate in (10, 5)},
        **results["tx"], **fit)
    if results.get("zq"):
        params = dataclasses.replace(params, **results["zq"])
        params.zq_tap_idle = tap_idle_level(params.zq_tap, vref_trace[1][0])
    return params.check()


# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------
def model_zq_code(ctx):
    """Lowest code whose node lies below the tap."""
    nodes, tap, offset = zq_table(ctx)
    below = [code for code, node in enumerate(nodes) if node + offset < tap]
    return below[0] if below else 31


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        ctx = bench.Context(args.corner, args.folder, "model")
        zq_code = model_zq_code(ctx)
        params = characterise(ctx, zq_code, 0, full=False)
        run = wake.idle_exit(ctx, zq_code)
        idle, normal = run["idle"], run["normal"]
        out = {"zq_code": zq_code,
               "idle_current_ua": params.idle_current * 1e6,
               "vref_settle_ns": params.vref_settle * 1e9,
               "strobe_wait_ns": run["wait"] * 1e9,
               "rck_minus_ck4_idle_ps": idle["rck_minus_ck4"] * 1e12,
               "rck_minus_ck4_normal_ps": normal["rck_minus_ck4"] * 1e12,
               "rck_minus_ck4_shift_ps": (idle["rck_minus_ck4"] - normal["rck_minus_ck4"]) * 1e12,
               "opening_gck_shift_ps": (idle["gck_first"] - normal["gck_first"]) * 1e12}
        for rate in (10, 5):
            out[f"wake_up_ns_{rate}g"] = wake_up(params, rate) * 1e9
            t, y, align, _, ui = lane_case(params, rate)
            out[f"idle_exit_words_{rate}g"] = first_clean_word(params, rate, t, y, align, ui)
        margin, left, right = timing_margin(params, 10)
        out["timing_margin_ui"] = margin / 1e-10
        out["timing_left_ps"] = left * 1e12
        out["timing_right_ps"] = right * 1e12
        out.update(cascade_gain=params.gain, cascade_v_sat_mv=params.v_sat * 1e3,
                   cascade_pole1_ghz=params.pole1 / 1e9, cascade_pole2_ghz=params.pole2 / 1e9,
                   cascade_delay_ps=params.delay * 1e12, cascade_fit_error_mv=params.fit_error * 1e3,
                   driver_r_ohm=params.r_source, trip_v=params.trip,
                   aperture_ps=params.aperture * 1e12, duty_error_ps=params.duty_error * 1e12)
    except (spice.SpiceError, bench.BenchError, measure.MeasureError, ModelError,
            channel.ChannelError) as error:
        print(f"model: {error}", file=sys.stderr)
        bench.print_usage()
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    bench.print_usage()
    return 0


# -----------------------------------------------------------------------------
# Logic bench parameters
# -----------------------------------------------------------------------------
# The fine codes ride on coarse stage 0 in the first run, and the coarse
# codes at fine 0 follow in two runs, one a worker.
TABLE_RUNS     = ((0, 1, 2, 3, 4, 5, 6, 7, 8, 16, 24, 32, 40, 48, 56),
                  (64, 72, 80, 88, 96, 104, 112, 120))
TABLE_START    = 40e-12      # s, first source edge
TABLE_EARLY    = 25e-12      # s, how far an edge may fall before the previous code's delay
TIMING_RATES   = (10, 5)

# Settings of the logic bench's runs. Against the decks' defaults no field
# moved by 0.02 ps at tt, ss or ff. The 10 Gb/s phase deck keeps its
# tolerance, because a shift of 0.005 ps in its CKB phase at ff moved the
# code that isolated_read and byte train on one pin by one. The drain bound
# lies 15 ps or more above the line's delay at ss, and a slower line fails
# the run, because table_delays refuses a CK edge after the next tap change.
LOGIC_OPTIONS  = "reltol=1e-2"
LOGIC_TAIL     = 0.5e-9      # s of wake-up run after the second burst's first strobe edge
DRAIN_BASE     = 110e-12     # s, line delay bound at code 0
DRAIN_STEP     = 2.1e-12     # s a code


def drain_bound(code):
    return DRAIN_BASE + DRAIN_STEP * code


def table_schedule(codes, period=delay.PERIOD, bound=delay.delay_bound):
    """Source period that measures each code of a stepped run. A code in the
    same tap follows in the next period, and a tap change waits until the
    last measured edge has left the line, as in the delay bench, by the
    bound (s) that `bound` gives at a code."""
    launch = [delay.SWEEP_LEAD]
    for previous, code in zip(codes, codes[1:]):
        gap = 1
        if code // delay.FINE != previous // delay.FINE:
            wait = delay.CODE_LEAD + 20e-12 + bound(previous) + delay.EXIT_MARGIN
            gap = math.floor(wait / period) + 1
        launch.append(launch[-1] + gap)
    return launch


def table_code_pwl(codes, launch, t0, vdd, period=delay.PERIOD):
    """PWL text of each code bit, MSB first, for a list of codes."""
    waves = []
    for bit in range(6, -1, -1):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for index in range(1, len(codes)):
            level = vdd * ((codes[index] >> bit) & 1)
            if level == points[-1][1]:
                continue
            start = t0 + launch[index] * period - delay.CODE_LEAD
            points += [(start, points[-1][1]), (start + delay.CODE_EDGE, level)]
        waves.append(" ".join(f"{t:.5e} {v:.4g}" for t, v in points))
    return waves


def table_deck(ctx, codes, launch, t0, bound=delay.delay_bound):
    """The delay bench's sweep deck for a list of codes: the line driven at
    5 GHz through two inverters and loaded by two samplers and two dividers."""
    period = delay.PERIOD
    stop = t0 + launch[-1] * period + bound(codes[-1]) + 3 * delay.EXIT_MARGIN
    source = delay.sweep_deck(ctx, [delay.SWEEP_LEAD], t0, codes[0]).splitlines()
    rows = []
    for line in source:
        words = line.split()
        if words and words[0].lower().startswith(("vcode", "rcode", "cw_code", "tran")):
            continue
        rows.append(line)
    bits = []
    for bit, wave in zip(range(6, -1, -1), table_code_pwl(codes, launch, t0, ctx.vdd)):
        bits += [f"vcode{bit} codesrc{bit} 0 PWL({wave})", f"rcode{bit} codesrc{bit} code{bit} 200",
                 f"cw_code{bit} code{bit} 0 {{cwire*cscale}}"]
    at = next(index for index, line in enumerate(rows) if line.lower().startswith("* code bits"))
    rows[at + 1:at + 1] = bits
    at = next(index for index, line in enumerate(rows) if line.lower().startswith("wrdata"))
    rows.insert(at, f"tran {delay.SWEEP_STEP:.1e} {stop:.4e} 0 {delay.SWEEP_STEP:.1e}")
    rows[0] = f"* LONAR delay line, codes {' '.join(map(str, codes))} ({ctx.corner})"
    return "\n".join(rows) + "\n"


def table_delays(time, ck_in, ck, codes, launch, t0, vdd, period=delay.PERIOD):
    """Delay (s) from CK_IN rising to CK rising at each code of a stepped
    run, each CK edge looked for near the previous code's delay. The first
    code's window comes from the run's first CK_IN edge, which has no edge
    ahead of it, because the line's delay can exceed a period and an edge
    looked for after a later launch would then be the reply to the one
    before it."""
    half = vdd / 2
    ins = delay.crossings(time, ck_in, half, rising=True)
    outs = delay.crossings(time, ck, half, rising=True)
    opening = ins[(ins >= t0 - 20e-12) & (ins < t0 + period / 2)]
    if opening.size == 0:
        raise ModelError(f"no CK_IN rising edge after {t0 * 1e12:.1f} ps")
    reply = outs[(outs >= opening[0] + 20e-12) & (outs < opening[0] + delay.delay_bound(delay.CODES))]
    if reply.size == 0:
        raise ModelError(f"code {codes[0]}: the first CK_IN edge gave no CK rising edge")
    delays = []
    for number, (code, index) in enumerate(zip(codes, launch)):
        source = t0 + index * period
        launched = ins[(ins >= source - 20e-12) & (ins < source + period / 2)]
        if launched.size == 0:
            raise ModelError(f"code {code}: no CK_IN rising edge after {source * 1e12:.1f} ps")
        previous = delays[-1] if delays else reply[0] - opening[0]
        start, stop = launched[0] + previous - TABLE_EARLY, launched[0] + previous + period / 2
        arrived = outs[(outs >= start) & (outs < stop)]
        if arrived.size == 0:
            raise ModelError(f"code {code}: no CK rising edge between {start * 1e12:.1f} "
                             f"and {stop * 1e12:.1f} ps")
        if number + 1 < len(codes) and codes[number + 1] // delay.FINE != code // delay.FINE:
            change = t0 + launch[number + 1] * period - delay.CODE_LEAD
            if arrived[0] > change + delay.EXIT_MARGIN:
                raise ModelError(f"code {code}: its CK edge came after the next tap change")
        delays.append(arrived[0] - launched[0])
    return dict(zip(codes, delays))


def table_run(ctx, codes, bound=delay.delay_bound):
    launch = table_schedule(codes, bound=bound)
    name = f"model_delay_table_{codes[0]}"
    folder = ctx.run_folder(name)
    spice.run(table_deck(ctx, list(codes), launch, TABLE_START, bound), folder, name)
    time, waves = measure.read_wrdata(folder / "sweep.dat", ["v(ck_in)", "v(ck)", "v(ckb)"])
    return table_delays(time, waves["v(ck_in)"], waves["v(ck)"], list(codes), launch, TABLE_START, ctx.vdd)


def build_delay_table(measured, stage=0):
    """Delay over code 0 (s) at every code, as the coarse stage's delay at
    fine 0 plus the fine step's delay measured on one coarse stage:
    D(8k + f) = D(8k) + D(8 stage + f) - D(8 stage)."""
    fine = delay.FINE
    needed = [fine * k for k in range(delay.CODES // fine)] + [fine * stage + f for f in range(fine)]
    missing = sorted(set(needed) - set(measured))
    if missing:
        raise ModelError(f"delay table lacks code {missing[0]}")
    values = [measured[code] for code in needed]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError("delay table holds a delay that is not a positive time")
    base = measured[fine * stage]
    table = [measured[fine * (code // fine)] + measured[fine * stage + code % fine] - base
             for code in range(delay.CODES)]
    return tuple(float(value - table[0]) for value in table)


def delay_table(ctx):
    """The line's delay over code 0 at every code, and the measured delays."""
    measured = {}
    for found in bench.pool(lambda codes: table_run(ctx, codes), TABLE_RUNS):
        measured.update(found)
    return build_delay_table(measured), measured


def corner_context(corner, folder):
    """A context for a named corner whatever corner signoff runs, with the
    cells that signoff gives where it runs."""
    ctx = bench.Context.__new__(bench.Context)
    ctx.corner, ctx.vdd = corner, spice.vdd_of(corner)
    ctx.folder = Path(folder) / corner
    ctx.header = spice.header(corner)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    ctx.cells = Path(netlist).read_text() if netlist else spice.cell_includes(spice.CELL_NAMES)
    ctx.folder.mkdir(parents=True, exist_ok=True)
    return ctx


def header_param(ctx, name):
    found = re.search(rf"\.param\s+{name}\s*=\s*([0-9.eE+-]+)", ctx.header)
    if not found:
        raise ModelError(f"corner header sets no {name}")
    return float(found.group(1))


def tap_time_constant(ctx, tap=None):
    """Time constant (s) of the comparator tap: its two resistors in parallel
    times the tap capacitor and its wire, scaled as the corner scales them."""
    high, low, capacitor = zq.read_tap() if tap is None else tap
    resistance = high * low / (high + low) * header_param(ctx, "rscale")
    return resistance * (capacitor + header_param(ctx, "cwire")) * header_param(ctx, "cscale")


def tap_idle_level(tap, vref_step, tap_resistors=None):
    """Tap (V) with VREF off, from the settled tap and VREF's idle level less
    its final value (V). The tap follows VREF by R_high / (R_high + R_low)."""
    high, low, _ = zq.read_tap() if tap_resistors is None else tap_resistors
    return tap + vref_step * high / (high + low)


def zq_fields(ctx):
    """Node, trip point and tap of every code from the zq bench's node decks,
    with the tap's time constant. The comparator offset is left at zero."""
    rows = zq.code_table(zq.Bench(ctx))
    return dict(zq_nodes=tuple(float(row["zq_node_v"]) for row in rows),
                zq_trip=tuple(float(row["zq_trip_v"]) for row in rows),
                zq_tap=float(rows[0]["zq_tap_v"]), zq_offset=0.0, zq_tau=tap_time_constant(ctx))


def zq_search_code(ctx):
    """Code that lonar_zq's search finds with the tap settled, from node
    decks at the codes it visits only."""
    table = zq.Bench(ctx)
    code, status, _ = zq.reference_search(
        lambda trial: (lambda row: row["zq_node_v"] > row["zq_tap_v"])(table.node(trial, f"node_{trial}")))
    if status != 0:
        raise ModelError(f"ZQ search ends {zq.STATUS.get(status, status)} at code {code}")
    return code


def capture_fields(ctx, zq_code, rate):
    """Capture timing of lonar.wake at a rate."""
    if not hasattr(wake, "capture_timing"):
        raise ModelError("lonar.wake gives no capture_timing, so the framing can't be measured")
    return dict(wake.capture_timing(ctx, zq_code, rate))


def timing_jobs(ctx, zq_code, clocks=True, rates=(10,)):
    """Decks of the timing and framing, each a job of one worker. Without
    clocks only the delay table is run, since characterise gives the rest.
    The clock phases are taken at the rates given. Both rates' capture
    timing comes from one wake-up deck."""
    jobs = {f"table{index}": (lambda codes=codes: table_run(ctx, codes)) for index, codes in enumerate(TABLE_RUNS)}
    if clocks:
        for rate in TIMING_RATES:
            jobs[f"capture{rate}"] = lambda rate=rate: capture_fields(ctx, zq_code, rate)
        for rate in rates:
            jobs[f"phase{rate}"] = lambda rate=rate: phase_deck(ctx, zq_code, rate)
        jobs["aperture"] = lambda: aperture_deck(ctx)
    return jobs


def run_jobs(jobs):
    names = list(jobs)
    return dict(zip(names, bench.pool(lambda name: jobs[name](), names)))


def timing_fields(results, clocks=True):
    measured = {}
    for index in range(len(TABLE_RUNS)):
        measured.update(results[f"table{index}"])
    fields = dict(delay_table=build_delay_table(measured))
    if clocks:
        phases = {rate: results.get(f"phase{rate}") for rate in TIMING_RATES}
        fields.update(capture={rate: results[f"capture{rate}"] for rate in TIMING_RATES},
                      ck_phase={rate: phase["rise"] if phase else math.nan for rate, phase in phases.items()},
                      ckb_phase={rate: phase["fall"] if phase else math.nan for rate, phase in phases.items()},
                      duty_error=results["phase10"]["duty"], aperture=results["aperture"])
    return fields


# Decks of a corner in the order they are started, the longest first, so
# that the pool ends on short decks.
DECK_ORDER = ("wake", "phase5", "table1", "table0", "phase10", "fe", "aperture", "vref", "tx", "zin", "idle")


def zq_code_table(ctx):
    """Node deck rows at every code and the code that lonar_zq's search
    finds on them. The search visits decks that the table holds already."""
    rows = zq.code_table(zq.Bench(ctx))
    code, status, _ = zq.reference_search(lambda trial: rows[trial]["zq_node_v"] > rows[trial]["zq_tap_v"])
    if status != 0:
        raise ModelError(f"ZQ search ends {zq.STATUS.get(status, status)} at code {code}")
    return code, rows


def zq_table_fields(ctx, rows, vref_trace):
    """ZQ fields from the node deck rows, with the tap's idle level from
    VREF's idle error."""
    fields = dict(zq_nodes=tuple(float(row["zq_node_v"]) for row in rows),
                  zq_trip=tuple(float(row["zq_trip_v"]) for row in rows),
                  zq_tap=float(rows[0]["zq_tap_v"]), zq_offset=0.0, zq_tau=tap_time_constant(ctx))
    fields["zq_tap_idle"] = tap_idle_level(fields["zq_tap"], vref_trace[1][0])
    return fields


def logic_jobs(ctx, zq_code, rates, whole):
    """Decks of one corner for the logic bench, by name: the delay table,
    the wake-up deck for the capture timing, the aperture and the clock
    phases at the rates given, and with whole the rest of tt's fields."""
    jobs = {f"table{index}": (lambda codes=codes: table_run(ctx, codes, bound=drain_bound))
            for index, codes in enumerate(TABLE_RUNS)}
    jobs["wake"] = lambda: wake.wake_runs(ctx, zq_code, 10, tail=LOGIC_TAIL, options=LOGIC_OPTIONS)
    jobs["aperture"] = lambda: aperture_deck(ctx)
    for rate in rates:
        options = LOGIC_OPTIONS if rate != 10 else ""
        jobs[f"phase{rate}"] = lambda rate=rate, options=options: phase_deck(ctx, zq_code, rate, options=options)
    if whole:
        jobs.update(tx=lambda: tx_deck(ctx), zin=lambda: zin_deck(ctx, zq_code), fe=lambda: fe_deck(ctx, zq_code),
                    vref=lambda: vref_settling(ctx), idle=lambda: idle_deck(ctx, zq_code))
    return jobs


def whole_params(ctx, zq_code, results):
    """tt's Params from its decks, as characterise's full run gives them,
    with the delay table."""
    trip, z_freq, z_in = results["zin"]
    fit = fit_front_end(results["fe"], trip)
    settle, vref_trace = results["vref"]
    found = results["wake"]
    phase = {rate: results.get(f"phase{rate}", {}) for rate in TIMING_RATES}
    params = Params(
        corner=ctx.corner, vdd=ctx.vdd, cscale=spice_cscale(ctx),
        zq_code=int(zq_code), delay_code=0,
        trip=trip, z_freq=z_freq, z_in=z_in,
        ck_phase={rate: phase[rate].get("rise", math.nan) for rate in phase},
        ckb_phase={rate: phase[rate].get("fall", math.nan) for rate in phase},
        duty_error=results["phase10"]["duty"],
        aperture=results["aperture"],
        added_delay=0.0,
        idle_current=results["idle"] + found["current"],
        vref_settle=settle,
        gck_first={rate: found["wait"] for rate in TIMING_RATES},
        vref_trace=vref_trace,
        capture={rate: wake.capture_timing(ctx, zq_code, rate, found) for rate in TIMING_RATES},
        **results["tx"], **fit)
    return dataclasses.replace(params, **timing_fields(results, clocks=False))


def zq_params(ctx, zq_code, fields, vref):
    """tt's Params holding the ZQ fields and VREF's wake-up alone. Every
    other field is NaN or empty, so that a read on them fails its check."""
    nothing, empty = math.nan, np.zeros(0)
    settle, vref_trace = vref
    params = Params(
        corner=ctx.corner, vdd=ctx.vdd, cscale=spice_cscale(ctx), zq_code=int(zq_code), delay_code=0,
        e_high=nothing, e_low=nothing, r_source=nothing, edge_time=empty, edge_rise=empty, edge_fall=empty,
        trip=nothing, z_freq=empty, z_in=empty.astype(complex),
        gain=nothing, v_sat=nothing, pole1=nothing, pole2=nothing, delay=nothing, y_offset=nothing,
        fit_error=nothing, ck_phase={}, ckb_phase={}, aperture=nothing, duty_error=nothing,
        vref_settle=settle, vref_trace=vref_trace, **fields)
    for name in ("zq_tap", "zq_tau", "zq_tap_idle"):
        if not math.isfinite(getattr(params, name)):
            raise ModelError(f"parameter {name} is {getattr(params, name)}")
    if len(params.zq_nodes) != 32 or not np.all(np.isfinite(params.zq_nodes + params.zq_trip)):
        raise ModelError("the ZQ node table needs 32 finite nodes and trip points")
    return params


def characterise_for_logic(corners=("tt", "ss", "ff"), folder=None, rates=(10,), tt_rates=(10, 5), zq_table=True):
    """Model parameters for the logic bench, one Params a corner, and the
    CPU minutes of all corners together, keyed by their names joined.

    tt holds characterise's whole run at the ZQ code that lonar_zq's search
    finds on the settled tap, with the delay table and the clock phases at
    tt_rates (the 10 Gb/s phase deck always runs, since it gives the duty
    error). zq_table adds the ZQ fields from the node decks of every code.
    With no tt_rates, tt holds the ZQ fields and VREF's wake-up alone. At
    another corner only the timing and framing are measured (clock phases
    at the rates given, aperture, delay table and capture timing, at that
    corner's own searched ZQ code), and the other fields are those of tt.
    No deck runs twice: the search reads its codes from the node table
    where that is run, and both rates' capture timing comes from one
    wake-up deck."""
    corners = list(corners)
    if not corners or corners[0] != "tt":
        raise ModelError("the logic characterisation starts at tt, whose fields the other corners take")
    reads = bool(tt_rates)
    if len(corners) > 1 and not reads:
        raise ModelError("ss and ff take tt's channel and cascade, so tt must be characterised whole")
    if not reads and not zq_table:
        raise ModelError("the logic characterisation was asked for no field")
    folder = Path(folder or ROOT / "build" / "logic_model")
    contexts = {corner: corner_context(corner, folder) for corner in corners}
    start = bench.cpu_minutes()

    # ZQ code of each corner
    def find_code(corner):
        if corner == "tt" and zq_table:
            return zq_code_table(contexts[corner])
        return zq_search_code(contexts[corner]), None

    codes = dict(zip(corners, bench.pool(find_code, corners)))

    # every corner's decks in one pool
    jobs = {}
    for corner in corners:
        code = codes[corner][0]
        if corner != "tt":
            found = logic_jobs(contexts[corner], code, sorted({10, *rates}, reverse=True), whole=False)
        elif reads:
            found = logic_jobs(contexts[corner], code, sorted({10, *tt_rates}, reverse=True), whole=True)
        else:
            found = {"vref": lambda ctx=contexts[corner]: vref_settling(ctx)}
        jobs.update({(corner, name): job for name, job in found.items()})
    order = sorted(jobs, key=lambda key: (DECK_ORDER.index(key[1]), corners.index(key[0])))
    done = dict(zip(order, bench.pool(lambda key: jobs[key](), order)))
    results = {corner: {name: value for (where, name), value in done.items() if where == corner}
               for corner in corners}

    # tt
    code, rows = codes["tt"]
    ctx = contexts["tt"]
    if not reads:
        fields = zq_table_fields(ctx, rows, results["tt"]["vref"][1])
        out = {"tt": zq_params(ctx, code, fields, results["tt"]["vref"])}
        return out, {"tt": bench.cpu_minutes() - start}
    params = whole_params(ctx, code, results["tt"])
    if zq_table:
        params = dataclasses.replace(params, **zq_table_fields(ctx, rows, params.vref_trace))
        if zq_search(params) != code:
            raise ModelError(f"the ZQ table gives code {zq_search(params)} to the model's search, "
                             f"{code} to lonar_zq's")
    out = {"tt": params.check()}

    # ss and ff
    for corner in corners[1:]:
        code, found = codes[corner][0], results[corner]
        for rate in TIMING_RATES:
            found[f"capture{rate}"] = wake.capture_timing(contexts[corner], code, rate, found["wake"])
        params = dataclasses.replace(out["tt"], corner=corner, zq_code=code, **timing_fields(found))
        out[corner] = params.check()
    return out, {"_".join(corners): bench.cpu_minutes() - start}


if __name__ == "__main__":
    sys.exit(main())
