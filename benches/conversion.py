import math
import os
import re
import sys
import time
from pathlib import Path

from menwil import analysis, config, conversion, corners, powerup, sizing, spice, supply
from menwil.sheet import SizingError

CELL = "adc10_array8"
GENERATOR = "adc10_ramp"
CHANNELS = 8
CONFIG = Path("configs/adc10.toml")
SIZING = Path("build/sizing/adc10.json")
COUNTS = ("short", "full")

# CHANNELS OF THE CONVERSION
# Channel 5 holds a mid-scale input, the one the swapped-comparator fault plants.
CODE_CHANNELS = {0: 0, 1: 1, 3: 511, 5: 512, 6: 1022, 7: 1023}
VOLTAGE_CHANNELS = {2: 0.2, 4: 1.0}
FULL_SCALE = 4

# CALIBRATION
# Channel 0 at 0.26 V gives the comparator delay. Channels 6 and 7 lie below the range and must
# latch code 0 with done high (underflow). Their latches start on a stale code, as a previous event
# would leave them; a channel whose latches never open keeps it. At 0.10 V channel 6 is below the
# bus when clear falls and must set done within two cycles of it, or the case is not exercised;
# 0.15 V lies near V_start and fires in the lead. The rest sit at 1.0 V.
DELAY_CHANNEL, DELAY_INPUT_V = 0, 0.26
UNDERFLOW = {6: 0.10, 7: 0.15}
BELOW_CHANNEL, BELOW_CYCLES = 6, 2
STALE_CODE = 682             # Gray all ones
LATCH_NODES = ("a_560_47#", "a_713_21#")   # the dlxtp_1's stored level and its inverse
IDLE_INPUT_V = 1.0

# TRIM SEARCH
# The slope is I_ramp / C_ramp whatever the bus load, so the generator alone on a bus of eight
# channels' load finds the code.
SEARCH_CYCLES = 300

# SHORT FORM
# Each window opens at least one comparator delay plus five time constants of the integrator
# before its code, and never less than 41 cycles, so that the kick of its entry edge has died
# away when its code is latched.
WINDOW_TAUS = 5
WINDOW_CYCLES = 41

# The run goes on for 64 cycles past the 32 of the reset, so that a slow reset still gives a
# figure; the supply averages stop at the end of the reset, and the generator's idle current is
# the average over the last IDLE_CYCLES.
RESET_BAND_LSB = 0.1
OBSERVED_CYCLES = 64
IDLE_CYCLES = 32
EVENT_RATE_HZ = 60e3
METERED = "v.xdut.vramp_ddd"   # the ammeter on the generator's vddd in the metered netlist
METER = f"i({METERED})"
BUS = "ramp"

DECK = """\
* {title}
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
Vddg vddg 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vstart vstart 0 {vstart}
{trim}

* INPUTS AND LOAD
{inputs}

* PHASES AND COUNT
{sources}

Xdut {ports} {cell}
{initial}
* A latch enable that falls inside one long step can flip a holding latch under the default
* truncation control (a code-511 input read 480 at fast_cold), so the steps are held tighter.
.option method=gear klu trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
* Keep the 1 ns step limit: steps of a whole count cycle latch the same codes but move the
* comparator delay by 1 ns and the reset by 20 ns against 0.2 ns steps.
tran 0.1n {stop} 0 1n
wrdata {data} {written}
{measures}
.endc
.end
"""


