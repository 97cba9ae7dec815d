# =============================================================================
# zq.py    ZQ bench: code table, RTL search, seeds, idle transient
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from lonar import bench, cores, measure, spice

ROOT = spice.ROOT
SLICE = ROOT / "cells/rx_slice.sp"
RTL = ROOT / "rtl/lonar_zq.sv"
TESTBENCH = ROOT / "tests/lonar_zq_tb.sv"

CELLS = ["fe_term", "fe_gain", "vref_replica", "zq_replica", "zq_comparator"]
CODES = 32
SEEDS = range(1, 21)
R_REF = 40.0                 # external reference resistor, no spread
STATUS = {0: "ok", 1: "low", 2: "high"}

OFFSET_RANGE = 3e-3          # comparator offset bisection, +-V
OFFSET_STEPS = 8
DECISION_TIME = 1.4e-9       # transient after the DC state, CK rises at 50 ps
BOUNDARY_STEP = 0.5e-3       # node above the moved tap in the boundary case
BOUNDARY_TOLERANCE = 0.1e-3
MAX_PASSES = 8               # RTL reruns for one search, each adds one code

# lonar_zq timing, its register reset values at 625 MHz
CLOCK_PERIOD = 1.6e-9
SETTLE_CLOCKS = 4096
STEP_CLOCKS = 64
ANSWER_CLOCKS = 4            # ZQ_CK high
SAMPLE_CLOCKS = 2            # zq_out taken as it stood this long after the ZQ_CK rise

# ZQ path from idle
EDGE = 50e-12                # logic output edges
IDLE_PASSES = 4              # Icarus and transient passes until the answers agree
IDLE_MAX_STEP = 50e-9        # holds the tap's RC to about 15 steps a time constant
IDLE_DECISION_STEP = 10e-12  # held from each ZQ_CK rise to its answer

# Points of each chord sweep in the Rin deck. Newton from the neighbouring
# point failed on a 69 mV step at ff with high passives (seed 3, code 13),
# and converged with eight steps or more.
RIN_STEPS = 20


class ZqError(bench.BenchError):
    pass


# -----------------------------------------------------------------------------
# Tap from the lane top
# -----------------------------------------------------------------------------
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (133.2k, 10p, 2meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise ZqError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * _SUFFIX.get(found.group(2), 1.0)


def read_tap(text=None):
    """ztap_high, ztap_low (Ohm) of the .subckt rx_slice line and the tap
    capacitor (F) of the lane top."""
    text = SLICE.read_text() if text is None else text
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [line for line in lines if re.match(r"^\s*\.subckt\s+rx_slice\s", line, re.I)]
    if len(heads) != 1:
        raise ZqError(f"expected one .subckt rx_slice line, found {len(heads)}")
    values = {}
    for name in ("ztap_high", "ztap_low"):
        found = re.findall(rf"\b{name}\s*=\s*(\S+)", heads[0], re.I)
        if len(found) != 1:
            raise ZqError(f"rx_slice gives {len(found)} values of {name}")
        values[name] = spice_number(found[0])
        if not 0 < values[name] < math.inf:
            raise ZqError(f"{name} = {values[name]} is not a resistance")

    capacitors = [line for line in lines
                  if re.match(r"^\s*c\S*\s+zq_tap\s+vss\s", line, re.I) and "cwire" not in line.lower()]
    if len(capacitors) != 1:
        raise ZqError(f"expected one decoupling capacitor from zq_tap to VSS, found {len(capacitors)}")
    found = re.search(r"\{\s*([^*}\s]+)\s*\*\s*cscale\s*\}", capacitors[0], re.I)
    if not found:
        raise ZqError(f"tap capacitor is not written as {{value*cscale}}: {capacitors[0].strip()}")
    return values["ztap_high"], values["ztap_low"], spice_number(found.group(1))


# -----------------------------------------------------------------------------
# Error terms
# -----------------------------------------------------------------------------
def resistance_at(node, vdd, trip):
    """Resistance (Ohm) that puts the ZQ node at `node` against R_REF to VDD."""
    if not trip < node < vdd:
        raise ZqError(f"node {node:.4f} V lies outside the trip point {trip:.4f} V and VDD {vdd:.4f} V")
    return R_REF * (node - trip) / (vdd - node)


def node_slope(rin, vdd, trip):
    """dV/dRin of the ZQ node (V/Ohm)."""
    return (vdd - trip) * R_REF / (rin + R_REF) ** 2


def comparator_error_pct(offset, rin, vdd, trip):
    """Shift of the calibrated resistance (% of rin) caused by a comparator
    offset (V, INP - INN at the flip)."""
    if not (math.isfinite(offset) and rin > 0):
        raise ZqError(f"no error for offset {offset} V at {rin} Ohm")
    return 100.0 * offset / node_slope(rin, vdd, trip) / rin


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise ZqError(f"no worst value of {values}")
    return max(values, key=abs)


def spread_pct(values):
    """(max - min) / mean, in %."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or values.mean() <= 0:
        raise ZqError(f"no spread of {values.tolist()}")
    return 100.0 * (values.max() - values.min()) / values.mean()


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------
def reference_search(above):
    """The search of lonar_zq in Python: (code, status, visited) for a
    decision function above(code), true when the node lies above the tap."""
    visited = []

    def ask(code):
        visited.append(code)
        return bool(above(code))

    result = 0
    for bit in (16, 8, 4, 2, 1):
        trial = result | bit
        if ask(trial):
            if bit == 1:
                return (31, 2, visited) if trial == 31 else (trial + 1, 0, visited)
            result = trial
    if result:
        return result + 1, 0, visited
    return (1, 0, visited) if ask(0) else (0, 1, visited)


def search_clocks(visits, settle=SETTLE_CLOCKS, step=STEP_CLOCKS):
    """Controller clocks from the one that takes start to the one that sets
    done: the settle wait before the first visit, the step wait before each
    later one, and for each visit one clock to leave the wait, ANSWER_CLOCKS
    with ZQ_CK high and one to decide."""
    if visits < 1:
        raise ZqError(f"a search visits at least one code, not {visits}")
    visit = ANSWER_CLOCKS + 2
    return settle + visit + (visits - 1) * (step + visit)


class RtlRun(NamedTuple):
    need: Optional[int]
    code: Optional[int]
    status: Optional[int]
    clocks: Optional[int]
    visited: list
    edges: list              # (time in s, zq_en, zq_ck, zq_code) at every change


class Search:
    """lonar_zq compiled once in Icarus, run on tables of decisions."""

    def __init__(self, folder, settle=SETTLE_CLOCKS, step=STEP_CLOCKS):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.settle, self.step = settle, step
        self.image = self.folder / "lonar_zq.vvp"
        done = cores.run(["iverilog", "-g2012", "-o", str(self.image), str(RTL), str(TESTBENCH)],
                              capture_output=True, text=True)
        if done.returncode != 0 or done.stderr.strip():
            raise ZqError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")

    def run(self, decisions, name, delay=None):
        """One Icarus run on a table of decisions by code. delay (s) is the
        time from a ZQ_CK rise to the table's answer on zq_out."""
        table = self.folder / f"{name}.mem"
        table.write_text("".join(decision_digit(decisions.get(code)) + "\n" for code in range(CODES)))
        command = ["vvp", "-n", str(self.image), f"+decisions={table}",
                   f"+settle={self.settle}", f"+step={self.step}"]
        if delay is not None:
            command.append(f"+delay={delay * 1e9:.4f}")
        done = cores.run(command, capture_output=True, text=True, timeout=60)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ZqError(f"vvp exit {done.returncode} in {name}")
        run = parse_search_log(done.stdout + done.stderr)
        if run.need is None and run.clocks != search_clocks(len(run.visited), self.settle, self.step):
            raise ZqError(f"{name}: the search took {run.clocks} clocks for {len(run.visited)} visits, "
                          f"not {search_clocks(len(run.visited), self.settle, self.step)}")
        return run

    def search(self, decide, name):
        """Code, status and visited codes, asking decide(code) for each code
        that the RTL visits and has no decision yet."""
        decisions = {}
        for attempt in range(MAX_PASSES):
            run = self.run(decisions, f"{name}_{attempt}")
            if run.need is None:
                return run.code, run.status, run.visited
            decisions[run.need] = decide(run.need)
        raise ZqError(f"{name}: no result after {MAX_PASSES} passes")


def decision_digit(value):
    if value is None:
        return "x"
    if value in (0, 1, True, False):
        return "1" if value else "0"
    raise ZqError(f"decision {value!r} is not 0 or 1")


_SEARCH_LINE = re.compile(r"^zq_tb (visit|need|result|edge|error)\b ?(.*)$")
_FIELDS = {"visit": 1, "need": 1, "result": 3, "edge": 4}


def parse_search_log(text):
    visited, edges, need, result = [], [], None, None
    for line in text.splitlines():
        found = _SEARCH_LINE.match(line.strip())
        if not found:
            if line.strip() and "$finish called" not in line:
                raise ZqError(f"unexpected line from the RTL run: {line.strip()[:120]}")
            continue
        kind, rest = found.groups()
        fields = rest.split()
        if kind == "error":
            raise ZqError(f"RTL run: {rest}")
        if len(fields) != _FIELDS[kind] or not all(field.isdigit() for field in fields):
            raise ZqError(f"garbled RTL line: {line.strip()[:120]}")
        if need is not None or result is not None:
            raise ZqError(f"RTL line after the end of the run: {line.strip()[:120]}")
        numbers = [int(field) for field in fields]
        if kind == "visit":
            visited.append(numbers[0])
        elif kind == "edge":
            edges.append((numbers[0] * 1e-12, *numbers[1:]))
        elif kind == "need":
            need = numbers[0]
        else:
            result = numbers
    if need is not None:
        if not 0 <= need < CODES:
            raise ZqError(f"RTL asked for code {need}")
        return RtlRun(need, None, None, None, visited, edges)
    if result is None:
        raise ZqError("RTL run printed no result")
    code, status, clocks = result
    if code >= CODES or status not in STATUS:
        raise ZqError(f"RTL result code {code} status {status} out of range")
    return RtlRun(None, code, status, clocks, visited, edges)


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
def top_blocks(text):
    """Every top-level .subckt block of a netlist by name, nested ones kept inside."""
    blocks, current, depth, name = {}, [], 0, None
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if depth == 0:
                name, current = words[1].lower(), []
            depth += 1
        if depth:
            current.append(line)
        if key == ".ends" and depth:
            depth -= 1
            if depth == 0:
                blocks[name] = "\n".join(current) + "\n"
    if depth:
        raise ZqError(f"the cell netlist ends inside .subckt {name}")
    return blocks


def instantiated(text):
    """Names of the subcircuits that X lines of a netlist instantiate."""
    names = set()
    for line in spice.logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) > 1:
            names.add(words[-1].lower())
    return names


