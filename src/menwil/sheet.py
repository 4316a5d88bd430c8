"""A sizing sheet: each prediction with its equation, the values put in, and the result."""

import math
from dataclasses import dataclass, field

import sympy

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
SI_UNITS = ("V", "A", "F", "s", "Hz", "Ohm", "W", "V^2/Hz", "A/V", "S")


class SizingError(ValueError):
    """A configuration the equations can't serve; the message says which figure and why."""


def quantity(value, unit=""):
    if unit in SI_UNITS and value != 0 and math.isfinite(value):
        for scale, prefix in PREFIXES:
            if abs(value) >= scale * 0.9995:
                return f"{value / scale:.4g} {prefix}{unit}"
        return f"{value:.4g} {unit}"
    return f"{value:.4g} {unit}".rstrip()


@dataclass
class Entry:
    section: str
    key: str
    title: str
    equation: str
    inputs: list
    value: float
    unit: str
    corner: str = ""


@dataclass
class Sheet:
    entries: list = field(default_factory=list)

    def evaluate(self, section, key, title, symbol, expression, unit, inputs, corner=""):
        """Puts inputs (name: (value, unit)) into a sympy expression and records the result."""
        names = {item.name for item in expression.free_symbols}
        missing = names - set(inputs)
        if missing:
            raise SizingError(f"{key}: no value for {', '.join(sorted(missing))}")
        values = {sympy.Symbol(name): inputs[name][0] for name in names}
        try:
            value = float(expression.subs(values).evalf())
        except TypeError:
            value = math.nan
        if not math.isfinite(value):
            raise SizingError(f"{key}{' at ' + corner if corner else ''}: {symbol} is not finite")
        used = [(name, *inputs[name]) for name in sorted(names)]
        self.entries.append(Entry(section, key, title, f"{symbol} = {sympy.sstr(expression)}", used, value,
                                  unit, corner))
        return value

    def record(self, section, key, title, value, unit, how, corner=""):
        """A result found by a search or a rule rather than a closed form."""
        if not math.isfinite(value):
            raise SizingError(f"{key}: not finite")
        self.entries.append(Entry(section, key, title, how, [], value, unit, corner))
        return value

    def note(self, section, key, title, text, corner=""):
        """A finding with no figure, such as a requirement the equations can't meet."""
        self.entries.append(Entry(section, key, title, text, [], None, "", corner))

    def notes(self):
        return [f"{item.title}{' at ' + item.corner if item.corner else ''}: {item.equation}"
                for item in self.entries if item.value is None]

    def value(self, key, corner=""):
        for item in self.entries:
            if item.key == key and item.corner == corner and item.value is not None:
                return item.value
        raise KeyError(f"{key} {corner}".strip())

    def text(self):
        """Sections in the order first met; an equation evaluated at several corners is printed once."""
        sections = {}
        for item in self.entries:
            sections.setdefault(item.section, []).append(item)
        lines = []
        for section, items in sections.items():
            lines += ["", section.upper()]
            previous = None
            for item in items:
                if (item.key, item.equation) != previous:
                    lines.append(item.title)
                    lines.append(f"    {item.equation}")
                    previous = (item.key, item.equation)
                where = f"{item.corner}: " if item.corner else ""
                if item.value is None:
                    continue
                used = ", ".join(f"{name} = {quantity(value, unit)}" for name, value, unit in item.inputs)
                lines.append(f"    {where}{quantity(item.value, item.unit)}" + (f"    with {used}" if used else ""))
        return "\n".join(lines).lstrip("\n") + "\n"

    def table(self):
        return {(f"{item.key}@{item.corner}" if item.corner else item.key): {"value": item.value, "unit": item.unit}
                for item in self.entries if item.value is not None}
