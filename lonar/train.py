# =============================================================================
# train.py    Training of lonar_top on the model at a corner
# =============================================================================

import argparse
import dataclasses
import json
import pickle
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lonar import bench, characterise, drawing, logic, model, spice

ROOT = spice.ROOT
RATES = (10, 5)

# training steps of lonar_train, by the number the logic datasheet gives them
STEP_ZQ, STEP_GATE, STEP_CENTRE, STEP_ALIGN = 1, 2, 3, 4


class TrainError(RuntimeError):
    pass


@dataclass
class Training:
    corner:      str
    rate:        int
    status:      int
    zq_code:     int
    sweep_limit: int
    half_window: int             # HALF_WINDOW_5G as training used it
    codes:       list            # per pin
    slips:       list
    word_boundary: int           # the byte's word, WORD_BOUNDARY
    first_bits:  list            # first data bit in the model's framing at the trained code
    window_first: list
    window_last: list
    window_whole: list
    offsets_ps:  list            # rising sampler from its eye's middle
    skews_ps:    list
    trace:       list            # centring results: code, passed, locked, errors
    misses:      list

    @property
    def ok(self):
        return self.status == 0 and not self.misses


# -----------------------------------------------------------------------------
# Model at the corner
# -----------------------------------------------------------------------------
def corner_params(ctx, zq_code):
    """The model at the context's corner for training: characterise's whole
    run at a ZQ code, with the delay table from the stepped decks. Both run
    side by side."""
    jobs = {"whole": lambda: characterise.characterise(ctx, zq_code, 0, full=True),
            "table": lambda: characterise.timing_fields(
                characterise.run_jobs(characterise.timing_jobs(ctx, zq_code, clocks=False)), clocks=False)}
    results = characterise.run_jobs(jobs)
    return dataclasses.replace(results["whole"], **results["table"]).check()


# -----------------------------------------------------------------------------
# Training in Icarus
# -----------------------------------------------------------------------------
def parse(record, corner, rate, skew_ps):
    """A Training from the testbench's record of the train case."""
    if record is None:
        raise TrainError("the training testbench recorded no result")
    figures = record["figures"]

    def get(name, default=None):
        value = figures.get(f"train_{name}", default)
        if value is None:
            raise TrainError(f"the training record has no {name}: {'; '.join(record['misses'])}")
        return value

    status = int(get("status"))
    ended = status == 0 and "codes" in {key[len("train_"):] for key in figures}
    empty = [None] * model.PINS
    return Training(corner=corner, rate=rate, status=status, zq_code=int(get("zq_code")),
                    sweep_limit=int(get("sweep_limit")), half_window=int(get("half_window_5g")),
                    codes=get("codes") if ended else empty, slips=get("slips") if ended else empty,
                    word_boundary=int(get("word_boundary")) if ended else None,
                    first_bits=get("first_bits") if ended else empty,
                    window_first=get("window_first") if ended else empty,
                    window_last=get("window_last") if ended else empty,
                    window_whole=get("window_whole") if ended else empty,
                    offsets_ps=get("offsets_ps") if ended else empty,
                    skews_ps=get("skews_ps") if ended else [None] * model.PINS,
                    trace=get("trace"), misses=list(record["misses"]))


def run_training(params, rate, folder, skew_ps=None):
    """lonar_top trained at a rate on the model at the parameters' corner."""
    if rate not in RATES:
        raise TrainError(f"rate {rate} Gb/s is not one of {RATES}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / logic.PARAMS_FILE
    with open(path, "wb") as handle:
        pickle.dump({"tt": params, params.corner: params}, handle)
    env = {"LONAR_TRAIN_CORNER": params.corner, "LONAR_TRAIN_RATE": str(rate)}
    if skew_ps is not None:
        env["LONAR_TRAIN_SKEW_PS"] = f"{skew_ps:g}"
    records = logic.simulate(folder, ["train"], path, extra_env=env)
    return parse(records.get("train"), params.corner, rate, skew_ps)


def trained(ctx, rate, folder, skew_ps=None):
    """The model at the corner and the training that lonar_top does on it.
    The model is characterised at the code that lonar_zq's search finds on
    the node decks, and again at the code that the RTL found if that
    differs, so the model and the lane share the RTL's ZQ code."""
    zq_code = characterise.zq_search_code(ctx)
    for attempt in range(2):
        params = corner_params(ctx, zq_code)
        training = run_training(params, rate, Path(folder) / f"rtl_{attempt}", skew_ps)
        if training.zq_code == zq_code or training.status != 0:
            return params, training
        zq_code = training.zq_code
    raise TrainError(f"the RTL found ZQ code {training.zq_code} on the model characterised there, "
                     f"after {params.zq_code} before")


# -----------------------------------------------------------------------------
# Report and trace plot
# -----------------------------------------------------------------------------
def report_lines(training):
    lines = [f"corner = {training.corner}", f"rate_gbps = {training.rate}",
             f"train_status = {training.status}", f"zq_code = {training.zq_code}",
             f"sweep_limit = {training.sweep_limit}"]
    if training.word_boundary is not None:
        lines.append(f"word_boundary = {training.word_boundary}")
    if training.rate == 5:
        lines.append(f"half_window_5g = {training.half_window}")
    for pin in range(model.PINS):
        for name in ("codes", "slips", "window_first", "window_last", "window_whole", "first_bits",
                     "offsets_ps", "skews_ps"):
            value = getattr(training, name)[pin]
            if value is not None:
                label = {"codes": "code", "slips": "slip", "first_bits": "first_bit",
                         "offsets_ps": "offset_ps", "skews_ps": "skew_ps"}.get(name, name)
                lines.append(f"{label}_pin{pin} = {value}")
    if training.status == 0 and None not in training.offsets_ps:
        lines.append(f"offset_worst_ps = {max(abs(value) for value in training.offsets_ps):g}")
    lines.append(f"trace_codes = {len(training.trace)}")
    lines += [f"miss: {miss}" for miss in training.misses]
    return lines


def plot_trace(training, path):
    """Error count against code for every pin, the chosen centres and the
    sweep limit. A code where a checker did not lock is drawn at the top."""
    if not training.trace:
        raise TrainError("the training left no centring results to plot")
    plt = drawing.pyplot()

    codes = np.array([row["code"] for row in training.trace])
    ceiling = max(1, max(max(row["errors"]) for row in training.trace)) * 1.5
    figure, axes = plt.subplots(model.PINS, 1, sharex=True, figsize=(6.4, 6.4))
    for pin, axis in enumerate(axes):
        errors = np.array([row["errors"][pin] if row["locked"] >> pin & 1 else ceiling
                           for row in training.trace], dtype=float)
        passed = np.array([row["passed"] >> pin & 1 for row in training.trace], dtype=bool)
        axis.semilogy(codes, errors + 1, color="0.3", linewidth=0.8)
        axis.plot(codes[passed], np.ones(passed.sum()), "|", color="tab:green", markersize=6)
        if training.codes[pin] is not None:
            axis.axvline(training.codes[pin], color="tab:blue", linewidth=1.2)
        axis.axvline(training.sweep_limit, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_ylim(0.7, ceiling * 2)
        axis.set_yticks([])
        axis.set_ylabel(f"pin {pin}", rotation=0, labelpad=18, fontsize=8)
    skew = "" if training.skews_ps[0] is None else \
        f", pin skews {min(training.skews_ps):+.0f} to {max(training.skews_ps):+.0f} ps"
    axes[0].set_title(f"Training at {training.rate} Gb/s, {training.corner}{skew}", fontsize=9)
    axes[-1].set_xlabel("delay code (errors + 1 on a log scale, passing codes green, "
                        "centre blue, sweep limit red)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="train")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=int, default=10, choices=RATES)
    parser.add_argument("--skew", type=float, help="pins spread evenly over +- this many ps")
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="PNG of the training trace")
    args = parser.parse_args(argv)
    try:
        ctx = bench.Context(args.corner, args.folder, "train")
        params, training = trained(ctx, args.rate, ctx.folder, args.skew)
        (ctx.folder / "training.json").write_text(json.dumps(dataclasses.asdict(training)) + "\n")
    except Exception as error:     # every failure to run is reported, never a pass
        print(f"train: {type(error).__name__}: {error}", file=sys.stderr)
        print(f"cpu_minutes = {bench.cpu_minutes():.3f}")
        return 1
    return report(training, args.plot)


def report(training, plot=None):
    """Prints the training's figures, then draws its trace. The figures are
    out before the plot is tried, so a plot that fails loses none of them,
    and the failure still fails the run."""
    print("\n".join(report_lines(training)))
    print(f"cpu_minutes = {bench.cpu_minutes():.3f}", flush=True)
    status = 0 if training.ok else 1
    if plot:
        try:
            plot_trace(training, plot)
        except Exception as error:
            print(f"train: no plot: {type(error).__name__}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
