# ----------------------------------------------------------------------
# netlist.py
# Schematic netlists rendered from the kit templates
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATE_FOLDER = Path(__file__).resolve().parent.parent / "templates"


class NetlistError(Exception):
    pass


def render(kit, template_name, **values):
    folder = TEMPLATE_FOLDER / kit.name
    if not (folder / template_name).is_file():
        raise NetlistError(f"kit '{kit.name}' has no template {template_name} in {folder}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template_name).render(**values)

