# =============================================================================
# wires.py    Margins at the estimated and the doubled wire load
# =============================================================================

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from lonar import drawing, spice

ROOT = spice.ROOT
LOADS = (0.15, 0.30)           # fF, the estimate and twice it

# bench, module, corners; ff only where a row names it
RUNS = [
    ("lane",    "lane",         ("tt", "ss")),
    ("delay",   "delay",        ("tt", "ss", "ff")),
    ("sampler", "sampler",      ("tt", "ss")),
    ("sampler_timing", "sampler_timing", ("tt", "ss")),
    ("zq",      "zq",           ("tt", "ss")),
    ("model",   "characterise", ("tt", "ss")),
]


@dataclass(frozen=True)
class Margin:
    label: str
    bench: str
    figure: str
    limit: float | None        # None where no row or budget sets one
    kind: str                  # "max", "min" or "" for a plain reading
    source: str                # where the limit comes from
    corners: tuple = ("tt", "ss")
    worst: str = ""            # "min" or "max" of repeated printings
    judged: tuple = ()         # corners of the row, every corner if empty


# The rows that the reruns measure, each at the corners where it is judged
# or read. Limits are the specification's rows; a target from the
# architecture is named as such.
MARGINS = [
    Margin("Bit errors, trained lane", "lane", "bit_errors", 0, "max", "prbs_corners"),
    Margin("Eye height at the sampler input", "lane", "eye_height_mv", 100, "min", "eye_height_ss",
           judged=("ss",)),
    Margin("Eye width at the sampler input", "lane", "eye_width_ui", 0.5, "min", "eye_width_ss",
           judged=("ss",)),
    Margin("Left timing margin", "lane", "left_margin_ps", None, "", ""),
    Margin("Right timing margin", "lane", "right_margin_ps", None, "", ""),
    Margin("RCK capture distance", "lane", "capture_margin_ps", 60, "min", "architecture, capture"),
    Margin("Energy", "lane", "energy_pj_per_bit", 2.0, "max", "energy_tt", ("tt",)),
    Margin("Model agreement", "lane", "model_eye_error_pct", 20, "max", "model_agreement"),
    Margin("Rin, small signal, trained code", "lane", "rin_small_ohm", None, "", ""),
    Margin("Rin, high level, trained code", "lane", "rin_high_ohm", None, "", ""),
    Margin("Rin, low level, trained code", "lane", "rin_low_ohm", None, "", ""),
    Margin("Trained ZQ code", "lane", "zq_code", None, "", ""),
    Margin("Trained delay code", "lane", "delay_code", None, "", ""),
    Margin("Trained bit slip", "lane", "bit_slip", None, "", ""),
    Margin("Sampler offset, worst seed", "sampler", "offset_worst_mv", 20, "max", "sampler_offset"),
    Margin("Sampler resolve, 20 mV", "sampler", "resolve_ps", 60, "max", "sampler_resolve_ss",
           worst="max", judged=("ss",)),
    Margin("Demux setup and hold slack", "sampler_timing", "slack_worst_ps", 0, "min", "sampler timing bench"),
    Margin("Delay step, largest", "delay", "step_max_ps", 3, "max", "delay_step_ss", ("tt", "ss", "ff"),
           judged=("ss",)),
    Margin("Delay step, smallest", "delay", "step_min_ps", 0, "min", "delay_monotonic", ("tt", "ss", "ff")),
    Margin("Delay range", "delay", "range_ps", 150, "min", "delay_range_ff", ("tt", "ss", "ff"),
           judged=("ff",)),
    Margin("Tap change over mean fine step, smallest", "delay", "tap_ratio", 1, "min",
           "architecture, delay line", ("tt", "ss", "ff")),
    Margin("RCK rise to QR and QF, to the sweep limit", "delay", "capture_rise_worst_ps", 60, "min",
           "architecture, capture", ("tt", "ss", "ff")),
    Margin("Strobe duty-cycle error, worst seed", "delay", "duty_error_worst_ps", 4, "max",
           "architecture, strobe_amp", ("tt", "ss", "ff")),
    Margin("Rin, every seed and point, lowest", "zq", "rin_ohm", 36, "min", "rin_cal", worst="min"),
    Margin("Rin, every seed and point, highest", "zq", "rin_ohm", 44, "max", "rin_cal", worst="max"),
    Margin("ZQ comparator error", "zq", "comparator_error_pct", 3, "max", "zq_comparator"),
    Margin("Idle exit at 10 Gb/s", "model", "idle_exit_words_10g", 64, "max", "idle_exit_10g"),
    Margin("Idle exit at 5 Gb/s", "model", "idle_exit_words_5g", 64, "max", "idle_exit_5g"),
    Margin("Timing margin at 1e-12, model", "model", "timing_margin_ui", 0.35, "min", "timing_margin_tt",
           judged=("tt",)),
]


