# =============================================================================
# spice.py    ngspice runs, log checks and corner headers
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from lonar import cores

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

# locked corners, with the crossings used outside sign-off
CORNERS = {
    "tt":      dict(process="TT", vdd=0.700, temp=25,  rscale=1.00, cscale=1.00),
    "ss":      dict(process="SS", vdd=0.665, temp=105, rscale=1.15, cscale=1.10),
    "ff":      dict(process="FF", vdd=0.735, temp=-40, rscale=0.85, cscale=0.90),
    "ss_cold": dict(process="SS", vdd=0.665, temp=-40, rscale=1.15, cscale=1.10),
    "ff_hot":  dict(process="FF", vdd=0.665, temp=105, rscale=0.85, cscale=0.90),
    "ss_rc_low":  dict(process="SS", vdd=0.665, temp=105, rscale=0.85, cscale=0.90),
    "ff_rc_high": dict(process="FF", vdd=0.735, temp=-40, rscale=1.15, cscale=1.10),
}
CWIRE = 0.15e-15


def cwire():
    """Wire load of every local net, in F. The specification's corners keep
    0.15 fF; make wires sets LONAR_CWIRE (in fF) to run the benches outside
    signoff at twice that estimate."""
    text = os.environ.get("LONAR_CWIRE")
    if text is None:
        return CWIRE
    value = float(text) * 1e-15
    if not 0 < value < 10e-15:
        raise ValueError(f"LONAR_CWIRE={text} fF is outside 0 to 10 fF")
    return value

# leaf cells, in the order of the sign-off configuration
CELL_NAMES = ["tx_driver", "fe_term", "fe_gain", "vref_replica", "zq_replica",
              "zq_comparator", "strobe_amp", "preamble_gate", "delay_line",
              "sampler", "divider", "demux"]

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|doAnalyses: .*failed|"
    r"\b(measure|meas)\b.*failed", re.M | re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w()\[\].:#-]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def header(corner):
    """Model include and parameters of a named corner, as signoff writes them."""
    c = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{c['process']}.pm",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param rscale={c['rscale']}",
        f".param cscale={c['cscale']}",
        f".param cwire={cwire():.4g}",
    ]) + "\n"


def vdd_of(corner):
    return CORNERS[corner]["vdd"]


def spiceinit(folder):
    """A start-up file for runs outside signoff, which supplies its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {OSDI}\n")
    return folder


def errors(text):
    return [line.strip()[:200] for line in text.splitlines() if _ERROR.search(line)]


def values(text):
    """Every 'name = number' line of a log, last one wins."""
    return {name.lower(): float(number) for name, number in _VALUE.findall(text)}


def run(deck, folder, name="run", timeout=3600):
    """Run a deck in its folder and return the log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        env["SPICE_USERINIT_DIR"] = str(spiceinit(folder))
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        with cores.held():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                  capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{path}: ngspice timed out after {timeout} s") from exc
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = errors(log)
    if done.returncode != 0 or bad:
        raise SpiceError(f"{path}: ngspice failed (exit {done.returncode}): " + "; ".join(bad[:5]))
    return log


def cell_includes(names):
    return "\n".join(f'.include "{ROOT / "cells" / (n + ".sp")}"' for n in names) + "\n"


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines
