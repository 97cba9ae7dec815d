# =============================================================================
# bench.py    Command-bench context, worker pool and mismatch draw
# =============================================================================

import concurrent.futures
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from lonar import cores, spice

ROOT = spice.ROOT
STARTED = time.monotonic()

# sigma of one device's threshold for a one-fin, one-finger device, so that a
# pair of one-fin devices has 10 mV sigma
SIGMA_ONE_FIN = 7.07e-3


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run context
# -----------------------------------------------------------------------------
class Context:
    """Corner, header, cells and folder, from signoff's environment or a named corner."""

    def __init__(self, corner="tt", folder=None, name="bench"):
        if "SIGNOFF_DIR" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.corner = corner
            self.vdd = spice.vdd_of(corner)
            self.folder = Path(folder or ROOT / "build" / name / corner)
            self.header = spice.header(corner)
            self.cells = spice.cell_includes(spice.CELL_NAMES)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run_folder(self, name, params="", cells=None):
        """A folder with corner.inc, cells.inc and params.inc for one deck."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.inc").write_text(self.header)
        (folder / "cells.inc").write_text(self.cells if cells is None else cells)
        (folder / "params.inc").write_text(params)
        return folder

    def block(self, deck, name, params="", cells=None):
        """Run a committed deck of benches/ in its own folder and return its figures."""
        folder = self.run_folder(name, params, cells)
        text = (ROOT / "benches" / deck).read_text()
        return spice.values(spice.run(text, folder, name))

    def deck(self, text, name, params="", cells=None):
        """Run a deck written by a script in its own folder and return its log."""
        folder = self.run_folder(name, params, cells)
        return spice.run(text, folder, name)


def wall_minutes():
    """Minutes since the process started, from the kernel's start time of
    the process where it gives one, else since this module was imported."""
    try:
        fields = Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()
        started = int(fields[19]) / os.sysconf("SC_CLK_TCK")
        uptime = float(Path("/proc/uptime").read_text().split()[0])
        return (uptime - started) / 60.0
    except (OSError, ValueError, IndexError):
        return (time.monotonic() - STARTED) / 60.0


def usage():
    """CPU and wall minutes of the bench, and the minutes its simulator runs
    spent queued for a core slot, summed over its threads."""
    return {"cpu_minutes": cpu_minutes(), "wall_minutes": wall_minutes(),
            "core_wait_minutes": cores.waited_minutes()}


def print_usage():
    for name, value in usage().items():
        print(f"{name} = {value:.3f}")
    sys.stdout.flush()


def cpu_minutes():
    """CPU minutes of this process and every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in usage) / 60.0


def need(figures, name, where):
    if name not in figures:
        raise BenchError(f"{where} printed no figure {name}")
    return figures[name]


# -----------------------------------------------------------------------------
# Worker pool
# -----------------------------------------------------------------------------
def workers(jobs):
    """Pool size: LONAR_WORKERS, else one thread a core slot, and at most one
    per job. The threads only queue for slots, which hold the machine to one
    simulator a core however many benches run."""
    wanted = int(os.environ.get("LONAR_WORKERS", cores.count()))
    return max(1, min(jobs, wanted))


def pool(function, items):
    """function(item) for every item on a pool of threads, each running one
    ngspice process, results in the order of the items. The first failure is
    raised once every job has ended."""
    items = list(items)
    if not items:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers(len(items))) as executor:
        futures = [executor.submit(function, item) for item in items]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
