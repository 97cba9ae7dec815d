# =============================================================================
# logic.py    Self-checking logic bench around the model
# =============================================================================

import argparse
import copy
import json
import math
import os
import pickle
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lonar import bench, cores, model, spice

ROOT = spice.ROOT
RTL = ROOT / "rtl"
TOP = "lonar_top"
DATASHEET = ROOT / "doc" / "blocks" / "logic.rst"
REGISTER_RTL = RTL / "lonar_regs.sv"
TESTBENCH = "lonar.logic_tb"

CASES = ("registers", "zq", "zq_from_idle", "zq_out_of_range", "zq_during_reads", "timeout",
         "gate_postamble", "code_change", "mode_change", "deskew_10g", "deskew_5g", "prbs", "idle_10g",
         "idle_5g", "isolated_read", "byte", "back_to_back", "sweep_end")
CORNERS = ("tt", "ss", "ff")

# Model fields that each case reads: the ZQ node table at tt, reads at tt
# at the rates given, and reads at ss and ff at the rates given.
#                      ZQ      tt       ss and ff
CASE_READS = {
    "registers":       (False, (),      ()),
    "zq":              (True,  (),      ()),
    "zq_from_idle":    (True,  (),      ()),
    "zq_out_of_range": (True,  (),      ()),
    "zq_during_reads": (True,  (10,),   ()),
    "timeout":         (True,  (),      ()),
    "gate_postamble":  (True,  (10, 5), ()),
    "code_change":     (False, (10,),   ()),
    "mode_change":     (True,  (10,),   ()),
    "deskew_10g":      (True,  (10,),   ()),
    "deskew_5g":       (True,  (5,),    ()),
    "prbs":            (True,  (10,),   ()),
    "idle_10g":        (True,  (10,),   ()),
    "idle_5g":         (True,  (5,),    ()),
    "isolated_read":   (True,  (10,),   (10,)),
    "byte":            (True,  (10, 5), (10, 5)),
    "back_to_back":    (True,  (10, 5), ()),
    "sweep_end":       (True,  (10,),   (10,)),
}

# Icarus seconds of each case in one process with every case, by which
# the cases are shared out among the simulator processes
CASE_SECONDS = {
    "registers":       0.1,
    "zq":              0.4,
    "zq_from_idle":    0.2,
    "zq_out_of_range": 0.8,
    "zq_during_reads": 9.0,
    "timeout":         0.4,
    "gate_postamble":  12.5,
    "code_change":     0.5,
    "mode_change":     2.5,
    "deskew_10g":      2.5,
    "deskew_5g":       2.5,
    "prbs":            3.0,
    "idle_10g":        2.5,
    "idle_5g":         2.5,
    "isolated_read":   7.0,
    "byte":            51.0,
    "back_to_back":    7.0,
    "sweep_end":       1.5,
}
GROUP_LEAST = 10.0           # s of cases, the least that pays for a process of its own

PARAMS_FILE = "params.pickle"
RESULTS_FILE = "results.jsonl"
SIMULATION_LOG = "simulation.log"

WORD_BITS = 16
HISTORY_WORDS = 3            # gearbox words ahead of the stream's first bit at slip 0
ACCESS = ("RW", "RO", "W1C", "W1S")


class LogicError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Datasheet tables
# -----------------------------------------------------------------------------
def section(text, title):
    """Body of the numbered section whose title is `title` (e.g. "Registers")."""
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if re.fullmatch(rf"\d+\.\s+{re.escape(title)}\s*", line) and re.fullmatch(r"-{3,}\s*", lines[index + 1]):
            body = []
            for later, more in enumerate(lines[index + 2:], start=index + 2):
                if later + 1 < len(lines) and re.fullmatch(r"-{3,}\s*", lines[later + 1]) and more.strip():
                    break
                body.append(more)
            return "\n".join(body)
    raise LogicError(f"the datasheet has no section '{title}'")


