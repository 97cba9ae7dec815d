# =============================================================================
# ci_times.py    Wall and CPU time of every bench of a sign-off run
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

USAGE = ("cpu_minutes", "wall_minutes", "core_wait_minutes")


class TimesError(RuntimeError):
    pass


def usage(log):
    """CPU, wall and slot-wait minutes that a bench printed."""
    text = log.read_text()
    found = {}
    for name in USAGE:
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if not values:
            raise TimesError(f"{log} prints no {name}")
        found[name] = float(values[-1])
    return found


def span(start_file, end_file):
    """Start and end (s since the epoch) of a run, from the command line
    that signoff writes before it and the log that it writes after."""
    if not start_file.exists() or not end_file.exists():
        raise TimesError(f"{start_file.parent} holds no command line or log")
    return start_file.stat().st_mtime, end_file.stat().st_mtime


def bench_rows(spec, origin=None):
    rows = []
    for log in sorted(spec.glob("*/*/command.log")):
        start, end = span(log.with_name("command.log.cmd"), log)
        rows.append(dict(bench=log.parent.parent.name, corner=log.parent.name, start=start, end=end,
                         **usage(log)))
    if not rows:
        raise TimesError(f"{spec} holds no bench log")
    origin = min(row["start"] for row in rows) if origin is None else origin
    for row in rows:
        row["start"] -= origin
        row["end"] -= origin
    return rows, origin


def fault_rows(faults, origin):
    rows = []
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        # a fault that fails a row reruns its bench; one with its own
        # command leaves that command's log
        if (folder / "run" / "spec").is_dir():
            start, end = span(folder / "patch.log.cmd", folder / "run.log")
            inner, _ = bench_rows(folder / "run" / "spec", origin)
        else:
            start, end = span(folder / "patch.log.cmd", folder / "command.log")
            command_start, _ = span(folder / "command.log.cmd", folder / "command.log")
            inner = [dict(bench="(own command)", corner="", start=command_start - origin, end=end - origin,
                          **usage(folder / "command.log"))]
        rows.append(dict(fault=folder.name, start=start - origin, end=end - origin, benches=inner))
    return rows


def table(build):
    build = Path(build)
    spec, origin = bench_rows(build / "spec")
    lines = ["Bench            Corner  Start s  Wall s  CPU min  Queued min",
             "---------------  ------  -------  ------  -------  ----------"]
    for row in sorted(spec, key=lambda row: (row["start"], row["bench"], row["corner"])):
        lines.append(f"{row['bench']:<15}  {row['corner']:<6}  {row['start']:7.0f}  "
                     f"{row['wall_minutes'] * 60:6.0f}  {row['cpu_minutes']:7.2f}  {row['core_wait_minutes']:10.2f}")
    cpu = sum(row["cpu_minutes"] for row in spec)
    stage = max(row["end"] for row in spec)
    lines.append(f"spec stage: {stage:.0f} s from the first bench's start to the last one's end, "
                 f"{cpu:.1f} CPU minutes in its benches")

    if (build / "faults").is_dir():
        faults = fault_rows(build / "faults", origin)
        lines += ["", "Fault            Bench            Corner  Start s  Wall s  CPU min  Queued min",
                  "---------------  ---------------  ------  -------  ------  -------  ----------"]
        for fault in faults:
            for row in fault["benches"]:
                lines.append(f"{fault['fault']:<15}  {row['bench']:<15}  {row['corner']:<6}  {row['start']:7.0f}  "
                             f"{row['wall_minutes'] * 60:6.0f}  {row['cpu_minutes']:7.2f}  "
                             f"{row['core_wait_minutes']:10.2f}")
        first = min(fault["start"] for fault in faults)
        last = max(fault["end"] for fault in faults)
        cpu = sum(row["cpu_minutes"] for fault in faults for row in fault["benches"])
        lines.append(f"fault stage: {last - first:.0f} s from the first fault's start to the last one's end, "
                     f"{cpu:.1f} CPU minutes in its benches")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ci_times")
    parser.add_argument("build", nargs="?", default="build/signoff/lonar", help="signoff's out folder")
    args = parser.parse_args(argv)
    try:
        print("\n".join(table(args.build)))
    except (TimesError, OSError) as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
