# =============================================================================
# datasheet.py    LONAR datasheet from a sign-off run
# =============================================================================

import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lonar import logic

ROOT = Path(__file__).resolve().parent.parent

TABLE        = "runs/signoff_table.md"
VALUES       = "runs/signoff_values.csv"
RECORD       = "runs/signoff_ci.log"
CONFIG       = "signoff/lonar.toml"
PENDING      = "signoff/pending"
WIRES        = "runs/wires_table.rst"
WIRES_RECORD = "runs/wires.log"
LOGIC        = "doc/blocks/logic.rst"
SLICE        = "cells/rx_slice.sp"
README       = "README.md"
OUTPUT       = "doc/datasheet.rst"

TABLE_HEADING  = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADING = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
NETLISTS = ("schematic", "layout", "configured")
CORNERS = ("tt", "ss", "ff")

# bench -> group of the results section; a bench not listed gets a group of its own
GROUPS = {
    "lane":           "lane",
    "lane5":          "lane",
    "zq":             "termination",
    "sampler":        "sampler",
    "sampler_timing": "sampler",
    "delay":          "delay",
    "model":          "model",
    "logic":          "logic",
    "reset":          "logic",
    "flow":           "logic",
}
GROUP_TEXT = {
    "lane": ("Lane on transistors",
             "The following table gives the rows of the lane, one DQ pin and the strobe path on transistors, "
             "carrying PRBS7 through pads and channel at the codes that lonar_top trained on the model at the "
             "same corner. The lane compares the bits that prbs_bits counts in one read at each corner, so zero "
             "errors prove no low error rate, and ngspice's devices are noiseless in transient."),
    "termination": ("Termination",
                    "The following table gives the rows of the termination and its ZQ calibration, over the "
                    "mismatch seeds of the zq bench."),
    "sampler": ("Sampler",
                "The following table gives the rows of the samplers and the first demux latch."),
    "delay": ("Strobe delay line",
              "The following table gives the rows of the delay line, with the code stepped while the strobe "
              "runs."),
    "model": ("Model",
              "The following table gives the rows that come from the model, characterised on the schematic "
              "at each corner. The margin at 1e-12 is an estimate that assumes 1 ps rms jitter and 2 mV rms "
              "noise."),
    "logic": ("Logic",
              "The following table gives the rows of the logic: its self-checking bench around the model, its "
              "reset test in Icarus and the stock flow of lonar_top at the slow and fast corners."),
}

# bench -> source of its figures, where it is not the netlist that signoff names
SOURCES = {
    "model": "model",
    "logic": "RTL on the model",
    "reset": "RTL",
    "flow":  "routed logic",
}

# pins of rx_slice, buses under their name without the index
PINS = {
    "PAD_DQ":    ("analog in",  "DQ pad, terminated by fe_term"),
    "PAD_DQS_T": ("analog in",  "strobe pad, true leg"),
    "PAD_DQS_C": ("analog in",  "strobe pad, complement leg"),
    "ZQ_PAD":    ("analog",     "pad of the external 40 Ohm reference resistor to VDD"),
    "ZQ":        ("in",         "code on trial of zq_replica (zq_code)"),
    "TERM":      ("in",         "termination code of the DQ and both strobe legs (term_code)"),
    "CODE":      ("in",         "delay code of the pin's delay line (delay_code)"),
    "EN":        ("in",         "front end, vref_replica and strobe amplifier on"),
    "ZQ_EN":     ("in",         "zq_replica on, during calibration only"),
    "ZQ_CK":     ("in",         "ZQ comparator clock"),
    "GATE_EN":   ("in",         "preamble gate open"),
    "ZQ_OUT":    ("out",        "ZQ comparator decision, high when ZQ_PAD lies above the tap"),
    "QR":        ("out",        "rising sampler's demux outputs, Q0 the earliest bit"),
    "QF":        ("out",        "falling sampler's demux outputs, Q0 the earliest bit"),
    "RCK":       ("out",        "reference clock, strobe divided by 4"),
    "VDD":       ("supply",     "receive supply"),
    "VSS":       ("supply",     "ground"),
}

