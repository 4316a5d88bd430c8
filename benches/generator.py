import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from menwil import analysis, powerup, spice
from menwil import config as configuration
from menwil.generator import BOOST, BOOST_LIMIT_UA

CELL = "adc10_ramp"
SIZING = Path("build/sizing/adc10.json")
CONFIG = "configs/adc10.toml"
CHANNELS = (8, 16)
SUPPLY_RAMPS = {"fast": 100e-9, "slow": 100e-6}
FREQUENCIES = "dec 40 1 10g"
# While run is high the only DC path at x is the DAC's output resistance, so the loop through
# C_ramp has its gain below a few hundred hertz; the sweep starts above.
AMPLIFIER_FREQUENCIES = "dec 40 1k 10g"

# Devices judged for headroom, by role: the DAC units that sink from x, and the amplifier
# devices that carry current while run is high.
SOURCE = re.compile(r"^xdac_(fixed|bit\d+)$", re.I)
AMPLIFIER = re.compile(r"^xbuffer_(tail|tail_ptat|minus|plus|diode|mirror|sink|source|source_ptat)$", re.I)
AMPLIFIER_DEVICES = 9
BOOST_TAIL = "xbuffer_boost.msky130_fd_pr__pfet_01v8_lvt"
# The boost mirror and its sense leak at the hot corners, up to 0.49 uA (4 % of the boost's full
# current, about 17 % of the tail) at fs, 100 C, 1.89 V, high passives in make pvt on commit
# b1099f9. The leak is the same in every state, so a linear deck is judged against the boost's
# own full current.
BOOST_FULL = BOOST * BOOST_LIMIT_UA * 1e-6
BOOST_OFF = 0.1              # most of its full current the slew boost may carry in a linear deck

COMMON = """\
.include {header}
.include {netlist}
Vddg vddg 0 {supply}
Vddd vddd 0 {supply}
Vstart vstart 0 {vstart}
Vrun run 0 {run}
{trim}
Xdut vstart run {trim_pins} {count_pins} {bus_pins} ramp vbp vddg vddd 0 {cell}
Cbus ramp 0 {bus}
"""

START = """\
* reference start-up, supply ramped from 0 V in {rise:g} s
{common}
.option klu
.control
set num_threads=1
tran {step:g} {stop:g} 0 {step:g} uic
meas tran resistor_v find v(xdut.r) at={stop:g}
meas tran startup_v find v(xdut.su) at={stop:g}
meas tran ptat_resistor_v find v(xdut.rq) at={stop:g}
meas tran ptat_startup_v find v(xdut.sq) at={stop:g}
{nodes}
.endc
.end
"""

OPERATING = """\
* reference at its operating point
{common}
.control
set num_threads=1
op
echo "op_resistor_v = $&v(xdut.r)"
echo "op_ptat_resistor_v = $&v(xdut.rq)"
echo "op_ptat_a = $&@m.xdut.xptat_diode.msky130_fd_pr__pfet_01v8_lvt[id]"
.endc
.end
"""

LOOP = """\
* {name} loop broken at a gate
{common}
{extra}
{nodeset}
.control
set num_threads=1
op
echo "boost_a = $&@m.xdut.{boost_tail}[id]"
echo "tail_a = $&@m.xdut.xbuffer_tail.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "tail_ptat_a = $&@m.xdut.xbuffer_tail_ptat.msky130_fd_pr__pfet_01v8_lvt[id]"
ac {frequencies}
let ratio = v({returned}) / v({injected})
wrdata {data} real(ratio) imag(ratio)
.endc
.end
"""

HEADROOM = """\
* headroom {state}
{common}
{hold}
{nodeset}
.control
set num_threads=1
op
echo "boost_a = $&@m.xdut.{boost_tail}[id]"
echo "tail_a = $&@m.xdut.xbuffer_tail.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "tail_ptat_a = $&@m.xdut.xbuffer_tail_ptat.msky130_fd_pr__pfet_01v8_lvt[id]"
{measures}
.endc
.end
"""


