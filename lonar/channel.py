# =============================================================================
# channel.py    RLGC channel model and coupled ladder generator
# =============================================================================

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from lonar import drawing, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
COMMAND = "python3 -m lonar.channel"

# -----------------------------------------------------------------------------
# Line parameters
# -----------------------------------------------------------------------------

# The skin coefficient is solved for 4.00 dB at 5 GHz (pads included, 40 Ohm
# ports) and rounded to four digits, so it must be solved again whenever
# another value here changes.
PARAMETERS = {
    "length":     24.0e-3,     # m
    "l":          267e-9,      # H/m, external
    "c":          167e-12,     # F/m at f_ref
    "r_dc":       50.0,        # Ohm/m
    "skin":       0.01847,     # Ohm/m/sqrt(Hz), as Rs (1 + j) sqrt(f)
    "tan_delta":  0.020,       # at f_ref
    "f_ref":      5.0e9,       # Hz
    "k_l":        0.08,        # mutual over self inductance, adjacent traces
    "k_c":        0.06,        # mutual over self capacitance, adjacent traces
    "c_pad":      200e-15,     # F at each end, times cscale
}

# -----------------------------------------------------------------------------
# Model and ladder settings
# -----------------------------------------------------------------------------

Z_PORT          = 40.0             # Ohm
DIELECTRIC_BAND = (1.0e6, 1.0e12)  # Hz, Djordjevic-Sarkar corners
FIT_BAND        = (5.0e7, 2.5e10)  # Hz
FIT_POINTS      = 200
SKIN_TERMS      = 4
DEBYE_TERMS     = 2
SEGMENT_DELAY   = 4.0e-12          # s, upper bound
CELL_SEGMENTS   = 3                # segments per loss cell
SEGMENT_K       = 0.1              # consecutive segment inductors

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    length: float
    l: float
    c: float
    r_dc: float
    skin: float
    tan_delta: float
    f_ref: float
    k_l: float
    k_c: float
    c_pad: float

    @classmethod
    def from_mapping(cls, mapping):
        names = [field.name for field in fields(cls)]
        unknown = sorted(set(mapping) - set(names))
        if unknown:
            raise ChannelError(f"unknown line parameter '{unknown[0]}'")
        values = {}
        for name in names:
            if name not in mapping:
                raise ChannelError(f"line parameter '{name}' is missing")
            values[name] = _number(name, mapping[name])

        for name in ("length", "l", "c", "skin", "tan_delta", "f_ref", "c_pad"):
            if values[name] <= 0:
                raise ChannelError(
                    f"line parameter '{name}' must be positive, got {values[name]:g}")
        if values["r_dc"] < 0:
            raise ChannelError(
                f"line parameter 'r_dc' must not be negative, got {values['r_dc']:g}")

        # The victim has two neighbours, so its ground capacitance is
        # c (1 - 2 k_c), and the L matrix of a trace and its neighbours stays
        # positive definite only while 2 k_l^2 is well below 1.
        if not 0 <= values["k_c"] < 0.5:
            raise ChannelError(f"line parameter 'k_c' must lie in [0, 0.5), got {values['k_c']:g}")
        if not 0 <= values["k_l"] < 0.6:
            raise ChannelError(f"line parameter 'k_l' must lie in [0, 0.6), got {values['k_l']:g}")
        if values["tan_delta"] >= 0.2:
            raise ChannelError(f"line parameter 'tan_delta' = {values['tan_delta']:g} "
                               "is not a loss tangent")
        return cls(**values)

    @property
    def z0(self):
        return math.sqrt(self.l / self.c)

    @property
    def delay(self):
        return self.length * math.sqrt(self.l * self.c)


def _number(name, value):
    if isinstance(value, bool):
        raise ChannelError(f"line parameter '{name}' = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ChannelError(f"line parameter '{name}' = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ChannelError(f"line parameter '{name}' = {value!r} is not finite")
    return number


def default_line():
    return Line.from_mapping(PARAMETERS)

# -----------------------------------------------------------------------------
# Line equations
# -----------------------------------------------------------------------------


def _frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return np.where(f > 0, f, 1.0)


def _debye_shape(omega):
    low, high = (2 * np.pi * x for x in DIELECTRIC_BAND)
    return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)


def dielectric_split(line):
    """High-frequency capacitance and dispersive part, per metre."""
    shape = _debye_shape(2 * np.pi * line.f_ref)
    dispersive = line.tan_delta * line.c / -shape.imag
    return line.c - dispersive * shape.real, dispersive


def capacitance(line, f):
    """Complex capacitance per metre, with c and tan_delta met at f_ref."""
    c_inf, dispersive = dielectric_split(line)
    return c_inf + dispersive * _debye_shape(2 * np.pi * _frequencies(f))


def series_impedance(line, f):
    f = _frequencies(f)
    return line.r_dc + line.skin * (1 + 1j) * np.sqrt(f) + 2j * np.pi * f * line.l


def shunt_admittance(line, f):
    f = _frequencies(f)
    return 2j * np.pi * f * capacitance(line, f)


def _with_pads(line, f, a, b, c, d, cscale):
    pad = 2j * np.pi * _frequencies(f) * line.c_pad * cscale
    return a + b * pad, b, c + pad * (a + d) + pad * pad * b, d + b * pad


def s21(line, f, cscale=1.0, z_port=Z_PORT):
    """S21 of pad, line and pad between z_port terminations."""
    z = series_impedance(line, f)
    y = shunt_admittance(line, f)
    zc = np.sqrt(z / y)
    theta = np.sqrt(z * y) * line.length
    a = d = np.cosh(theta)
    b = zc * np.sinh(theta)
    c = np.sinh(theta) / zc
    a, b, c, d = _with_pads(line, f, a, b, c, d, cscale)
    return 2 / (a + b / z_port + c * z_port + d)


def loss_db(line, f, cscale=1.0):
    return -20 * np.log10(np.abs(s21(line, f, cscale)))


def pulse_source(t, width=100e-12, edge=15e-12, start=50e-12, amplitude=1.0):
    """Trapezoid with linear edges and its width taken at half height."""
    corners = [start, start + edge, start + width, start + width + edge]
    return amplitude * np.interp(t, corners, [0, 1, 1, 0], left=0, right=0)


def pulse_response(line, width=100e-12, edge=15e-12, start=50e-12, amplitude=1.0,
                   step=0.25e-12, span=8e-9, cscale=1.0):
    """Far-end voltage for a source of the given EMF behind Z_PORT."""
    count = int(round(span / step))
    t = np.arange(count) * step
    spectrum = np.fft.rfft(pulse_source(t, width, edge, start, amplitude))
    f = np.fft.rfftfreq(count, step)
    return t, np.fft.irfft(spectrum * s21(line, f, cscale) / 2, count)

# -----------------------------------------------------------------------------
# Branch fits
# -----------------------------------------------------------------------------


def _solve(basis, target):
    matrix = np.vstack([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    coefficients = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
    residual = basis @ coefficients - target
    return coefficients, float(np.sum(np.abs(residual) ** 2))


def _place_poles(count, basis, target, sweeps=400):
    """Coordinate search on log10 of the pole frequencies, bounded in sweeps."""
    start, stop = (math.log10(x) for x in FIT_BAND)
    poles = np.linspace(start + 0.2, stop - 0.2, count)
    cost = lambda trial: _solve(basis(2 * np.pi * 10 ** trial), target)[1]
    best = cost(poles)
    step = 0.2
    for _ in range(sweeps):
        improved = False
        for index in range(count):
            for move in (step, -step):
                trial = poles.copy()
                trial[index] += move
                value = cost(trial)
                if value < best:
                    poles, best, improved = trial, value, True
        if not improved:
            step /= 2
            if step < 1e-3:
                break
    return 2 * np.pi * 10 ** poles


@dataclass(frozen=True)
class Branches:
    skin: tuple        # (Ohm/m, rad/s) of each parallel R-L section
    c_static: float    # F/m
    debye: tuple       # (F/m, rad/s) of each series R-C branch


def fit_branches(line):
    """Skin sections and dielectric branches, fitted with absolute weights."""
    f = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), FIT_POINTS)
    omega = 2 * np.pi * f

    def skin_basis(poles):
        return np.array([(1j * omega / p) / (1 + 1j * omega / p) for p in poles]).T

    def debye_basis(poles):
        return np.array([1j * omega] + [1j * omega / (1 + 1j * omega / p) for p in poles]).T

    skin_target = line.skin * (1 + 1j) * np.sqrt(f)
    skin_poles = _place_poles(SKIN_TERMS, skin_basis, skin_target)
    skin_r, _ = _solve(skin_basis(skin_poles), skin_target)

    c_inf, _ = dielectric_split(line)
    debye_target = 1j * omega * (capacitance(line, f) - c_inf)
    debye_poles = _place_poles(DEBYE_TERMS, debye_basis, debye_target)
    debye_c, _ = _solve(debye_basis(debye_poles), debye_target)

    if np.any(skin_r <= 0) or np.any(debye_c[1:] <= 0) or c_inf + debye_c[0] <= 0:
        raise ChannelError("branch fit gave a non-positive element, check the line parameters")
    return Branches(
        skin=tuple(zip(skin_r.tolist(), skin_poles.tolist())),
        c_static=float(c_inf + debye_c[0]),
        debye=tuple(zip(debye_c[1:].tolist(), debye_poles.tolist())),
    )


