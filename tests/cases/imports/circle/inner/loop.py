"""Loop that writes the report"""

from .. import report


def ranked(trials):
    return sorted(trials)


def run(trials):
    return report.best(trials)
