# =============================================================================
# plots.py    Eye plot of a recorded lane run
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from lonar import drawing, lane, measure, spice, stimulus

ROOT = Path(__file__).resolve().parent.parent


def eye_plot(folder, corner, rate, out):
    ui = 1.0 / (rate * 1e9)
    names = ["v(xrx.dq_samp)", "v(xrx.vref)"]
    time, waves = measure.read_wrdata(Path(folder) / "prbs" / "lane.dat", names)
    figures = spice.values((Path(folder) / "figures.txt").read_text())
    if "lane_pin" not in figures:
        raise SystemExit(f"plots: {folder}/figures.txt has no lane_pin")
    skews = lane.lane_skews(int(figures["lane_pin"]))
    (_, victim, _), _, first = stimulus.lane_read(ui)
    data = victim[first:first + stimulus.LANE_BITS]
    start = lane.POWER_UP + first * ui + skews[1]
    align = measure.find_bit_times(time, waves[names[0]], waves[names[1]], data,
                                   ui, start, max_delay=stimulus.MAX_DELAY)
    opening = measure.eye(time, waves[names[0]], waves[names[1]], align.bit_times, align.bits, ui)
    print(f"{out}: eye_height_mv = {opening.height_mv:.1f}, eye_width_ui = {opening.width_ui:.3f}", flush=True)
    plt = drawing.pyplot()

    # two UI about each bit centre
    difference = (waves[names[0]] - waves[names[1]]) * 1e3
    span = np.linspace(-ui, ui, 401)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for centre in align.bit_times:
        if centre - ui >= time[0] and centre + ui <= time[-1]:
            axes.plot(span * 1e12, np.interp(centre + span, time, difference), color="tab:blue", lw=0.4, alpha=0.5)
    for sampler, colour in (("rise", "tab:red"), ("fall", "tab:green")):
        name = f"sampling_phase_{sampler}_ps"
        if name not in figures:
            raise SystemExit(f"plots: {folder}/figures.txt has no {name}")
        axes.axvline(figures[name], color=colour, lw=0.9, ls="--", label=f"{sampler} sampler instant")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("sampler input - VREF (mV)")
    axes.set_title(f"Sampler input, {corner}, PRBS7 at {rate:g} Gb/s: "
                   f"{opening.height_mv:.0f} mV, {opening.width_ui:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=float, default=10)
    parser.add_argument("--folder", help="lane run folder (default: the last make lane at the corner)")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build/signoff/lonar.sim.lane/spec/lane" / args.corner
    out = ROOT / "doc/plots" / f"eye_{args.corner}.png"
    try:
        eye_plot(folder, args.corner, args.rate, out)
    except drawing.DrawError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
