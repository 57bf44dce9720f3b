"""The sizing loop: an Optuna study of one flip-flop's widths, judged after layout"""

import json
import multiprocessing
import os
import sys
import threading
from multiprocessing.connection import wait
from pathlib import Path

from . import pareto, recheck as rechecking
from .sizes import Size, SizesError, format_sizes, load_sizes
from .sizing import DesignFailure, ToolFailure, extract_kit, measure_reference, run_step
from .space import check_sizes, search_space
from .trials import feasible, ranked

# The skew tolerance asked of every trial, ps, unless trial 0's is smaller
SKEW_FLOOR = 100.0

# Exit codes of a worker process
TOOL_EXIT = 3

# The chosen trial's step figures, written in the run folder
CHOSEN = "chosen.json"

SIZES_HEADER = "# Chosen widths: fingers times finger width, in um, L = 0.15 um\n"


# Search space as Optuna parameters
def parameters(sizes):
    """Optuna parameters of a width set: fingers and finger width in nm per device"""
    found = {}
    for name, size in sizes.items():
        found[f"{name}.fingers"] = size.fingers
        found[f"{name}.width"] = size.width_nm
    return found


def sizes_of(cell, params):
    """The width set of a trial's parameters"""
    return {name: Size(params[f"{name}.fingers"], params[f"{name}.width"] / 1000) for name in search_space(cell)}


def suggest(trial, cell):
    """Draw a width set from the search space"""
    for name, span in search_space(cell).items():
        trial.suggest_int(f"{name}.fingers", span.fingers[0], span.fingers[-1])
        trial.suggest_int(f"{name}.width", span.widths[0], span.widths[-1], step=span.widths.step)
    return sizes_of(cell, trial.params)


# Constraints
def limits(reference, first):
    """Limits of every trial from the kit's flip-flop and trial 0, both measured in this run

    Setup plus clock-to-Q may reach the larger of the two, and the skew
    tolerance must reach SKEW_FLOOR or trial 0's, whichever is smaller.
    """
    return {"d_to_q": max(reference["d_to_q"], first["d_to_q"]),
            "skew_tolerance": min(SKEW_FLOOR, first["skew_tolerance"])}


def constraints(figures, bounds):
    """Optuna's constraint values by name, each at most 0 where the trial keeps its limit"""
    return {"d_to_q": figures["d_to_q"] - bounds["d_to_q"],
            "skew_tolerance": bounds["skew_tolerance"] - figures["skew_tolerance"]}


# Study
def storage_of(work, url=None):
    """Optuna storage: a journal file in the run folder unless an RDB URL is given"""
    import optuna
    if url:
        return url
    from optuna.storages.journal import JournalFileBackend
    return optuna.storages.JournalStorage(JournalFileBackend(str(Path(work) / "study.journal")))


def sampler(seed, worker):
    import optuna
    return optuna.samplers.TPESampler(seed=seed + worker)


def load_study(cell, work, url, seed, worker):
    import optuna
    # Silence Optuna's own line for each failed trial, which lists every parameter
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    return optuna.create_study(study_name=cell, storage=storage_of(work, url), direction="minimize",
                               sampler=sampler(seed, worker), load_if_exists=True)


class Objective:
    """One trial: a step in the worker's own folder, scored by energy_50 with its constraints"""

    def __init__(self, cell, folder, kit, bounds, signoff, project):
        self.cell = cell
        self.folder = Path(folder)
        self.kit = kit
        self.bounds = bounds  # a dict, or a callable that gives it once trial 0's figures are known
        self.signoff = signoff
        self.project = project

    def __call__(self, trial):
        sizes = suggest(trial, self.cell)
        folder = self.folder / f"trial-{trial.number:04d}"
        trial.set_user_attr("folder", str(folder))
        try:
            figures = run_step(self.cell, sizes, folder, self.kit, self.signoff, self.project,
                               f"sizing trial {trial.number}")
        except DesignFailure as failure:
            trial.set_user_attr("stage", failure.stage)
            trial.set_user_attr("message", failure.message[:2000])
            raise
        bounds = self.bounds(figures) if callable(self.bounds) else self.bounds
        trial.set_user_attr("figures", figures)
        for name, value in constraints(figures, bounds).items():
            trial.set_constraint(name, value)
        return figures["energy_50"]