def simple_table(text, first_column):
    """Rows of the first reST simple table whose first heading is
    `first_column`, as lists of cell texts, continuation lines joined to the
    row above."""
    lines = text.splitlines()
    for index in range(len(lines) - 2):
        rule = lines[index]
        if not re.fullmatch(r"=+(\s+=+)+\s*", rule) or not lines[index + 1].startswith(first_column):
            continue
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        if lines[index + 2] != rule:
            raise LogicError(f"table '{first_column}' has no rule under its heading")
        rows = []
        for line in lines[index + 3:]:
            if line == rule:
                return rows
            if not line.strip():
                raise LogicError(f"table '{first_column}' has a blank line inside it")
            cells = [line[start:(spans[number + 1][0] if number + 1 < len(spans) else len(line))].strip()
                     for number, (start, _) in enumerate(spans)]
            if line[:spans[0][1]].strip():
                rows.append(cells)
            elif rows:
                rows[-1] = [" ".join(part for part in (old, new) if part) for old, new in zip(rows[-1], cells)]
            else:
                raise LogicError(f"table '{first_column}' starts with a continuation line")
        raise LogicError(f"table '{first_column}' has no closing rule")
    raise LogicError(f"no table headed '{first_column}'")


@dataclass(frozen=True)
class Register:
    address: int
    name:    str
    access:  str
    reset:   int
    mask:    int             # bits that hold state
    group:   str             # name in the table, NAME of NAME0 to NAME7


def field_mask(function):
    """Bits named by the fields of a register's function text ([4:0], [7]),
    or all 16 when it names none."""
    mask = 0
    for high, low in re.findall(r"\[(\d+)(?::(\d+))?\]", function):
        high, low = int(high), int(low if low else high)
        if not 0 <= low <= high < WORD_BITS:
            raise LogicError(f"field [{high}:{low}] lies outside a 16-bit register")
        mask |= ((1 << (high - low + 1)) - 1) << low
    return mask if mask else (1 << WORD_BITS) - 1


def parse_registers(text):
    """Registers of the datasheet's register table, a per-pin range given as
    eight registers NAME0 to NAME7."""
    rows = simple_table(section(text, "Registers"), "Address")
    registers = []
    for row in rows:
        if len(row) != 5:
            raise LogicError(f"register row {row} does not have five columns")
        address, name, access, reset, function = row
        found = re.fullmatch(r"0x([0-9A-Fa-f]{2})(?:-0x([0-9A-Fa-f]{2}))?", address)
        if not found or not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
            raise LogicError(f"register row '{address} {name}' has no address or name")
        if access not in ACCESS:
            raise LogicError(f"register {name} has access '{access}', not one of {', '.join(ACCESS)}")
        if not re.fullmatch(r"0x[0-9A-Fa-f]{4}", reset):
            raise LogicError(f"register {name} has reset value '{reset}'")
        first = int(found.group(1), 16)
        last = int(found.group(2), 16) if found.group(2) else first
        if last < first or last > 0x3F:
            raise LogicError(f"register {name} has address range {address}")
        mask = field_mask(function)
        for offset, value in enumerate(range(first, last + 1)):
            label = f"{name}{offset}" if last > first else name
            registers.append(Register(value, label, access, int(reset, 16), mask, name))
    addresses = [register.address for register in registers]
    if len(set(addresses)) != len(addresses):
        raise LogicError("the register table gives one address twice")
    return registers


def rtl_registers(text):
    """Register addresses that the register block decodes, by name: 6-bit
    addresses and 3-bit banks of eight per-pin registers."""
    found = {}
    for name, value in re.findall(r"localparam\s+logic\s*\[5:0\]\s*(\w+)\s*=\s*6'h([0-9A-Fa-f]+)", text):
        found[name] = [int(value, 16)]
    for name, value in re.findall(r"localparam\s+logic\s*\[2:0\]\s*(\w+)\s*=\s*3'b([01]+)", text):
        found[name] = [(int(value, 2) << 3) + pin for pin in range(8)]
    if not found:
        raise LogicError("the register block declares no register address")
    return found


def register_differences(registers, decoded):
    """Names whose addresses differ between the table and the RTL, either way."""
    table = {}
    for register in registers:
        table.setdefault(register.group, []).append(register.address)
    misses = []
    for name in sorted(set(table) | set(decoded)):
        if name not in decoded:
            misses.append(f"{name} is in the table but not decoded by the RTL")
        elif name not in table:
            misses.append(f"{name} is decoded by the RTL but not in the table")
        elif sorted(table[name]) != sorted(decoded[name]):
            misses.append(f"{name} is at {[hex(a) for a in sorted(table[name])]} in the table "
                          f"and {[hex(a) for a in sorted(decoded[name])]} in the RTL")
    return misses