class WiresError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Figures of a run
# -----------------------------------------------------------------------------

def printed(text):
    """Every 'name = number' line of a log, keeping repeated names."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        try:
            number = float(value)
        except ValueError:
            continue
        found.setdefault(name.strip().lower(), []).append(number)
    return found


def tap_ratio(found):
    """Smallest ratio of a tap-change step to the mean fine step of the tap
    before it, from the line's delay at every code. Below 1 the fine range
    of a tap is not one fine step short of the coarse step."""
    delays = []
    for code in range(128):
        name = f"delay_code_{code}_ps"
        if name not in found:
            raise WiresError(f"the delay log has no {name}")
        delays.append(found[name][-1])
    margins = []
    for tap in range(15):
        base = 8 * tap
        fine = (delays[base + 7] - delays[base]) / 7
        if fine <= 0:
            raise WiresError(f"the fine steps of tap {tap} do not rise ({fine * 7:.3g} ps over the tap)")
        margins.append((delays[base + 8] - delays[base + 7]) / fine)
    return min(margins)


def reading(found, margin):
    """The figure of a margin from a run's printed lines. A figure that the
    log does not hold raises."""
    if margin.figure == "tap_ratio":
        return tap_ratio(found)
    if margin.figure not in found:
        raise WiresError(f"the {margin.bench} log has no {margin.figure}")
    values = found[margin.figure]
    if margin.worst == "min":
        return min(values)
    if margin.worst == "max":
        return max(values)
    return values[-1]


def fraction(margin, value):
    """The figure as a fraction of its limit, 1 at the limit, below 1 met
    for a maximum and above 1 met for a minimum. None without a usable limit."""
    if margin.limit in (None, 0):
        return None
    return value / margin.limit


def met(margin, value, corner=None):
    if margin.limit is None or not margin.kind:
        return None
    if corner is not None and margin.judged and corner not in margin.judged:
        return None
    return value <= margin.limit if margin.kind == "max" else value >= margin.limit


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def jobs(loads=LOADS, only=None):
    """Every run at the loads, or only those of the (bench, corner) pairs given."""
    out = []
    for bench, module, corners in RUNS:
        for corner in corners:
            if only is not None and (bench, corner) not in only:
                continue
            for load in loads:
                out.append((bench, module, corner, load))
    return out


def signoff_results(folder):
    """The 0.15 fF runs from the command logs of a signoff run of the same
    tree (build/signoff/<name>/spec/<bench>/<corner>/command.log)."""
    out = []
    for bench, module, corner, load in jobs((LOADS[0],)):
        path = Path(folder) / bench / corner / "command.log"
        if not path.is_file():
            raise WiresError(f"{path} is missing")
        out.append(dict(job=(bench, module, corner, load), status=0, log=path.read_text(), seconds=0.0,
                        source=str(path)))
    return out


def run_one(job, folder, workers):
    bench, module, corner, load = job
    where = folder / f"{load:.2f}" / bench / corner
    where.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, LONAR_CWIRE=f"{load:.2f}", LONAR_WORKERS=str(workers),
               PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    started = time.time()
    done = subprocess.run([sys.executable, "-m", f"lonar.{module}", "--corner", corner,
                           "--folder", str(where)], cwd=ROOT, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / "bench.log").write_text(log)
    (where / "bench.status").write_text(f"{done.returncode} {time.time() - started:.0f}\n")
    return dict(job=job, status=done.returncode, log=log, seconds=time.time() - started)


def reused(job, folder):
    """A run that an earlier make wires left in its folder."""
    bench, _, corner, load = job
    where = folder / f"{load:.2f}" / bench / corner
    if not (where / "bench.status").is_file():
        raise WiresError(f"{where} holds no finished run")
    status, seconds = (where / "bench.status").read_text().split()
    shown = where.relative_to(ROOT) if where.is_relative_to(ROOT) else where
    return dict(job=job, status=int(status), log=(where / "bench.log").read_text(), seconds=float(seconds),
                source=f"{shown / 'bench.log'}, exit {status}, {float(seconds) / 60:.1f} min")


def run_all(folder, slots, workers, loads=LOADS, only=None):
    """Every bench at every corner and load, longest first, `slots` at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=slots) as executor:
        futures = [executor.submit(run_one, job, folder, workers) for job in jobs(loads, only)]
        return [future.result() for future in futures]


# -----------------------------------------------------------------------------
# Table and plot
# -----------------------------------------------------------------------------

