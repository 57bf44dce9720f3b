"""One-core times of a sizing loop's step: layout, extraction and step bench"""

import argparse
import os
import statistics
import sys
import time
from pathlib import Path

from .sizes import SizesError, load_sizes
from .sizing import DesignFailure, ToolFailure, extract_kit, run_step

PROGRAM = "bench-step"
STAGES = ("layout", "extract", "bench")


def median_row(runs):
    """Median of each stage and of the whole step over the runs, in s"""
    row = {stage: statistics.median(run[stage] for run in runs) for stage in STAGES}
    row["step"] = statistics.median(sum(run[stage] for stage in STAGES) for run in runs)
    return row


def table(runs):
    """Each run's stage times and their medians, as Markdown rows"""
    lines = ["| run | " + " | ".join(STAGES) + " | step |", "| --- |" + " --- |" * (len(STAGES) + 1)]
    for index, run in enumerate(runs, 1):
        cells = [f"{run[stage]:.1f}" for stage in STAGES] + [f"{sum(run[stage] for stage in STAGES):.1f}"]
        lines.append(f"| {index} | " + " | ".join(cells) + " |")
    middle = median_row(runs)
    lines.append("| median | " + " | ".join(f"{middle[stage]:.1f}" for stage in (*STAGES, "step")) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m lullclock.{PROGRAM.replace('-', '_')}", description=__doc__,
                                     epilog="Exit 0 when every step ran, 1 when a step failed, 2 on bad options. "
                                            "Times never fail it.")
    allowed = sorted(os.sched_getaffinity(0))
    parser.add_argument("cell", nargs="?", default="lullclock__saff_1")
    parser.add_argument("--sizes", default="sizes/chosen.toml", help="widths of the step")
    parser.add_argument("--runs", type=int, default=3, help="steps to time, one after another")
    parser.add_argument("--core", type=int, default=allowed[0],
                        help=f"core to pin the steps to (default {allowed[0]}, the first this process may use)")
    parser.add_argument("--work", default="build/bench-step", help="run folder, one sub-folder per step")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--project", default=".", help="project root holding signoff/")
    args = parser.parse_args(argv)
    if args.core not in allowed:
        parser.error(f"core {args.core} is not one this process may use ({', '.join(map(str, allowed))})")
    if args.runs < 1:
        parser.error("--runs takes a whole number from 1")

    def say(text):
        print(f"{PROGRAM}: {text}", flush=True)

    work = Path(args.work).resolve()
    say(f"{args.cell} from {args.sizes}, {args.runs} steps on core {args.core}, in {work}")
    try:
        sizes = load_sizes(args.sizes, args.cell)

        # Pin this process and every tool it starts to one core
        os.sched_setaffinity(0, {args.core})

        # Extract the kit's drivers with rc once, as the loop does before its trials
        started = time.monotonic()
        kit = extract_kit(work / "kit", args.signoff, args.project)
        say(f"kit's drivers extracted in {time.monotonic() - started:.1f} s, not counted")

        # Time each step
        runs = []
        for index in range(1, args.runs + 1):
            times = {}
            figures = run_step(args.cell, sizes, work / f"step_{index}", kit, args.signoff, args.project,
                               "bench-step", times)
            runs.append(times)
            say(f"step {index}: " + ", ".join(f"{stage} {times[stage]:.1f} s" for stage in STAGES)
                + f"; energy_50 {figures['energy_50']:.3f} fJ, clk_q {figures['clk_q']:.1f} ps")
    except (SizesError, ToolFailure, DesignFailure) as error:
        say(f"FAIL: {error}")
        return 1

    # Print the table
    print("\n".join(table(runs)))
    say(f"median step {median_row(runs)['step']:.1f} s on one core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