def sizing():
    try:
        data = json.loads(SIZING.read_text())
        return data["generator"], data["cycle_budget"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise analysis.MeasurementError(f"{SIZING}: {error}") from None


def run(name, text, folder):
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None


def finite(values, what):
    """The values as a list; none at all, or one that is not finite, fails."""
    values = list(values)
    if not values:
        raise analysis.MeasurementError(f"no {what} to judge")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise analysis.MeasurementError(f"{what}: value {index + 1} of {len(values)} is {value}")
    return values


# STATES OF THE AMPLIFIER
# run low is the follower of the reset, the sample phase and the hold; the slew boost is off in
# both states once the loop has settled.


def common(netlist_path, names, generator, config, bus, supply="{vdd}", state="following"):
    trim_pins = [name for name in names if re.fullmatch(r"trim\d+", name, re.I)]
    count_pins = [name for name in names if re.fullmatch(r"count\d+", name, re.I)]
    bus_pins = [name for name in names if re.fullmatch(r"cbus\d+", name, re.I)]
    code = generator["trim_default_code"]
    trim = "\n".join(f"Vtrim{index} trim{index} 0 {{{{vdd}}}}" if code >> index & 1 else f"Vtrim{index} trim{index} 0 0"
                     for index in range(len(trim_pins)))
    for index in range(len(count_pins)):
        trim += f"\nVcount{index} count{index} 0 0"
    run_high = powerup.STATES[state]
    return COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path, supply=supply,
                         vstart=config["vstart_v"], run="{vdd}" if run_high else "0",
                         trim=trim.replace("{{", "{").replace("}}", "}"),
                         trim_pins=" ".join(f"trim{index}" for index in range(len(trim_pins))),
                         count_pins=" ".join(f"count{index}" for index in range(len(count_pins))),
                         bus_pins=" ".join(f"cbus{index}" for index in range(len(bus_pins))),
                         cell=CELL, bus=f"{bus:.4g}")


# START-UP

LOOPS = {"reference": ("resistor_v", "startup_v"), "PTAT loop": ("ptat_resistor_v", "ptat_startup_v")}


def operating_point(resistor, loop="reference"):
    """V_R of a running loop; none, or none above 0 V, fails."""
    if resistor is None or not math.isfinite(resistor) or resistor <= 0:
        raise analysis.MeasurementError(f"the {loop} has no operating point (V_R = {resistor})")
    return resistor


def start_up_figures(operating, ramps):
    """Largest error of V_R in % against its operating point, and the largest start-up gate
    voltage in mV, over the loops, from (V_R, gate voltage) of each loop at the end of each
    supply ramp; operating and every ramp hold a value for each loop by name."""
    errors, gates = [], []
    for loop, level in operating.items():
        level = operating_point(level, loop)
        for ramp in ramps:
            if loop not in ramp:
                raise analysis.MeasurementError(f"a supply ramp has no level of the {loop}")
            resistor, gate = ramp[loop]
            errors.append(abs(resistor / level - 1) * 100)
            gates.append(gate * 1e3)
    return max(finite(errors, "start-up errors")), max(finite(gates, "start-up gate voltages"))


