# =============================================================================
# zq_code_steps.py    Calibrated resistance and step of every ZQ code
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from lonar import spice, zq

FIGURES = ("zq_node_v", "zq_trip_v")


def corner_vdd(folder):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", (folder / "corner.inc").read_text(), re.M)
    if len(found) != 1:
        raise zq.ZqError(f"{folder}/corner.inc gives {len(found)} values of vdd")
    return float(found[0])


def seed_crossings(folder):
    """Fractional code at which each seed's node - tap equals its comparator
    offset, between the two neighbouring codes its search simulated."""
    crossings = {}
    for seed in zq.SEEDS:
        offset = folder / f"seed_{seed}_offset" / f"seed_{seed}_offset.log"
        if not offset.is_file():
            continue
        offset_v = spice.values(offset.read_text())["offset_v"]
        above = {}
        for deck in folder.glob(f"seed_{seed}_node_*"):
            values = spice.values((deck / f"{deck.name}.log").read_text())
            above[int(deck.name.rsplit("_", 1)[1])] = values["zq_node_v"] - values["zq_tap_v"] - offset_v
        for code in sorted(above):
            if code + 1 in above and above[code] > 0 >= above[code + 1]:
                crossings[seed] = code + above[code] / (above[code] - above[code + 1])
    return crossings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zq_code_steps")
    parser.add_argument("folder", help="run folder of the zq bench at one corner")
    parser.add_argument("--spare", type=int, default=3, help="codes kept free at each end")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # high-level chord from each nominal node deck
    rin = []
    for code in range(zq.CODES):
        deck = folder / f"node_{code}"
        values = spice.values((deck / f"node_{code}.log").read_text())
        node, trip = (values[name] for name in FIGURES)
        rin.append(zq.resistance_at(node, corner_vdd(deck), trip))
    steps = [100.0 * (rin[code - 1] / rin[code] - 1.0) for code in range(1, zq.CODES)]

    for code, value in enumerate(rin):
        print(f"zq_rin_{code}_ohm = {value:.5g}")
    for code, value in enumerate(steps, 1):
        print(f"zq_step_{code}_pct = {value:.4g}")
    inside = steps[args.spare - 1:zq.CODES - 1 - args.spare]
    print(f"zq_step_worst_pct = {max(steps):.4g}")
    print(f"zq_step_inside_worst_pct = {max(inside):.4g}")

    # mismatch seeds
    crossings = seed_crossings(folder)
    for seed, value in sorted(crossings.items()):
        print(f"zq_seed_{seed}_crossing = {value:.4g}")
    if crossings:
        print(f"zq_seed_crossing_low = {min(crossings.values()):.4g}")
        print(f"zq_seed_crossing_high = {max(crossings.values()):.4g}")
    print(f"zq_seeds_without_crossing = {len(zq.SEEDS) - len(crossings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