class Setting:
    """What every deck of one corner shares."""

    def __init__(self, product, timing, high, header, netlist_path, trim_bits):
        self.product, self.timing, self.high = product, timing, high
        self.header, self.netlist_path, self.trim_bits = header, netlist_path, trim_bits
        self.text = netlist_path.read_text()
        self.start = {}

    def power_up(self, folder, code, bus):
        """Start every deck's operating point from the levels a power-up leaves on the generator."""
        values, nets = powerup.levels(folder, "power_up", self.header, self.netlist_path, "following", self.high,
                                      self.product.vstart_v, code, bus)
        self.start = {GENERATOR: powerup.nodeset(values, nets),
                      CELL: powerup.nodeset(values, nets, conversion.probe(self.text, CELL, "xramp.x")[:-1])}

    def deck(self, title, cell, ports, code, inputs, sources, stop, data, written, measures=(), initial="",
             netlist=None):
        saved = written + [word for line in measures for word in re.findall(r"v\(code\d+_\d+\)", line)]
        return DECK.format(title=title, header=self.header, netlist=netlist or self.netlist_path, cell=cell,
                           ports=ports,
                           initial="\n".join(part for part in (initial, self.start.get(cell, "")) if part),
                           vstart=f"{self.product.vstart_v:.10g}",
                           trim="\n".join(conversion.trim_sources(code, self.trim_bits, self.high)),
                           inputs="\n".join(inputs), sources="\n".join(sources), stop=f"{stop:.10g}", data=data,
                           saved=" ".join(saved), written=" ".join(written), measures="\n".join(measures))


def array_ports(netlist, bits, trim_bits):
    expected = ([f"vin{index}" for index in range(CHANNELS)] + ["vstart", "sample", "az", "clear", "run"]
                + [f"trim{bit}" for bit in range(trim_bits)] + [f"count{bit}" for bit in range(bits)]
                + [f"code{index}_{bit}" for index in range(CHANNELS) for bit in range(bits)]
                + [f"done{index}" for index in range(CHANNELS)] + ["vddg", "vdda", "vddd", "vss"])
    found = [name.lower() for name in analysis.ports(netlist, CELL)]
    if found != expected:
        raise analysis.MeasurementError(f"{CELL} has the ports {' '.join(found)}, not {' '.join(expected)}")
    return " ".join("0" if name == "vss" else name for name in found)


def generator_ports(netlist, bits, trim_bits):
    expected = (["vstart", "run"] + [f"trim{bit}" for bit in range(trim_bits)]
                + [f"count{bit}" for bit in range(bits)] + [f"cbus{bit}" for bit in range(bits)]
                + ["ramp", "vbp", "vddg", "vddd", "vss"])
    found = [name.lower() for name in analysis.ports(netlist, GENERATOR)]
    if found != expected:
        raise analysis.MeasurementError(f"{GENERATOR} has the ports {' '.join(found)}, not {' '.join(expected)}")
    return " ".join("0" if name == "vss" else name for name in found)


def input_sources(levels):
    return [f"Vin{index} vin{index} 0 {level:.10g}" for index, level in enumerate(levels)]


def simulate(text, folder, name, timeout):
    began = time.monotonic()
    try:
        output = spice.run(text, folder, name, timeout)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None
    print(f"{name} run: {time.monotonic() - began:.0f} s wall")
    return output


