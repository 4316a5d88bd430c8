import math
import os
import re
import sys
from pathlib import Path

import numpy

from menwil import analysis, conversion, corners, powerup, spice
from menwil import config as configuration
from menwil import sizing as sized
from menwil.sheet import SizingError

CELL = "adc10_ramp"
CONFIG = "configs/adc10.toml"
SIZING = Path(os.environ.get("MENWIL_SIZING", "build/sizing/adc10.json"))
CHANNELS = 8
NODE = "x"
OPTIONS = "method=gear klu"
MAXIMUM_STEP = "0.5n"
TOLERANCE_LSB = 0.01         # parts against the bus INL, at every transition

# Devices with a terminal on x, by role. C_ramp carries the sum of the other three.
ROLES = {
    "dac": re.compile(r"^xdac_(fixed|on\d+)$", re.I),
    "reset": re.compile(r"^xreset$", re.I),
    "input": re.compile(r"^x(buffer_minus|boost_sense)$", re.I),
    "ramp_cap": re.compile(r"^xramp_cap\d+$", re.I),
}
GROUPS = ("dac", "reset", "input")
PORTS = re.compile(r"^(vstart|run|sample|trim\d+|count\d+|cbus\d+|ramp|vbp|vddg|vddd|vss)$", re.I)

DECK = """\
* ramp bow of {cell}, {channels} channels of bus
.include {header}
.include {netlist}
Vddg vddg 0 {high}
Vddd vddd 0 {high}
Vstart vstart 0 {vstart}
{sources}
Xdut {ports} {cell}
Cbus ramp 0 {bus:.6g}
{nodeset}
.option {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {stop:.9g} 0 {maximum}
wrdata bow.dat {saved}
.endc
.end
"""


# NETLIST

def pins(names):
    """Trim bits, count bits and whether the cell has a sample pin, from its port list."""
    unknown = [name for name in names if not PORTS.match(name)]
    if unknown:
        raise analysis.MeasurementError(f"{CELL} has ports this bench does not drive: {' '.join(unknown)}")
    for required in ("vstart", "run", "ramp", "vddg", "vddd", "vss"):
        if required not in [name.lower() for name in names]:
            raise analysis.MeasurementError(f"{CELL} has no {required} pin")
    bits = {}
    for kind in ("trim", "count"):
        indices = sorted(int(name[len(kind):]) for name in names if re.fullmatch(rf"{kind}\d+", name, re.I))
        if not indices or indices != list(range(len(indices))):
            raise analysis.MeasurementError(f"the {kind} pins of {CELL} are not {kind}0 to {kind}N")
        bits[kind] = len(indices)
    return bits["trim"], bits["count"], "sample" in [name.lower() for name in names]


def ammeters(netlist):
    """A copy of the netlist with a zero-volt source in series with every device terminal on x in
    the cell, and the names of those sources by role. Each source reads the current from its
    terminal into x."""
    body = re.search(rf"^(\.subckt\s+{CELL}\b.*?\n)(.*?)(^\.ends\b)", netlist, re.S | re.M | re.I)
    if not body:
        raise analysis.MeasurementError(f"no subcircuit {CELL} in the netlist")
    lines, sources = [], {role: [] for role in ROLES}
    for line in body[2].replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*." or NODE not in [word.lower() for word in words[1:]]:
            lines.append(line)
            continue
        name = words[0]
        if name[0] not in "xX":
            raise analysis.MeasurementError(f"{name}: no rule for a terminal of this element on {NODE}")
        positional = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
        terminals = [index for index in positional[:-1] if words[index].lower() == NODE]
        if not terminals:
            lines.append(line)
            continue
        role = next((role for role, pattern in ROLES.items() if pattern.match(name)), None)
        if role is None:
            raise analysis.MeasurementError(f"{name} has a terminal on {NODE} but no role in the bench")
        for index in terminals:
            net = f"{NODE}_{name[1:].lower()}_{index}"
            words[index] = net
            lines.append(f"V{net} {net} {NODE} dc 0")
            sources[role].append(f"v{net}".lower())
        lines.append(" ".join(words))
    if not any(sources.values()):
        raise analysis.MeasurementError(f"no device of {CELL} has a terminal on {NODE}")
    missing = [role for role, names in sources.items() if not names]
    if missing:
        raise analysis.MeasurementError(f"no {', '.join(missing)} terminal on {NODE} in {CELL}")
    text = netlist[:body.start(2)] + "\n".join(lines) + "\n" + netlist[body.end(2):]
    return text, sources


