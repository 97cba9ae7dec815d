# =============================================================================
# decks.py    Netlist pieces shared by the model's decks
# =============================================================================

import re

import numpy as np

from lonar import channel, delay, spice
from lonar.model import DT, ModelError, respond

ROOT = spice.ROOT


def subckt_ports(text, name):
    """Port names of a subcircuit, from its .subckt line and continuations."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ModelError(f"no subcircuit {name} in the netlist")


def slice_part(keep=None, drop=(), expose=()):
    """The lane top with only some of its instances, as subcircuit rx_part,
    with some of its inner nets brought out as extra ports."""
    text = (ROOT / "cells" / "rx_slice.sp").read_text()
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            if not skipping:
                out.append(line)
            continue
        skipping = False
        if words and words[0][0] in "xX":
            name = words[0].lower()
            if (keep is not None and name not in keep) or name in drop:
                skipping = True
                continue
        if words[:1] and words[0].lower() == ".ends":
            line = re.sub(r"(?i)\brx_slice\b", "rx_part", line)
        if words[:1] and words[0].lower() == ".subckt":
            line = re.sub(r"(?i)\brx_slice\b", "rx_part " + " ".join(expose), line)
        out.append(line)
    return "\n".join(out) + "\n"


def instance(name, cell, ports, nets):
    """Instance line with nets given by port name, every port mapped."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise ModelError(f"{cell}: no net for port {missing[0]}")
    return f"{name} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}"


def slice_nets(zq_code, delay_code, extra=None):
    """Nets of rx_slice's ports, the terminations and the replica at one ZQ
    code, as after a search that ended ok."""
    nets = {"pad_dq": "rx_dq", "pad_dqs_t": "rx_dqst", "pad_dqs_c": "rx_dqsc",
            "zq_pad": "zq_pad", "en": "en", "zq_en": "0", "zq_ck": "0", "gate_en": "gate_en",
            "zq_out": "zq_out", "rck": "rck", "vdd": "vdd_rx", "vss": "0"}
    nets.update({f"{port}{b}": ("vdd_rx" if zq_code >> b & 1 else "0") for port in ("zq", "term") for b in range(5)})
    nets.update({f"code{b}": ("vdd_rx" if delay_code >> b & 1 else "0") for b in range(7)})
    nets.update({f"q{side}{b}": f"q{side}{b}" for side in "rf" for b in range(4)})
    nets.update(extra or {})
    return nets


def pwl(times, levels):
    return "PWL(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in zip(times, levels)) + ")"


def decimate(t, wave, step=2e-12):
    keep = np.arange(0, t.size, max(1, int(round(step / (t[1] - t[0])))))
    return t[keep], wave[keep]


def thevenin_emfs(ctx, sources, dt=DT):
    """Thevenin EMFs of coupled far ends for bench sources, taken as twice the
    far-end voltage into Z0 with no receive pad. Decks then drive each pad
    through Z0 and see edges shaped by the line."""
    line = channel.default_line()
    far = respond(line, sources, dt, channel.Z_PORT, channel.Z_PORT, spice_cscale(ctx),
                  far_pad=False, rest=ctx.vdd / 2)
    return 2 * far - ctx.vdd / 2


def deck_head(title, shunt=1e12):
    return [f"* LONAR model: {title}", ".include corner.inc", ".include cells.inc",
            f'.include "{ROOT / "benches" / "channel.sp"}"', ".include rx_part.sp", "",
            "* nets of the instances left out of the top", f".options klu rshunt={shunt:g}", ""]


def run_part(ctx, name, text, part):
    folder = ctx.run_folder(name)
    (folder / "rx_part.sp").write_text(part)
    return folder, spice.run(text, folder, name)


def delay_nodesets(code, vdd):
    return delay.nodesets(path="xrx.xdelay", code=code, vdd=vdd)


def spice_cscale(ctx):
    found = re.search(r"\.param\s+cscale\s*=\s*([0-9.eE+-]+)", ctx.header)
    if not found:
        raise ModelError("corner header sets no cscale")
    return float(found.group(1))


def strobe_idle_state(vdd):
    """strobe_amp with EN low: a1 pulled high, b1 low, OUT low, OUTB high."""
    return {"xrx.xstrobe.enb": vdd, "xrx.xstrobe.a1": vdd, "xrx.xstrobe.b1": 0.0,
            "xrx.clk": 0.0, "xrx.clkb": vdd}


# front-end cells of the strobe legs, for their enable nets' nodesets
STROBE_LEGS = {"term": ("xrx.xterm_dqst", "xrx.xterm_dqsc"), "gain": ("xrx.xgain_dqst", "xrx.xgain_dqsc")}