# plot, caption, record of the run that made it; the training traces are
# added from doc/plots/train_*.png with their runs/train_*.log
PLOTS = [
    ("doc/plots/channel_loss.png",
     "S21 of the channel with its pads, from the line equations and from the ngspice ladder of the victim "
     "trace, 4 dB at 5 GHz. It was drawn by ``python3 -m lonar.channel --plot`` on 3391ae1, and the record "
     "finds the deck that the generator writes unchanged since.",
     "runs/channel_check.log"),
    ("doc/plots/eye_tt.png",
     "Eye at the sampler input at tt, PRBS7 at 10 Gb/s, with both samplers' instants marked, drawn by "
     "``python3 -m lonar.plots`` from a lane run that runs/ does not hold. Its eye lies within 0.4 mV of the "
     "lane at tt in the recorded CI run (621.7 mV).",
     "runs/ci_benches_1225390.log"),
    ("doc/plots/eye_ss.png",
     "Eye at the sampler input at ss, drawn as the one at tt from a lane run that runs/ does not hold. Its "
     "eye lies within 0.4 mV of the lane at ss in the recorded CI run (383.5 mV).",
     "runs/ci_benches_1225390.log"),
    ("doc/plots/wires_margins.png",
     "Margins of the benches at 0.15 fF and at 0.30 fF of wire load, by ``make wires``.",
     "runs/wires.log"),
    ("doc/plots/layout.png",
     "Routed lonar_top, metals M2 to M9, drawn by ``python3 -m lonar.layout`` from the GDS of the flow bench "
     "in the recorded CI run.",
     "runs/ci_run_44daacd.log"),
]


class DatasheetError(RuntimeError):
    pass


def shown(path, root=ROOT):
    """A path as the datasheet names it, relative to the project's root."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{shown(path)} is empty")
    return text


def number(value):
    """A figure with four significant digits, whole numbers without a point."""
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"

# -----------------------------------------------------------------------------
# Records in runs/
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Record:
    path:    str
    date:    str
    commit:  str
    exit:    str
    verdict: str             # last SIGNOFF line, or ""
    sim:     bool            # a signoff sim, which is not a sign-off

    def reference(self):
        words = [f"``{self.path}``", self.date]
        if self.exit:
            words.append(f"exit {self.exit}")
        words.append(f"commit {self.commit}" if self.commit else "no commit named")
        return ", ".join(words)


def read_record(path, root=ROOT):
    text = read(path)
    first = text.splitlines()[0]
    name = shown(path, root)
    if not first.startswith("# "):
        raise DatasheetError(f"{name} does not begin with a '# command, date' line, as a record in runs/ does")
    date = re.search(r"\b\d{4}-\d{2}-\d{2}\b", first)
    if not date:
        raise DatasheetError(f"{name} names no date in its first line")
    commit = re.search(r"\b(?:clone of|commit) ([0-9a-f]{7,40})\b", first)
    status = re.search(r"\bexit (\d+)\b", first)
    verdicts = re.findall(r"^(SIGNOFF [A-Z]+)\b", text, re.M)
    return Record(name, date.group(0), commit.group(1) if commit else "", status.group(1) if status else "",
                  verdicts[-1] if verdicts else "", "Not a sign-off." in text)


def verdict_text(record):
    if record.verdict == "SIGNOFF PASS":
        return "The run ended SIGNOFF PASS."
    if record.verdict:
        return (f"The run ended {record.verdict}, and only a last line of SIGNOFF PASS is signed off, so "
                f"these figures are not.")
    if record.sim:
        return "The run is a signoff sim, which is not a sign-off."
    return "The record holds no sign-off verdict, so these figures are not signed off."

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    about:   str
    unit:    str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: tuple

    @property
    def text(self):
        return self.about or self.name

    @property
    def limit(self):
        """The limit in the words of signoff's table."""
        bars = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                if bar is not None]
        return ", ".join(bars) or "no limit"


@dataclass(frozen=True)
class Config:
    rows:     list
    corners:  list           # dicts as written
    benches:  dict           # name -> entry


