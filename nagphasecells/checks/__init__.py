# ----------------------------------------------------------------------
# __init__.py
# Own layout checks that the sign-off command does not make
# ----------------------------------------------------------------------


class CheckError(Exception):
    """A check that cannot run, which always counts as a failure."""
