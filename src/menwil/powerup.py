"""Levels that a power-up of the generator leaves on its own nets, written as .nodeset lines, so
that a deck's operating point starts from the circuit's own state."""

import math
import re
from pathlib import Path

from . import analysis, spice

CELL = "adc10_ramp"
DRIVEN = re.compile(r"^(ramp|vbp|cbus\d+)$", re.I)  # ports that the generator drives
# The slow supply ramp of the generator bench's start-up. After a 100 ns ramp and 20 us the
# nodes of the first build's reset state were still moving, and its decks fell back to gmin
# stepping at 30 of the 41 grid points.
RISE = 100e-6              # s, the supply ramp
SETTLE = 20e-6             # s after the supplies are up
# The DAC's gate line carries a few hundred nanoamps into some 160 pF of unit gates, and a deck's
# operating point at the default tolerance (0.1 % of the node's level) left it 0.2 mV off, which
# the line then recovered with a 16 us time constant during the ramp: 0.3 LSB of bow at sf, 0 C,
# 1.71 V, high passives. Started from levels solved this tightly, the deck's own operating point
# stays on them.
RELTOL = 1e-7
# run high in each state of the amplifier
STATES = {"integrating": True, "following": False}

DECK = """\
* power-up of {cell}, {state}
.include {header}
.include {netlist}
Vddg vddg 0 pwl(0 0 {rise:g} {high:g})
Vddd vddd 0 pwl(0 0 {rise:g} {high:g})
{sources}
Xdut {ports} {cell}
Cbus ramp 0 {bus:.4g}
.option klu
.control
set num_threads=1
tran {step:g} {stop:g} 0 {step:g} uic
{measures}
.endc
.end
"""


OPERATING = """\
* operating point of {cell}, {state}, from the end of its power-up
.include {header}
.include {netlist}
Vddg vddg 0 {high:g}
Vddd vddd 0 {high:g}
{sources}
Xdut {ports} {cell}
Cbus ramp 0 {bus:.4g}
{nodeset}
.option reltol={reltol:g}
.control
set num_threads=1
op
{echoes}
.endc
.end
"""


def nets(netlist, cell=CELL):
    """Internal nets of the generator and the ports it drives, each as a deck names it with the
    generator as Xdut."""
    driven = [name for name in analysis.ports(netlist, cell) if DRIVEN.match(name)]
    return [f"xdut.{net}" for net in analysis.nets(netlist, cell)] + driven


def nodeset(values, names, prefix="xdut.", within=None):
    """.nodeset lines from node_0, node_1, ... in the order of names. A generator placed elsewhere
    takes its internal nets under prefix and leaves its ports out. Only the internal nets in
    within are set, where it is given: KLU can't set a net that only voltage sources reach. A net
    without a finite level fails."""
    lines = []
    for index, net in enumerate(names):
        level = values.get(f"node_{index}")
        if level is None or not math.isfinite(level):
            raise analysis.MeasurementError(f"the power-up left no level for {net}")
        if net.startswith("xdut.") and within is not None and net[5:] not in within:
            continue
        if net.startswith("xdut."):
            lines.append(f".nodeset v({prefix}{net[5:]})={level:.6g}")
        elif prefix == "xdut.":
            lines.append(f".nodeset v({net})={level:.6g}")
    if not lines:
        raise analysis.MeasurementError("no nets to start an operating point from")
    return "\n".join(lines)


def held(levels, bus):
    """The .nodeset with the bus at the level a hold source keeps it at; None leaves it as it is."""
    if bus is None:
        return levels
    text, count = re.subn(r"^\.nodeset v\(ramp\)=\S+$", f".nodeset v(ramp)={bus:.6g}", levels, flags=re.M)
    if count != 1:
        raise analysis.MeasurementError("the power-up levels hold no single level of the bus ramp")
    return text


def sources(ports, state, high, vstart, code):
    """Sources of every input port of the generator in a state, the trim pins at a code."""
    run = STATES[state]
    found = []
    for name in ports:
        low = name.lower()
        trim = re.fullmatch(r"trim(\d+)", low)
        if low == "vstart":
            found.append(f"Vstart {name} 0 {vstart:g}")
        elif low == "run":
            found.append(f"Vrun {name} 0 {high if run else 0:g}")
        elif trim:
            found.append(f"V{low} {name} 0 {high if code >> int(trim[1]) & 1 else 0:g}")
        elif re.fullmatch(r"count\d+", low):
            found.append(f"V{low} {name} 0 0")
        elif not (DRIVEN.match(low) or low in ("vddg", "vddd", "vss")):
            raise analysis.MeasurementError(f"{CELL}: no source for its port {name}")
    return found


def measures(names, stop):
    """meas lines of every net's level at stop, as node_0, node_1, ..."""
    return "\n".join(f"meas tran node_{index} find v({net}) at={stop:g}" for index, net in enumerate(names))


def solve(folder, name, header, netlist_path, state, high, vstart, code, bus, ramped):
    """The levels of the generator's nets in a state, solved to a tight tolerance from the levels
    a power-up left (node_0, node_1, ... in the order of nets), and the nets in their order."""
    text = Path(netlist_path).read_text()
    ports, names = analysis.ports(text, CELL), nets(text)
    echoes = "\n".join(f'echo "node_{index} = $&v({net})"' for index, net in enumerate(names))
    deck = OPERATING.format(cell=CELL, state=state, header=header,
                            netlist=Path(netlist_path), high=high,
                            sources="\n".join(sources(ports, state, high, vstart, code)),
                            ports=" ".join("0" if port.lower() == "vss" else port for port in ports), bus=bus,
                            nodeset=nodeset(ramped, names), reltol=RELTOL, echoes=echoes)
    try:
        output = spice.run(deck, folder, name)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None
    return analysis.figures(output, "node_"), names


def levels(folder, name, header, netlist_path, state, high, vstart, code, bus):
    """The levels of the generator's nets in a state, and the nets in their order, for nodeset: a
    power-up at the corner of header, then an operating point from where it ends, solved to a
    tight tolerance."""
    text = Path(netlist_path).read_text()
    ports, names = analysis.ports(text, CELL), nets(text)
    stop = RISE + SETTLE
    deck = DECK.format(cell=CELL, state=state, header=header, netlist=Path(netlist_path),
                       rise=RISE, high=high, sources="\n".join(sources(ports, state, high, vstart, code)),
                       ports=" ".join("0" if port.lower() == "vss" else port for port in ports), bus=bus,
                       step=min(RISE / 20, 10e-9), stop=stop, measures=measures(names, stop))
    try:
        ramped = analysis.figures(spice.run(deck, folder, name), "node_")
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None
    return solve(folder, f"{name}_solved", header, netlist_path, state, high, vstart, code, bus, ramped)