def load_config(path, root=ROOT):
    """Rows, corners and benches of a configuration and the files it includes,
    the included files' entries first."""
    rows, corners, benches = [], [], {}

    def take(file, seen):
        name = shown(file, root)
        if name in seen:
            raise DatasheetError(f"{name} includes itself")
        try:
            data = tomllib.loads(read(file))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{name} is not TOML: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            take(Path(root) / other, seen | {name})
        # a corner named again may only add files to the first
        known = {corner.get("name") for corner in corners}
        corners.extend(corner for corner in data.get("corner", []) if corner.get("name") not in known)
        for entry in data.get("bench", []):
            benches[entry["name"]] = entry
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{name} has a [[spec]] row without a name or figure")
            rows.append(Row(entry["name"], entry["figure"].rpartition(".")[0], entry.get("about", ""),
                            entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), tuple(entry.get("corners", ()))))

    take(Path(path), frozenset())
    names = [corner.get("name") for corner in corners]
    if not rows:
        raise DatasheetError(f"{shown(path, root)} has no [[spec]] row")
    if [name for name in CORNERS if name not in names]:
        raise DatasheetError(f"{shown(path, root)} lacks one of the corners {', '.join(CORNERS)}")
    return Config(rows, corners, benches)

# -----------------------------------------------------------------------------
# signoff's table and values
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class TableRow:
    text:     str
    limit:    str
    worst:    str
    unit:     str
    where:    str
    least:    str
    greatest: str
    status:   str


def read_table(path, root=ROOT):
    """Rows of signoff's spec/table.md. Lines ahead of the table are taken as
    a recorder's header."""
    name = shown(path, root)
    lines = read(path).splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or lines[start] != TABLE_HEADING:
        raise DatasheetError(f"{name} does not hold signoff's table heading '{TABLE_HEADING}'")
    if start + 1 >= len(lines) or lines[start + 1] != "|---" * 8 + "|":
        raise DatasheetError(f"{name} has no rule under its heading")
    rows = []
    for count, line in enumerate(lines[start + 2:], start=start + 3):
        if not line.strip():
            continue
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{name} line {count} is not a row of eight cells")
        row = TableRow(*cells[1:-1])
        figures = (row.worst, row.least, row.greatest)
        if not STATUS.fullmatch(row.status):
            raise DatasheetError(f"{name} line {count} has the status '{row.status}', which signoff never writes")
        if row.status.startswith("not measured"):
            if any(figures):
                raise DatasheetError(f"{name} line {count} gives figures for a row not measured")
        else:
            for figure in figures:
                try:
                    float(figure)
                except ValueError:
                    raise DatasheetError(f"{name} line {count} has '{figure}' for a figure") from None
            if not row.where:
                raise DatasheetError(f"{name} line {count} says nowhere its worst figure lies")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{name} holds no row")
    return rows


@dataclass(frozen=True)
class Value:
    row:     str
    corner:  str
    where:   str
    value:   float
    unit:    str
    netlist: str


