# =============================================================================
# reset.py    Reset test of lonar_top in Icarus
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from lonar import bench, cores, spice

ROOT = spice.ROOT
TESTBENCH = ROOT / "tests/lonar_top_reset_tb.sv"
GROUPS = ["reg_rdata", "rd_data", "rd_valid", "delay_code", "zq_code", "term_code", "train_status", "single"]
RUN_LIMIT_S = 120


class ResetError(bench.BenchError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(file.name == "lonar_top.sv" for file in files):
        raise ResetError("rtl/lonar_top.sv is missing")
    if not TESTBENCH.exists():
        raise ResetError(f"{TESTBENCH.relative_to(ROOT)} is missing")
    return [str(file) for file in files] + [str(TESTBENCH)]


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------
_LINE = re.compile(r"^reset_tb (unknown|outputs|end)\b ?(.*)$")


def parse_log(text):
    """Unknown output bits per group and in all, from the testbench's log."""
    counts, outputs, ended = {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if not line or (ended and "$finish called" in line):
            continue
        found = _LINE.match(line)
        if not found:
            raise ResetError(f"unexpected line from the reset run: {line[:120]}")
        if ended:
            raise ResetError(f"line after the end of the reset run: {line[:120]}")
        kind, fields = found.group(1), found.group(2).split()
        if kind == "unknown" and len(fields) == 2 and fields[1].isdigit() and fields[0] in GROUPS \
                and fields[0] not in counts:
            counts[fields[0]] = int(fields[1])
        elif kind == "outputs" and len(fields) == 1 and fields[0].isdigit() and outputs is None:
            outputs = int(fields[0])
        elif kind == "end" and not fields:
            ended = True
        else:
            raise ResetError(f"garbled line from the reset run: {line[:120]}")
    if not ended:
        raise ResetError("the reset run did not reach its end")
    missing = [group for group in GROUPS if group not in counts]
    if missing or outputs is None or outputs <= 0:
        raise ResetError(f"the reset run printed no count for {missing or ['outputs']}")
    total = sum(counts.values())
    if total > outputs:
        raise ResetError(f"{total} unknown bits of {outputs} outputs")
    return total, counts


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def run(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "lonar_top_reset.vvp"
    done = cores.run(["iverilog", "-g2012", "-I", str(ROOT / "tests"), "-o", str(image)] + sources(),
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise ResetError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    done = cores.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=RUN_LIMIT_S, cwd=folder)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResetError(f"vvp exit {done.returncode}")
    return parse_log(done.stdout + done.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reset")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    total, counts = run(folder)
    for group in GROUPS:
        print(f"unknown_{group} = {counts[group]}")
    print(f"unknown_outputs = {total}")
    bench.print_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