def start_up(folder, netlist_path, names, generator, config, bus):
    """Largest error of the reference after a supply ramp from 0 V, the start-up gate voltage, and
    the levels that the slow ramp leaves, as a .nodeset for the other decks by the amplifier's
    state. The reference's own operating point runs without it, so the transients are compared
    with an independent solution."""
    text = OPERATING.format(common=common(netlist_path, names, generator, config, bus))
    found = analysis.figures(run("operating", text, folder))
    operating = {"reference": operating_point(found.get("op_resistor_v")),
                 "PTAT loop": operating_point(found.get("op_ptat_resistor_v"), "PTAT loop")}
    current = found.get("op_ptat_a")
    predicted = generator["ptat_ua_by_corner"].get(os.environ["SIGNOFF_CORNER"])
    if current is None or predicted is None:
        raise analysis.MeasurementError("no PTAT loop current, or no prediction of it at this corner")
    print(f"PTAT loop current {abs(current) * 1e6:.4g} uA, {predicted:.4g} uA predicted")
    nets = powerup.nets(netlist_path.read_text())
    header, high = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])
    ramps, levels = [], None
    for label, rise in SUPPLY_RAMPS.items():
        supply = f"pwl(0 0 {rise:g} {{vdd}})"
        stop = rise + 20e-6
        nodes = powerup.measures(nets, stop) if label == "slow" else ""
        text = START.format(rise=rise, step=min(rise / 20, 10e-9), stop=stop, nodes=nodes,
                            common=common(netlist_path, names, generator, config, bus, supply))
        values = analysis.figures(run(f"start_{label}", text, folder))
        if label == "slow":
            levels = powerup.nodeset(*powerup.solve(folder, "start_solved", header, netlist_path, "following", high,
                                                    config["vstart_v"], generator["trim_default_code"], bus, values))
        ramp = {}
        for loop, (resistor, gate) in LOOPS.items():
            for name in (resistor, gate):
                if name not in values:
                    raise analysis.MeasurementError(f"start-up ({label}): {name} was not measured")
            ramp[loop] = (values[resistor], values[gate])
            print(f"start-up {label}, {loop}: V_R {values[resistor]:.5g} V against {operating[loop]:.5g} V "
                  f"at the operating point, start-up gate {values[gate] * 1e3:.3g} mV")
        ramps.append(ramp)
    if levels is None:
        raise analysis.MeasurementError("no slow start-up to start the operating points from")
    states = {"following": levels, "integrating": levels}
    return (*start_up_figures(operating, ramps), states)


# LOOPS

def broken(netlist, device, gate, injected):
    """A copy of the netlist with one device's gate moved to a new net, fed from the old one by
    an AC source in series."""
    pattern = re.compile(rf"^(X{device}\s+\S+\s+){gate}(\s)", re.M | re.I)
    text, count = pattern.subn(rf"\g<1>{injected}\2", netlist)
    if count != 1:
        raise analysis.MeasurementError(f"no single device X{device} with its gate on {gate}")
    return re.sub(rf"^(\.ends\s+{CELL})", f"Vloop_{device} {injected} {gate} dc 0 ac 1\n\\1", text,
                  count=1, flags=re.M | re.I)


