"""Report that takes its ranking from below"""

from .ranking import ranked


def best(trials):
    return ranked(trials)[0]