_DEVICE = re.compile(r"^(N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)(.*)$", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


def _size(text, key):
    found = re.search(rf"\b{key}\s*=\s*([0-9.]+)", text, re.I)
    return float(found.group(1)) if found else 1.0


def device_sigma(line):
    """Threshold sigma (V) of one FinFET line, 7.07 mV / sqrt(nfin x nf)."""
    return SIGMA_ONE_FIN / math.sqrt(_size(line, "nfin") * _size(line, "nf"))


def mismatch(text, seed, suffix=None):
    """The netlist with a DELVTRAND on every FinFET, drawn from the seed in
    line order. With a suffix, every subcircuit is renamed NAME_SUFFIX (and
    its instances with it), so that two copies of one cell in a deck can each
    carry draws of their own."""
    rng = np.random.default_rng(seed)
    names = [m.group(1) for line in text.splitlines() if (m := _SUBCKT.match(line))]
    out = []
    for line in text.splitlines():
        body, _, comment = line.partition("$")
        device = _DEVICE.match(body.rstrip())
        if device and not re.search(r"\bdelvtrand\b", body, re.I):
            shift = rng.normal(0.0, device_sigma(body))
            line = f"{body.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
        if suffix and re.match(r"^\s*(x|\.subckt|\.ends)", line, re.I):
            for name in names:
                line = re.sub(rf"(?i)(?<=\s){re.escape(name)}(?=\s|$)", f"{name}_{suffix}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def expand_includes(text):
    """Cell text with its .include lines of cells replaced by their content."""
    out = []
    for line in text.splitlines():
        found = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if found and Path(found.group(1)).suffix == ".sp" and Path(found.group(1)).exists():
            out.append(Path(found.group(1)).read_text())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Known DC state
# -----------------------------------------------------------------------------
def enable_state(path, vdd, zq, enabled, legs=5):
    """Enable nets of a front-end cell and of its enable buffers. The base
    leg (en0 and enb0, or en_footer and enb in a cell without legs) follows
    EN, and leg K follows ZQ bit K-1. A net that a cell lacks (footer_b in
    vref_replica) is ignored by ngspice."""
    high, low = (vdd, 0.0) if enabled else (0.0, vdd)
    state = {f"{path}.trunk": high, f"{path}.trunk_b": low}
    if legs == 0:
        state |= {f"{path}.enb": low, f"{path}.en_footer": high, f"{path}.footer_b": low}
        return state
    state |= {f"{path}.base": high, f"{path}.base_b": low}
    for leg in range(legs + 1):
        on = enabled and (leg == 0 or bool((zq >> (leg - 1)) & 1))
        state[f"{path}.enb{leg}"] = 0.0 if on else vdd
        state[f"{path}.en{leg}"] = vdd if on else 0.0
        if leg:
            state[f"{path}.nand{leg}"] = 0.0 if on else vdd
            state[f"{path}.leg{leg}"] = vdd if on else 0.0
    return state


def front_end_state(paths, vdd, zq, enabled=True):
    """Enable nets of the front-end instances under the given paths: legged
    cells (fe_term) by path in `paths["term"]`, cells without legs (fe_gain,
    vref_replica) in `paths["gain"]`."""
    state = {}
    for path in paths.get("term", ()):
        state |= enable_state(path, vdd, zq, enabled)
    for path in paths.get("gain", ()):
        state |= enable_state(path, vdd, 0, enabled, legs=0)
    return state


def initial_conditions(lines):
    """.nodeset lines as .ic lines, for runs that start with uic."""
    return [re.sub(r"^\.nodeset\b", ".ic", line) for line in lines]


def nodeset_lines(state):
    """.nodeset lines, six nodes a line."""
    items = [f"v({name})={value:.5g}" for name, value in sorted(state.items())]
    return [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


_STATE_ITEM = re.compile(r"v\(([^)\s]+)\)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


def read_state(path, scale=1.0):
    """Node voltages of an ngspice wrnodev file, times a scale, device
    nodes left out."""
    items = _STATE_ITEM.findall(Path(path).read_text())
    state = {node: float(value) * scale for node, value in items if "#" not in node}
    if not state:
        raise BenchError(f"{path} holds no node voltage")
    return state


def tt_state(ctx, name, text, params="", files=None):
    """Operating point of a deck at tt, scaled to the context's supply, as
    nodesets for the same deck at the context's corner. Some decks find no
    operating point from 0 V at ss and -40 C, and from the tt state they
    need only plain Newton iterations."""
    if "\nop\n" not in text:
        raise BenchError(f"{name}: the deck has no op line to take a state from")
    folder = ctx.run_folder(f"{name}_tt", params)
    (folder / "corner.inc").write_text(spice.header("tt"))
    for file, content in (files or {}).items():
        (folder / file).write_text(content)
    spice.run(text.replace("\nop\n", "\nop\nwrnodev state.ic\n", 1), folder, f"{name}_tt")
    return read_state(folder / "state.ic", ctx.vdd / spice.vdd_of("tt"))
