"""Corners of a run, read from the [[corner]] entries of a sign-off configuration and its includes."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

PASSIVES = ("low", "high")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"

    @property
    def point(self):
        """Process, supply, temperature and passives, which name the same operating point under any name."""
        return self.process, round(self.vdd, 6), round(self.temp, 6), self.passives


def processes(kit="sky130A"):
    """Process corners of the kit's combined model library, without the mismatch sections."""
    try:
        path = spice.library(kit)
    except spice.SpiceError as error:
        raise CornerError(str(error)) from None
    found = re.findall(r"^\.lib\s+(\w+)\s*$", path.read_text(), re.M)
    return tuple(name for name in found if not name.endswith("_mm") and name != "mc")


def _entry(item, source, known):
    if not isinstance(item, dict):
        raise CornerError(f"{source}: a [[corner]] entry is not a table")
    name = item.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{source}: a [[corner]] entry has no name")
    values = {}
    for key in ("vdd", "temp"):
        value = item.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{source}: corner {name} has no numeric {key}")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise CornerError(f"{source}: corner {name} has a supply of {values['vdd']} V")
    process = item.get("process")
    if process not in known:
        raise CornerError(f"{source}: corner {name} asks for process {process!r}, which the kit does not have "
                          f"(it has {', '.join(known)})")
    res, cap = item.get("res"), item.get("cap")
    if res != cap:
        raise CornerError(f"{source}: corner {name} has res {res!r} and cap {cap!r}; the kit moves resistors and "
                          "capacitors together")
    if res is not None and res not in PASSIVES:
        raise CornerError(f"{source}: corner {name} has passives {res!r}, not one of {', '.join(PASSIVES)}")
    return Corner(name, process, values["vdd"], values["temp"], res or "nom")


def entries(path, root, key, seen=frozenset()):
    """(entry, file) of every [[key]] of a configuration and the files it includes, included first."""
    path = Path(path)
    where = path if path.is_absolute() else root / path
    if where.resolve() in seen:
        raise CornerError(f"{path} includes itself")
    seen = seen | {where.resolve()}
    try:
        data = tomllib.loads(where.read_text())
    except OSError as error:
        raise CornerError(f"{path} cannot be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not TOML ({error})") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise CornerError(f"{path}: include is neither a path nor a list of paths")
    found = []
    for item in included:
        found += entries(item, root, key, seen)
    own = data.get(key, [])
    if not isinstance(own, list):
        raise CornerError(f"{path}: {key} is not a list of [[{key}]] entries")
    return found + [(item, str(path)) for item in own]


def read(path, root=None, kit="sky130A"):
    """{name: Corner} of a sign-off configuration, the included files' corners first. Paths in an
    include are taken from the project's root, as signoff takes them."""
    root = Path(root) if root is not None else Path.cwd()
    known = processes(kit)
    corners = {}
    for item, source in entries(path, root, "corner"):
        corner = _entry(item, source, known)
        if corner.name in corners:
            raise CornerError(f"{source}: corner {corner.name} is named twice")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def from_environment(environment=None, kit="sky130A"):
    """The corner that signoff runs a bench at, from the SIGNOFF_ variables it sets."""
    environment = os.environ if environment is None else environment
    item = {"name": environment.get("SIGNOFF_CORNER"), "process": environment.get("SIGNOFF_PROCESS")}
    for key in ("vdd", "temp"):
        text = environment.get(f"SIGNOFF_{key.upper()}")
        try:
            item[key] = float(text)
        except (TypeError, ValueError):
            raise CornerError(f"SIGNOFF_{key.upper()} is {text!r}, not a number") from None
    for key in ("res", "cap"):
        text = environment.get(f"SIGNOFF_{key.upper()}")
        if text not in (None, "", "typ", "typical", "nom"):
            item[key] = text
    return _entry(item, "the bench's environment", processes(kit))


def from_table(table):
    """{name: Corner} of a table of corners by name, each with process, vdd, temp and passives, as
    the kit study and the sizing output record them."""
    try:
        return {name: Corner(name, item["process"], float(item["vdd"]), float(item["temp"]), item["passives"])
                for name, item in table.items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CornerError(f"a table of corners lacks a usable entry ({error})") from None


def same_point(corners, corner):
    """Name of the corner in corners at the same operating point, or None."""
    for name, other in corners.items():
        if other.point == corner.point:
            return name
    return None
