import os
import re
import sys
from pathlib import Path

from menwil import analysis, conversion, corners, powerup, sizing, spice
from menwil import config as configuration
from menwil.sheet import SizingError

CELL = "adc10_array8"
CHANNELS = 8
GENERATOR = "xramp"  # the generator's instance in the array
CONFIG = "configs/adc10.toml"
SIZING = Path("build/sizing/adc10.json")
INPUT_V = 1.0
FIT_CODES = (10, 60)     # the settled line is fitted between these count edges
FIRST_CODES = 31         # code widths judged over codes 0 to 30
OPTIONS = "method=gear klu"
MAXIMUM_STEP = "0.5n"

DECK = """\
* settling of the ramp bus of {cell}
.include {header}
.include {netlist}
Vddg vddg 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vstart vstart 0 {vstart}
{sources}
Xdut {ports} {cell}
{nodeset}
.option {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.1n {stop:.6g} 0 {maximum}
wrdata settle.dat {saved}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    high = float(os.environ["SIGNOFF_VDD"])
    product = configuration.load(CONFIG)
    try:
        sized, corner = sizing.at_corner(SIZING, product, corners.from_environment(), folder)
    except (SizingError, corners.CornerError) as error:
        raise analysis.MeasurementError(str(error)) from None
    try:
        code = sized["generator"]["trim_codes"][corner]
        budget = sized["cycle_budget"]
    except (KeyError, TypeError) as error:
        raise analysis.MeasurementError(f"{SIZING}: no trim code or cycle budget for {corner} ({error})") from None
    timing = conversion.timing(product, budget)
    lsb = product.lsb_v

    text = netlist_path.read_text()
    ports = analysis.ports(text, CELL)
    bits = sum(1 for name in ports if re.fullmatch(r"trim\d+", name))
    sources = [f"Vin{index} vin{index} 0 {INPUT_V}" for index in range(CHANNELS)]
    sources += conversion.trim_sources(code, bits, high)
    sources += conversion.phase_sources(timing, high) + conversion.count_sources(timing, high)
    stop = timing.count_edge(FIT_CODES[1]) + timing.period
    bus = f"v({conversion.probe(text, CELL, 'ramp')})"
    outputs = [f"v({conversion.probe(text, CELL, f'xch{index}.out')})" for index in range(CHANNELS)]
    values, nets = powerup.levels(folder, "power_up", os.environ["SIGNOFF_HEADER"], netlist_path, "following", high,
                                  product.vstart_v, code, sized["generator"]["buffer"]["bus_f"] * CHANNELS / 16)
    generator = conversion.probe(text, CELL, f"{GENERATOR}.x")[:-1]
    deck = DECK.format(cell=CELL, header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path,
                       vstart=product.vstart_v, sources="\n".join(sources),
                       nodeset=powerup.nodeset(values, nets, generator),
                       ports=" ".join("0" if name.lower() == "vss" else name for name in ports),
                       options=OPTIONS, stop=stop, maximum=MAXIMUM_STEP, saved=" ".join([bus] + outputs))
    try:
        spice.run(deck, folder, "settle", timeout=1800)
    except spice.SpiceError as error:
        raise analysis.MeasurementError(str(error)) from None
    waves = conversion.waveforms((folder / "settle.dat").read_text(), [bus] + outputs)
    times = waves["time"]

    figures = measure(times, waves[bus], timing, lsb, product.vstart_v)
    figures.update(outputs_at_clear(times, [waves[name] for name in outputs], timing, high))
    print(f"trim code {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def measure(times, bus, timing, lsb, vstart):
    """Hold error, first-edge error, narrowest first code and the start of the settled line."""
    before = conversion.value_at(times, bus, timing.sample_fall - 1e-9)
    held = conversion.value_at(times, bus, timing.run_rise - conversion.EDGE_S)
    edges = [timing.count_edge(index) for index in range(FIT_CODES[0], FIT_CODES[1] + 1)]
    slope, intercept = conversion.rising_fit(edges, [conversion.value_at(times, bus, edge) for edge in edges],
                                             f"the bus over codes {FIT_CODES[0]} to {FIT_CODES[1]}")
    first = timing.count_edge(0)
    first_error = conversion.value_at(times, bus, first) - (intercept + slope * first)
    step = slope * timing.period
    widths = [(conversion.value_at(times, bus, timing.count_edge(index + 1))
               - conversion.value_at(times, bus, timing.count_edge(index))) / step for index in range(FIRST_CODES)]
    narrowest = min(range(FIRST_CODES), key=lambda index: widths[index])
    print(f"bus {before:.6g} V before the hold, {held:.6g} V when run rises; settled slope "
          f"{slope * 1e-3:.5g} mV/us; narrowest of codes 0 to {FIRST_CODES - 1} is code {narrowest}")
    return {"hold_error_lsb": abs(held - before) / lsb, "first_edge_error_lsb": abs(first_error) / lsb,
            "first_width": widths[narrowest], "line_start_mv": (intercept + slope * timing.run_rise - vstart) * 1e3}


def outputs_at_clear(times, outputs, timing, high):
    """Comparator outputs when clear falls: a channel still tripped by the kick of the bottom plates
    would set done at once and keep a stale code (design review R37)."""
    if not outputs:
        raise analysis.MeasurementError("no comparator outputs to judge")
    levels = [conversion.value_at(times, output, timing.clear_fall) for output in outputs]
    return {"outputs_high_at_clear": sum(1 for level in levels if level > high / 2),
            "highest_output_at_clear_mv": max(levels) * 1e3}


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, configuration.ConfigError, analysis.MeasurementError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
