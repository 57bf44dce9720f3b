"""Ranking under both the loop and the report"""


def ranked(trials):
    return sorted(trials)