# DECOMPOSITION

def charge(times, current):
    """Running integral of a current from the first sample, trapezoidal."""
    times, current = numpy.asarray(times, float), numpy.asarray(current, float)
    steps = numpy.diff(times) * (current[1:] + current[:-1]) / 2
    return numpy.concatenate(([0.0], numpy.cumsum(steps)))


def endpoint_inl(levels, width):
    """Deviation of each level from the line through the first and last, in width."""
    last = len(levels) - 1
    return [(level - levels[0] - (levels[-1] - levels[0]) * index / last) / width
            for index, level in enumerate(levels)]


def decompose(times, bus, x, currents, instants, bits):
    """Bus DNL and INL at the instants, and the INL of each of its parts, in the bus's code width:
    x itself and, for each group of currents into x, the charge it pulls through C_ramp. The
    C_ramp terminals' own current gives the same sum and a second check."""
    missing = [role for role in ROLES if role not in currents]
    if missing:
        raise analysis.MeasurementError(f"no current for {', '.join(missing)}")

    def sampled(values):
        return [conversion.value_at(times, values, instant) for instant in instants]

    levels = sampled(bus)
    result = conversion.linearity(levels, bits)
    held = sampled(x)
    pulled = {role: sampled(charge(times, currents[role])) for role in ROLES}

    # C_ramp from its own charge and voltage over the judged span
    voltage = [level - value for level, value in zip(levels, held)]
    capacitance = (pulled["ramp_cap"][-1] - pulled["ramp_cap"][0]) / (voltage[-1] - voltage[0])
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise analysis.MeasurementError(f"C_ramp from its charge and voltage is {capacitance:.4g} F")

    # A current into x takes its charge off C_ramp, so it lowers the bus.
    parts = {"x": endpoint_inl(held, result.width)}
    for role in GROUPS:
        parts[role] = endpoint_inl([-value / capacitance for value in pulled[role]], result.width)
    ramp_cap = endpoint_inl([value / capacitance for value in pulled["ramp_cap"]], result.width)
    total = [sum(values) for values in zip(*parts.values())]
    error = max(abs(inl - part) for inl, part in zip(result.inl, total))
    cap_error = max(abs(inl - moved - part) for inl, moved, part in zip(result.inl, parts["x"], ramp_cap))
    if error > TOLERANCE_LSB or cap_error > TOLERANCE_LSB:
        raise analysis.MeasurementError(
            f"the parts do not add up to the bus INL: {error:.4g} LSB apart for x and the groups, {cap_error:.4g} "
            f"LSB for x and C_ramp, against {TOLERANCE_LSB} LSB")

    span = (instants[0] <= numpy.asarray(times)) & (numpy.asarray(times) <= instants[-1])
    swing = numpy.asarray(x, float)[span]
    figures = {"inl_lsb": abs(conversion.largest(result.inl)), "dnl_lsb": abs(conversion.largest(result.dnl))}
    figures.update({f"{role}_inl_lsb": conversion.largest(values) for role, values in parts.items()})
    figures["ramp_cap_inl_lsb"] = conversion.largest(ramp_cap)
    figures["sum_error_lsb"] = error
    figures["ramp_cap_error_lsb"] = cap_error
    figures["ramp_cap_pf"] = capacitance * 1e12
    figures["x_swing_mv"] = (swing.max() - swing.min()) * 1e3
    for role in ROLES:
        figures[f"{role}_start_na"] = conversion.value_at(times, currents[role], instants[0]) * 1e9
        figures[f"{role}_end_na"] = conversion.value_at(times, currents[role], instants[-1]) * 1e9
    return figures