def segment_count(line):
    cells = max(1, math.ceil(line.delay / (SEGMENT_DELAY * CELL_SEGMENTS)))
    return cells * CELL_SEGMENTS

# -----------------------------------------------------------------------------
# Netlist writer
# -----------------------------------------------------------------------------


def _value(number):
    return f"{number:.6g}"


def _row(name, first, second, value):
    return f"{name:<10} {first:<10} {second:<10} {value}"


def _segment_inductance(total, segment, segments):
    """Inductor that gives a segment its share of L once coupled to its neighbours."""
    if segment in (1, segments):
        root = (-SEGMENT_K + math.sqrt(SEGMENT_K ** 2 + 4 * (1 + 2 * SEGMENT_K))) / 2
        return total * root ** 2
    return total / (1 + 2 * SEGMENT_K)


def _conductor(lines, name, ports, neighbours, line, branches, segments):
    step = line.length / segments
    cell = step * CELL_SEGMENTS

    def node(index):
        if index in (0, segments):
            return ports[index > 0]
        return f"{name}{index}"

    for index in range(segments + 1):
        share = 0.5 if index in (0, segments) else 1.0
        c_ground = branches.c_static * step * share * (1 - neighbours * line.k_c)
        lines.append(_row(f"C{name}{index}", node(index), "VSS", _value(c_ground)))

    for first in range(0, segments, CELL_SEGMENTS):
        last = first + CELL_SEGMENTS
        tap = f"{name}{last}x"
        for segment in range(first + 1, last + 1):
            right = tap if segment == last else node(segment)
            value = _segment_inductance(line.l * step, segment, segments)
            lines.append(_row(f"L{name}{segment}", node(segment - 1), right, _value(value)))

        lines.append(_row(f"R{name}{last}", tap, f"{name}{last}s0", _value(line.r_dc * cell)))
        for term, (resistance, pole) in enumerate(branches.skin):
            left = f"{name}{last}s{term}"
            right = node(last) if term == len(branches.skin) - 1 else f"{name}{last}s{term + 1}"
            lines.append(_row(f"R{name}{last}s{term}", left, right, _value(resistance * cell)))
            inductance = resistance * cell / pole
            lines.append(_row(f"L{name}{last}s{term}", left, right, _value(inductance)))

        middle = node(first + CELL_SEGMENTS // 2)
        for term, (c_branch, pole) in enumerate(branches.debye):
            inner = f"{name}{last}d{term}"
            resistance = 1 / (pole * c_branch * cell)
            lines.append(_row(f"R{name}{last}d{term}", middle, inner, _value(resistance)))
            lines.append(_row(f"C{name}{last}d{term}", inner, "VSS", _value(c_branch * cell)))

    for segment in range(1, segments):
        lines.append(_row(f"K{name}{segment}n", f"L{name}{segment}", f"L{name}{segment + 1}",
                          f"{SEGMENT_K:g}"))


def _coupling(lines, pair, ports, line, branches, segments):
    first, second = pair
    step = line.length / segments

    def node(name, index):
        if index in (0, segments):
            return ports[name][index > 0]
        return f"{name}{index}"

    for index in range(segments + 1):
        share = 0.5 if index in (0, segments) else 1.0
        value = branches.c_static * step * share * line.k_c
        lines.append(_row(f"C{first}{second}{index}", node(first, index), node(second, index),
                          _value(value)))

    # The chain coupling raises each segment's L by 1 + 2 SEGMENT_K, so the
    # mutual coefficient is raised to match.
    k_mutual = line.k_l * (1 + 2 * SEGMENT_K)
    for segment in range(1, segments + 1):
        lines.append(_row(f"K{first}{second}{segment}", f"L{first}{segment}", f"L{second}{segment}",
                          f"{k_mutual:g}"))


def _rule(title):
    bar = "* " + "-" * 77
    return [bar, f"* {title}", bar]


def _subcircuit(name, traces, pairs, line, branches, segments):
    ports = {trace: (f"{trace.upper()}_NEAR", f"{trace.upper()}_FAR") for trace in traces}
    near = " ".join(ports[trace][0] for trace in traces)
    far = " ".join(ports[trace][1] for trace in traces)
    body = [f".subckt {name} {near} {far} VSS"]
    for trace in traces:
        neighbours = sum(trace in pair for pair in pairs)
        body.append(f"* trace {trace}")
        _conductor(body, trace, ports[trace], neighbours, line, branches, segments)
    body.append("* coupling")
    for pair in pairs:
        _coupling(body, pair, ports, line, branches, segments)
    body.append(f".ends {name}")
    return body


def netlist(line=None):
    line = line or default_line()
    branches = fit_branches(line)
    segments = segment_count(line)
    loss = float(loss_db(line, line.f_ref)[0])

    text = [
        f"* Generated by {COMMAND} from the line table in lonar/channel.py. Do not edit.",
        "* " + "=" * 77,
        "* channel.sp    Coupled RLGC package and board channel",
        "* " + "=" * 77,
        "*",
        "* Line",
        f"*   length                {line.length * 1e3:9.2f}  mm",
        f"*   Z0                    {line.z0:9.2f}  Ohm",
        f"*   delay                 {line.delay * 1e12:9.1f}  ps",
        f"*   L                     {line.l * 1e9:9.1f}  nH/m",
        f"*   C at f_ref            {line.c * 1e12:9.1f}  pF/m",
        f"*   R dc                  {line.r_dc:9.1f}  Ohm/m",
        f"*   skin Rs               {line.skin:9.5f}  Ohm/m/sqrt(Hz)",
        f"*   tan delta at f_ref    {line.tan_delta:9.4f}",
        f"*   f_ref                 {line.f_ref / 1e9:9.2f}  GHz",
        f"*   k_l                   {line.k_l:9.3f}",
        f"*   k_c                   {line.k_c:9.3f}",
        f"*   pad                   {line.c_pad * 1e15:9.1f}  fF times cscale",
        f"*   loss at f_ref         {loss:9.2f}  dB, pads included, {Z_PORT:g} Ohm ports",
        "*",
        "* Ladder",
        f"*   segments              {segments:9d}  of {line.delay / segments * 1e12:.2f} ps",
        f"*   segments per cell     {CELL_SEGMENTS:9d}",
        f"*   skin sections         {len(branches.skin):9d}  per cell",
        f"*   dielectric branches   {len(branches.debye):9d}  per cell",
        "*",
        "* Each trace is a chain of L-C segments grouped in cells. The last segment",
        "* of a cell carries the DC resistor and the parallel R-L skin sections, and",
        "* its first inner node the series R-C dielectric branches. Consecutive",
        f"* segment inductors are coupled with k = {SEGMENT_K:g}, which cancels the",
        "* fourth-order dispersion of the lumped chain. The dielectric loss of the",
        "* mutual capacitance is carried by the ground branches.",
        "",
        "* The chain couplings leave most inductor pairs without a K, which ngspice",
        "* would otherwise report for every trace.",
        ".options indverbosity=1",
        "",
    ]

    text += _rule("Pad")
    text += [
        ".subckt pad PAD VSS",
        _row("Cpad", "PAD", "VSS", f"{{{line.c_pad * 1e15:g}f*cscale}}"),
        ".ends pad",
        "",
    ]

    text += _rule("DQ trace between two neighbours")
    text += _subcircuit("line_dq", ("a", "dq", "b"), (("a", "dq"), ("dq", "b")),
                        line, branches, segments)
    text += [""]

    text += _rule("Strobe pair")
    text += _subcircuit("line_dqs", ("t", "c"), (("t", "c"),), line, branches, segments)

    return "\n".join(text) + "\n"

def same_deck(first, second, rtol=1e-4):
    """Equal decks, with numbers compared to rtol.

    The last printed digit of a fitted element can differ between numerical
    libraries, so an exact text compare would flag a current deck as stale.
    """
    def split(text):
        words, numbers = [], []
        for word in text.split():
            try:
                numbers.append(float(word))
                words.append("#")
            except ValueError:
                words.append(word)
        return words, np.array(numbers)

    first_words, first_numbers = split(first)
    second_words, second_numbers = split(second)
    return first_words == second_words and np.allclose(first_numbers, second_numbers,
                                                       rtol=rtol, atol=0)

# -----------------------------------------------------------------------------
# Victim bench
# -----------------------------------------------------------------------------


def victim_bench(source, control, deck=DECK, cscale=1.0):
    """Pad, line_dq victim and pad between Z_PORT ports, neighbours terminated."""
    port = f"{Z_PORT:g}"
    rows = [
        "channel victim bench",
        f".param cscale={cscale:g}",
        f'.include "{deck}"',
        f"Vsrc     src     0       {source}",
        f"Rsrc     src     near    {port}",
        "Xpad1    near    0       pad",
        "Xline    a_near  near    b_near  a_far   far     b_far   0   line_dq",
        "Xpad2    far     0       pad",
        f"Rload    far     0       {port}",
    ]
    rows += [f"R{node:<7} {node:<7} 0       {port}"
             for node in ("a_near", "b_near", "a_far", "b_far")]
    return "\n".join(rows + [".control", *control, ".endc", ".end"]) + "\n"


def ngspice_s21_db(f_start, f_stop, points_per_decade, folder):
    """Victim S21 in dB from an ngspice AC sweep of the written deck."""
    control = [
        f"ac dec {points_per_decade} {f_start:g} {f_stop:g}",
        "let s21_db = db(2 * v(far))",
        "wrdata s21.txt s21_db",
    ]
    spice.run(victim_bench("dc 0 ac 1", control), folder, "channel_ac")
    data = np.loadtxt(Path(folder) / "s21.txt")
    return data[:, 0], data[:, 1]


def plot(path, folder):
    plt = drawing.pyplot()

    line = default_line()
    f_spice, s21_spice = ngspice_s21_db(1e7, 2.5e10, 20, folder)
    f = np.logspace(7, math.log10(2.5e10), 400)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(f / 1e9, -loss_db(line, f), label="line equations")
    axes.semilogx(f_spice / 1e9, s21_spice, "--", label="ngspice ladder, line_dq victim")
    axes.axvline(line.f_ref / 1e9, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB), pads included")
    axes.set_title(f"Channel, {Z_PORT:g} Ohm ports", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the channel deck.")
    parser.add_argument("--output", type=Path, default=DECK)
    parser.add_argument("--check", action="store_true",
                        help="compare with the written deck, print figures and write nothing")
    parser.add_argument("--plot", type=Path, nargs="?", const=PLOT,
                        help="also plot S21 from the equations and from ngspice")
    args = parser.parse_args(argv)

    try:
        line = default_line()
        deck = netlist(line)
    except ChannelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.check:
        current = args.output.exists() and same_deck(args.output.read_text(), deck)
        print(f"deck_current = {int(current)}")
        print(f"z0 = {line.z0:.3f}")
        print(f"delay_ps = {line.delay * 1e12:.2f}")
        for f in (1e9, 5e9, 10e9, 20e9):
            print(f"loss_db_{f / 1e9:g}ghz = {loss_db(line, f)[0]:.4f}")
        print(f"segments = {segment_count(line)}")
        print(f"elements = {sum(1 for row in deck.splitlines() if row[:1] in 'RLCK')}")
        if not current:
            print(f"error: {args.output} differs from the generator, run {COMMAND}",
                  file=sys.stderr)
            return 1
        return 0

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(deck)
    if args.plot:
        try:
            with tempfile.TemporaryDirectory() as folder:
                plot(args.plot, folder)
        except Exception as error:
            print(f"error: no plot: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