def cells_text(ctx, seed=None):
    """The bench's five cells, each after the subcircuits it uses, in a fixed
    order, so that a seed draws the same shifts whether the netlist nests
    its subcircuits or lists them flat."""
    blocks = top_blocks(bench.expand_includes(ctx.cells))
    order = []

    def add(name):
        if name in order or name not in blocks:
            return
        for child in sorted(instantiated(blocks[name]), key=lambda child: blocks[name].lower().find(child)):
            add(child)
        order.append(name)

    for name in CELLS:
        if name not in blocks:
            raise ZqError(f"no .subckt {name} in the cell netlist")
        add(name)
    text = "".join(blocks[name] for name in order)
    return text if seed is None else bench.mismatch(text, seed)


_NODE_COUNT = {"n": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2}


def subckt_table(text):
    """Ports, internal nets and instances (name: subcircuit) of every
    subcircuit of a netlist, nested ones included."""
    table, stack = {}, []
    for line in spice.logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            stack.append((words[1].lower(), ports, set(), {}))
        elif key == ".ends":
            name, ports, nets, instances = stack.pop()
            table[name] = (ports, nets - set(ports) - {"0"}, instances)
        elif stack and key[0] == "x":
            words = [word for word in words if "=" not in word]
            stack[-1][2].update(word.lower() for word in words[1:-1])
            stack[-1][3][key] = words[-1].lower()
        elif stack and key[0] in _NODE_COUNT:
            stack[-1][2].update(word.lower() for word in words[1:1 + _NODE_COUNT[key[0]]])
    return table


def internal_nodes(table, subckt, path):
    """(node path, net, owning subcircuit) for every net inside an instance."""
    ports, nets, instances = table[subckt]
    for net in sorted(nets):
        yield f"{path}.{net}", net, subckt
    for instance, child in instances.items():
        if child in table:
            yield from internal_nodes(table, child, f"{path}.{instance}")