def read(path, bus, x, probes):
    """Bus, x and the summed current of each role from the bench's waveform file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise analysis.MeasurementError(f"{path}: {error}") from None
    waves = conversion.waveforms(text, [bus, x] + [name for members in probes.values() for name in members])
    currents = {role: numpy.sum([waves[name] for name in members], axis=0) for role, members in probes.items()}
    return waves["time"], waves[bus], waves[x], currents


# BENCH

def sizing(data, corner):
    """Trim code, bus load, cycle budget and comparator delay for a corner of the sizing output."""
    try:
        generator = data["generator"]
        code = generator["trim_codes"][corner]
        bus = generator["buffer"]["bus_f"] * CHANNELS / 16
        budget = data["cycle_budget"]
        delays = data["predictions"]["delay_ns"]
        held = data["corners"][corner]["comparator"]
    except (KeyError, TypeError) as error:
        raise analysis.MeasurementError(f"{SIZING}: no {error} for {corner}") from None
    if isinstance(code, bool) or not isinstance(code, int):
        raise analysis.MeasurementError(f"{SIZING}: the trim code for {corner} is {code!r}, not a whole number")
    # The kit table holds the comparator at a few corners; elsewhere the shortest of their delays
    # stands in, as in the cycle budget, because it puts the first transition highest.
    if corner in delays:
        delay = delays[corner]
    elif not held and delays:
        delay = min(delays.values())
        print(f"bow: no comparator prediction at {corner}; the shortest, {delay:.4g} ns, stands in")
    else:
        raise analysis.MeasurementError(f"{SIZING}: no comparator delay for {corner}")
    for name, value in (("bus load", bus), ("comparator delay", delay)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise analysis.MeasurementError(f"{SIZING}: the {name} for {corner} is {value!r}, not a positive number")
    return code, bus, budget, delay * 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    high = float(os.environ["SIGNOFF_VDD"])
    product = configuration.load(CONFIG)
    try:
        data, corner = sized.at_corner(SIZING, product, corners.from_environment(), folder)
    except (SizingError, corners.CornerError) as error:
        raise analysis.MeasurementError(str(error)) from None
    code, bus, budget, delay = sizing(data, corner)
    timing = conversion.timing(product, budget)

    netlist = netlist_path.read_text()
    names = analysis.ports(netlist, CELL)
    trim_bits, count_bits, has_sample = pins(names)
    if count_bits != product.bits:
        raise analysis.MeasurementError(f"{CELL} has {count_bits} count pins, not {product.bits}")
    text, sources = ammeters(netlist)
    probed = folder / "bow_netlist.spice"
    folder.mkdir(parents=True, exist_ok=True)
    probed.write_text(text)

    phases = [source for source in conversion.phase_sources(timing, high)
              if source.startswith("Vrun ") or (has_sample and source.startswith("Vsample "))]
    counts = [f"Vcount{bit} count{bit} 0 0" for bit in range(count_bits)]
    bus_name, x_name = "v(ramp)", f"v({conversion.probe(text, CELL, NODE)})"
    probes = {role: [f"i(v.xdut.{source})" for source in members] for role, members in sources.items()}
    saved = [bus_name, x_name] + [name for members in probes.values() for name in members]
    values, nets = powerup.levels(folder, "power_up", os.environ["SIGNOFF_HEADER"], netlist_path, "following", high,
                                  product.vstart_v, code, bus)
    deck = DECK.format(cell=CELL, channels=CHANNELS, header=os.environ["SIGNOFF_HEADER"], netlist=probed,
                       high=high, vstart=product.vstart_v,
                       nodeset=powerup.nodeset(values, nets, within=set(analysis.nets(text, CELL, sources=False))),
                       sources="\n".join(conversion.trim_sources(code, trim_bits, high) + counts + phases),
                       ports=" ".join("0" if name.lower() == "vss" else name for name in names), bus=bus,
                       options=OPTIONS, stop=timing.run_fall, maximum=MAXIMUM_STEP, saved=" ".join(saved))
    try:
        spice.run(deck, folder, "bow")
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None

    instants = [timing.count_edge(index) - delay for index in range(1, timing.codes)]
    figures = decompose(*read(folder / "bow.dat", bus_name, x_name, probes), instants, product.bits)
    print(f"trim code {code} of {trim_bits} bits, comparator delay {delay * 1e9:.4g} ns, "
          f"bus load {bus * 1e12:.4g} pF, currents into x")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, configuration.ConfigError, analysis.MeasurementError) as error:
        print(f"bow: {error}", file=sys.stderr)
        sys.exit(1)
