# ----------------------------------------------------------------------
# __init__.py
# Own layout checks that the sign-off command does not make
# ----------------------------------------------------------------------


class CheckError(Exception):
    """A check that cannot run, which always counts as a failure."""


def checked_kit(kit_name):
    """The kit table, with an unknown kit as a check that cannot run."""
    from ..kits import KitError, load_kit
    try:
        return load_kit(kit_name)
    except KitError as error:
        raise CheckError(str(error)) from error


def built_gds(build_folder):
    """Every GDS of a build folder; a missing or empty folder is a check that cannot run."""
    from pathlib import Path
    build_folder = Path(build_folder)
    if not build_folder.is_dir():
        raise CheckError(f"no build folder {build_folder}")
    paths = sorted(build_folder.glob("*.gds"))
    if not paths:
        raise CheckError(f"no GDS in {build_folder}")
    return paths
