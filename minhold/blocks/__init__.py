from .bandgap import search as bandgap
from .detector import search as detector

# the search module of each block, by the block's name
SEARCHES = {detector.NAME: detector, bandgap.NAME: bandgap}


class BlockError(ValueError):
    pass


def get(name):
    """The search module of a block: its search space, constraints, benches and yield limit."""
    if name not in SEARCHES:
        raise BlockError(f"unknown block {name!r}: the optimiser knows {', '.join(sorted(SEARCHES))}")
    return SEARCHES[name]
