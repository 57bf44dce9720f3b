"""Pareto report and plot of a sizing run"""

import subprocess
from collections import Counter
from pathlib import Path

from .trials import ranked

AXES = (("d_to_q", "setup + clock-to-Q (ps)"), ("area", "area (um2)"))


def run_name(args):
    """The command of a run and the commit it ran on"""
    words = ["lullclock size", args.cell, f"--trials {args.trials}", f"--workers {args.workers}",
             f"--seed {args.seed}"]
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=args.project,
                              capture_output=True, text=True)
        commit = done.stdout.strip() if done.returncode == 0 else ""
    except OSError:
        commit = ""
    where = f"commit {commit}" if commit else "a tree outside git"
    return f"`{' '.join(words)}` on {where}"


def front(points):
    """Indices of the points that no other point beats in both coordinates, least first coordinate first"""
    order = sorted(range(len(points)), key=lambda index: (points[index][0], points[index][1], index))
    kept, least = [], None
    for index in order:
        if least is None or points[index][1] < least:
            kept.append(index)
            least = points[index][1]
    return kept


def feasible_trials(study):
    return ranked(study.get_trials(deepcopy=False))


def plot(trials, chosen, first, reference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(10, 4))
    for panel, (key, label) in zip(panels, AXES):
        points = [(trial.user_attrs["figures"][key], trial.value) for trial in trials]
        panel.scatter([x for x, _ in points], [y for _, y in points], s=10, color="0.6", label="feasible trial")
        line = sorted(points[index] for index in front(points))
        panel.plot([x for x, _ in line], [y for _, y in line], color="tab:blue", label="Pareto front")
        for trial, marker, name in ((first, "s", "trial 0"), (chosen, "*", f"chosen, trial {chosen.number}")):
            figures = trial.user_attrs["figures"]
            panel.scatter([figures[key]], [trial.value], marker=marker, s=90, label=name, zorder=3)
        if key in reference:
            panel.scatter([reference[key]], [reference["energy_50"]], marker="x", s=70, color="k",
                          label="sky130_fd_sc_hd__dfxtp_1")
        panel.set_xlabel(label)
        panel.set_ylabel("energy_50 (fJ per cycle)")
        panel.grid(alpha=0.3)
    panels[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def figure_row(name, figures, value=None):
    energy = figures["energy_50"] if value is None else value
    area = f"{figures['area']:.2f}" if "area" in figures else ""
    return (f"| {name} | {energy:.2f} | {figures['energy_0']:.2f} | {figures['energy_100']:.2f} | "
            f"{figures['d_to_q']:.1f} | {figures['skew_tolerance']:.1f} | {area} |")


def corner_list(corners):
    return ", ".join(f"{corner.process} {corner.vdd:.2f} V {corner.temperature:g} C" for corner in corners)


# Re-check figures of the chosen trial, by bench
RECHECK_COLUMNS = (("counter", "errors", "counter errors", "{:g}"), ("margin", "sb_rb_min", "precharge", "{:.3f}"),
                   ("margin", "first_clk_q_ratio", "first capture", "{:.3f}"), ("margin", "q_droop", "droop", "{:.4f}"),
                   ("glitch", "q_excursion", "glitch", "{:.3f}"), ("setup", "setup_fall", "setup fall (ps)", "{:.1f}"),
                   ("setup", "setup_rise", "setup rise (ps)", "{:.1f}"), ("setup", "hold_fall", "hold fall (ps)", "{:.1f}"))


def chosen_table(records, chosen):
    """Rows of the chosen trial's re-check, a corner each"""
    record = next(record for record in records if record["trial"] == chosen.number)
    by_corner = {}
    for result in record["results"]:
        by_corner.setdefault(result["corner"], {})[result["bench"]] = result["figures"]
    lines = ["", f"Re-check of trial {chosen.number}, margins and glitch as shares of VDD:", "",
             "| corner | " + " | ".join(column[2] for column in RECHECK_COLUMNS) + " |",
             "| --- |" + " --- |" * len(RECHECK_COLUMNS)]
    for corner, benches in by_corner.items():
        cells = []
        for bench, name, _, form in RECHECK_COLUMNS:
            found = benches.get(bench, {}).get(name)
            cells.append(form.format(found) if found is not None else "")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def write(cell, study, chosen, records, folder, run, corners):
    """Write reports/pareto_SHORT.md and its PNG; return their paths"""
    short = cell.rsplit("__", 1)[-1]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trials = feasible_trials(study)
    first = study.trials[0]
    reference = study.user_attrs["reference"]
    limits = study.user_attrs["limits"]
    png = folder / f"pareto_{short}.png"
    plot(trials, chosen, first, reference, png)

    everything = study.get_trials(deepcopy=False)
    stages = Counter(trial.user_attrs.get("stage", "crash") for trial in everything if trial.state.name == "FAIL")
    slow = sum(1 for trial in everything if trial.state.name == "COMPLETE" and trial not in trials)
    lines = [
        f"# Pareto report of {cell}",
        "",
        f"This report was written by {run}. Each trial drew the candidate's layout, extracted it with "
        "`signoff extract` and ran the step bench on the extracted netlist at tt, 1.80 V, 25 C. "
        "The loop minimises energy_50, the energy per cycle at 50% data activity.",
        "",
        "## Limits",
        "",
        f"A trial is feasible when its setup plus clock-to-Q is at most {limits['d_to_q']:.1f} ps, the larger "
        "of sky130_fd_sc_hd__dfxtp_1's and trial 0's, and its skew tolerance, the smaller clock-to-Q less "
        f"the larger hold, is at least {limits['skew_tolerance']:.1f} ps, the smaller of 100 ps and trial 0's.",
        "",
        "| trials | feasible | over a limit | failed |",
        "| --- | --- | --- | --- |",
        f"| {len(everything)} | {len(trials)} | {slow} | {sum(stages.values())} |",
        "",
    ]
    if stages:
        lines += ["| failed at | trials |", "| --- | --- |"]
        lines += [f"| {stage} | {count} |" for stage, count in sorted(stages.items())]
        lines.append("")
    lines += [
        "## Choice",
        "",
        "Energies are in fJ per cycle, times in ps and areas in um2.",
        "",
        "| design | energy_50 | energy_0 | energy_100 | setup + clk_q | skew tolerance | area |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        figure_row("sky130_fd_sc_hd__dfxtp_1", reference),
        figure_row("trial 0, the widths before this run", first.user_attrs["figures"], first.value),
        figure_row(f"trial {chosen.number}, chosen", chosen.user_attrs["figures"], chosen.value),
        "",
        f"![energy_50 against setup plus clock-to-Q and against area]({png.name})",
        "",
        "## Re-check",
        "",
        "The best feasible trials were re-checked in turn, least energy first, on their extracted netlists "
        f"at {corner_list(corners)}. At each corner the counter, margin and glitch decks were judged by the "
        "specification's rows, and the setup and hold searches of the step bench had to resolve. The first "
        "trial that passed everywhere was chosen.",
        "",
        "| trial | result | first failure |",
        "| --- | --- | --- |",
    ]
    for record in records:
        failed = [result for result in record["results"] if result["failures"]]
        text = f"{failed[0]['corner']} {failed[0]['bench']}: {failed[0]['failures'][0][:200]}" if failed else ""
        lines.append(f"| {record['trial']} | {'fail' if failed else 'pass'} | {text} |")
    lines += chosen_table(records, chosen)
    lines += ["", "## Pareto fronts", ""]
    for key, label in AXES:
        points = [(trial.user_attrs["figures"][key], trial.value) for trial in trials]
        lines += [f"energy_50 against {label}:", "", f"| trial | {label} | energy_50 |", "| --- | --- | --- |"]
        lines += [f"| {trials[index].number} | {points[index][0]:.2f} | {points[index][1]:.2f} |"
                  for index in front(points)]
        lines.append("")
    path = folder / f"pareto_{short}.md"
    path.write_text("\n".join(lines))
    return [str(path), str(png)]
