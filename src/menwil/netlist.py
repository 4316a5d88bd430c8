"""SPICE netlists from the configuration and the sizing output."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(config, template, front, tail_ua):
    return environment().get_template(template).render(config=config, config_path=config.path.as_posix(),
                                                       tail_ua=tail_ua, **front)


def write(config, folder, front, tail_ua):
    """Writes the front-end netlist and the bench parameters; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in (f"{config.name}_front", f"{config.name}_params"):
        path = folder / f"{name}.spice"
        path.write_text(render(config, f"{name}.spice.j2", front, tail_ua))
        paths.append(path)
    return paths
