# =============================================================================
# ci_record.py    Records of a whole CI run for runs/
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from lonar import spice

ROOT = spice.ROOT
CORNERS = ("tt", "ss", "ff")
# bench -> the corners it runs at; logic, reset and flow take no corner and run once
BENCHES = {"lane": CORNERS, "zq": CORNERS, "sampler": CORNERS, "sampler_timing": CORNERS, "delay": CORNERS,
           "model": CORNERS, "logic": ("tt",), "reset": ("tt",), "flow": ("tt",)}

# planted fault -> bench and the figures that show it caught; a fault with
# a command of its own keeps that command's log, whose verdict lines are kept
FAULT_FIGURES = {
    "sampler_offset": ("sampler", ["offset_worst_mv"]),
    "vref_decap_10g": ("model", ["idle_exit_words_10g", "idle_exit_words_5g"]),
    "vref_decap_5g":  ("model", ["idle_exit_words_10g", "idle_exit_words_5g"]),
}
COMMAND_FAULTS = {"zq_last_bit": re.compile(r"^(logic: case \w+ failed|failures = .*|case_zq\w* = .*)$"),
                  "sdc_units": re.compile(r"^(pre_place_\w+ = .*|flow: negative setup slack.*)$")}


class RecordError(RuntimeError):
    pass


def figures(path):
    """Every 'name = value' line of a bench's command log."""
    if not path.exists():
        raise RecordError(f"{path} is missing")
    return [line for line in path.read_text().splitlines() if re.match(r"^[A-Za-z_]\w* = ", line)]


def tail_of(log, marker):
    """The run's output from its first sign-off line to the end."""
    start = log.find(marker)
    if start < 0:
        raise RecordError(f"the CI log holds no '{marker}' line")
    return log[start:].rstrip().splitlines()


def write(clone, log_path, commit, date, note):
    log = Path(log_path).read_text()
    base = Path(clone) / "build/signoff/lonar"
    source = f"bash .ci/run on a clean clone of {commit}, {date}, with ../shared beside it and an empty HOME"
    generated = "Written by python3 -m lonar.ci_record from that run's output"

    signoff = tail_of(log, "N/A   logic")

    # whole run: sign-off section and closing lines
    run = [f"# {source}: its sign-off section and closing lines. {generated}."] + note + signoff
    (ROOT / f"runs/ci_run_{commit}.log").write_text("\n".join(run) + "\n")

    # every bench's figures and the planted faults'
    out = [f"# {source}.", f"# {generated}, each bench's printed figures in",
           "# build/signoff/lonar/spec/<bench>/<corner>/command.log and the planted faults' figures."] + note
    out += [""] + signoff + [""]
    for bench, corners in BENCHES.items():
        for corner in corners:
            out.append(f"# {bench} at {corner}")
            out += figures(base / "spec" / bench / corner / "command.log")
    out.append("# planted faults, build/signoff/lonar/faults/<fault>/run/spec/<bench>/<corner>/command.log")
    for fault, (bench, names) in FAULT_FIGURES.items():
        for corner in BENCHES[bench]:
            path = base / "faults" / fault / "run/spec" / bench / corner / "command.log"
            values = dict(line.split(" = ", 1) for line in figures(path))
            for name in names:
                if name not in values:
                    raise RecordError(f"{path} holds no {name}")
                out.append(f"{fault} {bench}/{corner} {name} = {values[name]}")
    for fault, wanted in COMMAND_FAULTS.items():
        path = base / "faults" / fault / "command.log"
        if not path.exists():
            raise RecordError(f"{path} is missing")
        kept = [line for line in path.read_text().splitlines() if wanted.match(line)]
        if not kept:
            raise RecordError(f"{path} holds no verdict line")
        out += [f"{fault} (own command) {line}" for line in kept]
    (ROOT / "runs/signoff_ci.log").write_text("\n".join(out) + "\n")

    # signoff's own table and values, which make datasheet reads
    for name, copy, opening in (("table.md", "signoff_table.md", "<!-- {} -->"),
                                ("values.csv", "signoff_values.csv", "# {}")):
        path = base / "spec" / name
        if not path.exists():
            raise RecordError(f"{path} is missing")
        header = opening.format(f"{generated}: build/signoff/lonar/spec/{name} of {source}.")
        (ROOT / "runs" / copy).write_text(header + "\n" + path.read_text())

    # the lane's figures at each corner, which the model insertion run reads
    for corner in CORNERS:
        lines = [f"# lane figures at {corner} from {source} "
                 f"(build/signoff/lonar/spec/lane/{corner}/command.log). {generated}."]
        lines += figures(base / "spec/lane" / corner / "command.log")
        (ROOT / f"runs/ci_lane_{corner}.log").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ci_record")
    parser.add_argument("clone", help="the clean clone that .ci/run ran in")
    parser.add_argument("log", help="the run's whole output")
    parser.add_argument("commit")
    parser.add_argument("date")
    parser.add_argument("--note", action="append", default=[], help="a line on the run's conditions")
    args = parser.parse_args(argv)
    try:
        write(args.clone, args.log, args.commit, args.date, [f"# {line}" for line in args.note])
    except (RecordError, OSError) as error:
        print(f"ci_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