def read_values(path, root=ROOT):
    """Every value of signoff's spec/values.csv. Lines ahead of the heading
    that start with '#' are taken as a recorder's header."""
    name = shown(path, root)
    lines = read(path).splitlines()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    records = list(csv.reader(lines[start:]))
    if not records or records[0] != VALUES_HEADING:
        raise DatasheetError(f"{name} does not begin with signoff's heading {','.join(VALUES_HEADING)}")
    values = []
    for count, fields in enumerate(records[1:], start=start + 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{name} line {count} does not have five fields")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{name} line {count} has '{text}' for a value") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{name} line {count} has a value that is not finite")
        if not where.strip():
            raise DatasheetError(f"{name} line {count} gives no corner")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{name} line {count} has the netlist '{netlist}'")
        values.append(Value(row, where.split()[0], where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{name} holds no value")
    return values


@dataclass(frozen=True)
class Result:
    row:     Row
    status:  str             # signoff's, or "not in this run"
    values:  list


def results(config, table, values, table_name, values_name, partial):
    """Every row of the configuration with signoff's status and its values,
    after checking that the table, the values and the configuration agree."""
    found = {}
    position = 0
    for line in table:
        matches = [index for index in range(position, len(config.rows)) if config.rows[index].text == line.text]
        if not matches:
            raise DatasheetError(f"{table_name} has the row '{line.text}', which no [[spec]] row of the "
                                 f"configuration has in that place: the table comes from another configuration")
        position = matches[0] + 1
        row = config.rows[matches[0]]
        if line.unit != row.unit or line.limit != row.limit:
            raise DatasheetError(f"{table_name} gives {row.name} as '{line.limit}' {line.unit}, where the "
                                 f"configuration has '{row.limit}' {row.unit}")
        found[row.name] = line

    known = {row.name: row for row in config.rows}
    corners = {corner["name"] for corner in config.corners}
    by_row = {}
    for value in values:
        if value.row not in known:
            raise DatasheetError(f"{values_name} has values of '{value.row}', which is no row of the configuration")
        if value.unit != known[value.row].unit:
            raise DatasheetError(f"{values_name} gives {value.row} in '{value.unit}', not '{known[value.row].unit}'")
        if value.corner not in corners:
            raise DatasheetError(f"{values_name} gives {value.row} at '{value.where}', which is no corner")
        by_row.setdefault(value.row, []).append(value)

    for name, line in found.items():
        numbers = [value.value for value in by_row.get(name, [])]
        if line.status.startswith("not measured"):
            if numbers:
                raise DatasheetError(f"{values_name} has values of {name}, which {table_name} gives as not measured")
            continue
        if not numbers:
            raise DatasheetError(f"{values_name} has no value of {name}, which {table_name} gives as measured")
        if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (line.least, line.greatest):
            raise DatasheetError(f"{table_name} gives {name} from {line.least} to {line.greatest}, and "
                                 f"{values_name} from {min(numbers):.5g} to {max(numbers):.5g}: they come from "
                                 f"different runs")
    stray = sorted(set(by_row) - set(found))
    if stray:
        raise DatasheetError(f"{values_name} has values of {', '.join(stray)}, which {table_name} does not list")

    missing = [row.name for row in config.rows if row.name not in found]
    if missing and not partial:
        listed = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise DatasheetError(f"{table_name} has no row {listed}; a signoff sim writes only its "
                             f"benches' rows, and --partial lists the others as not in this run")
    return [Result(row, found[row.name].status if row.name in found else "not in this run",
                   by_row.get(row.name, [])) for row in config.rows]


def figure_at(row, numbers):
    """The worst of a corner's values against a one-sided limit, or their
    range where the row has two limits or none."""
    if not numbers:
        return ""
    if len(set(numbers)) == 1:
        return number(numbers[0])
    if row.maximum is not None and row.minimum is None:
        return number(max(numbers))
    if row.minimum is not None and row.maximum is None:
        return number(min(numbers))
    return f"{number(min(numbers))} to {number(max(numbers))}"


def source_of(result):
    if not result.values:
        return ""
    if result.row.bench in SOURCES:
        return SOURCES[result.row.bench]
    return ", ".join(sorted({value.netlist for value in result.values}))

# -----------------------------------------------------------------------------
# Pins, registers, block diagram, wires and pending rows
# -----------------------------------------------------------------------------


def slice_pins(text, name=SLICE):
    """Pins of the rx_slice subcircuit, buses joined as NAME[high:low]."""
    found = re.search(r"^\.subckt\s+rx_slice\b(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not found:
        raise DatasheetError(f"{name} has no .subckt rx_slice")
    words = [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]
    pins = []
    for word in words:
        bus = re.fullmatch(r"([A-Z][A-Z_]*?)(\d+)", word)
        base, index = (bus.group(1), int(bus.group(2))) if bus else (word, None)
        if pins and index is not None and pins[-1][0] == base and pins[-1][2] is not None \
                and abs(index - pins[-1][2]) == 1:
            pins[-1][2] = index
        else:
            pins.append([base, index, index])
    names = [f"{base}[{first}:{last}]" if first is not None else base for base, first, last in pins]
    bases = [base for base, _, _ in pins]
    unknown = [base for base in bases if base not in PINS]
    if unknown:
        raise DatasheetError(f"{name} has the pins {', '.join(unknown)}, which the datasheet does not describe")
    gone = [base for base in PINS if base not in bases]
    if gone:
        raise DatasheetError(f"{name} no longer has the pins {', '.join(gone)}")
    return [(shown_name, *PINS[base]) for shown_name, base in zip(names, bases)]


def logic_tables(text, name=LOGIC):
    try:
        ports = logic.simple_table(logic.section(text, "Ports"), "Port")
        registers = logic.simple_table(logic.section(text, "Registers"), "Address")
        logic.parse_registers(text)
    except logic.LogicError as error:
        raise DatasheetError(f"{name}: {error}") from None
    if any(len(row) != 4 for row in ports):
        raise DatasheetError(f"{name}: a port row does not have four columns")
    return ports, registers


def section_number(text, title, name=LOGIC):
    found = re.search(rf"^(\d+)\.\s+{re.escape(title)}\s*$", text, re.M)
    if not found:
        raise DatasheetError(f"{name} has no numbered section '{title}'")
    return found.group(1)


def block_diagram(text, name=README):
    """The block diagram of the README, the code block under its heading."""
    lines = text.splitlines()
    heading = next((index for index, line in enumerate(lines)
                    if line.startswith("#") and "block diagram" in line.lower()), None)
    if heading is None:
        raise DatasheetError(f"{name} has no block diagram heading")
    fences = [index for index, line in enumerate(lines[heading:], start=heading) if line.startswith("```")]
    if len(fences) < 2:
        raise DatasheetError(f"{name} has no code block under its block diagram heading")
    diagram = lines[fences[0] + 1:fences[1]]
    if not any(line.strip() for line in diagram):
        raise DatasheetError(f"{name} has an empty block diagram")
    return diagram


def wire_table(text, name=WIRES):
    """The simple table that make wires writes, as its lines."""
    lines = text.splitlines()
    if not lines[0].startswith(".. Generated by make wires"):
        raise DatasheetError(f"{name} does not begin with the line that make wires writes")
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    if len(rules) != 3 or rules[1] != rules[0] + 2 or not lines[rules[0] + 1].startswith("Figure") \
            or len({lines[index] for index in rules}) != 1 or rules[2] <= rules[1] + 1:
        raise DatasheetError(f"{name} does not hold one simple table headed Figure with rows")
    return lines[rules[0]:rules[2] + 1]


def pending_rows(text, name=PENDING):
    """(section title, [(key, reason)]) of the pending list, sections with
    rows only."""
    sections = []
    lines = text.splitlines()
    title = "Open items"
    for index, line in enumerate(lines):
        if not line.strip() or re.fullmatch(r"#\s*[-=]{10,}", line):
            continue
        if line.startswith("#"):
            before = lines[index - 1] if index else ""
            after = lines[index + 1] if index + 1 < len(lines) else ""
            if re.fullmatch(r"#\s*-{10,}", before) and re.fullmatch(r"#\s*-{10,}", after):
                title = line.lstrip("#").strip()
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line)
        if not found:
            raise DatasheetError(f"{name} line {index + 1} has no reason after its key")
        if not sections or sections[-1][0] != title:
            sections.append((title, []))
        sections[-1][1].append((found.group(1), found.group(2).strip()))
    return sections

# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------


def rst_table(headings, rows, wrap):
    """A simple table, each column wrapped at its width in `wrap` (None for
    no wrap). Continuation lines leave the first column blank."""
    lined = []
    for row in rows:
        cells = [textwrap.wrap(cell, width, break_on_hyphens=False) if width and cell else [cell]
                 for cell, width in zip(row, wrap)]
        if not cells[0][0]:
            raise DatasheetError(f"a table row has an empty first cell: {row}")
        if len(cells[0]) > 1:
            raise DatasheetError(f"a first cell does not fit on one line: {cells[0]}")
        depth = max(len(cell) for cell in cells)
        lined.append([[cell[line] if line < len(cell) else "" for cell in cells] for line in range(depth)])
    widths = [max([len(heading)] + [len(line[column]) for row in lined for line in row])
              for column, heading in enumerate(headings)]
    rule = "  ".join("=" * width for width in widths)

    def joined(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    out = [rule, joined(headings), rule]
    for row in lined:
        out += [joined(line) for line in row]
    return out + [rule]


def heading(title, underline):
    return [title, underline * len(title), ""]


def paragraph(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False) + [""]

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------


@dataclass(frozen=True)
class Inputs:
    table:   Path
    values:  Path
    record:  Path
    root:    Path = ROOT
    partial: bool = False
    output:  Path = ROOT / OUTPUT


def corner_table(config):
    rows = []
    for corner in config.corners:
        params = corner.get("params", {})
        try:
            rscale, cscale, cwire = params["rscale"], params["cscale"], params["cwire"]
            vdd, temp = corner["vdd"], corner["temp"]
        except KeyError as error:
            raise DatasheetError(f"corner {corner.get('name')} has no {error.args[0]}") from None
        rows.append([corner["name"], corner["process"], f"{vdd:.3f}", f"{temp:g}",
                     f"{(rscale - 1) * 100:+.0f}%", f"{(cscale - 1) * 100:+.0f}%", f"{cwire * 1e15:.2f}"])
    return rows


def conditions(config):
    typical = next(corner for corner in config.corners if corner["name"] == "tt")
    vdd = typical["vdd"]
    spread = max(abs(corner["vdd"] - vdd) for corner in config.corners) / vdd * 100
    temps = [corner["temp"] for corner in config.corners]
    resistors = max(abs(corner["params"]["rscale"] - 1) for corner in config.corners) * 100
    capacitors = max(abs(corner["params"]["cscale"] - 1) for corner in config.corners) * 100
    wires = sorted({corner["params"]["cwire"] * 1e15 for corner in config.corners})
    return vdd, spread, min(temps), max(temps), resistors, capacitors, wires


def plots(root):
    entries = list(PLOTS)
    traces = sorted(Path(root).glob("doc/plots/train_*.png"))
    if not traces:
        raise DatasheetError("doc/plots holds no training trace (train_*.png)")
    for trace in traces:
        words = trace.stem.split("_")
        corner, rate = words[1], words[2]
        skew = f", pins spread over +-{words[3][4:]} ps" if len(words) > 3 and words[3].startswith("skew") else ""
        entries.insert(-1, (trace.relative_to(root).as_posix(),
                            f"Training of lonar_top on the model at {corner} and {rate[:-1]} Gb/s{skew}, by "
                            f"``make train``: each pin's errors over the code sweep, its passing codes, its trained centre "
                            f"and the sweep limit.",
                            f"runs/{trace.stem}.log"))
    return entries


def build(inputs):
    """The datasheet's text; every input is read and checked before a line is kept."""
    root = inputs.root
    table_name, values_name = shown(inputs.table, root), shown(inputs.values, root)
    record = read_record(inputs.record, root)
    config = load_config(root / CONFIG, root)
    measured = results(config, read_table(inputs.table, root), read_values(inputs.values, root),
                       table_name, values_name, inputs.partial)
    pins = slice_pins(read(root / SLICE))
    logic_text = read(root / LOGIC)
    ports, registers = logic_tables(logic_text)
    port_section, register_section = section_number(logic_text, "Ports"), section_number(logic_text, "Registers")
    diagram = block_diagram(read(root / README))
    wires = wire_table(read(root / WIRES))
    wires_record = read_record(root / WIRES_RECORD, root)
    pending = pending_rows(read(root / PENDING))
    figures = []
    for image, caption, source in plots(root):
        if not (root / image).is_file():
            raise DatasheetError(f"{image} is missing")
        figures.append((image, caption, read_record(root / source, root)))

    out = [f".. Generated by make datasheet (python3 -m lonar.datasheet) from {table_name}, {values_name} and "
           f"{record.path}; do not edit.",
           f".. Other inputs: {CONFIG}, {PENDING}, {WIRES}, {LOGIC}, {SLICE}, {README} and the plots' records.",
           ".. " + "=" * 75,
           ".. datasheet.rst    LONAR receive lane datasheet",
           ".. " + "=" * 75,
           ""]
    out += heading("LONAR receive lane", "=")

    # design
    out += heading("1. Design", "-")
    out += paragraph(
        "LONAR is the read-data receive slice of an SoC memory controller in the style of an LPDDR read "
        "path. It takes eight single-ended DQ pins and a differential strobe (DQS_t, DQS_c) at 10 Gb/s per "
        "pin, with a 5 Gb/s mode, and hands the controller one 16-bit word per pin.")
    out += paragraph(
        "Each line is terminated by a shunt-feedback CMOS inverter whose input resistance, RF/(1 + A1), is "
        "the 40 Ohm termination. It self-biases at its trip point, which a replica of the same inverter "
        "supplies to the samplers as VREF, and its legs are calibrated ZQ-style against an external 40 Ohm "
        "resistor. The strobe passes a preamble gate and, for each pin, a delay line of coarse buffers and "
        "fine switched-load steps. Two StrongARM samplers fire on opposite strobe edges, each followed by a "
        "transistor 1:4 demux.")
    out += paragraph(
        "The logic (lonar_top, SystemVerilog) calibrates the termination, trains each pin's delay code and "
        "bit slip on PRBS7 training reads, frames the words, aligns the eight pins to one word boundary and "
        "passes the byte to the controller clock. LONAR is a pre-layout design on the ASAP7 predictive FinFET "
        "models. Every analog block is a hand-written transistor netlist, so no figure of the lane comes "
        "from an extracted layout.")

    out += heading("2. Block diagram", "-")
    out += paragraph("The following diagram shows one DQ pin and the strobe path of the lane, with the logic "
                     "that serves the byte.")
    out += ["::", ""] + [f"   {line}".rstrip() for line in diagram] + [""]

    # pins and registers
    out += heading("3. Pins", "-")
    out += heading("3.1 Lane", "^")
    out += paragraph(f"The lane's top cell rx_slice ({SLICE}) carries one DQ pin and the strobe path. Its "
                     f"pins are given in the following table.")
    out += rst_table(["Pin", "Type", "Function"], [list(pin) for pin in pins], [None, None, 60]) + [""]
    out += heading("3.2 Logic", "^")
    out += paragraph(f"The ports of lonar_top are given in the following table, as the receive logic "
                     f"datasheet ({LOGIC}) gives them in its section {port_section}.")
    out += rst_table(["Port", "Direction", "Width", "Function"], ports, [None, None, None, 60]) + [""]

    out += heading("4. Registers", "-")
    out += paragraph(
        "Every register is 16 bits wide, written at the rising clk edge while reg_write is high and read one "
        "clock after its address. The access types are RW, RO, W1C (a bit is cleared by writing 1) and W1S "
        "(a bit written 1 gives a one-clock pulse). Per-pin registers hold pin p at the base address plus p. "
        f"The registers are given in the following table, from the receive logic datasheet, section "
        f"{register_section}.")
    out += rst_table(["Address", "Name", "Access", "Reset", "Function"], registers,
                     [None, None, None, None, 60]) + [""]

    # operating conditions
    vdd, spread, cold, hot, resistors, capacitors, wires_ff = conditions(config)
    out += heading("5. Operating conditions", "-")
    out += paragraph(
        f"The lane runs from {vdd:g} V +-{spread:.0f}% between {cold:g} and {hot:g} C. Resistors and "
        f"capacitors are ideal, with a spread of +-{resistors:.0f}% and +-{capacitors:.0f}% over the corners, "
        f"and every local net carries {', '.join(f'{load:g}' for load in wires_ff)} fF of wire load. Mismatch "
        f"is a threshold offset of 10 mV sigma for a pair of one-fin devices, drawn by each bench from fixed "
        f"seeds. The corners are given in the following table.")
    out += rst_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors",
                      "Wire load (fF)"], corner_table(config), [None] * 7) + [""]

    # specification rows
    out += heading("6. Figures", "-")
    taken = sum(result.status != "not in this run" for result in measured)
    out += paragraph(
        f"Every row of the specification is given below with its limit and its figure at each corner, from "
        f"the run recorded in {record.reference()} ({table_name}, {values_name}). {verdict_text(record)} "
        f"The status is signoff's own. Where a bench prints several values at a corner, the worst against a "
        f"one-sided limit is given, or their range where the row has two limits or none. A blank corner is "
        f"one that the row does not name.")
    if taken < len(measured):
        out += paragraph(f"This run measured {taken} of the {len(measured)} rows, and the others are listed as "
                         f"not in this run.")
    groups = {}
    for result in measured:
        groups.setdefault(GROUPS.get(result.row.bench, result.row.bench), []).append(result)
    for count, (group, members) in enumerate(groups.items(), start=1):
        title, text = GROUP_TEXT.get(group, (f"{group} bench",
                                             f"The following table gives the rows of the {group} bench."))
        out += heading(f"6.{count} {title}", "^")
        out += paragraph(text)
        rows = []
        for result in members:
            at = [figure_at(result.row, [value.value for value in result.values if value.corner == corner])
                  for corner in CORNERS]
            rows.append([result.row.name, result.row.text, result.row.limit, result.row.unit, *at,
                         source_of(result), result.status])
        out += rst_table(["Row", "Figure", "Limit", "Unit", *CORNERS, "Source", "Status"], rows,
                         [None, 40, 14, None, 14, 14, 14, 16, 24]) + [""]
        still = [name for name, entry in config.benches.items()
                 if entry.get("no_corners") and GROUPS.get(name, name) == group
                 and any(result.row.bench == name for result in members)]
        if still:
            out += paragraph(f"The {', '.join(still[:-1]) + ' and ' + still[-1] if len(still) > 1 else still[0]} "
                             f"{'benches simulate' if len(still) > 1 else 'bench simulates'} no corner, and "
                             f"their figures stand in the tt column.")

    # wires
    out += heading("7. Wire load", "-")
    out += paragraph(
        f"No analog block is drawn, so make wires runs the benches with every wire load at the estimate and "
        f"at twice it, outside sign-off. The following table gives every margin at both loads, from "
        f"{wires_record.reference()} ({WIRES}). Its verdicts are the project's own, against the rows and the "
        f"architecture's budgets.")
    out += wires + [""]

    # plots
    out += heading("8. Plots", "-")
    out += paragraph("The plots below were drawn by the project's own commands. Each caption names the record "
                     "in runs/ that the plot rests on.")
    for image, caption, source in figures:
        relative = os.path.relpath(root / image, Path(inputs.output).parent)
        out += [f".. figure:: {Path(relative).as_posix()}", ""]
        out += ["   " + line for line in textwrap.wrap(f"{caption} Record: {source.reference()}.", 75,
                                                    break_on_hyphens=False)] + [""]

    # open items
    out += heading("9. Open items", "-")
    out += paragraph(f"What is not met or not built yet stands in {PENDING}, which every sign-off run prints. "
                     f"Each item is given with its reason in the tables below.")
    for count, (title, items) in enumerate(pending, start=1):
        out += heading(f"9.{count} {title}", "^")
        out += paragraph(f"The following table lists the {title[0].lower() + title[1:]}.")
        out += rst_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in items], [None, 90]) + [""]

    while out and not out[-1]:
        out.pop()
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lonar.datasheet")
    parser.add_argument("--spec", type=Path,
                        help="a signoff spec folder (table.md, values.csv) in place of the recorded copies")
    parser.add_argument("--record", type=Path, help="the runs/ record of that run")
    parser.add_argument("--partial", action="store_true",
                        help="list the rows that the run did not measure as not in this run")
    parser.add_argument("--output", type=Path, default=ROOT / OUTPUT)
    args = parser.parse_args(argv)

    if args.spec and not args.record:
        print("datasheet: --spec needs --record, the runs/ file of that run, which every figure names",
              file=sys.stderr)
        return 1
    folder = args.spec
    inputs = Inputs(table=folder / "table.md" if folder else ROOT / TABLE,
                    values=folder / "values.csv" if folder else ROOT / VALUES,
                    record=args.record or ROOT / RECORD, partial=args.partial, output=args.output)
    try:
        text = build(inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    temporary = args.output.with_name(args.output.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, args.output)
    print(f"datasheet: wrote {shown(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