def parse_status_codes(text):
    """Training status codes of the datasheet, by name."""
    rows = simple_table(section(text, "Training"), "Status")
    codes = {}
    for row in rows:
        if len(row) != 3 or not row[0].isdigit() or not re.fullmatch(r"[a-z_]+", row[1]):
            raise LogicError(f"status row {row} is not a code, a name and a condition")
        codes[row[1]] = int(row[0])
    if len(set(codes.values())) != len(codes):
        raise LogicError("two training statuses share a code")
    return codes


SPACING_ROWS = {"lead":   "rd_gate rise to the first rising strobe edge, least",
                "static": "Static strobe between the reads, least"}


def parse_read_spacing(text):
    """Least rd_gate lead and static strobe of a read inside the hold, in ps
    by rate, from the datasheet's table of reads back to back."""
    rows = {row[0]: row[1:] for row in simple_table(section(text, "Reads back to back"), "Item")}
    spacing = {}
    for key, item in SPACING_ROWS.items():
        cells = rows.get(item)
        if cells is None or len(cells) != 2:
            raise LogicError(f"the table of reads back to back has no row '{item}' for both rates")
        values = []
        for cell in cells:
            found = re.fullmatch(r"(\d+(?:\.\d+)?) ns", cell)
            if not found:
                raise LogicError(f"'{item}' gives '{cell}', not a time in ns")
            values.append(round(float(found.group(1)) * 1000))
        spacing[key] = dict(zip((10, 5), values))
    return spacing


# -----------------------------------------------------------------------------
# Register access types
# -----------------------------------------------------------------------------
def expected_readback(register, before, written):
    """Value a register must read after `written` is written to it, from the
    value it read before."""
    if register.access == "RW":
        return written & register.mask
    if register.access == "RO":
        return before
    if register.access == "W1C":
        return before & ~written & 0xFFFF
    return 0


# -----------------------------------------------------------------------------
# Words
# -----------------------------------------------------------------------------
def word_value(bits):
    """16 bits as a word, the first bit in bit 0."""
    bits = [int(bit) for bit in bits]
    if len(bits) != WORD_BITS or any(bit not in (0, 1) for bit in bits):
        raise LogicError(f"a word needs 16 bits of 0 or 1, got {bits}")
    return sum(bit << index for index, bit in enumerate(bits))


def data_words(bits):
    """Whole words of a bit sequence, the first bit at bit 0 of the first word."""
    bits = list(bits)
    if len(bits) % WORD_BITS:
        raise LogicError(f"{len(bits)} bits are not whole words")
    return [word_value(bits[index:index + WORD_BITS]) for index in range(0, len(bits), WORD_BITS)]


def bit_errors(received, expected):
    return sum(bin((a ^ b) & 0xFFFF).count("1") for a, b in zip(received, expected))


def data_bytes(data):
    """The bytes of a read, word j of every pin together, from eight rows of bits."""
    words = [data_words(bits) for bits in data]
    if len({len(pin) for pin in words}) != 1:
        raise LogicError("the pins carry different numbers of words")
    return [tuple(pin[index] for pin in words) for index in range(len(words[0]))]


def byte_errors(delivered, expected, boundary):
    """Bit errors of each pin when byte j of the read is taken as delivered
    byte boundary + j, a missing byte counting all its bits, and the
    indices j of the bytes that differ."""
    errors, wrong = [0] * len(expected[0]), []
    for index, sent in enumerate(expected):
        place = boundary + index
        got = delivered[place] if 0 <= place < len(delivered) else None
        for pin, word in enumerate(sent):
            errors[pin] += WORD_BITS if got is None else bin((got[pin] ^ word) & 0xFFFF).count("1")
        if got is None or tuple(got) != tuple(sent):
            wrong.append(index)
    return errors, wrong


