# ----------------------------------------------------------------------
# __init__.py
# Noise and mismatch rules and the sizes drawn from them
# ----------------------------------------------------------------------


class SizingError(Exception):
    """An input or result that the sizing rules cannot use."""
