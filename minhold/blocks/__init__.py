from .bandgap import search as bandgap
from .detector import search as detector

# the search module of each block, by the block's name
SEARCHES = {detector.NAME: detector, bandgap.NAME: bandgap}


class BlockError(ValueError):
    pass


def get(name):
    """The package module of a block that the runner, the datasheet and the optimiser take it by."""
    if name not in SEARCHES:
        raise BlockError(f"unknown block {name!r}: minhold knows {', '.join(sorted(SEARCHES))}")
    return SEARCHES[name]