def response(path):
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise analysis.MeasurementError(f"{path}: {error}") from None
    if data.shape[1] < 4 or len(data) < 10:
        raise analysis.MeasurementError(f"{path}: no AC response")
    rows = numpy.nonzero(~numpy.isfinite(data).all(axis=1))[0]
    if len(rows):
        raise analysis.MeasurementError(f"{path}: row {rows[0] + 1} ({data[rows[0], 0]:.4g} Hz) "
                                        f"is not finite: {' '.join(f'{value:g}' for value in data[rows[0]])}")
    if not (numpy.diff(data[:, 0]) > 0).all():
        raise analysis.MeasurementError(f"{path}: the frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def reference_loop_margin(ratio):
    """Margin in dB by which the largest |T| of the reference's positive-feedback loop stays below
    one; a loop with no gain at all was never closed, and fails too."""
    largest = max(finite(numpy.abs(ratio), "reference loop gains"))
    if not 0 < largest < 1:
        raise analysis.MeasurementError(f"the reference loop gain reaches {largest:.4g}, not between 0 and 1")
    return -20 * math.log10(largest)


def ran_in(output, deck):
    """The slew boost's current in a linear deck as a share of the tail current, both halves of the
    tail together; it must be off, below BOOST_OFF of its full current."""
    values = analysis.figures(output)
    for name in ("boost_a", "tail_a", "tail_ptat_a"):
        if name not in values or not math.isfinite(values[name]):
            raise analysis.MeasurementError(f"{deck}: {name} was not printed")
    tail = abs(values["tail_a"]) + abs(values["tail_ptat_a"])
    if tail <= 0:
        raise analysis.MeasurementError(f"{deck}: the amplifier's tail carries no current")
    share = abs(values["boost_a"]) / tail
    if abs(values["boost_a"]) > BOOST_OFF * BOOST_FULL:
        raise analysis.MeasurementError(f"{deck} ran with the slew boost at {abs(values['boost_a']) / BOOST_FULL:.3g} "
                                        f"of its full current, not off")
    return share


def reference_margin(folder, netlist, names, generator, config, bus, levels):
    """-20 log |T| at its largest, the least of the reference and the PTAT loop: each is a
    positive-feedback loop of gain below one."""
    margins = []
    for name, device, line in (("reference", "core_mirror", "pb"), ("ptat", "ptat_mirror", "pp")):
        path = folder / f"{name}_loop.spice"
        path.write_text(broken(netlist, device, line, f"{line}_loop"))
        data = folder / f"{name}_loop.dat"
        output = run(f"{name}_loop", LOOP.format(name=name, common=common(path, names, generator, config, bus),
                                                 extra="", nodeset=levels["following"], boost_tail=BOOST_TAIL,
                                                 frequencies=FREQUENCIES, returned=f"xdut.{line}",
                                                 injected=f"xdut.{line}_loop", data=data.name), folder)
        ran_in(output, f"{name}_loop")
        _, ratio = response(data)
        print(f"{name} loop gain: {abs(ratio[0]):.3g} at 1 Hz, largest {numpy.abs(ratio).max():.3g}")
        margins.append(reference_loop_margin(ratio))
    return min(margins)


def phase_margin(loop):
    """180 degrees plus the phase of a negative-feedback loop gain at its first unity crossing."""
    rows = numpy.nonzero(~numpy.isfinite(loop))[0]
    if len(rows):
        raise analysis.MeasurementError(f"the loop gain at point {rows[0] + 1} of {len(loop)} is {loop[rows[0]]}")
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1 or loop[0].real <= 0:
        raise analysis.MeasurementError(f"the loop gain at the lowest frequency is {loop[0]:.3g}, not above +1")
    below = numpy.nonzero(magnitude < 1)[0]
    if not len(below):
        raise analysis.MeasurementError("the loop gain never falls below one")
    index = below[0]
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    if not math.isfinite(margin):
        raise analysis.MeasurementError(f"the phase margin at the unity crossing is {margin}")
    return margin


def least_phase_margin(margins):
    """Least of the phase margins of the amplifier loop runs."""
    return min(finite(margins, "phase margins"))


def integrator_margin(folder, netlist, names, generator, config, loads, levels):
    """Least phase margin of the amplifier loop, run low (follower) and high (integrator), at
    the bus loads of each channel count."""
    path = folder / "integrator_loop.spice"
    path.write_text(broken(netlist, "buffer_minus", "x", "x_loop"))
    margins = []
    for count, bus in loads.items():
        for label, extra in (("following", ""),
                             # 1 TH closes the loop at DC only, for the operating point.
                             ("integrating", "Lhold ramp xdut.x 1t")):
            name = f"integrator_{label}_{count}"
            data = folder / f"{name}.dat"
            output = run(name, LOOP.format(name=label, common=common(path, names, generator, config, bus,
                                                                     state=label),
                                           extra=extra, nodeset=levels[label], boost_tail=BOOST_TAIL,
                                           frequencies=AMPLIFIER_FREQUENCIES, returned="xdut.x",
                                           injected="xdut.x_loop", data=data.name), folder)
            boost = ran_in(output, name)
            _, ratio = response(data)
            margin = phase_margin(-ratio)
            print(f"amplifier loop, {label}, {count} channels ({bus * 1e12:.3g} pF), slew boost at {boost:.2g} "
                  f"of the tail: phase margin {margin:.3g} deg")
            margins.append(margin)
    return least_phase_margin(margins)


# HEADROOM

def least_headroom(results):
    """Least V_DS - V_DSsat in mV of the DAC units and of the amplifier, from the margins in V of
    each state by group."""
    least = []
    for group in ("source", "amplifier"):
        if group not in results:
            raise analysis.MeasurementError(f"no {group} headroom to judge")
        least.append(min(finite(results[group], f"{group} margins")) * 1e3)
    return tuple(least)


def headroom(folder, netlist_path, netlist, names, generator, config, bus, levels, nodes):
    """Least V_DS - V_DSsat of the DAC units on x and of the amplifier, integrating with the bus
    held at each level, and following vstart."""
    devices = analysis.transistors(netlist, CELL)
    code = generator["trim_default_code"]
    source, amplifier = [], []
    for device in devices:
        name = device[0]
        bit = re.fullmatch(r"xdac_bit(\d+)", name, re.I)
        if SOURCE.match(name) and (not bit or code >> int(bit[1]) & 1):
            source.append(device)
        elif AMPLIFIER.match(name):
            amplifier.append(device)
    if not source or len(amplifier) != AMPLIFIER_DEVICES:
        raise analysis.MeasurementError(f"expected the DAC units and {AMPLIFIER_DEVICES} amplifier devices, "
                                        f"found {len(source)} and {len(amplifier)}")
    # The bus is held by a source across C_ramp, so the amplifier keeps x at vstart as it does
    # while integrating.
    states = [(f"integrating at {level:g} V", "integrating", f"Vhold ramp xdut.x dc {level - config['vstart_v']:g}",
               {"source": source, "amplifier": amplifier}, level) for level in levels]
    states.append(("following vstart", "following", "", {"source": source, "amplifier": amplifier}, None))
    results = {}
    for index, (state, mode, hold, groups, level) in enumerate(states):
        chosen = [device for members in groups.values() for device in members]
        measures = []
        for number, (name, drain, gate, source_net, bulk, model) in enumerate(chosen):
            device = f"@m.xdut.{name.lower()}.m{model.lower()}"
            measures.append(f'echo "vds_{number} = $&{device}[vds]"')
            measures.append(f'echo "vdsat_{number} = $&{device}[vdsat]"')
        text = HEADROOM.format(state=state, hold=hold, nodeset=powerup.held(nodes[mode], level), boost_tail=BOOST_TAIL,
                               common=common(netlist_path, names, generator, config, bus, state=mode),
                               measures="\n".join(measures))
        output = run(f"headroom_{index}", text, folder)
        ran_in(output, f"headroom_{index}")
        values = analysis.figures(output)
        margins = {}
        for number, device in enumerate(chosen):
            if f"vds_{number}" not in values or f"vdsat_{number}" not in values:
                raise analysis.MeasurementError(f"no operating point for {device[0]} {state}")
            margins[device[0]] = (values[f"vds_{number}"], values[f"vdsat_{number}"])
        for group, members in groups.items():
            worst, margin = analysis.least_margin([(device[0], *margins[device[0]]) for device in members])
            print(f"headroom {state}: least {group} margin {margin * 1e3:.4g} mV in {worst}")
            results.setdefault(group, []).append(margin)
    return least_headroom(results)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    netlist = netlist_path.read_text()
    names = analysis.ports(netlist, CELL)
    generator, budget = sizing()
    product = configuration.load(CONFIG)
    config = {"vstart_v": product.vstart_v}
    loads = {count: product.generator["channel_bus_ff"] * 1e-15 * count + product.generator["bus_wire_pf"] * 1e-12
             for count in CHANNELS}

    start_error, gate, nodes = start_up(folder, netlist_path, names, generator, config, loads[16])
    reference = reference_margin(folder, netlist, names, generator, config, loads[16], nodes)
    amplifier = integrator_margin(folder, netlist, names, generator, config, loads, nodes)
    levels = (config["vstart_v"], 1.03, budget["ramp_end_v"])
    source, buffer = headroom(folder, netlist_path, netlist, names, generator, config, loads[16], levels, nodes)

    print(f"start_error_pct = {start_error:.4g}")
    print(f"startup_gate_mv = {gate:.4g}")
    print(f"reference_margin_db = {reference:.4g}")
    print(f"amplifier_margin_deg = {amplifier:.4g}")
    print(f"source_margin_mv = {source:.4g}")
    print(f"amplifier_headroom_mv = {buffer:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, configuration.ConfigError, analysis.MeasurementError) as error:
        print(f"generator: {error}", file=sys.stderr)
        sys.exit(1)