def first_clean_byte(delivered, expected, boundary):
    """Earliest byte j of a read that arrived error-free at delivered byte
    boundary + j, and its time. delivered holds (time, words). Returns
    (j, time) or (None, None)."""
    for index, sent in enumerate(expected):
        place = boundary + index
        if 0 <= place < len(delivered) and tuple(delivered[place][1]) == tuple(sent):
            return index, delivered[place][0]
    return None, None


def word_clocks(t_word, t_en, word_period):
    """Word clocks from EN rising to a word's delivery, counted up."""
    if not word_period > 0 or t_word < t_en:
        raise LogicError(f"word at {t_word} comes before EN at {t_en}, or the period {word_period} is not a time")
    return int(math.ceil((t_word - t_en) / word_period - 1e-9))


def pack(nibbles):
    """One nibble a pin as the packed [7:0][3:0] value of qr or qf."""
    if any(not 0 <= int(value) < 16 for value in nibbles):
        raise LogicError(f"nibbles {list(nibbles)} do not fit in four bits")
    return sum(int(value) << (4 * pin) for pin, value in enumerate(nibbles))


def first_positions(capture, eyes, ui):
    """Stream position of each pin's first data bit from the model's own
    sampling instants. Every captured slot holds the decision of one clock
    edge, and the bit it took is its instant less the middle of the pin's
    first-bit eye, in whole UIs. The stream runs in the gearbox's order
    (QR.Q0, QF.Q0, ..., QF.Q3) from the first RCK rise. None where no slot
    took the first bit."""
    if capture.sources is None:
        raise LogicError("the capture carries no sampling sources")
    positions = []
    for pin, (instants, sources) in enumerate(zip(capture.instants, capture.sources)):
        found = None
        for side in range(2):
            for edge, source in enumerate(sources[side]):
                if source < 0:
                    continue
                for slot in range(4):
                    if source + slot >= instants[side].size:
                        continue
                    taken = int(round((instants[side][source + slot] - eyes[pin].centre) / ui))
                    if taken == 0:
                        position = 8 * edge + 2 * slot + side
                        found = position if found is None else min(found, position)
        positions.append(found)
    return positions