def table(results, earlier=None):
    """Rows of (margin, corner, value at each load or None, error text). A
    value whose run is not among the results is taken from `earlier`, the
    values of an earlier table by row, where one is given."""
    found = {}
    for result in results:
        bench, _, corner, load = result["job"]
        found[(bench, corner, load)] = (result["status"], printed(result["log"]))
    rows = []
    for margin in MARGINS:
        for corner in margin.corners:
            values, problems = [], []
            for index, load in enumerate(LOADS):
                if (margin.bench, corner, load) not in found and earlier is not None:
                    kept = earlier.get((f"{margin.label} ({margin.figure})", corner))
                    values.append(kept[index] if kept else None)
                    if kept is None or kept[index] is None:
                        problems.append(f"{load:.2f} fF: no figure in the earlier table")
                    continue
                status, figures = found.get((margin.bench, corner, load), (None, {}))
                if status is None:
                    values.append(None)
                    problems.append(f"{margin.bench} at {corner}, {load:.2f} fF not run")
                    continue
                try:
                    values.append(reading(figures, margin))
                except WiresError as error:
                    values.append(None)
                    problems.append(f"{load:.2f} fF: {error} (exit {status})")
            rows.append((margin, corner, values, "; ".join(problems)))
    return rows


# -----------------------------------------------------------------------------
# Earlier record
# -----------------------------------------------------------------------------

def earlier_table(text):
    """Values of the table in a wires log, by (figure label, corner), at
    each load, None where the table gives none."""
    lines = text.splitlines()
    if "# table" not in lines:
        raise WiresError("the earlier log holds no table")
    body = lines[lines.index("# table") + 1:]
    if len(body) < 3 or not set(body[0]) <= {"=", " "} or body[2] != body[0]:
        raise WiresError("the earlier table has no rule under its heading")
    spans = [(start, start + len(rule)) for start, rule in
             ((match.start(), match.group()) for match in re.finditer(r"=+", body[0]))]
    values = {}
    for line in body[3:]:
        if line == body[0]:
            return values
        cells = [line[start:end if number + 1 < len(spans) else None].strip()
                 for number, (start, end) in enumerate(spans)]
        numbers = []
        for cell in cells[3:5]:
            try:
                numbers.append(None if cell == "--" else float(cell))
            except ValueError:
                raise WiresError(f"the earlier table gives '{cell}' for {cells[0]} at {cells[1]}") from None
        values[(cells[0], cells[1])] = numbers
    raise WiresError("the earlier table has no closing rule")


def earlier_runs(text):
    """The first line of a wires log and its run records, by job (bench,
    corner, load) as the lines from its '# run' line on."""
    lines = text.splitlines()
    runs, current = {}, None
    for line in lines[1:]:
        found = re.match(r"# run (\S+) (\S+) cwire ([0-9.]+) fF:", line)
        if found:
            current = (found.group(1), found.group(2), float(found.group(3)))
            runs[current] = [line]
        elif line.startswith("# "):
            current = None
        elif current is not None:
            runs[current].append(line)
    return (lines[0] if lines else ""), runs


