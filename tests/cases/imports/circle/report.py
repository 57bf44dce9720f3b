"""Report that takes its ranking from the loop inside a function"""


def best(trials):
    from .inner.loop import ranked
    return ranked(trials)[0]