def byte_reference(positions):
    """Word boundary and slips of the byte from its first-bit positions,
    by the rule of the logic datasheet: the word before the latest pin's
    first bit, in the gearbox's count of words since the gate opened, with
    every slip within 0 to 31. None when a pin has no position or the pins
    do not fit."""
    if any(position is None for position in positions):
        return None
    whole = [position + WORD_BITS * HISTORY_WORDS for position in positions]
    boundary = max(max(whole) // WORD_BITS - 1, 0)
    slips = [position - WORD_BITS * boundary for position in whole]
    if not all(0 <= slip < 2 * WORD_BITS for slip in slips):
        return None
    return boundary, slips


# -----------------------------------------------------------------------------
# Sweep end
# -----------------------------------------------------------------------------
def whole_windows(passes, pins=8):
    """For each pin, whether the pass maps of codes 0 upwards close a whole
    window, a run of passing codes that does not start at code 0 and ends
    at a failing code, after each code in turn."""
    started = [None] * pins
    whole = [False] * pins
    for code, passed in enumerate(passes):
        for pin in range(pins):
            if passed >> pin & 1:
                if started[pin] is None:
                    started[pin] = code
            elif started[pin] is not None:
                whole[pin] = whole[pin] or started[pin] != 0
                started[pin] = None
        yield list(whole)


def sweep_end(passes, limit, pins=8):
    """Last code of a centring sweep from the pass maps of codes 0 upwards:
    the first code at which every pin has a whole window, or the limit,
    whichever comes first. None when the maps end before."""
    for code, whole in enumerate(whole_windows(passes, pins)):
        if all(whole) or code >= limit:
            return code
    return None


# -----------------------------------------------------------------------------
# ZQ reference
# -----------------------------------------------------------------------------
ZQ_OK, ZQ_LOW, ZQ_HIGH = 0, 1, 2


def zq_status(nodes, tap, offset=0.0):
    """Status a search must end with on a settled tap: low when the node lies
    below the tap at code 0, high when it lies above it at code 31."""
    if len(nodes) != 32 or not all(math.isfinite(node) for node in nodes) or not math.isfinite(tap):
        raise LogicError("the ZQ node table needs 32 finite nodes and a finite tap")
    if nodes[0] + offset <= tap:
        return ZQ_LOW
    if nodes[31] + offset > tap:
        return ZQ_HIGH
    return ZQ_OK


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def read_results(path):
    """Case records written by the testbench, by case name. A line that does
    not parse is an error."""
    records = {}
    if not Path(path).exists():
        return records
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise LogicError(f"results line {number} does not parse: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
                or not isinstance(record.get("passed"), bool) or not isinstance(record.get("figures"), dict) \
                or not isinstance(record.get("misses"), list):
            raise LogicError(f"results line {number} is not a case record")
        if record["case"] in records:
            raise LogicError(f"case {record['case']} was recorded twice")
        records[record["case"]] = record
    return records


def report(records, cases):
    """Printed lines, failures and the cases that could not be judged."""
    lines, failures, unjudged = [], 0, []
    for case in cases:
        record = records.get(case)
        if record is None:
            unjudged.append(case)
            failures += 1
            lines.append(f"case_{case} = 0")
            continue
        failures += not record["passed"]
        lines.append(f"case_{case} = {int(record['passed'])}")
        for name, value in record["figures"].items():
            lines.append(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    extra = sorted(set(records) - set(cases))
    if extra:
        raise LogicError(f"the testbench recorded cases that were not asked for: {', '.join(extra)}")
    return lines, failures, unjudged


def misses(records, cases):
    return [f"{case}: {miss}" for case in cases if case in records for miss in records[case]["misses"]]


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def plan(cases):
    """What the cases read: the ZQ table at tt, the clock phase rates at tt
    and those at ss and ff. Any read at a corner takes the 10 Gb/s phase
    deck, whose duty error the model checks."""
    zq_table = any(CASE_READS[case][0] for case in cases)
    rates = []
    for column in (1, 2):
        found = {rate for case in cases for rate in CASE_READS[case][column]}
        rates.append(tuple(sorted(found | {10}, reverse=True)) if found else ())
    return zq_table, rates[0], rates[1]


def characterise(cases, folder):
    """Model parameters by corner for the fields that the cases read, with
    the CPU minutes of the corners together. Cases that read nothing get a
    tt corner of None."""
    from lonar import characterise as characterisation

    zq_table, tt_rates, rates = plan(cases)
    if not zq_table and not tt_rates:
        return {"tt": None}, {}
    corners = ("tt",) + (CORNERS[1:] if rates else ())
    params, cost = characterisation.characterise_for_logic(corners, folder, rates, tt_rates, zq_table)
    missing = [corner for corner in corners if corner not in params]
    if missing:
        raise LogicError(f"the characterisation gave no parameters at {', '.join(missing)}")
    return params, cost


def load_params(path):
    try:
        with open(path, "rb") as handle:
            params = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError) as error:
        raise LogicError(f"model parameters {path} can't be read: {error}") from None
    if not isinstance(params, dict) or "tt" not in params:
        raise LogicError(f"model parameters {path} hold no tt corner")
    return params


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def case_groups(cases, slots):
    """The cases shared out among at most `slots` simulator processes, the
    heaviest first onto the lightest group, each group in the order given.
    A group holds at least GROUP_LEAST s of cases and no less than the
    heaviest case."""
    weights = {case: CASE_SECONDS.get(case, GROUP_LEAST) for case in cases}
    total = sum(weights.values())
    count = max(1, min(slots, round(total / max(weights.values())), int(total // GROUP_LEAST)))
    groups, loads = [[] for _ in range(count)], [0.0] * count
    for case in sorted(cases, key=lambda name: -weights[name]):
        lightest = loads.index(min(loads))
        groups[lightest].append(case)
        loads[lightest] += weights[case]
    return [tuple(case for case in cases if case in group) for group in groups if group]


def merge_results(parts):
    """Case records of several test folders, a case recorded twice being an error."""
    records = {}
    for part in parts:
        twice = sorted(set(records) & set(part))
        if twice:
            raise LogicError(f"case {twice[0]} was recorded by two simulations")
        records.update(part)
    return records


def simulate(folder, cases, params_path, report_mode=False, extra_env=None):
    """Build lonar_top in Icarus once and run the cases of the testbench on
    it, in groups side by side when there are slots for them. A single
    group runs in the folder itself, more in group folders whose results
    and logs are gathered into it."""
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicError(f"no RTL in {RTL}")
    folder = Path(folder)
    build_dir = folder / "sim_build"
    results = folder / RESULTS_FILE
    results.unlink(missing_ok=True)
    log = folder / SIMULATION_LOG
    groups = case_groups(list(cases), bench.workers(len(cases)))
    places = [folder] if len(groups) == 1 else [folder / f"group{index}" for index in range(len(groups))]
    runner = get_runner("icarus")

    def run(index):
        place = places[index]
        place.mkdir(parents=True, exist_ok=True)
        (place / RESULTS_FILE).unlink(missing_ok=True)
        env = {"LONAR_LOGIC_PARAMS": str(params_path), "LONAR_LOGIC_RESULTS": str(place / RESULTS_FILE),
               "LONAR_LOGIC_REPORT": "1" if report_mode else "0", "PYTHONPATH": str(ROOT)}
        env.update(extra_env or {})
        # each test run takes a copy of the built runner, which keeps its state
        with cores.held():
            copy.copy(runner).test(test_module=TESTBENCH, hdl_toplevel=TOP, build_dir=build_dir, test_dir=place,
                                   testcase=[f"case_{case}" for case in groups[index]], extra_env=env,
                                   log_file=place / SIMULATION_LOG, seed=1, timescale=("1ps", "1ps"))
        return read_results(place / RESULTS_FILE)

    try:
        with cores.held():
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                         always=True, log_file=folder / "build.log")
        parts = bench.pool(run, range(len(groups)))
    except (RuntimeError, SystemExit, OSError) as error:
        raise LogicError(f"the simulation did not run ({error}); see {log} or its group folders") from None
    finally:
        if len(places) > 1:
            log.write_text("".join(place.joinpath(SIMULATION_LOG).read_text()
                                   for place in places if place.joinpath(SIMULATION_LOG).exists()))
    records = merge_results(parts)
    if len(places) > 1:
        results.write_text("".join(json.dumps(records[case]) + "\n" for case in cases if case in records))
    return records


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------
def run_folder(folder=None):
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(folder or ROOT / "build" / "logic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic")
    parser.add_argument("--folder")
    parser.add_argument("--cases", help="comma-separated cases, all by default")
    parser.add_argument("--params", help="pickled parameters to use instead of characterising")
    parser.add_argument("--report", action="store_true", help="add the event times of the idle cases")
    parser.add_argument("--check", action="store_true", help="exit 1 when any case fails, naming it")
    args = parser.parse_args(argv)

    cases = CASES if not args.cases else tuple(case.strip() for case in args.cases.split(",") if case.strip())
    unknown = [case for case in cases if case not in CASES]
    if unknown or not cases:
        print(f"logic: unknown cases {', '.join(unknown) or '(none given)'}", file=sys.stderr)
        return 2

    folder = run_folder(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.params:
            params = load_params(args.params)
            print(f"parameters = {args.params}")
        else:
            params, cost = characterise(cases, folder / "model")
            for corner, minutes in cost.items():
                print(f"characterise_cpu_minutes_{corner} = {minutes:.3f}")
        params_path = folder / PARAMS_FILE
        with open(params_path, "wb") as handle:
            pickle.dump(params, handle)
        records = simulate(folder, cases, params_path, args.report)
        lines, failures, unjudged = report(records, cases)
    except Exception as error:     # every failure to run is reported, never a pass
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        if args.check:
            print("logic: the cases did not run")
        bench.print_usage()
        return 1

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    for line in lines:
        print(line)
    for miss in misses(records, cases):
        print(f"miss: {miss}")
    for case in unjudged:
        print(f"logic: case {case} ended without a verdict; see {folder / SIMULATION_LOG}", file=sys.stderr)
    failed = [case for case in cases if case in unjudged or not records[case]["passed"]]
    if args.check:
        for case in failed:
            print(f"logic: case {case} failed")
    bench.print_usage()
    return 1 if unjudged or (args.check and failed) else 0


if __name__ == "__main__":
    sys.exit(main())
