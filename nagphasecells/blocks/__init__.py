# ----------------------------------------------------------------------
# __init__.py
# Product cells assembled from the generators
# ----------------------------------------------------------------------

from . import cross_quad_pair, weight_dac

BLOCKS = [weight_dac, cross_quad_pair]


def cells():
    """Every cell that a build writes, with the block module that owns its views."""
    return [(cell, block) for block in BLOCKS for cell in block.CELLS]
