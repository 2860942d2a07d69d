from pathlib import Path

import jinja2

from nonfire import ROOT, measure, sizes as sizes_module

TEMPLATES = ROOT / "templates"


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    # the decks' start check and the reading share one limit
    env.globals["rail_limit"] = measure.RAIL_LIMIT
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)


def sizes_for(block, sizes_path=None):
    return sizes_module.load(sizes_path or ROOT / "designs" / f"{block}.sizes.toml")


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".part")
    temporary.write_text(text)
    temporary.replace(path)


def cell_netlist(sizes):
    return render(f"cells/{sizes['block']}.spice.j2", **sizes)


def render_cell(sizes, folder, source=None):
    """Write the cell of a sizes table to folder/NAME.spice, leaving cells/ alone; returns its path."""
    values = dict(sizes, generator="nonfire.render.render_cell")
    if source is not None:
        values["source"] = source
    path = Path(folder) / f"{sizes['block']}.spice"
    write(path, render(f"cells/{sizes['block']}.spice.j2", **values))
    return path
