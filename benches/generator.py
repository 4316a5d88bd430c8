import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from menwil import analysis, powerup, spice
from menwil import config as configuration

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
AMPLIFIER = re.compile(r"^xbuffer_(tail|minus|plus|diode|mirror|sink|source)$", re.I)
BOOSTED = re.compile(r"^xbuffer_(boost|diode_boost|mirror_boost)$", re.I)
BOOST_ON_V = 0.1             # least V_SD of the boost tail when its switch conducts
BOOST_GATE = "boostb"        # gate of the boost switch, low while the boost runs

COMMON = """\
.include {header}
.include {netlist}
Vddg vddg 0 {supply}
Vddd vddd 0 {supply}
Vstart vstart 0 {vstart}
Vrun run 0 {run}
Vsample sample 0 {sample}
{trim}
Xdut vstart run sample {trim_pins} {count_pins} {bus_pins} ramp vbp vddg vddd 0 {cell}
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
echo "boost_gate_v = $&v(xdut.{boost_gate})"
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
echo "boost_gate_v = $&v(xdut.{boost_gate})"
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
# run low with sample high is the follower of the sample phase and the hold, boost off. After a
# conversion the latch holds the boost on until sample rises; an operating point can't reach that
# state of the latch, so the reset runs on a copy with the latch's output tied high.
BOOST_BY_STATE = {"integrating": "off", "following": "off", "resetting": "on"}


def common(netlist_path, names, generator, config, bus, supply="{vdd}", state="following"):
    trim_pins = [name for name in names if re.fullmatch(r"trim\d+", name, re.I)]
    count_pins = [name for name in names if re.fullmatch(r"count\d+", name, re.I)]
    bus_pins = [name for name in names if re.fullmatch(r"cbus\d+", name, re.I)]
    code = generator["trim_default_code"]
    trim = "\n".join(f"Vtrim{index} trim{index} 0 {{{{vdd}}}}" if code >> index & 1 else f"Vtrim{index} trim{index} 0 0"
                     for index in range(len(trim_pins)))
    for index in range(len(count_pins)):
        trim += f"\nVcount{index} count{index} 0 0"
    run_high, sample_high = powerup.STATES[state]
    return COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path, supply=supply,
                         vstart=config["vstart_v"], run="{vdd}" if run_high else "0",
                         sample="{vdd}" if sample_high else "0",
                         trim=trim.replace("{{", "{").replace("}}", "}"),
                         trim_pins=" ".join(f"trim{index}" for index in range(len(trim_pins))),
                         count_pins=" ".join(f"count{index}" for index in range(len(count_pins))),
                         bus_pins=" ".join(f"cbus{index}" for index in range(len(bus_pins))),
                         cell=CELL, bus=f"{bus:.4g}")


# START-UP

def operating_point(resistor):
    """V_R of the running reference; none, or none above 0 V, fails."""
    if resistor is None or not math.isfinite(resistor) or resistor <= 0:
        raise analysis.MeasurementError(f"the reference has no operating point (V_R = {resistor})")
    return resistor


def start_up_figures(operating, ramps):
    """Largest error of V_R in % against its operating point, and the largest start-up gate
    voltage in mV, from (V_R, gate voltage) at the end of each supply ramp."""
    operating = operating_point(operating)
    errors = [abs(resistor / operating - 1) * 100 for resistor, _ in ramps]
    gates = [gate * 1e3 for _, gate in ramps]
    return max(finite(errors, "start-up errors")), max(finite(gates, "start-up gate voltages"))


def start_up(folder, netlist_path, names, generator, config, bus):
    """Largest error of the reference after a supply ramp from 0 V, the start-up gate voltage, and
    the levels that the slow ramp leaves, as a .nodeset for the other decks by the amplifier's
    state. The reference's own operating point runs without it, so the transients are compared
    with an independent solution."""
    text = OPERATING.format(common=common(netlist_path, names, generator, config, bus))
    operating = operating_point(analysis.figures(run("operating", text, folder)).get("op_resistor_v"))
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
        for name in ("resistor_v", "startup_v"):
            if name not in values:
                raise analysis.MeasurementError(f"start-up ({label}): {name} was not measured")
        ramps.append((values["resistor_v"], values["startup_v"]))
        print(f"start-up {label}: V_R {values['resistor_v']:.5g} V against {operating:.5g} V "
              f"at the operating point, start-up gate {values['startup_v'] * 1e3:.3g} mV")
    if levels is None:
        raise analysis.MeasurementError("no slow start-up to start the operating points from")
    resetting = powerup.nodeset(*powerup.levels(folder, "start_reset", header, netlist_path, "resetting", high,
                                                config["vstart_v"], generator["trim_default_code"], bus))
    states = {"following": levels, "integrating": levels, "resetting": resetting}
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


def boost_state(level, high):
    """'on' where the boost switch's gate sits in the lowest tenth of the supply, 'off' in the
    highest; a level between them is undecided and fails."""
    if not math.isfinite(level) or 0.1 * high < level < 0.9 * high:
        raise analysis.MeasurementError(f"the boost switch's gate sits at {level:.4g} V, neither low nor high")
    return "on" if level <= 0.1 * high else "off"


def ran_in(output, state, high, deck):
    """The boost state a deck ran in, which must be the one its amplifier state intends."""
    level = analysis.figures(output).get("boost_gate_v")
    if level is None:
        raise analysis.MeasurementError(f"{deck}: the boost switch's gate was not printed")
    found = boost_state(level, high)
    if found != BOOST_BY_STATE[state]:
        raise analysis.MeasurementError(f"{deck} ran with the boost {found}, not {BOOST_BY_STATE[state]} as "
                                        f"{state} intends")
    return found


def reference_margin(folder, netlist, names, generator, config, bus, levels, high):
    """-20 log |T| at its largest: the reference is a positive-feedback loop of gain below one."""
    path = folder / "reference_loop.spice"
    path.write_text(broken(netlist, "core_mirror", "pb", "pb_loop"))
    data = folder / "reference_loop.dat"
    output = run("reference_loop", LOOP.format(name="reference", common=common(path, names, generator, config, bus),
                                               extra="", nodeset=levels["following"], boost_gate=BOOST_GATE,
                                               frequencies=FREQUENCIES, returned="xdut.pb",
                                               injected="xdut.pb_loop", data=data.name), folder)
    ran_in(output, "following", high, "reference_loop")
    _, ratio = response(data)
    print(f"reference loop gain: {abs(ratio[0]):.3g} at 1 Hz, largest {numpy.abs(ratio).max():.3g}")
    return reference_loop_margin(ratio)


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


def integrator_margin(folder, netlist, names, generator, config, loads, levels, high):
    """Least phase margin of the amplifier loop, run low (follower) and high (integrator), at
    the bus loads of each channel count."""
    paths = {"following": folder / "integrator_loop.spice", "resetting": folder / "integrator_loop_reset.spice"}
    paths["integrating"] = paths["following"]
    paths["following"].write_text(broken(netlist, "buffer_minus", "x", "x_loop"))
    paths["resetting"].write_text(powerup.latched(broken(netlist, "buffer_minus", "x", "x_loop")))
    margins = []
    for count, bus in loads.items():
        for label, extra in (("following", ""), ("resetting", ""),
                             # 1 TH closes the loop at DC only, for the operating point.
                             ("integrating", "Lhold ramp xdut.x 1t")):
            name = f"integrator_{label}_{count}"
            data = folder / f"{name}.dat"
            output = run(name, LOOP.format(name=label, common=common(paths[label], names, generator, config, bus,
                                                                     state=label),
                                           extra=extra, nodeset=levels[label], boost_gate=BOOST_GATE,
                                           frequencies=AMPLIFIER_FREQUENCIES, returned="xdut.x",
                                           injected="xdut.x_loop", data=data.name), folder)
            boost = ran_in(output, label, high, name)
            _, ratio = response(data)
            margin = phase_margin(-ratio)
            print(f"amplifier loop, {label}, {count} channels ({bus * 1e12:.3g} pF), boost {boost}: "
                  f"phase margin {margin:.3g} deg")
            margins.append(margin)
    return least_phase_margin(margins)


# HEADROOM

def boost_on(vds):
    """V_SD of the boost tail in the resetting state; below BOOST_ON_V its switch is off."""
    if not math.isfinite(vds) or abs(vds) < BOOST_ON_V:
        raise analysis.MeasurementError(f"the reset boost is off in the resetting state "
                                        f"(V_SD {abs(vds) * 1e3:.3g} mV)")
    return abs(vds)


def least_headroom(results):
    """Least V_DS - V_DSsat in mV of the DAC units and of the amplifier, from the margins in V of
    each state by group."""
    least = []
    for group in ("source", "amplifier"):
        if group not in results:
            raise analysis.MeasurementError(f"no {group} headroom to judge")
        least.append(min(finite(results[group], f"{group} margins")) * 1e3)
    return tuple(least)


def headroom(folder, netlist_path, netlist, names, generator, config, bus, levels, nodes, high):
    """Least V_DS - V_DSsat of the DAC units on x and of the amplifier, integrating with the bus
    held at each level, and following vstart with the reset boost off and on."""
    devices = analysis.transistors(netlist, CELL)
    code = generator["trim_default_code"]
    source, amplifier, boost = [], [], []
    for device in devices:
        name = device[0]
        bit = re.fullmatch(r"xdac_bit(\d+)", name, re.I)
        if SOURCE.match(name) and (not bit or code >> int(bit[1]) & 1):
            source.append(device)
        elif AMPLIFIER.match(name):
            amplifier.append(device)
        elif BOOSTED.match(name):
            boost.append(device)
    if not source or len(amplifier) != 7 or len(boost) != 3:
        raise analysis.MeasurementError(f"expected the DAC units, 7 amplifier devices and the boost tail and loads, "
                                        f"found {len(source)}, {len(amplifier)} and {len(boost)}")
    tail = next((device[0] for device in boost if device[0].lower() == "xbuffer_boost"), None)
    if tail is None:
        raise analysis.MeasurementError("no boost tail Xbuffer_boost among the boost devices")
    # The bus is held by a source across C_ramp, so the amplifier keeps x at vstart as it does
    # while integrating.
    states = [(f"integrating at {level:g} V", "integrating", f"Vhold ramp xdut.x dc {level - config['vstart_v']:g}",
               {"source": source, "amplifier": amplifier}, level) for level in levels]
    states.append(("following vstart", "following", "", {"source": source, "amplifier": amplifier}, None))
    states.append(("resetting to vstart", "resetting", "", {"source": source, "amplifier": amplifier + boost}, None))
    reset_path = folder / "reset.spice"
    reset_path.write_text(powerup.latched(netlist))
    results = {}
    for index, (state, mode, hold, groups, level) in enumerate(states):
        chosen = [device for members in groups.values() for device in members]
        measures = []
        for number, (name, drain, gate, source_net, bulk, model) in enumerate(chosen):
            device = f"@m.xdut.{name.lower()}.m{model.lower()}"
            measures.append(f'echo "vds_{number} = $&{device}[vds]"')
            measures.append(f'echo "vdsat_{number} = $&{device}[vdsat]"')
        text = HEADROOM.format(state=state, hold=hold, nodeset=powerup.held(nodes[mode], level), boost_gate=BOOST_GATE,
                               common=common(reset_path if mode == "resetting" else netlist_path, names,
                                             generator, config, bus, state=mode),
                               measures="\n".join(measures))
        output = run(f"headroom_{index}", text, folder)
        ran_in(output, mode, high, f"headroom_{index}")
        values = analysis.figures(output)
        margins = {}
        for number, device in enumerate(chosen):
            if f"vds_{number}" not in values or f"vdsat_{number}" not in values:
                raise analysis.MeasurementError(f"no operating point for {device[0]} {state}")
            margins[device[0]] = (values[f"vds_{number}"], values[f"vdsat_{number}"])
        if mode == "resetting":
            boost_on(margins[tail][0])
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

    high = float(os.environ["SIGNOFF_VDD"])
    start_error, gate, nodes = start_up(folder, netlist_path, names, generator, config, loads[16])
    reference = reference_margin(folder, netlist, names, generator, config, loads[16], nodes, high)
    amplifier = integrator_margin(folder, netlist, names, generator, config, loads, nodes, high)
    levels = (config["vstart_v"], 1.03, budget["ramp_end_v"])
    source, buffer = headroom(folder, netlist_path, netlist, names, generator, config, loads[16], levels, nodes,
                              high)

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