# -----------------------------------------------------------------------------
# Known DC state
# -----------------------------------------------------------------------------
# Every deck starts its operating point from nodesets of its known DC state,
# with gmin and source stepping off, so a deck that would need them fails.
# The state comes from the enable logic of each cell: enable, NAND, header and
# footer nets by their names, with a leg's index naming its ZQ bit. Every
# other net of a stage starts at the trip point.
STEPPING_OFF = ".options gminsteps=0 srcsteps=0"
STATE_FILE = "state.ic"
_STEPPING = ("gmin stepping", "source stepping", "transient op")
_ENABLE_NET = re.compile(r"(enb|en|ns|hd|ft)(\d*)")


_BUFFER_NET = {"trunk_b": "enb", "base_b": "enb", "footer_b": "enb",
               "trunk": "en", "base": "en", "en_footer": "en"}
_LEG_BUFFER_NET = re.compile(r"(nand|leg)(\d+)")


def net_guess(net, subckt_ports, code, vdd):
    found = _ENABLE_NET.fullmatch(net)
    leg_buffer = _LEG_BUFFER_NET.fullmatch(net)
    if net in _BUFFER_NET:
        kind, index = _BUFFER_NET[net], ""
    elif leg_buffer:
        kind, index = {"nand": "enb", "leg": "en"}[leg_buffer.group(1)], leg_buffer.group(2)
    elif found:
        kind, index = found.groups()
    else:
        return None
    legged = "zq0" in subckt_ports and index not in ("", "0")
    on = not legged or bool((code >> (int(index) - 1)) & 1)
    if kind == "enb":
        return 0.0 if on else vdd
    if kind == "en":
        return vdd if on else 0.0
    if kind == "ns":
        return 0.0 if on else vdd - 0.05
    if kind == "hd":
        return vdd if on else None
    return 0.0 if on else None


def instance_state(table, subckt, path, code, vdd):
    """Enable nets from the code, every other net of the stage at the trip point."""
    state = {}
    for node, net, owner in internal_nodes(table, subckt, path):
        guess = net_guess(net, table[owner][0], code, vdd)
        state[node] = trip_guess(vdd) if guess is None else guess
    return state


def comparator_state(table, vdd, inp, inn):
    """Comparator with CK low: every StrongARM node precharged, OUT low."""
    guess = {"drain_p": vdd, "drain_n": vdd, "set_n": vdd, "reset_n": vdd, "tail": vdd - 0.03,
             "set": 0.0, "reset": 0.0, "latch": 0.0, "latch_b": vdd, "stack_set": vdd,
             "stack_reset": vdd, "gate_p": inp, "gate_n": inn}
    nets = table["zq_comparator"][1]
    state = {f"xcmp.{net}": value for net, value in guess.items() if net in nets}
    return state | {"out": 0.0, "out_load": vdd, "ck": 0.0, "ck_src": 0.0}


def trip_guess(vdd):
    return 0.47 * vdd


def tap_guess(vdd, high, low):
    return trip_guess(vdd) + (vdd - trip_guess(vdd)) * low / (high + low)


def nodeset_lines(state):
    items = [f"v({name})={value:.4g}" for name, value in state.items()]
    rows = [" ".join(items[index:index + 6]) for index in range(0, len(items), 6)]
    return [".nodeset " + rows[0]] + ["+ " + row for row in rows[1:]] + [STEPPING_OFF]


def check_plain(log, name):
    stepped = [word for word in _STEPPING if word in log.lower()]
    if stepped:
        raise ZqError(f"{name}: the operating point needed {stepped[0]}")
    return log


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def header(title):
    return [title, ".include corner.inc", ".include cells.inc", "",
            "vdd vdd 0 {vdd}", "ven en 0 {vdd}"]


