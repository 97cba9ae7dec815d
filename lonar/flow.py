# =============================================================================
# flow.py    ORFS flow bench of the receive logic
# =============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from lonar import bench, cores

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "asap7/lonar/base"
CORNERS = ("slow", "fast")

THREADS = 5                  # most threads of one step, each on a core slot

# Steps of the stock flow in order, with the fewest and the most threads
# each runs on. Only placement and routing use threads, so the other steps
# hold one slot and leave the cores to the benches. Detailed routing waits
# for four slots, since on fewer it would set the sign-off run's length, and
# takes at most five: on eight it took 111 CPU minutes for 15.6 minutes
# (flow attempt 5), against 69.5 CPU minutes on five threads in a trial of
# a slightly smaller netlist.
STEPS = (("synth", 1, 1), ("floorplan", 1, 1), ("place", 2, 4), ("cts", 1, 1),
         ("route", 4, THREADS), ("finish", 1, 1))


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def corner_slack(text):
    """Worst setup and hold slack of each corner from a corner slack report,
    lines of 'setup slow -12.50'. Every corner and kind must be there."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unread line in the corner slack report: {line.strip()!r}")
        found[f"{match[1]}_slack_{match[2]}_ps"] = float(match[3])
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if f"{kind}_slack_{corner}_ps" not in found:
                raise FlowError(f"the corner slack report has no {kind} slack at {corner}")
    return found


def route_violations(metrics):
    """Violations left by detailed routing, from the route stage's metrics."""
    data = json.loads(metrics)
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise FlowError(f"the route metrics have no {key}")
    return int(data[key])


def derate_pct(sdc):
    """Derate in percent from the flow's written SDC: the late and early
    factors must be set on cells and nets alike, and the smaller of the two
    deviations is taken."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        value = float(words[-1]) if re.fullmatch(r"\d+(\.\d+)?", words[-1]) else None
        if value is None:
            raise FlowError(f"unread derate line: {line!r}")
        sense = "early" if "-early" in words else "late" if "-late" in words else None
        if sense is None:
            raise FlowError(f"derate line without -early or -late: {line!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        for kind in kinds:
            factors[(sense, kind)] = value
    wanted = [(sense, kind) for sense in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{sense} {kind}" for sense, kind in wanted if (sense, kind) not in factors]
    if missing:
        raise FlowError(f"the flow's SDC sets no derate for {', '.join(missing)}")
    early = min(1.0 - factors[("early", kind)] for kind in ("cell_delay", "net_delay"))
    late = min(factors[("late", kind)] - 1.0 for kind in ("cell_delay", "net_delay"))
    return 100.0 * min(early, late)


def cell_count(stat):
    """Cells of the synthesised netlist from the flow's synthesis statistics."""
    found = re.findall(r"^\s*(\d+)\s+[\d.Ee+-]+\s+cells\s*$", stat, re.M) or \
        re.findall(r"Number of cells:\s+(\d+)", stat)
    if not found:
        raise FlowError("the synthesis statistics give no cell count")
    return int(found[-1])


def stage_times(logs):
    """Wall and CPU seconds of each flow step from the 'Elapsed time' line
    that ends its log, in the order the steps ran."""
    pattern = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")
    times = {}
    for log in sorted(Path(logs).glob("[0-9]_*.log")):
        found = pattern.findall(log.read_text(errors="replace"))
        if not found:
            raise FlowError(f"the step log {log.name} has no elapsed time")
        wall = cpu = 0.0
        for hours, minutes, seconds, user, system in found:
            wall += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
            cpu += float(user) + float(system)
        times[log.stem] = (wall, cpu)
    if not times:
        raise FlowError(f"no step logs in {logs}")
    return times


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.name} ({path})")
    return path.read_text()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run_step(work, target, fewest, most, log, extra=None):
    """One make target of the stock flow with as many threads as core slots
    it holds, at least `fewest` and at most `most`."""
    command = ["bash", str(SCRIPT), str(work), target]
    with cores.held_at_least(fewest, most, cores.FLOW) as threads, open(log, "a") as handle:
        handle.write(f"lonar.flow: {target} on {threads} threads\n")
        handle.flush()
        environment = dict(os.environ, NUM_CORES=str(threads), **(extra or {}))
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow stopped at {target} with exit {done.returncode}:\n{tail}")