def sizing_figures(sized, corner):
    """Trim law, target slope and the sizing's predictions for one corner."""
    try:
        generator, budget = sized["generator"], sized["cycle_budget"]
        figures = {
            "offset": int(generator["trim_offset_units"]), "default": int(generator["trim_default_code"]),
            "target": float(budget["slope_v_per_s"]), "predicted_code": int(generator["trim_codes"][corner]),
            "predicted_first": float(budget["first_transition_by_corner_v"][corner]),
            "start_sigma": float(budget["start_sigma_v"]), "tau": float(generator["buffer"]["tau_by_corner_s"][corner]),
            "bus": float(generator["buffer"]["bus_f"]), "budget": budget,
            "reference": float(generator["reference_ua_by_corner"][corner]) * 1e-6,
            "tail": float(sized["tail_ua"]) * 1e-6 * float(generator["reference_ua_by_corner"][corner])
            / float(generator["reference_ua_by_corner"]["tt"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise analysis.MeasurementError(f"{SIZING} lacks the trim law, the target slope or a prediction for "
                                        f"{corner} ({error})") from None
    return figures


def metered(netlist):
    """A copy of the array netlist whose generator takes vddd through an ammeter, so that the count
    buffers' current is read apart from the channels' latches."""
    body = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise analysis.MeasurementError(f"no subcircuit {CELL} in the netlist")
    pattern = re.compile(rf"^(Xramp\s.*\s)vddd(\s+\S+\s+{GENERATOR})\s*$", re.M | re.I)
    text, count = pattern.subn(r"\g<1>vddd_ramp\2\nVramp_ddd vddd_ramp vddd 0", body[0])
    if count != 1:
        raise analysis.MeasurementError(f"{CELL} has no single instance Xramp of {GENERATOR} on vddd")
    return netlist[:body.start()] + text + netlist[body.end():]


def generator_current(waves, timing, windows, sized):
    """The generator's current from vddg and, through the ammeter of the metered netlist, vddd,
    over an event period at EVENT_RATE_HZ and at idle, the greater as generator_ua. A short run
    adds the count edges it held still at the charge per edge of its second window."""
    times = waves["time"]
    if METER not in waves:
        raise analysis.MeasurementError(f"the waveform has no {METER}")
    currents = [-(analog + digital) for analog, digital in zip(waves["i(vddg)"], waves[METER])]
    phases = [("sample", 0.0, timing.sample_fall), ("hold and lead", timing.sample_fall, timing.run_rise),
              ("run", timing.run_rise, timing.run_fall), ("reset", timing.run_fall, timing.end)]
    charges = supply.phase_charges(times, currents, phases)
    for name, start, stop in phases:
        print(f"generator current, {name}: {charges[name] / (stop - start) * 1e6:.6g} uA")
    idle = supply.idle_current(times, currents, times[-1] - IDLE_CYCLES * timing.period, times[-1])
    print(f"generator current, idle: {idle * 1e6:.6g} uA")
    edges = 0.0
    if windows is not None:
        per_edge = conversion.count_edge_charge(waves, timing, windows, supply=METERED)
        edges = per_edge * (timing.codes - 1 - conversion.simulated_edges(timing, windows))
        print(f"count edge: {per_edge * 1e15:.4g} fC from the generator's vddd")
    figures = {"60 kHz": supply.event_average(charges, timing.end, idle, EVENT_RATE_HZ, edges),
               "idle": supply.event_average(charges, timing.end, idle, 0)}
    print(f"generator_event_ua = {figures['60 kHz'] * 1e6:.6g}")
    print(f"generator_idle_ua = {figures['idle'] * 1e6:.6g}")
    # The floor is the reference's two branches, copies of I_ref at this corner.
    worst, value = supply.worst(figures)
    value = conversion.at_least(value, 2 * sized["reference"], "generator current")
    print(f"generator current, worst at {worst}")
    print(f"generator_ua = {value * 1e6:.6g}")


def latched(output, prefix, index, bits, high):
    levels = analysis.figures(output, prefix)
    names = [f"{prefix}{index}_{bit}" for bit in range(bits)]
    missing = [name for name in names if name not in levels]
    if missing:
        raise analysis.MeasurementError(f"no level for {', '.join(missing)}")
    return conversion.latched_code([levels[name] for name in names], high)


# PICKS AND LIMITS

def stale_levels(stale, bits, high):
    """Levels of the stored node of each latch bit, bit 0 first, for a stale binary code."""
    if not 0 <= stale < 2 ** bits:
        raise ValueError(f"no stale code {stale} in {bits} bits")
    word = conversion.gray(stale)
    return [high if word >> bit & 1 else 0.0 for bit in range(bits)]


def started_stale(start, stale, channel):
    """A channel whose latches did not start on the stale code can't show that they opened."""
    if start != stale:
        raise analysis.MeasurementError(f"underflow channel {channel} started on code {start}, not the stale {stale}")


def below_bus(fired, timing, cycles, level):
    """Delay in cycles from clear falling to done of the channel that must lie below the bus."""
    if fired is None or fired - timing.clear_fall > cycles * timing.period:
        raise analysis.MeasurementError(f"the {level} V channel did not set done within {cycles} cycles of clear "
                                        "falling, so it was not below the bus")
    return (fired - timing.clear_fall) / timing.period


def underflow(codes, done):
    """Highest code and lowest done flag of the underflow channels."""
    if not codes or len(codes) != len(done):
        raise analysis.MeasurementError(f"{len(codes)} underflow codes and {len(done)} done flags")
    return max(codes), min(done)


def loop_error(codes, predicted, channels):
    """Largest distance between a channel's code and the loop's, over the code channels only."""
    if not channels:
        raise analysis.MeasurementError("no code channels to judge")
    missing = [channel for channel in channels if channel >= min(len(codes), len(predicted))]
    if missing:
        raise analysis.MeasurementError(f"no code for channel {missing[0]}")
    return max(abs(codes[channel] - predicted[channel]) for channel in channels)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    high = float(os.environ["SIGNOFF_VDD"])
    count = os.environ.get("MENWIL_COUNT", "short")
    if count not in COUNTS:
        raise analysis.MeasurementError(f"MENWIL_COUNT must be one of {', '.join(COUNTS)}, not {count!r}")
    product = config.load(CONFIG)
    if product.bits != 10:
        raise analysis.MeasurementError(f"this bench converts 10 bits, not {product.bits}")
    try:
        data, corner = sizing.at_corner(SIZING, product, corners.from_environment(), folder)
    except (SizingError, corners.CornerError) as error:
        raise analysis.MeasurementError(str(error)) from None
    sized = sizing_figures(data, corner)
    timing = conversion.timing(product, sized["budget"])
    trim_bits = int(product.generator["trim_bits"])
    lsb = product.lsb_v
    setting = Setting(product, timing, high, os.environ["SIGNOFF_HEADER"], netlist_path, trim_bits)
    ports = array_ports(setting.text, product.bits, trim_bits)
    bus = f"v({conversion.probe(setting.text, CELL, BUS)})"
    phases = conversion.phase_sources(timing, high)
    still = [f"Vcount{bit} count{bit} 0 0" for bit in range(product.bits)]
    dones = [f"v(done{index})" for index in range(CHANNELS)]

    # TRIM SEARCH
    stop = timing.count_edge(0) + SEARCH_CYCLES * timing.period
    load = [f"Cbus ramp 0 {sized['bus'] * CHANNELS / max(product.channels):.6g}"]
    generator = generator_ports(setting.text, product.bits, trim_bits)
    setting.power_up(folder, sized["default"], sized["bus"] * CHANNELS / max(product.channels))
    text = setting.deck("trim search on the generator at the default code", GENERATOR, generator, sized["default"],
                        load, [line for line in phases if line.split()[0] == "Vrun"] + still, stop,
                        "search.txt", ["v(ramp)"])
    simulate(text, folder, "search", 600)
    waves = conversion.waveforms((folder / "search.txt").read_text(), ["v(ramp)"])
    slope, _ = conversion.settled_line(waves, timing, stop, "v(ramp)")
    code = conversion.trim_code(slope, sized["target"], sized["default"], sized["offset"], trim_bits,
                                product.budget["trim_margin_pct"])
    top = 2 ** trim_bits - 1
    print(f"slope_mv_per_us = {slope * 1e-3:.6g}")
    print(f"trim_code = {code}")
    print(f"predicted_trim_code = {sized['predicted_code']}")
    print(f"trim_model_error_pct = {abs(code - sized['predicted_code']) / top * 100:.4g}")
    print(f"trim_margin_pct = {min(code, top - code) / top * 100:.4g}")

    # CALIBRATION
    # The count stays at 0 through the whole ramp, at the chosen code.
    inputs = [IDLE_INPUT_V] * CHANNELS
    inputs[DELAY_CHANNEL] = DELAY_INPUT_V
    for channel, value in UNDERFLOW.items():
        inputs[channel] = value
    stop = timing.run_fall - timing.period
    written = [bus] + [dones[channel] for channel in (DELAY_CHANNEL, *UNDERFLOW)]
    measures = []
    for channel in UNDERFLOW:
        measures += [f"meas tran start_{channel}_{bit} find v(code{channel}_{bit}) at=1n"
                     for bit in range(product.bits)]
        measures += [f"meas tran under_{channel}_{bit} find v(code{channel}_{bit}) at={stop:.10g}"
                     for bit in range(product.bits)]
        measures.append(f"meas tran under_done_{channel} find v(done{channel}) at={stop:.10g}")
    initial = []
    for channel in UNDERFLOW:
        for bit, level in enumerate(stale_levels(STALE_CODE, product.bits, high)):
            stored, inverse = (conversion.probe(setting.text, CELL, f"xch{channel}.xlatch{bit}.{node}")
                               for node in LATCH_NODES)
            initial.append(f".ic v({stored})={level:g} v({inverse})={high - level:g}")
    text = setting.deck(f"calibration of {CELL} at trim code {code}, count still", CELL, ports, code,
                        input_sources(inputs), phases + still, stop, "calibration.txt", written, measures,
                        "\n".join(initial))
    output = simulate(text, folder, "calibration", 1800)
    waves = conversion.waveforms((folder / "calibration.txt").read_text(), written)
    calibration = conversion.calibrate(waves, timing, code, DELAY_INPUT_V, high, stop, bus=bus,
                                       done=dones[DELAY_CHANNEL])
    levels = conversion.transitions(waves, timing, calibration.delay, bus=bus)
    linearity = conversion.linearity(levels, product.bits)
    first = levels[0]
    margin = product.input_min_v - first - 3 * sized["start_sigma"]
    flags = analysis.figures(output, "under_done_")
    missing = [channel for channel in UNDERFLOW if f"under_done_{channel}" not in flags]
    if missing:
        raise analysis.MeasurementError(f"no done level of underflow channel {missing[0]}")
    fired = conversion.crossing(waves["time"], waves[dones[BELOW_CHANNEL]], high / 2, timing.clear_fall)
    below = below_bus(fired, timing, BELOW_CYCLES, UNDERFLOW[BELOW_CHANNEL])
    print(f"calibrated_slope_mv_per_us = {calibration.slope * 1e-3:.6g}")
    print(f"slope_error_pct = {abs(calibration.slope / sized['target'] - 1) * 100:.4g}")
    print(f"delay_ns = {calibration.delay * 1e9:.6g}")
    print(f"first_transition_v = {first:.6g}")
    print(f"predicted_first_transition_v = {sized['predicted_first']:.6g}")
    print(f"low_margin_mv = {margin * 1e3:.4g}")
    print(f"code_width_lsb = {linearity.width / lsb:.6g}")
    print(f"dnl_lsb = {abs(conversion.largest(linearity.dnl)):.6g}")
    print(f"inl_lsb = {abs(conversion.largest(linearity.inl)):.6g}")
    codes, done = [], []
    for channel, value in UNDERFLOW.items():
        started_stale(latched(output, "start_", channel, product.bits, high), STALE_CODE, channel)
        codes.append(latched(output, "under_", channel, product.bits, high))
        done.append(1 if flags[f"under_done_{channel}"] > high / 2 else 0)
        print(f"underflow channel {channel} at {value} V: code {codes[-1]}, done {done[-1]}")
    highest, lowest = underflow(codes, done)
    print(f"underflow_delay_cycles = {below:.4g}")
    print(f"underflow_code = {highest}")
    print(f"underflow_done = {lowest}")

    # CONVERSION
    inputs = [0.0] * CHANNELS
    for channel, target in CODE_CHANNELS.items():
        inputs[channel] = conversion.code_input(waves, timing, target, calibration.delay, bus=bus)
    for channel, value in VOLTAGE_CHANNELS.items():
        inputs[channel] = value
    expected = [conversion.loop_code(levels, value) for value in inputs]
    for channel, value in enumerate(inputs):
        aim = f"code {CODE_CHANNELS[channel]}" if channel in CODE_CHANNELS else f"{value} V"
        print(f"channel {channel}: {value:.6f} V ({aim}, code {expected[channel]} on the calibration ramp)")
    windows = None
    if count == "short":
        opening = max(WINDOW_CYCLES, math.ceil((calibration.delay + WINDOW_TAUS * sized["tau"]) / timing.period))
        windows = conversion.windows_for(expected, opening, timing)
        print("count windows: " + ", ".join(f"{first} to {last}" for first, last in windows))
    entries = conversion.entry_codes(timing, windows)
    currents = [f"i(v{supply})" for supply in ("ddg", "dda", "ddd")] + [METER]
    written = [bus, *dones, *currents]
    meter = folder / "metered.spice"
    meter.write_text(metered(setting.text))
    latest = timing.end - 1e-9
    measures = [f"meas tran bit_{index}_{bit} find v(code{index}_{bit}) at={latest:.10g}"
                for index in range(CHANNELS) for bit in range(product.bits)]
    text = setting.deck(f"conversion of {CELL} at trim code {code}, {count} count", CELL, ports, code,
                        input_sources(inputs), phases + conversion.count_sources(timing, high, windows),
                        timing.end + OBSERVED_CYCLES * timing.period, "conversion.txt", written, measures,
                        netlist=meter)
    output = simulate(text, folder, "conversion", 3600)
    waves = conversion.waveforms((folder / "conversion.txt").read_text(), written)

    # CODES AND LOOP
    codes = [latched(output, "bit_", index, product.bits, high) for index in range(CHANNELS)]
    steps = conversion.transitions(waves, timing, calibration.delay, bus=bus)
    # The loop leaves out the code whose width holds a multi-bit entry edge of a short run.
    skipped = [code + int(calibration.delay / timing.period) for code in entries]
    run_linearity = conversion.linearity(steps, product.bits, excluded=skipped)
    predicted = [conversion.loop_code(steps, value) for value in inputs]
    errors = [abs(found - wanted) for found, wanted in zip(codes, predicted)]
    for index in range(CHANNELS):
        print(f"code_{index} = {codes[index]}")
        print(f"loop_code_{index} = {predicted[index]}")
        print(f"code_error_{index} = {errors[index]}")
    print(f"loop_error_lsb = {loop_error(codes, predicted, list(CODE_CHANNELS))}")
    print(f"run_dnl_lsb = {abs(conversion.largest(run_linearity.dnl)):.6g}")
    print(f"run_inl_lsb = {abs(conversion.largest(run_linearity.inl)):.6g}")

    # FULL SCALE, POWER AND RESET
    cycles, seconds = conversion.full_scale(waves, timing, high, done=dones[FULL_SCALE])
    print(f"fullscale_cycles = {cycles:.6g}")
    print(f"fullscale_us = {seconds * 1e6:.6g}")
    # The floors are the comparator tail of each channel and the reference's two branches, copies of
    # I_ref at this corner.
    power = conversion.at_least(conversion.channel_power(waves, timing, high, CHANNELS, windows),
                                sized["tail"] * high, "power per channel")
    print(f"channel_uw = {power * 1e6:.6g}")
    generator_current(waves, timing, windows, sized)
    reset = conversion.reset_time(waves, timing, RESET_BAND_LSB * lsb, bus=bus)
    print(f"reset_ns = {reset * 1e9:.6g}")
    rest_reset, rest = conversion.rest_reset_time(waves, timing, RESET_BAND_LSB * lsb, bus=bus)
    print(f"reset_rest_ns = {rest_reset * 1e9:.6g}")
    print(f"reset_rest_mv = {rest * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, config.ConfigError, analysis.MeasurementError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
