"""SPICE netlists from the configuration."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(config, template):
    return environment().get_template(template).render(config=config, config_path=config.path.as_posix(),
                                                       **config.front)


def write(config, folder):
    """Writes the front-end netlist and the bench parameters; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in (f"{config.name}_front", f"{config.name}_params"):
        path = folder / f"{name}.spice"
        path.write_text(render(config, f"{name}.spice.j2"))
        paths.append(path)
    return paths
