import json
import os
import re
import sys
import time
from pathlib import Path

from menwil import analysis, config, conversion, spice

CELL = "adc10_array8"
CHANNELS = 8
CONFIG = Path("configs/adc10.toml")
SIZING = Path("build/sizing/adc10.json")

# CHANNELS OF THE FULL RUN
# Channel 5 holds a mid-scale input, the one the swapped-comparator fault plants.
CODE_CHANNELS = {0: 0, 1: 1, 3: 511, 5: 512, 6: 1022, 7: 1023}
VOLTAGE_CHANNELS = {2: 0.2, 4: 1.0}
FULL_SCALE = 4

# CALIBRATION
# Channel 0 at 0.26 V fires by cycle 190 even at slow_hot on the default code. The other
# channels sit at 1.0 V, which the short ramp never reaches.
CALIBRATION_CYCLES = 250
CALIBRATION_INPUT_V = 0.26
IDLE_INPUT_V = 1.0

# The full run goes on for 64 cycles past the 32 of the reset, so that a slow reset still gives a
# figure; the supply averages stop at the end of the reset.
RESET_BAND_LSB = 0.1
OBSERVED_CYCLES = 64
BUS = "ramp"

DECK = """\
* conversion of {cell}: {title}
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
Vddg vddg 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vstart vstart 0 {vstart}
{trim}

* INPUTS
{inputs}

* PHASES AND COUNT
{sources}

Xdut {ports} {cell}

.option method=gear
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


def ports(netlist, bits, trim_bits):
    expected = ([f"vin{index}" for index in range(CHANNELS)] + ["vstart", "sample", "az", "clear", "run"]
                + [f"trim{bit}" for bit in range(trim_bits)] + [f"count{bit}" for bit in range(bits)]
                + [f"code{index}_{bit}" for index in range(CHANNELS) for bit in range(bits)]
                + [f"done{index}" for index in range(CHANNELS)] + ["vddg", "vdda", "vddd", "vss"])
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*(?:\n\+.*)*)", netlist, re.M | re.I)
    if not header:
        raise analysis.MeasurementError(f"no subcircuit {CELL} in the netlist")
    found = [name.lower() for name in header[1].replace("\n+", " ").split() if "=" not in name]
    if found != expected:
        raise analysis.MeasurementError(f"{CELL} has the ports {' '.join(found)}, not {' '.join(expected)}")
    return " ".join("0" if name == "vss" else name for name in found)


def deck(title, setting, trim, inputs, stop, data, written, measures=()):
    saved = written + [word for line in measures for word in re.findall(r"v\(code\d+_\d+\)", line)]
    return DECK.format(cell=CELL, title=title, trim="\n".join(trim), stop=f"{stop:.10g}", data=data,
                       inputs="\n".join(f"Vin{index} vin{index} 0 {value:.10g}" for index, value in enumerate(inputs)),
                       saved=" ".join(saved), written=" ".join(written), measures="\n".join(measures), **setting)


def simulate(text, folder, name, timeout):
    began = time.monotonic()
    try:
        output = spice.run(text, folder, name, timeout)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None
    print(f"{name} run: {time.monotonic() - began:.0f} s wall")
    return output


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    high = float(os.environ["SIGNOFF_VDD"])
    product = config.load(CONFIG)
    try:
        sized = json.loads(SIZING.read_text())
        generator, budget = sized["generator"], sized["cycle_budget"]
        offset, default = int(generator["trim_offset_units"]), int(generator["trim_default_code"])
        target = float(budget["slope_v_per_s"])
    except json.JSONDecodeError as error:
        raise analysis.MeasurementError(f"{SIZING} is not JSON ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise analysis.MeasurementError(f"{SIZING} lacks the trim law or the target slope ({error})") from None
    if product.bits != 10:
        raise analysis.MeasurementError(f"this bench converts 10 bits, not {product.bits}")
    timing = conversion.timing(product, budget)
    trim_bits = int(product.generator["trim_bits"])
    lsb = product.lsb_v

    text = netlist_path.read_text()
    # The integrator's C_ramp floats between x and the bus, so the bus is the ramp.
    bus = ramp = f"v({conversion.probe(text, CELL, BUS)})"
    setting = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist_path, "vstart": f"{product.vstart_v:.10g}",
               "ports": ports(text, product.bits, trim_bits),
               "sources": "\n".join(conversion.phase_sources(timing, high) + conversion.count_sources(timing, high))}
    dones = [f"v(done{index})" for index in range(CHANNELS)]

    # CALIBRATION RUN
    stop = timing.run_rise + CALIBRATION_CYCLES * timing.period
    inputs = [CALIBRATION_INPUT_V] + [IDLE_INPUT_V] * (CHANNELS - 1)
    written = [bus, dones[0]]
    simulate(deck("calibration at the default trim", setting, conversion.trim_sources(default, trim_bits, high),
                  inputs, stop, "calibration.txt", written), folder, "calibration", 1800)
    waves = conversion.waveforms((folder / "calibration.txt").read_text(), written)
    calibration = conversion.calibrate(waves, timing, default, CALIBRATION_INPUT_V, high, stop,
                                       bus=bus, ramp=ramp, done=dones[0])
    print(f"slope_mv_per_us = {calibration.slope * 1e-3:.6g}")
    print(f"delay_ns = {calibration.delay * 1e9:.6g}")
    code = conversion.trim_code(calibration.slope, target, default, offset, trim_bits,
                                product.budget["trim_margin_pct"])
    print(f"trim_code = {code}")

    # FULL RUN
    inputs = [0.0] * CHANNELS
    for channel, target_code in CODE_CHANNELS.items():
        inputs[channel] = conversion.code_input(calibration, timing, target_code, code, offset)
    for channel, value in VOLTAGE_CHANNELS.items():
        inputs[channel] = value
    for channel, value in enumerate(inputs):
        aim = f"code {CODE_CHANNELS[channel]}" if channel in CODE_CHANNELS else f"{value} V"
        print(f"channel {channel}: {value:.6f} V ({aim})")
    currents = [f"i(v{supply})" for supply in ("ddg", "dda", "ddd")]
    written = [bus, *dones, *currents]
    latest = timing.end - 1e-9
    measures = [f"meas tran bit_{index}_{bit} find v(code{index}_{bit}) at={latest:.10g}"
                for index in range(CHANNELS) for bit in range(product.bits)]
    output = simulate(deck(f"full run at trim code {code}", setting, conversion.trim_sources(code, trim_bits, high),
                           inputs, timing.end + OBSERVED_CYCLES * timing.period, "conversion.txt", written, measures),
                      folder, "conversion", 3600)
    waves = conversion.waveforms((folder / "conversion.txt").read_text(), written)

    # CODES AND LOOP
    levels = analysis.figures(output, "bit_")
    codes = []
    for index in range(CHANNELS):
        names = [f"bit_{index}_{bit}" for bit in range(product.bits)]
        missing = [name for name in names if name not in levels]
        if missing:
            raise analysis.MeasurementError(f"no level for {', '.join(missing)}")
        codes.append(conversion.latched_code([levels[name] for name in names], high))
    steps = conversion.transitions(waves, timing, calibration.delay, bus=bus)
    linearity = conversion.linearity(steps, product.bits)
    predicted = [conversion.loop_code(steps, value) for value in inputs]
    errors = [abs(found - expected) for found, expected in zip(codes, predicted)]

    # FULL SCALE AND POWER
    cycles, seconds = conversion.full_scale(waves, timing, high, done=dones[FULL_SCALE])

    def supply(name):
        return -conversion.average(waves["time"], waves[name], 0.0, timing.end)

    # vddd also feeds the count bus buffers at the generator end.
    channel_power = (supply("i(vdda)") + supply("i(vddd)")) * high / CHANNELS

    for index in range(CHANNELS):
        print(f"code_{index} = {codes[index]}")
        print(f"loop_code_{index} = {predicted[index]}")
        print(f"code_error_{index} = {errors[index]}")
    print(f"loop_error_lsb = {max(errors[channel] for channel in CODE_CHANNELS)}")
    print(f"code_width_lsb = {linearity.width / lsb:.6g}")
    print(f"dnl_lsb = {abs(conversion.largest(linearity.dnl)):.6g}")
    print(f"inl_lsb = {abs(conversion.largest(linearity.inl)):.6g}")
    print(f"fullscale_cycles = {cycles:.6g}")
    print(f"fullscale_us = {seconds * 1e6:.6g}")
    print(f"channel_uw = {channel_power * 1e6:.6g}")
    print(f"generator_ua = {supply('i(vddg)') * 1e6:.6g}")

    # RESET
    reset = conversion.reset_time(waves, timing, RESET_BAND_LSB * lsb, bus=bus)
    print(f"reset_ns = {reset * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, config.ConfigError, analysis.MeasurementError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