def code_sources(code):
    return [f"vzq{bit} zq{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4, -1, -1)]


def tap_lines(high, low, capacitor):
    return ["* tap between VREF and VDD, as in the lane top",
            "xvref vref en vdd 0 vref_replica",
            f"rtap_high vdd tap {{{high:.7g}*rscale}}",
            f"rtap_low tap vref {{{low:.7g}*rscale}}",
            f"ctap tap 0 {{{capacitor:.6g}*cscale}}",
            "cw_tap tap 0 {cwire*cscale}",
            "cw_vref vref 0 {cwire*cscale}"]


def comparator_lines(inp):
    return ["* comparator, clock and logic load",
            "vck ck_src 0 PULSE(0 {vdd} 50p 50p 50p 20n 40n)",
            "rck ck_src ck 100",
            f"xcmp {inp} tap ck out vdd 0 zq_comparator",
            "nload_p out_load out vdd vdd pmos_rvt nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07",
            "nload_n out_load out 0 0 nmos_rvt nfin=2 nf=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07",
            "cw_ck ck 0 {cwire*cscale}",
            "cw_out out 0 {cwire*cscale}",
            "cw_out_load out_load 0 {cwire*cscale}",
            "* the SR latch is symmetric, so every transient starts with OUT low",
            ".ic v(xcmp.latch)=0 v(xcmp.latch_b)={vdd}",
            "* some nodes float on femtoamperes at ff, as in the comparator testbench",
            ".options rshunt=1e10"]


def node_deck(table, tap, vdd, code, known=None):
    """Replica node against 40 Ohm and the replica's own trip point at one
    code, from two instances of one netlist, so that a seed's draws are the
    same in both. The reference resistor's supply is swept from the trip
    point up to VDD, so each point starts from its neighbour's solution, and
    the last point's state is written for the decision deck and for the
    seeds. With a `known` state (a seed at a code the nominal table has
    solved) the deck starts from it with the resistor at VDD."""
    high, low, capacitor = tap
    inn = tap_guess(vdd, high, low)
    trip = round(trip_guess(vdd), 4)
    steps = 5
    lines = header(f"zq node at code {code}") + code_sources(code) + [""]
    lines += tap_lines(high, low, capacitor) + [""]
    lines += ["* replica against the reference resistor, whose supply is swept",
              f"vtop top 0 {trip if known is None else vdd:.4f}",
              "rref top pad 40",
              "xrep pad zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica",
              "cw_pad pad 0 {cwire*cscale}",
              "* the same replica with its pad open sits at its trip point",
              "xtrip trip zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica",
              "cw_trip trip 0 {cwire*cscale}",
              "* comparator as the node's load, CK held low",
              "vck ck 0 0",
              "xcmp pad tap ck out vdd 0 zq_comparator",
              "cw_out out 0 {cwire*cscale}",
              "* some comparator nodes float on femtoamperes with CK low",
              ".options rshunt=1e10", ""]
    state = {"pad": trip, "trip": trip, "tap": inn, "vref": trip}
    state |= instance_state(table, "zq_replica", "xrep", code, vdd)
    state |= instance_state(table, "zq_replica", "xtrip", code, vdd)
    state |= instance_state(table, "vref_replica", "xvref", code, vdd)
    state |= comparator_state(table, vdd, trip, inn)
    del state["out_load"], state["ck_src"]
    if known is not None:
        state = known
    lines += nodeset_lines(state)
    lines += [".control", "op",
              "let zq_trip_v = v(trip)", "let zq_tap_v = v(tap)", "let zq_vref_v = v(vref)",
              "print zq_trip_v zq_tap_v zq_vref_v"]
    if known is None:
        lines += [f"dc vtop {trip:.4f} {vdd:.4f} {(vdd - trip) / steps:.10g}",
                  f"wrnodev {STATE_FILE}",
                  "let last = length(v(pad)) - 1",
                  "let zq_node_v = v(pad)[last]", "let top_v = v(top)[last]"]
    else:
        lines += ["let zq_node_v = v(pad)", "let top_v = v(top)"]
    lines += ["print zq_node_v top_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(path, prefixes=("",)):
    """Node voltages of a wrnodev file whose names start with a prefix,
    device-internal nodes left out."""
    state = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line.strip(), re.I)
        if found and "#" not in found.group(1) and found.group(1).lower().startswith(prefixes):
            state[found.group(1).lower()] = float(found.group(2))
    if not state:
        raise ZqError(f"{path} holds no node of {prefixes}")
    return state


def rin_deck(table, vdd, code):
    """fe_term with its fe_gain load at one code: small-signal Rin with the
    pad open, and chords through 40 Ohm to 0 V and to VDD. Both instances
    share one netlist, so a seed's draws are the same in each. The source
    starts at the trip point and the chords come from DC sweeps out to
    each rail, so every point starts from its neighbour's solution."""
    trip = round(trip_guess(vdd), 4)
    steps = RIN_STEPS
    lines = header(f"fe_term Rin at code {code}") + code_sources(code) + [""]
    lines += ["iac 0 pad dc 0 ac 1", f"vsrc src 0 {trip:.4f}", "rsrc src padc 40"]
    state = {}
    for name in ("", "c"):
        lines += [f"xterm{name} pad{name} out{name} en zq4 zq3 zq2 zq1 zq0 vdd 0 fe_term",
                  f"xgain{name} out{name} gout{name} en vdd 0 fe_gain",
                  f"cgout{name} gout{name} 0 {{4f*cscale}}",
                  f"cw_pad{name} pad{name} 0 {{cwire*cscale}}",
                  f"cw_out{name} out{name} 0 {{cwire*cscale}}",
                  f"cw_gout{name} gout{name} 0 {{cwire*cscale}}"]
        state |= {f"pad{name}": trip, f"out{name}": trip, f"gout{name}": trip}
        state |= instance_state(table, "fe_term", f"xterm{name}", code, vdd)
        state |= instance_state(table, "fe_gain", f"xgain{name}", code, vdd)
    lines += [""] + nodeset_lines(state)
    lines += [".control",
              "op", "let fe_trip_v = v(pad)", "print fe_trip_v",
              "ac lin 1 1meg 1meg", "let rin_small_ohm = abs(v(pad))", "print rin_small_ohm",
              f"dc vsrc {trip:.4f} 0 {-trip / steps:.10g}",
              "let last = length(v(padc)) - 1",
              "let low_pad_v = v(padc)[last]", "let low_current_a = -i(vsrc)[last]",
              "let low_source_v = v(src)[last]",
              "print low_pad_v low_current_a low_source_v",
              f"dc vsrc {trip:.4f} {vdd:.4f} {(vdd - trip) / steps:.10g}",
              "let last = length(v(padc)) - 1",
              "let high_pad_v = v(padc)[last]", "let high_current_a = -i(vsrc)[last]",
              "let high_source_v = v(src)[last]",
              "print high_pad_v high_current_a high_source_v",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(table, tap, vdd):
    """Comparator offset on the real tap: INP is set by bisection, one CK
    edge from the DC state a trial, and the flip point is INP - INN."""
    high, low, capacitor = tap
    inn = tap_guess(vdd, high, low)
    lines = header("zq comparator offset by bisection") + [""] + tap_lines(high, low, capacitor) + [""]
    lines += ["* INP from a source through the ZQ node's Thevenin resistance",
              f"vinp inp_src 0 {inn:.6f}", "rinp inp_src inp 20", "cw_inp inp 0 {cwire*cscale}", ""]
    lines += comparator_lines("inp")
    state = {"inp": inn, "tap": inn, "vref": trip_guess(vdd)}
    state |= instance_state(table, "vref_replica", "xvref", 0, vdd)
    state |= comparator_state(table, vdd, inn, inn)
    lines += nodeset_lines(state)
    half = vdd / 2
    lines += [".control",
              "* results live in the const plot, which no tran replaces",
              "setplot const",
              "let tap_level = 0", "let vref_level = 0", "let out_end = 0", "let set_end = 0",
              "let reset_end = 0", "let reached = 0",
              "op",
              "let const.tap_level = v(tap)", "let const.vref_level = v(vref)",
              "setplot const", "destroy all",
              "print tap_level vref_level",
              f"let low = {-OFFSET_RANGE}", f"let high = {OFFSET_RANGE}",
              "let failures = 0",
              f"repeat {OFFSET_STEPS}",
              "  let middle = (low + high)/2",
              "  let level = tap_level + middle",
              "  alter vinp dc = $&level",
              f"  tran 1p {DECISION_TIME:.3g} 0 1p",
              "  let last = length(time) - 1",
              "  let const.reached = time[last]",
              "  let const.out_end = v(out)[last]",
              "  let const.set_end = v(xcmp.set_n)[last]",
              "  let const.reset_end = v(xcmp.reset_n)[last]",
              "  setplot const", "  destroy all",
              f"  if reached < {DECISION_TIME * 0.999:.4g}",
              "    let failures = failures + 1",
              "  end",
              "  * a decision pulls exactly one StrongARM output low, and OUT follows SET_N",
              f"  if (set_end < {half}) = (reset_end < {half})",
              "    let failures = failures + 1",
              "  end",
              f"  if (out_end > {half}) = (set_end > {half})",
              "    let failures = failures + 1",
              "  end",
              f"  if out_end > {half}",
              "    let high = middle",
              "  else",
              "    let low = middle",
              "  end",
              "end",
              "let offset_v = (low + high)/2",
              "print offset_v failures",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_deck(table, tap, vdd, code, high, low, known):
    """One comparator decision on transistors: the replica at a code against
    a tap of ztap_high = high and ztap_low = low, one CK edge from the DC
    state. The replica starts from `known`, its state in the node deck."""
    inn = tap_guess(vdd, high, low)
    lines = header(f"zq decision at code {code}") + code_sources(code) + [""]
    lines += tap_lines(high, low, tap[2]) + [""]
    lines += ["* replica against the reference resistor",
              "rref vdd pad 40",
              "xrep pad zq4 zq3 zq2 zq1 zq0 en vdd 0 zq_replica",
              "cw_pad pad 0 {cwire*cscale}", ""]
    lines += comparator_lines("pad")
    state = {"tap": inn} | instance_state(table, "vref_replica", "xvref", code, vdd)
    state |= comparator_state(table, vdd, known["pad"], inn) | known
    lines += nodeset_lines(state)
    lines += [".control",
              f"tran 1p {DECISION_TIME:.3g} 0 1p",
              "let last = length(time) - 1",
              "let reached = time[last]",
              "let node_v = v(pad)[0]", "let tap_v = v(tap)[0]",
              "let out_end = v(out)[last]",
              "let set_end = v(xcmp.set_n)[last]", "let reset_end = v(xcmp.reset_n)[last]",
              "print reached node_v tap_v out_end set_end reset_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
NODE_FIGURES = ["zq_node_v", "zq_trip_v", "zq_tap_v", "zq_vref_v", "top_v"]
RIN_FIGURES = ["fe_trip_v", "rin_small_ohm", "low_pad_v", "low_current_a", "low_source_v",
               "high_pad_v", "high_current_a", "high_source_v"]
DECISION_FIGURES = ["reached", "node_v", "tap_v", "out_end", "set_end", "reset_end"]


class Bench:
    """Corner context, tap, cell structure and the compiled search."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.tap = read_tap()
        self.cells = cells_text(ctx)
        self.table = subckt_table(self.cells)
        self._search = None

    @property
    def search(self):
        if self._search is None:
            self._search = Search(self.ctx.folder / "rtl")
        return self._search

    def run(self, text, name, wanted, cells=None):
        log = self.ctx.deck(text, name, cells=self.cells if cells is None else cells)
        values = spice.values(check_plain(log, name))
        out = {}
        for key in wanted:
            value = bench.need(values, key, name)
            if not math.isfinite(value):
                raise ZqError(f"{name}: {key} = {value}")
            out[key] = value
        return out

    def node(self, code, name, cells=None, start=None):
        """Node deck at a code. start names an earlier node run at the same
        code whose state the deck starts from."""
        known = None if start is None else read_state(self.ctx.folder / start / STATE_FILE)
        values = self.run(node_deck(self.table, self.tap, self.vdd, code, known), name,
                          NODE_FIGURES, cells)
        if abs(values["top_v"] - self.vdd) > 1e-6:
            raise ZqError(f"{name}: the sweep ended at {values['top_v']:.4f} V, not at VDD")
        return values

    def rin(self, code, name, cells=None):
        values = self.run(rin_deck(self.table, self.vdd, code), name, RIN_FIGURES, cells)
        if abs(values["low_source_v"]) > 1e-6 or abs(values["high_source_v"] - self.vdd) > 1e-6:
            raise ZqError(f"{name}: the sweeps ended at {values['low_source_v']:.4f} V "
                          f"and {values['high_source_v']:.4f} V, not at the rails")
        for level in ("low", "high"):
            values[f"rin_{level}_ohm"] = chord(values[f"{level}_pad_v"], values["fe_trip_v"],
                                               values[f"{level}_current_a"], name)
        for key in ("rin_small_ohm", "rin_high_ohm", "rin_low_ohm"):
            if values[key] <= 0:
                raise ZqError(f"{name}: {key} = {values[key]}")
        return values

    def offset(self, name, cells=None):
        values = self.run(offset_deck(self.table, self.tap, self.vdd), name,
                          ["tap_level", "vref_level", "offset_v", "failures"], cells)
        if values["failures"] != 0:
            raise ZqError(f"{name}: {values['failures']:.0f} bisection trials failed or did not decide")
        if abs(values["offset_v"]) > OFFSET_RANGE * 0.99:
            raise ZqError(f"{name}: the offset lies outside +-{OFFSET_RANGE * 1e3:.1f} mV")
        return values

    def decision(self, code, high, low, name, node_run):
        """Comparator OUT after one CK edge (1 when the node lies above the
        tap), and the node and tap of the DC state. node_run names the
        nominal node run at the same code, whose state starts the deck."""
        known = read_state(self.ctx.folder / node_run / STATE_FILE, ("xrep.", "pad"))
        values = self.run(decision_deck(self.table, self.tap, self.vdd, code, high, low, known), name,
                          DECISION_FIGURES)
        return decided(values, self.vdd, name), values


def chord(pad, trip, current, name):
    """Large-signal resistance (Ohm) from the trip point to a pad level."""
    if current == 0 or (pad - trip) / current <= 0:
        raise ZqError(f"{name}: no chord from {pad:.4f} V at {current:.4g} A")
    return (pad - trip) / current


def decided(values, vdd, name):
    half = vdd / 2
    if values["reached"] < DECISION_TIME * 0.999:
        raise ZqError(f"{name}: the transient stopped at {values['reached']:.4g} s")
    set_low, reset_low = values["set_end"] < half, values["reset_end"] < half
    if set_low == reset_low:
        raise ZqError(f"{name}: the comparator did not decide (SET_N {values['set_end']:.3f} V, "
                      f"RESET_N {values['reset_end']:.3f} V)")
    if (values["out_end"] > half) != set_low:
        raise ZqError(f"{name}: OUT {values['out_end']:.3f} V disagrees with the StrongARM")
    return int(set_low)


def code_table(zq):
    """Nominal node, trip point, tap and VREF at every code."""
    return bench.pool(lambda code: zq.node(code, f"node_{code}"), range(CODES))


def node_table(ctx):
    """Nominal replica node (V) at the 32 codes and the comparator tap (V)."""
    rows = code_table(Bench(ctx))
    return [row["zq_node_v"] for row in rows], rows[0]["zq_tap_v"]


def seed_run(zq, nominal, seed):
    """One mismatch sample: comparator offset, the RTL search on the
    replica's visited codes, and fe_term's Rin at the code found."""
    cells = cells_text(zq.ctx, seed)
    offset = zq.offset(f"seed_{seed}_offset", cells)

    # The comparator runs once per seed for its offset and each visited code
    # once for its node, so a decision is node - tap > offset.
    nodes = {}

    def decide(code):
        values = zq.node(code, f"seed_{seed}_node_{code}", cells, f"node_{code}")
        if abs(values["zq_tap_v"] - offset["tap_level"]) > 20e-6:
            raise ZqError(f"seed {seed}: tap {values['zq_tap_v']:.6f} V at code {code}, "
                          f"{offset['tap_level']:.6f} V in the offset run")
        nodes[code] = values
        return int(values["zq_node_v"] - values["zq_tap_v"] > offset["offset_v"])

    code, status, visited = zq.search.search(decide, f"seed_{seed}")
    if code not in nodes:
        nodes[code] = zq.node(code, f"seed_{seed}_node_{code}", cells, f"node_{code}")
    rin = zq.rin(code, f"seed_{seed}_rin", cells)

    trip = nodes[code]["zq_trip_v"]
    resistance = resistance_at(offset["tap_level"], zq.vdd, trip)
    return {"code": code, "status": status, "visits": len(visited),
            "comparator_offset_mv": 1e3 * offset["offset_v"],
            "comparator_error_pct": comparator_error_pct(offset["offset_v"], resistance, zq.vdd, trip),
            "vref_shift_mv": 1e3 * (offset["vref_level"] - nominal[code]["zq_vref_v"]),
            "replica_shift_mv": 1e3 * (trip - nominal[code]["zq_trip_v"]),
            "rin_small_ohm": rin["rin_small_ohm"], "rin_high_ohm": rin["rin_high_ohm"],
            "rin_low_ohm": rin["rin_low_ohm"]}


def moved_tap(tap, vdd, vref, loaded, target):
    """ztap_high and ztap_low (Ohm, same total) that put the loaded tap at
    `target`, given the loaded tap `loaded` of the lane top's values."""
    ztap_high, ztap_low, _ = tap
    total = ztap_high + ztap_low
    drop = vref + (vdd - vref) * ztap_low / total - loaded
    low = total * (target + drop - vref) / (vdd - vref)
    if not 0 < low < total:
        raise ZqError(f"no tap ratio reaches {target:.4f} V")
    return total - low, low


# -----------------------------------------------------------------------------
# Tap RC
# -----------------------------------------------------------------------------
def corner_scale(header, name):
    """A .param value (rscale, cscale) of a corner header."""
    found = []
    for line in spice.logical_lines(header):
        if line.lower().startswith(".param"):
            found += re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)(?![\w.])", line, re.I)
    if len(found) != 1:
        raise ZqError(f"the corner header gives {len(found)} values of {name}")
    value = float(found[0])
    if not 0 < value < 10:
        raise ZqError(f"{name} = {value} in the corner header")
    return value


def tap_rc(tap, rscale, cscale):
    """ztap_high and ztap_low (Ohm), the tap capacitor (F) and the tap's time
    constant (s) at a corner. VREF's own source resistance is left out."""
    high, low, capacitor = tap
    high, low, capacitor = high * rscale, low * rscale, capacitor * cscale
    return high, low, capacitor, capacitor * high * low / (high + low)


def tap_table(ctx):
    """The tap's resistors, capacitor and time constant at the context's corner."""
    return tap_rc(read_tap(), corner_scale(ctx.header, "rscale"), corner_scale(ctx.header, "cscale"))


# -----------------------------------------------------------------------------
# ZQ path from idle
# -----------------------------------------------------------------------------
IDLE_SIGNALS = ["zq_en", "zq_ck"] + [f"zq{bit}" for bit in range(4, -1, -1)]
IDLE_VECTORS = ["v(tap)", "v(vref)", "v(pad)", "v(ck)", "v(out)", "v(xcmp.set_n)", "v(xcmp.reset_n)"]


def signal_levels(edges):
    """Each logic output as (idle level, [(time, level), ...]), the times
    taken from the rise of zq_en, which is t = 0 of the transient."""
    if not edges:
        raise ZqError("the RTL run printed no output edges")
    rises = [index for index, (_, en, _, _) in enumerate(edges) if en]
    if not rises or rises[0] == 0:
        raise ZqError("the RTL run shows no idle state before zq_en rises")
    t_zero = edges[rises[0]][0]

    def bits(edge):
        _, en, ck, code = edge
        return {"zq_en": en, "zq_ck": ck} | {f"zq{bit}": (code >> bit) & 1 for bit in range(5)}

    idle = bits(edges[rises[0] - 1])
    if idle["zq_ck"]:
        raise ZqError("zq_ck is high in idle")
    levels = {name: (idle[name], []) for name in IDLE_SIGNALS}
    last = dict(idle)
    for edge in edges[rises[0]:]:
        for name, value in bits(edge).items():
            if value != last[name]:
                levels[name][1].append((edge[0] - t_zero, value))
                last[name] = value
    return levels


def pwl(initial, changes, vdd, edge=EDGE):
    """PWL text of a logic output with edges of the given time."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, value in changes:
        if time < points[-1][0] or (time == points[-1][0] and time > 0):
            raise ZqError(f"logic edges at {time:.4g} s overlap")
        if time > 0:
            points.append((time, level * vdd))
        points.append((time + edge, value * vdd))
        level = value
    return "PWL(" + " ".join(f"{time:.12g} {value:.4g}" for time, value in points) + ")"


def answer_times(levels):
    """(ZQ_CK rise, time at which lonar_zq takes zq_out) for every comparison."""
    rises = [time for time, value in levels["zq_ck"][1] if value]
    return [(rise, rise + SAMPLE_CLOCKS * CLOCK_PERIOD) for rise in rises]


_IDLE_PAD_NET = re.compile(r"(g|x|hd)\d+")


def idle_state(table, vdd, idle):
    """The idle state: every enable off, CK low, OUT low, the pad at VDD and
    the tap and VREF at `idle`. The replica's legs carry no current, so
    their RF taps and switch nodes sit at the pad with the headers, and
    every other replica net near VSS."""
    state = {node: vdd if node.startswith("xrep.xterm.") and _IDLE_PAD_NET.fullmatch(net) else 0.0
             for node, net, _ in internal_nodes(table, "zq_replica", "xrep")}
    state |= bench.front_end_state({"term": ("xrep.xterm",), "gain": ("xrep.xgain", "xvref")},
                                   vdd, 0, enabled=False)
    state |= comparator_state(table, vdd, vdd, idle)
    state |= {"pad": vdd, "tap": idle, "vref": idle, "en": 0.0, "en_src": 0.0}
    for name in IDLE_SIGNALS:
        state |= {name.replace("zq_ck", "ck"): 0.0}
    return state


def idle_deck(table, tap, vdd, levels, stop, idle, hold=IDLE_DECISION_STEP):
    """The ZQ path from idle: EN, and lonar_zq's waveform on ZQ_EN, ZQ_CK and
    the code, through source resistors with real edges. hold (s) is the
    step held through each decision, None for none."""
    high, low, capacitor = tap
    lines = ["zq path from idle", ".include corner.inc", ".include cells.inc", "", "vdd vdd 0 {vdd}",
             "* EN of the front end and the logic outputs",
             f"ven en_src 0 {pwl(0, [(0.0, 1)], vdd)}", "ren en_src en 200", "cw_en en 0 {cwire*cscale}"]
    for name in IDLE_SIGNALS:
        net = "ck" if name == "zq_ck" else name
        initial, changes = levels[name]
        lines += [f"v{net} {net}_src 0 {pwl(initial, changes, vdd)}",
                  f"r{net} {net}_src {net} {100 if net == 'ck' else 200}",
                  f"cw_{net} {net} 0 {{cwire*cscale}}"]
    lines += [""] + tap_lines(high, low, capacitor) + [""]
    lines += ["* replica against the reference resistor",
              "rref vdd pad 40",
              "xrep pad zq4 zq3 zq2 zq1 zq0 zq_en vdd 0 zq_replica",
              "cw_pad pad 0 {cwire*cscale}", ""]
    lines += [line for line in comparator_lines("pad") if not line.startswith(("vck", "rck", "cw_ck"))]
    lines += ["* The trapezoidal rule stopped on a time step too small at the first decision.",
              "* A wire load holds about 0.1 fC, far below the default chgtol of 10 fC, so",
              "* chgtol is lowered to let the wire loads limit the step at every edge.",
              ".options method=gear chgtol=1e-18", ""]
    if hold is not None:
        lines += ["* Left to itself the step grew to the StrongARM's regeneration time constant",
                  "* (about 40 ps), where Newton failed at ss with low passives and no shorter step",
                  "* recovered. This source carries no signal, and its corners hold the step",
                  "* from each ZQ_CK rise to its answer.",
                  f"vhold hold 0 {decision_breakpoints(levels, hold)}", ""]
    lines += nodeset_lines(idle_state(table, vdd, idle))
    lines += [".control",
              "save " + " ".join(IDLE_VECTORS),
              f"tran 1n {stop:.12g} 0 {IDLE_MAX_STEP:.3g}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata idle.dat " + " ".join(IDLE_VECTORS),
              "let last = length(time) - 1",
              "let reached = time[last]",
              "let points = length(time)",
              "print reached points",
              "rusage time",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_breakpoints(levels, step=IDLE_DECISION_STEP):
    """PWL of zero volts with a corner every `step` from each ZQ_CK rise to
    the time lonar_zq takes the answer."""
    times = []
    for rise, sample in answer_times(levels):
        count = int(round((sample - rise) / step))
        times += [rise + index * step for index in range(count + 1)]
    if times[0] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ZqError("the decision windows overlap")
    return "PWL(0 0 " + " ".join(f"{time:.12g} 0" for time in times) + ")"


def crossing(time, wave, level, after, falling):
    """First time after `after` at which wave crosses level, interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    side = wave < level if falling else wave > level
    index = np.flatnonzero(~side[:-1] & side[1:])
    times = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    times = times[times > after]
    return float(times[0]) if times.size else None


def at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise ZqError(f"no waveform at {instant:.6g} s")
    return float(np.interp(instant, time, wave))


def idle_steps(time, waves, levels, vdd):
    """Each comparison of the transient: code, tap and node at the CK rise,
    the StrongARM's decision time and OUT at the time lonar_zq takes it."""
    half = vdd / 2
    codes = [sum(code_at(levels, f"zq{bit}", rise) << bit for bit in range(5))
             for rise, _ in answer_times(levels)]
    steps = []
    for code, (rise, sample) in zip(codes, answer_times(levels)):
        ck = crossing(time, waves["v(ck)"], half, rise, falling=False)
        if ck is None or ck > sample:
            raise ZqError(f"CK did not rise for the comparison at {rise:.6g} s")
        fall = [crossing(time, waves[name], half, ck, falling=True)
                for name in ("v(xcmp.set_n)", "v(xcmp.reset_n)")]
        fall = [value for value in fall if value is not None]
        if not fall or min(fall) > sample:
            raise ZqError(f"the comparator had not decided by the answer at {sample:.6g} s (code {code})")
        set_low = at(time, waves["v(xcmp.set_n)"], sample) < half
        reset_low = at(time, waves["v(xcmp.reset_n)"], sample) < half
        out_high = at(time, waves["v(out)"], sample) > half
        if set_low == reset_low or out_high != set_low:
            raise ZqError(f"the comparator's state at {sample:.6g} s is not a decision (code {code})")
        steps.append({"code": code, "answer": int(out_high), "decision_ps": 1e12 * (min(fall) - ck),
                      "tap_v": at(time, waves["v(tap)"], rise), "node_v": at(time, waves["v(pad)"], rise)})
    return steps


def code_at(levels, name, instant):
    value = levels[name][0]
    for time, level in levels[name][1]:
        if time <= instant:
            value = level
    return value


_ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


def analysis_seconds(log, name):
    found = _ANALYSIS_TIME.findall(log)
    if not found:
        raise ZqError(f"{name}: no analysis time in the log")
    return float(found[-1])


def idle_search(zq, nodes, tap_v, dc_code):
    """lonar_zq from idle on the transistor ZQ path. Icarus runs on assumed
    answers (first the DC table's), the transient reads the comparator at
    each answer time, and the two rerun with the answers seen until they
    agree."""
    decisions = {code: int(nodes[code] > tap_v) for code in range(CODES)}
    idle = zq.vdd - 0.01
    seconds = 0.0
    for attempt in range(IDLE_PASSES):
        name = f"idle_{attempt}"
        run = zq.search.run(decisions, name)
        if run.need is not None:
            raise ZqError(f"{name}: the RTL asked for code {run.need}")
        levels = signal_levels(run.edges)
        times = answer_times(levels)
        if len(times) != len(run.visited):
            raise ZqError(f"{name}: {len(times)} ZQ_CK rises for {len(run.visited)} visits")
        stop = times[-1][1] + CLOCK_PERIOD
        log = zq.ctx.deck(idle_deck(zq.table, zq.tap, zq.vdd, levels, stop, idle), name)
        check_plain(log, name)
        values = spice.values(log)
        if bench.need(values, "reached", name) < stop * (1 - 1e-9):
            raise ZqError(f"{name}: the transient stopped at {values['reached']:.6g} s")
        seconds += analysis_seconds(log, name)
        time, waves = measure.read_wrdata(zq.ctx.folder / name / "idle.dat", IDLE_VECTORS)
        steps = idle_steps(time, waves, levels, zq.vdd)
        if [step["code"] for step in steps] != run.visited:
            raise ZqError(f"{name}: the transient visited {[s['code'] for s in steps]}, "
                          f"the RTL {run.visited}")
        changed = {step["code"]: step["answer"] for step in steps
                   if step["answer"] != decisions[step["code"]]}
        if not changed:
            for step in steps:
                step["dc_margin_v"] = nodes[step["code"]] - tap_v
            return idle_figures(run, steps, tap_v, dc_code, attempt + 1, seconds, values["points"],
                                float(waves["v(tap)"][0]), times[0][0])
        decisions |= changed
    raise ZqError(f"the transient's answers and the RTL's disagree after {IDLE_PASSES} passes")


def idle_figures(run, steps, tap_v, dc_code, passes, seconds, points, start_tap, first_rise):
    out = {"zq_idle_code": run.code, "zq_dc_code": dc_code, "zq_idle_code_error": run.code - dc_code,
           "zq_idle_status": run.status, "zq_idle_passes": passes,
           "zq_idle_tap_error_mv": 1e3 * (steps[0]["tap_v"] - tap_v),
           "zq_idle_tap_start_v": start_tap, "zq_idle_first_compare_us": 1e6 * first_rise,
           "zq_idle_search_clocks": run.clocks, "zq_idle_time_points": int(points),
           "zq_idle_cpu_s": seconds}
    for index, step in enumerate(steps):
        out[f"zq_idle_step_{index}_code"] = step["code"]
        out[f"zq_idle_step_{index}_answer"] = step["answer"]
        out[f"zq_idle_step_{index}_margin_mv"] = 1e3 * (step["node_v"] - step["tap_v"])
        out[f"zq_idle_step_{index}_dc_margin_mv"] = 1e3 * step["dc_margin_v"]
        out[f"zq_idle_step_{index}_decision_ps"] = step["decision_ps"]
    out["zq_idle_decision_worst_ps"] = max(step["decision_ps"] for step in steps)
    return out


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="zq")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    zq = Bench(bench.Context(args.corner, args.folder, "zq"))
    out = {}

    # nominal code table
    table = code_table(zq)
    nodes = [row["zq_node_v"] for row in table]
    tap_v, vref_v = table[0]["zq_tap_v"], table[0]["zq_vref_v"]
    out["zq_tap_v"] = tap_v
    out["zq_vref_v"] = vref_v
    for code, row in enumerate(table):
        out[f"zq_node_{code}_v"] = row["zq_node_v"]
    out["zq_node_monotonic"] = int(all(a > b for a, b in zip(nodes, nodes[1:])))

    # nominal search on the table
    code, status, _ = zq.search.search(lambda trial: int(nodes[trial] > tap_v), "nominal")
    out["zq_code"] = code
    out["zq_status"] = status
    out["zq_code_margin_low"] = code
    out["zq_code_margin_high"] = CODES - 1 - code

    # Tap moved just below the node at one code, so the search must step past
    # it. Every decision here comes from the comparator on transistors and is
    # checked against the table.
    boundary = min(max(code, 1), CODES - 2)
    target = nodes[boundary] - BOUNDARY_STEP
    ztap_high, ztap_low = moved_tap(zq.tap, zq.vdd, vref_v, tap_v, target)
    placement, disagreements = {}, []

    def boundary_decide(trial):
        above, values = zq.decision(trial, ztap_high, ztap_low, f"boundary_{trial}", f"node_{trial}")
        placement[trial] = values["node_v"] - values["tap_v"]
        if above != int(nodes[trial] > target):
            disagreements.append(trial)
        return above

    found, found_status, _ = zq.search.search(boundary_decide, "boundary")
    if boundary not in placement:
        raise ZqError(f"the boundary search never visited code {boundary}")
    if abs(placement[boundary] - BOUNDARY_STEP) > BOUNDARY_TOLERANCE:
        raise ZqError(f"boundary node sits {placement[boundary] * 1e3:.3f} mV above the tap, "
                      f"{BOUNDARY_STEP * 1e3:.1f} mV wanted")
    out["zq_boundary_placement_mv"] = 1e3 * placement[boundary]
    out["zq_boundary_code"] = found
    out["zq_boundary_expected_code"] = boundary + 1
    out["zq_boundary_status"] = found_status
    out["zq_boundary_table_disagreements"] = len(disagreements)

    # tap RC at the corner
    high, low, capacitor, tau = tap_table(zq.ctx)
    out["ztap_high_ohm"] = high
    out["ztap_low_ohm"] = low
    out["ztap_cap_pf"] = 1e12 * capacitor
    out["tap_tau_ns"] = 1e9 * tau

    # ZQ path from idle beside the mismatch run, started first as the longest job
    def job(item):
        return idle_search(zq, nodes, tap_v, code) if item == "idle" else seed_run(zq, table, item)

    idle, *samples = bench.pool(job, ["idle", *SEEDS])
    out |= idle

    # mismatch run
    for seed, sample in zip(SEEDS, samples):
        for name, value in sample.items():
            out[f"{name}_seed_{seed}"] = value
    out["rin_ohm"] = [sample[name] for sample in samples
                      for name in ("rin_small_ohm", "rin_high_ohm", "rin_low_ohm")]
    out["comparator_error_pct"] = abs(worst(sample["comparator_error_pct"] for sample in samples))
    out["comparator_offset_worst_mv"] = abs(worst(sample["comparator_offset_mv"] for sample in samples))
    out["rin_spread_pct"] = spread_pct(sample["rin_small_ohm"] for sample in samples)
    out["seeds_out_of_range"] = sum(sample["status"] != 0 for sample in samples)

    # reference current with the replica off
    off = zq.ctx.block("zq_off.sp", "zq_off", cells=zq.cells)
    out["zq_off_current_ua"] = bench.need(off, "zq_off_current_ua", "zq_off.sp")
    return report(out)


def report(out):
    out.update(bench.usage())
    for name, value in out.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