def progress(study, trial, say=print):
    """One line per finished trial, with the best feasible figure so far"""
    best = ranked(study.get_trials(deepcopy=False))
    best_text = f"best trial {best[0].number} {best[0].value:.2f} fJ" if best else "no feasible trial yet"
    if trial.state.name == "COMPLETE":
        figures = trial.user_attrs["figures"]
        verdict = "feasible" if feasible(trial) else "infeasible"
        say(f"size: trial {trial.number} {verdict}: energy_50 {figures['energy_50']:.2f} fJ, "
            f"d_to_q {figures['d_to_q']:.1f} ps, skew {figures['skew_tolerance']:.1f} ps, "
            f"area {figures['area']:.2f} um2; {best_text}")
    else:
        stage = trial.user_attrs.get("stage", "crash")
        message = trial.user_attrs.get("message", "")
        say(f"size: trial {trial.number} infeasible at {stage}: {message[:160]}; {best_text}")


def say_flushed(text):
    print(text, flush=True)


def optimize(cell, work, url, seed, index, count, kit, bounds, signoff, project):
    """Run COUNT trials as worker INDEX in its own folder"""
    study = load_study(cell, work, url, seed, index)
    objective = Objective(cell, Path(work) / f"worker-{index}", kit, bounds, signoff, project)
    study.optimize(objective, n_trials=count, catch=(DesignFailure,),
                   callbacks=[lambda study, trial: progress(study, trial, say_flushed)])


def worker(cell, work, url, seed, index, count, kit, bounds, signoff, project):
    """Run a worker process; exit TOOL_EXIT when a tool fails"""
    try:
        optimize(cell, work, url, seed, index, count, kit, bounds, signoff, project)
    except ToolFailure as error:
        print(f"size: worker {index}: tool failure: {error}", file=sys.stderr, flush=True)
        sys.exit(TOOL_EXIT)


def run_first(cell, study, work, kit, signoff, project, say):
    """Measure the kit's flip-flop and trial 0 side by side, and keep their limits in the study"""
    found = {}

    def reference():
        try:
            found["reference"] = measure_reference(kit, Path(work) / "reference" / "bench")
        except (DesignFailure, ToolFailure) as error:
            found["error"] = error

    thread = threading.Thread(target=reference)
    thread.start()

    def bounds(figures):
        thread.join()
        if "error" in found:
            raise ToolFailure(f"the kit's flip-flop: {found['error']}")
        found["bounds"] = limits(found["reference"], figures)
        return found["bounds"]

    objective = Objective(cell, Path(work) / "worker-0", kit, bounds, signoff, project)
    try:
        study.optimize(objective, n_trials=1, catch=(DesignFailure,),
                       callbacks=[lambda study, trial: progress(study, trial, say)])
    finally:
        thread.join()
    first = study.trials[0]
    if first.state.name != "COMPLETE":
        raise ToolFailure(f"trial 0, the committed widths, failed at {first.user_attrs.get('stage', 'crash')}: "
                          f"{first.user_attrs.get('message', '')}")
    study.set_user_attr("reference", found["reference"])
    study.set_user_attr("limits", found["bounds"])
    say(f"size: limits d_to_q {found['bounds']['d_to_q']:.1f} ps, skew tolerance "
        f"{found['bounds']['skew_tolerance']:.1f} ps")


def run_workers(cell, work, url, seed, remaining, workers, kit, bounds, signoff, project):
    """Share the remaining trials among worker processes; stop them all when one meets a tool failure

    One worker runs in this process, so that a run with one worker takes its
    trials in a fixed order.
    """
    if workers == 1:
        optimize(cell, work, url, seed, 0, remaining, kit, bounds, signoff, project)
        return
    context = multiprocessing.get_context("spawn")
    processes = []
    for index in range(workers):
        count = remaining // workers + (index < remaining % workers)
        if count:
            process = context.Process(target=worker, args=(cell, work, url, seed, index, count, kit, bounds,
                                                           signoff, project))
            process.start()
            processes.append(process)
    # Wait for whichever worker ends first, so that a tool failure stops the others at once
    failed, running = None, list(processes)
    while running:
        ended = wait([process.sentinel for process in running])
        for process in [process for process in running if process.sentinel in ended]:
            process.join()
            running.remove(process)
            if process.exitcode != 0 and failed is None:
                failed = process.exitcode
                for other in running:
                    other.terminate()
    if failed is not None:
        raise ToolFailure(f"a worker stopped with exit code {failed}")


def default_workers():
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def write_sizes(path, cell, sizes, run):
    text = SIZES_HEADER + f"# Chosen by {run}\n\n" + format_sizes(cell, sizes)
    Path(path).write_text(text)


