"""SPICE netlists from the configuration and the sizing output."""

import math
from pathlib import Path

import jinja2

from . import generator
from .config import ConfigError
from .sheet import SizingError

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(config, template, front, tail_ua, **values):
    return environment().get_template(template).render(config=config, config_path=config.path.as_posix(),
                                                       tail_ua=tail_ua, **values, **front)


def sized_slope(sized):
    """The ramp slope of the cycle budget, V/s, which the channel benches drive."""
    try:
        slope = sized["cycle_budget"]["slope_v_per_s"]
    except (KeyError, TypeError):
        raise SizingError("the sizing output has no ramp slope (cycle_budget.slope_v_per_s)") from None
    if isinstance(slope, bool) or not isinstance(slope, (int, float)) or not math.isfinite(slope) or slope <= 0:
        raise SizingError(f"the ramp slope of the sizing output must be a positive number of V/s, not {slope!r}")
    return float(slope)


def write(config, folder, front, tail_ua, slope):
    """Writes the front-end netlist and the bench parameters; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in (f"{config.name}_front", f"{config.name}_params"):
        path = folder / f"{name}.spice"
        path.write_text(render(config, f"{name}.spice.j2", front, tail_ua, slope=slope))
        paths.append(path)
    return paths


def ramp(config, sized):
    """The generator netlist; sized is the whole sizing output."""
    return environment().get_template(f"{config.name}_ramp.spice.j2").render(
        config=config, config_path=config.path.as_posix(), **generator.devices(config, sized))


def array(config, count):
    """The netlist of an array of count channels, one of the configuration's channel counts."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ConfigError("converter.channels", f"an array needs a whole number of channels above 0, not {count!r}")
    if count not in config.channels:
        listed = ", ".join(str(listed) for listed in config.channels)
        raise ConfigError("converter.channels", f"no array of {count} channels; the configuration lists {listed}")
    return environment().get_template(f"{config.name}_array.spice.j2").render(
        config=config, config_path=config.path.as_posix(), count=count,
        trim_bits=int(config.generator["trim_bits"]))


def write_all(config, folder, front, tail_ua, sized):
    """Writes every netlist of the product, the front end first and the arrays last; returns their paths."""
    folder = Path(folder)
    paths = write(config, folder, front, tail_ua, sized_slope(sized))
    texts = {f"{config.name}_{cell}": render(config, f"{config.name}_{cell}.spice.j2", front, tail_ua)
             for cell in ("channel", "dummy")}
    texts[f"{config.name}_ramp"] = ramp(config, sized)
    texts |= {f"{config.name}_array{count}": array(config, count) for count in config.channels}
    for name, text in texts.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return paths
