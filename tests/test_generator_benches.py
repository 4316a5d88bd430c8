import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from menwil import analysis, conversion

BENCHES = Path(__file__).parent.parent / "benches"
TIMING = conversion.Timing(period=6.25e-9, sample=1e-6, hold_cycles=32, lead_cycles=40, reset_cycles=32, bits=10)
LSB = 0.78125e-3
SLOPE = 139.7e3
START = 0.168


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def settle():
    return bench("settle")


@pytest.fixture(scope="module")
def generator():
    return bench("generator")


# SETTLE BENCH

def waveform(hold=0.0, first=0.0, dips=(), stop=None):
    """A bus at START that ramps from run rising, with a step of hold LSB left when run rises, a
    fast transient of first LSB at the first count edge and dips of (code, LSB) in single codes."""
    stop = stop or TIMING.count_edge(61)
    times = numpy.arange(0, stop, 0.1e-9)
    bus = START + SLOPE * numpy.clip(times - TIMING.run_rise, 0, None)
    bus += hold * LSB * ((times >= TIMING.run_rise - 1e-9) & (times < TIMING.run_rise + 0.5e-9))
    edge = TIMING.count_edge(0)
    bus += first * LSB * numpy.exp(-numpy.abs(times - edge) / 3e-9)
    for code, depth in dips:
        bus -= depth * LSB * (numpy.abs(times - TIMING.count_edge(code)) < 1e-9)
    return list(times), list(bus)


@pytest.mark.parametrize("hold, first", [(0.09, 0.09), (0.11, 0.11)])
def test_settle_figures_either_side_of_the_rows(settle, hold, first):
    times, bus = waveform(hold, first)
    figures = settle.measure(times, bus, TIMING, LSB, START)
    assert figures["hold_error_lsb"] == pytest.approx(hold, abs=2e-3)
    assert figures["first_edge_error_lsb"] == pytest.approx(first, abs=2e-3)
    assert figures["line_start_mv"] == pytest.approx(0, abs=1e-3)


def test_settle_takes_the_narrowest_code_in_both_orders(settle):
    step = SLOPE * TIMING.period / LSB
    for dips in (((5, 0.3), (20, 0.5)), ((5, 0.5), (20, 0.3))):
        times, bus = waveform(dips=dips)
        deepest = max(depth for _, depth in dips)
        assert settle.measure(times, bus, TIMING, LSB, START)["first_width"] == pytest.approx(1 - deepest / step,
                                                                                            abs=1e-3)


@pytest.mark.parametrize("levels, high", [((0.0, 0.91, 0.0), 1), ((0.91, 0.0, 0.89), 1), ((0.89, 0.0), 0),
                                          ((0.0, 0.89), 0)])
def test_outputs_high_when_clear_falls_in_either_order(settle, levels, high):
    times = [0.0, TIMING.clear_fall - 1e-9, TIMING.clear_fall + 1e-9, TIMING.count_edge(61)]
    outputs = [[0.0, level, level, level] for level in levels]
    figures = settle.outputs_at_clear(times, outputs, TIMING, 1.8)
    assert figures["outputs_high_at_clear"] == high
    assert figures["highest_output_at_clear_mv"] == pytest.approx(max(levels) * 1e3)


def test_outputs_at_clear_need_outputs_and_a_sample(settle):
    with pytest.raises(analysis.MeasurementError, match="no comparator outputs"):
        settle.outputs_at_clear([0.0, 1e-6], [], TIMING, 1.8)
    with pytest.raises(analysis.MeasurementError, match="no sample"):
        settle.outputs_at_clear([0.0, 1e-6], [[0.0, 0.0]], TIMING, 1.8)


def test_settle_fails_on_a_short_or_falling_bus(settle):
    times, bus = waveform(stop=TIMING.count_edge(30))
    with pytest.raises(analysis.MeasurementError):
        settle.measure(times, bus, TIMING, LSB, START)
    times, bus = waveform()
    with pytest.raises(analysis.MeasurementError, match="does not rise"):
        settle.measure(times, [2 * START - value for value in bus], TIMING, LSB, START)


# GENERATOR BENCH

def two_poles(gain, first, second):
    frequency = numpy.logspace(3, 10, 2801)
    s = 2j * math.pi * frequency
    return frequency, gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(gain, first, second):
    unity = math.sqrt(((first ** 2 + second ** 2) ** 2 / 4 + (gain ** 2 - 1) * first ** 2 * second ** 2) ** 0.5
                      - (first ** 2 + second ** 2) / 2)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("second", [2e6, 8e6, 30e6])
def test_phase_margin_of_two_poles_by_hand(generator, second):
    _, loop = two_poles(1000, 5e3, second)
    assert generator.phase_margin(loop) == pytest.approx(expected_margin(1000, 5e3, second), abs=0.3)


def test_phase_margin_needs_a_positive_gain_above_one_that_falls_below_it(generator):
    _, loop = two_poles(1000, 5e3, 8e6)
    with pytest.raises(analysis.MeasurementError, match="not above"):
        generator.phase_margin(-loop)
    with pytest.raises(analysis.MeasurementError, match="not above"):
        generator.phase_margin(loop / 2000)
    with pytest.raises(analysis.MeasurementError, match="never falls"):
        generator.phase_margin(numpy.full(10, 5.0 + 0j))


NETLIST = """.subckt adc10_ramp a b vddg vss
Xcore_diode pb pb vddg vddg sky130_fd_pr__pfet_01v8_lvt w=20 l=2
Xcore_mirror g pb vddg vddg sky130_fd_pr__pfet_01v8_lvt w=20 l=2
.ends adc10_ramp
"""


def test_loop_is_broken_at_one_gate(generator):
    text = generator.broken(NETLIST, "core_mirror", "pb", "pb_loop")
    assert "Xcore_mirror g pb_loop vddg vddg" in text
    assert "Xcore_diode pb pb vddg vddg" in text
    assert text.index("Vloop_core_mirror pb_loop pb dc 0 ac 1") < text.index(".ends")
    with pytest.raises(analysis.MeasurementError):
        generator.broken(NETLIST, "core_missing", "pb", "pb_loop")
    with pytest.raises(analysis.MeasurementError):
        generator.broken(NETLIST.replace("Xcore_diode", "Xcore_mirror"), "core_mirror", "pb", "pb_loop")


def test_ac_response_that_is_missing_or_short_fails(generator, tmp_path):
    with pytest.raises(analysis.MeasurementError):
        generator.response(tmp_path / "none.dat")
    short = tmp_path / "short.dat"
    short.write_text("1 0.1 1 0\n10 0.1 10 0\n")
    with pytest.raises(analysis.MeasurementError, match="no AC response"):
        generator.response(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 0.1 x 0\n" * 20)
    with pytest.raises(analysis.MeasurementError):
        generator.response(garbled)


def test_reset_state_ties_the_latch_output_high(generator):
    netlist = "Xboost_phase vddd run sampleb vss vss vddd vddd phase sky130_fd_sc_hd__dlrtp_1\n" \
              "Xboost_gate runb phase vss vss vddd vddd boostb sky130_fd_sc_hd__nand2_1\n"
    text = generator.latched_boost(netlist)
    assert "Xboost_gate runb vddd vss" in text and "vddd phase sky130_fd_sc_hd__dlrtp_1" in text
    with pytest.raises(analysis.MeasurementError, match="no single boost gate"):
        generator.latched_boost(netlist.replace("Xboost_gate", "Xother_gate"))
    with pytest.raises(analysis.MeasurementError, match="no single boost gate"):
        generator.latched_boost(netlist + netlist.splitlines()[1] + "\n")
