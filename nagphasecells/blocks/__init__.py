# ----------------------------------------------------------------------
# __init__.py
# Product cells assembled from the generators
# ----------------------------------------------------------------------

from ..sizes import SizeError
from . import converter, cross_quad_pair, phase_interpolator, resistor_pair, weight_dac

BLOCKS = [weight_dac, cross_quad_pair, resistor_pair, converter, phase_interpolator]


def cells(sizes=None):
    """The cells that a build writes, with the block module that owns the views of each.

    With a size table, only the cells that it lists, in the order of BLOCKS.
    """
    every = [(cell, block) for block in BLOCKS for cell in block.CELLS]
    if sizes is None:
        return every
    listed = sizes.get("cells")
    if not isinstance(listed, list) or not listed or not all(isinstance(cell, str) for cell in listed):
        raise SizeError("the size table needs cells = [...], the cells that its kit builds")
    unknown = sorted(set(listed) - {cell for cell, _ in every})
    if unknown:
        raise SizeError(f"the size table lists cells that no block draws: {', '.join(unknown)}")
    return [(cell, block) for cell, block in every if cell in listed]