def choose(cell, study, work, kit, candidates, workers, project, say, corners=rechecking.CORNERS):
    """Re-check the best feasible trials in turn; return the first that passes and every record"""
    records = []
    for trial in ranked(study.get_trials())[:candidates]:
        folder = Path(work) / "recheck" / f"trial-{trial.number:04d}"
        netlist = Path(trial.user_attrs["folder"]) / "build" / "extracted" / f"{cell}.spice"
        say(f"size: re-checking trial {trial.number} ({trial.value:.2f} fJ) at {len(corners)} corners")
        results = rechecking.recheck(cell, netlist, kit.drivers, folder, workers, project, say, corners)
        records.append({"trial": trial.number, "results": [result.record() for result in results]})
        if all(result.passed for result in results):
            return trial, records
    return None, records


def add_arguments(parser):
    parser.add_argument("cell")
    parser.add_argument("--trials", type=int, default=200, help="trials in the study, trial 0 included")
    parser.add_argument("--workers", type=int, default=default_workers(), help="worker processes")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed; worker k uses the seed plus k")
    parser.add_argument("--work", default="build/size", help="run folder")
    parser.add_argument("--storage", help="Optuna RDB URL shared by workers on several machines")
    parser.add_argument("--sizes", default="sizes/chosen.toml", help="trial 0, and where the choice is written")
    parser.add_argument("--reports", default="reports", help="folder for the Pareto report and plot")
    parser.add_argument("--candidates", type=int, default=8, help="best feasible trials re-checked at most")
    parser.add_argument("--recheck-workers", type=int, default=default_workers(),
                        help="re-check benches run at once, one ngspice thread each")
    parser.add_argument("--recheck-corners", nargs="+", metavar="CORNER",
                        help="re-check at these corners only, named as tt_025C_1v80; default all eight")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--project", default=".", help="project root holding signoff/ and benches/")


def run(args, say=say_flushed):
    """Run the study, re-check its best trials and write the choice; return the exit code"""
    cell, work = args.cell, Path(args.work).resolve()
    args.project = str(Path(args.project).resolve())
    run_name = pareto.run_name(args)
    try:
        first = load_sizes(args.sizes, cell)
        check_sizes(cell, first, str(args.sizes))
        corners = rechecking.corners_named(args.recheck_corners)
        work.mkdir(parents=True, exist_ok=True)
        study = load_study(cell, work, args.storage, args.seed, 0)
        if not study.trials:
            study.enqueue_trial(parameters(first))
        say(f"size: {cell}, {args.trials} trials, {args.workers} workers, seed {args.seed}, in {work}")
        kit = extract_kit(work / "kit", args.signoff, args.project)

        # Measure the kit's flip-flop and trial 0 first, since they set every trial's limits
        if "limits" not in study.user_attrs:
            if len(study.trials) != 1 or study.trials[0].state.name != "WAITING":
                raise ToolFailure(f"study {cell} has {len(study.trials)} trials and no limits yet; start other "
                                  "machines once the first run has printed its limits")
            run_first(cell, study, work, kit, args.signoff, args.project, say)
        bounds = study.user_attrs["limits"]

        # Run the rest in parallel
        remaining = args.trials - len(study.trials)
        if remaining > 0:
            run_workers(cell, str(work), args.storage, args.seed, remaining, args.workers, kit, bounds,
                        args.signoff, args.project)

        # Re-check the best, and choose the first that passes
        study = load_study(cell, work, args.storage, args.seed, 0)
        if not ranked(study.get_trials()):
            say(f"size: no feasible trial in {len(study.trials)}")
            return 1
        chosen, records = choose(cell, study, work, kit, args.candidates, args.recheck_workers, args.project, say,
                                 corners)
        (work / "recheck.json").write_text(json.dumps(records, indent=1) + "\n")
    except (SizesError, ToolFailure) as error:
        say(f"size: {error}")
        return 2
    if chosen is None:
        say(f"size: none of the {len(records)} best feasible trials passes the re-check; nothing written")
        return 1

    # Write the choice, its step figures and the Pareto report
    sizes = sizes_of(cell, chosen.params)
    write_sizes(args.sizes, cell, sizes, f"{run_name}, trial {chosen.number}")
    record = {"cell": cell, "trial": chosen.number, "run": run_name, "figures": chosen.user_attrs["figures"]}
    (work / CHOSEN).write_text(json.dumps(record, indent=1) + "\n")
    written = pareto.write(cell, study, chosen, records, args.reports, run_name, corners)
    say(f"size: chose trial {chosen.number}, {chosen.value:.2f} fJ; wrote {args.sizes} and {', '.join(written)}")
    return 0