def run_flow(work, threads, log, steps=STEPS):
    Path(log).write_text("")
    for target, fewest, most in steps:
        run_step(work, target, min(fewest, threads), min(most, threads), log)


def routed_figures(work):
    reports = work / "reports" / DESIGN
    figures = corner_slack(read(reports / "6_corner_slack.rpt"))
    figures["route_violations"] = route_violations(read(work / "logs" / DESIGN / "5_2_route.json"))
    figures["derate_pct"] = derate_pct(read(work / "results" / DESIGN / "6_final.sdc"))
    figures["cells"] = cell_count(read(reports / "synth_stat.txt"))
    times = stage_times(work / "logs" / DESIGN)
    for stage, (wall, cpu) in times.items():
        figures[f"step_{stage}_wall_s"] = wall
        figures[f"step_{stage}_cpu_s"] = cpu
    figures["flow_wall_minutes"] = sum(wall for wall, _ in times.values()) / 60.0
    figures["flow_cpu_minutes"] = sum(cpu for _, cpu in times.values()) / 60.0
    return figures


def pre_place_figures(work, threads, log):
    """Synthesis and timing of its netlist with ideal clocks, the short
    command that shows a wrong SDC without placing or routing."""
    run_flow(work, threads, log, STEPS[:1])
    run_step(work, "run", 1, 1, log, {"RUN_SCRIPT": str(ROOT / "flow" / "pre_place.tcl"),
                                   "RUN_LOG_NAME_STEM": "pre_place"})
    reports = work / "reports" / DESIGN
    figures = {f"pre_place_{name}": value
               for name, value in corner_slack(read(reports / "1_corner_slack.rpt")).items()}
    figures["cells"] = cell_count(read(reports / "synth_stat.txt"))
    return figures


def summary(work):
    """What a flow run left, read without running anything: each step's
    wall and CPU seconds, the detailed router's violations after each
    iteration, and whichever of the routed figures exist. A step that did
    not end is named as such."""
    logs = Path(work) / "logs" / DESIGN
    lines = []
    for log in sorted(logs.glob("[0-9]_*.log")):
        text = log.read_text(errors="replace")
        found = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)", text)
        name = log.name.removesuffix(".log")
        if name.endswith(".tmp") or not found:
            lines.append(f"step {name.removesuffix('.tmp')}: did not end")
        else:
            wall = sum(3600 * int(h or 0) + 60 * int(m) + float(sec) for h, m, sec, _, _ in found)
            cpu = sum(float(user) + float(system) for *_, user, system in found)
            lines.append(f"step {name}: {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min")
        for iteration, count in re.findall(r"Start (\d+)\w* optimization iteration\.(?:.|\n)*?Number of violations = (\d+)", text):
            lines.append(f"  detailed route iteration {iteration}: {count} violations")
    try:
        for name, value in routed_figures(Path(work)).items():
            if not name.startswith("step_"):
                lines.append(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    except FlowError as error:
        lines.append(f"routed figures: {error}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow")
    parser.add_argument("--folder")
    parser.add_argument("--threads", type=int, default=THREADS)
    parser.add_argument("--pre-place", action="store_true",
                        help="synthesis and timing before placement only")
    parser.add_argument("--check", action="store_true",
                        help="with --pre-place, fail on negative setup slack")
    parser.add_argument("--summary", metavar="WORK",
                        help="print what the flow run in WORK left, and run nothing")
    args = parser.parse_args(argv)

    if args.summary:
        print("\n".join(summary(args.summary)))
        return 0

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "work"
    folder.mkdir(parents=True, exist_ok=True)
    threads = max(1, min(args.threads, cores.count()))
    try:
        if args.pre_place:
            figures = pre_place_figures(work, threads, folder / "flow.log")
        else:
            run_flow(work, threads, folder / "flow.log")
            figures = routed_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        bench.print_usage()
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    bench.print_usage()
    if args.check:
        negative = [name for name, value in figures.items() if "setup_slack" in name and value < 0]
        if negative:
            print(f"flow: negative setup slack before placement ({', '.join(negative)})")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
