# ----------------------------------------------------------------------
# __init__.py
# Layout generators on klayout.db
# ----------------------------------------------------------------------

from .drawing import Drawing, DrawingError, cut_array
from .mos import draw_mos
from .rings import draw_ring, draw_substrate_ring
from .mirror_array import draw_mirror_array, MirrorArrayError

__all__ = ["Drawing", "DrawingError", "cut_array", "draw_mos", "draw_ring", "draw_substrate_ring",
           "draw_mirror_array", "MirrorArrayError"]
