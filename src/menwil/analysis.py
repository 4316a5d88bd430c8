"""Measurements on bench output: figure parsing, trip-curve INL and device headroom."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MeasurementError(ValueError):
    pass


def figures(text, prefix=""):
    """Every 'name = number' line whose name starts with prefix. An empty, multi-word or garbled
    value fails, as does a name given twice; ngspice echoes an empty value after a measure that
    failed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not match[1].startswith(prefix):
            continue
        name, value = match[1], match[2].strip()
        if not NUMBER.match(value):
            raise MeasurementError(f"{name}: {value!r} is not a number")
        if name in found:
            raise MeasurementError(f"{name} is given twice")
        number = float(value)
        if not math.isfinite(number):
            raise MeasurementError(f"{name}: {number} is not finite")
        found[name] = number
    return found


def indexed(values, pattern):
    """Values named by pattern (with {} for 0, 1, ...) in index order; a gap fails."""
    series = []
    while pattern.format(len(series)) in values:
        series.append(values[pattern.format(len(series))])
    extra = [name for name in values if re.fullmatch(re.escape(pattern).replace(r"\{\}", r"\d+"), name)]
    if len(extra) != len(series):
        raise MeasurementError(f"{pattern}: indices are not 0 to {len(extra) - 1} without gaps")
    return series


def endpoint_inl(errors):
    """Largest deviation of a curve from the line through its end points."""
    if len(errors) < 3:
        raise MeasurementError(f"an INL needs at least 3 points, not {len(errors)}")
    if not all(math.isfinite(error) for error in errors):
        raise MeasurementError("an INL point is not finite")
    last = len(errors) - 1
    return max(abs(error - (errors[0] + (errors[-1] - errors[0]) * index / last))
               for index, error in enumerate(errors))


# SUBCIRCUITS

def ports(netlist, cell):
    """The port names of a subcircuit, continuation lines included, parameters left out."""
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist, re.M | re.I)
    if not header:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return [name for name in header[1].replace("\n+", " ").split() if "=" not in name]


def nets(netlist, cell, sources=True):
    """Internal nets of a subcircuit in the order they first appear, its ports left out. An X line's
    nets run up to its subcircuit name, a voltage-controlled source has four and any other
    element two. Without sources, a net that only voltage sources reach is left out."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    outside = {name.lower() for name in ports(netlist, cell)} | {"0"}
    found = {}
    for line in body[1].replace("\n+", " ").splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if not sources and kind in "veh":
            continue
        if kind == "x":
            terminals = words[1:-1]
        elif kind in "eg":
            terminals = words[1:5]
        elif kind in "rclvifh":
            terminals = words[1:3]
        else:
            raise MeasurementError(f"subcircuit {cell}: no rule for the nets of {words[0]}")
        for net in terminals:
            if net.lower() not in outside:
                found.setdefault(net.lower(), net)
    return list(found.values())


# DEVICE HEADROOM

DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\b(.*)$", re.I)


def transistors(netlist, cell):
    """MOS devices of one subcircuit: name, drain, gate, source, bulk and model."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    lines = body[1].replace("\n+", " ").splitlines()
    devices = [match.groups()[:6] for match in map(DEVICE.match, lines) if match]
    if not devices:
        raise MeasurementError(f"subcircuit {cell} has no MOS devices")
    return devices


def amplifier_devices(devices, nets, supplies):
    """Devices whose drain and source both lie on the amplifier's nets, not only on supplies. Every
    amplifier net must be a drain or source of one of them, so a lost net label fails here instead
    of leaving its devices out."""
    chosen = []
    for name, drain, gate, source, bulk, model in devices:
        ends = {drain.lower(), source.lower()}
        if ends <= set(nets) | set(supplies) and not ends <= set(supplies):
            chosen.append((name, drain, gate, source, bulk, model))
    found = {end.lower() for device in chosen for end in (device[1], device[3])}
    missing = [net for net in nets if net not in found]
    if missing:
        raise MeasurementError(f"no amplifier device has its drain or source on {', '.join(missing)}")
    return chosen


def least_margin(margins):
    """The device with the least V_DS - V_DSsat, from (name, vds, vdsat) with signs as simulated."""
    if not margins:
        raise MeasurementError("no device margins to judge")
    worst = None
    for name, vds, vdsat in margins:
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasurementError(f"{name}: margin is not finite")
        margin = abs(vds) - abs(vdsat)
        if worst is None or margin < worst[1]:
            worst = (name, margin)
    return worst
