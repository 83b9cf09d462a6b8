# ============================================================================
# netlist.py : SPICE subcircuits rendered from the generators' templates
# ============================================================================

import os
import tempfile

import jinja2

from mekal import tech

TEMPLATES = os.path.join(os.path.dirname(__file__), "templates")

environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=False,
)


def number(value):
    """A length in um as SPICE text, on the grid, without trailing zeros."""
    return f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")


environment.filters["um"] = number


def render(kind, record, **extra):
    template = environment.get_template(f"{kind}.spice.j2")
    return template.render(record=record, **extra)


def write_text(path, text):
    """Write a file through a temporary file in the same folder."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".tmp", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
