"""Feasible trials of a sizing study"""


def feasible(trial):
    values = trial.constraints
    return trial.state.name == "COMPLETE" and bool(values) and all(value <= 0 for value in values.values())


def ranked(trials):
    """Feasible trials, least energy first, then by trial number"""
    return sorted((trial for trial in trials if feasible(trial)), key=lambda trial: (trial.value, trial.number))