def _number(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def rst_table(rows):
    head = ("Figure", "Corner", "Limit", "0.15 fF", "0.30 fF", "Moved", "Verdict, 0.15 / 0.30 fF")
    body = []
    for margin, corner, values, problem in rows:
        judged = not margin.judged or corner in margin.judged
        limit = "" if margin.limit is None else f"{'<=' if margin.kind == 'max' else '>='} {margin.limit:g}"
        if limit and not judged:
            limit = f"({limit} at {', '.join(margin.judged)})"
        moved = "--" if None in values else f"{values[1] - values[0]:+.3g}"
        states = []
        for value in values:
            verdict = met(margin, value, corner) if value is not None else None
            states.append("no figure" if value is None else {True: "met", False: "NOT MET", None: ""}[verdict])
        state = " / ".join(states) if any(states) else ""
        body.append((f"{margin.label} ({margin.figure})", corner, limit,
                     _number(values[0]), _number(values[1]), moved, state))
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return lines


def plot(rows, out):
    plt = drawing.pyplot()

    shown = [(margin, corner, values) for margin, corner, values, _ in rows
             if margin.kind and fraction(margin, 1.0) is not None
             and (not margin.judged or corner in margin.judged)]
    labels = [f"{margin.figure} {corner} ({'<=' if margin.kind == 'max' else '>='} {margin.limit:g})"
              for margin, corner, _ in shown]
    figure, axes = plt.subplots(figsize=(6.4, 0.22 * len(shown) + 1.0), dpi=100)
    for offset, load, colour in ((-0.18, LOADS[0], "tab:blue"), (0.18, LOADS[1], "tab:red")):
        index = LOADS.index(load)
        xs = [fraction(margin, values[index]) if values[index] is not None else float("nan")
              for margin, _, values in shown]
        axes.barh([row + offset for row in range(len(shown))], xs, height=0.34, color=colour,
                  label=f"cwire {load:.2f} fF")
    axes.axvline(1.0, color="black", lw=0.8)
    axes.set_yticks(range(len(shown)))
    axes.set_yticklabels(labels, fontsize=6)
    axes.invert_yaxis()
    axes.set_xlabel("figure / limit (a maximum is met below 1, a minimum above 1)", fontsize=7)
    axes.tick_params(axis="x", labelsize=7)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("Margins at the estimated and the doubled wire load", fontsize=9)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lonar.wires")
    parser.add_argument("--folder", default=str(ROOT / "build" / "wires"))
    parser.add_argument("--slots", type=int, default=4, help="bench runs at once")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs a bench")
    parser.add_argument("--table", help="write the table here (reStructuredText)")
    parser.add_argument("--plot", help="write the margin plot here (PNG)")
    parser.add_argument("--base", help="take the 0.15 fF figures from this signoff spec folder "
                                       "of the same tree instead of running them")
    parser.add_argument("--reuse", action="store_true",
                        help="take the 0.30 fF runs that an earlier run left in --folder")
    parser.add_argument("--only", help="run only these benches at these corners (delay:ss,lane:tt) "
                                       "and take every other figure from --earlier")
    parser.add_argument("--earlier", help="wires log whose table gives the figures of the runs left out")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    only, earlier, header, kept = None, None, "", {}
    if args.only or args.earlier:
        try:
            if not (args.only and args.earlier):
                raise WiresError("--only and --earlier go together")
            only = {tuple(item.strip().split(":")) for item in args.only.split(",") if item.strip()}
            known = {(bench, corner) for bench, _, corners in RUNS for corner in corners}
            if not only or not only <= known:
                raise WiresError(f"--only names runs that make wires does not make: "
                                 f"{', '.join(':'.join(item) for item in sorted(only - known)) or 'none'}")
            text = Path(args.earlier).read_text()
            earlier = earlier_table(text)
            header, kept = earlier_runs(text)
        except (WiresError, OSError) as error:
            print(f"wires: {error}", file=sys.stderr)
            return 1

    base = []
    if args.base:
        try:
            base = signoff_results(args.base)
        except WiresError as error:
            print(f"wires: {error}", file=sys.stderr)
            return 1
    loads = LOADS[1:] if base else LOADS
    if args.reuse:
        try:
            results = base + [reused(job, folder) for job in jobs(loads, only)]
        except WiresError as error:
            print(f"wires: {error}", file=sys.stderr)
            return 1
    else:
        results = base + run_all(folder, args.slots, args.workers, loads, only)
    failed = 0
    for result in results:
        bench, _, corner, load = result["job"]
        where = f"read from {result['source']}" if "source" in result else \
            f"exit {result['status']}, {result['seconds'] / 60:.1f} min"
        print(f"# run {bench} {corner} cwire {load:.2f} fF: {where}")
        for line in result["log"].splitlines():
            if " = " in line and not line.startswith("delay_code_"):
                print(f"{bench}.{corner}.{load:.2f}.{line}")
            elif result["status"] != 0 and line.strip():
                print(f"{bench}.{corner}.{load:.2f}: {line}")
        failed += result["status"] != 0
    if only is not None:
        rerun = {(bench, corner, load) for bench, _, corner, load in (result["job"] for result in results)}
        print(f"# runs not rerun, as the earlier log gives them ({header.lstrip('# ')})")
        for job, lines in kept.items():
            if job not in rerun:
                print(lines[0].replace("fF: ", "fF: earlier, ", 1))
                print("\n".join(lines[1:]))

    rows = table(results, earlier)
    lines = rst_table(rows)
    missing = [f"{margin.figure} at {corner}: {problem}" for margin, corner, _, problem in rows if problem]
    print("# table")
    print("\n".join(lines))
    for text in missing:
        print(f"# no figure: {text}")
    if args.table:
        stamp = time.strftime("%Y-%m-%d", time.gmtime())
        note = ""
        if only is not None:
            named = ", ".join(f"{bench} at {corner}" for bench, corner in sorted(only))
            note = (f".. Rerun: {named}, at both loads. Every other figure is taken from the\n"
                    f".. earlier table ({header.lstrip('# ')}).\n")
        Path(args.table).write_text(
            f".. Generated by make wires (lonar/wires.py), {stamp}. The figures of every run,\n"
            f".. failures too, are in runs/wires.log.\n{note}\n" + "\n".join(lines) + "\n")
    print(f"wires_runs_failed = {failed}")
    print(f"wires_figures_missing = {len(missing)}", flush=True)
    status = 1 if failed or missing else 0
    if args.plot:
        try:
            plot(rows, args.plot)
        except Exception as error:
            print(f"wires: no plot: {type(error).__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
