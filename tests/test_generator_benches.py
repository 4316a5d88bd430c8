import math

import numpy
import pytest

from menwil import analysis, conversion

TIMING = conversion.Timing(period=6.25e-9, sample=1e-6, hold_cycles=32, lead_cycles=40, reset_cycles=32, bits=10)
LSB = 0.78125e-3
SLOPE = 139.7e3
START = 0.168


@pytest.fixture(scope="module")
def settle(load_bench):
    return load_bench("settle")


@pytest.fixture(scope="module")
def generator(load_bench):
    return load_bench("generator")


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


def test_ac_response_with_a_row_that_is_not_finite_fails(generator, tmp_path):
    rows = [f"{10 ** (index / 4):g} 0.5 {10 ** (index / 4):g} -0.1" for index in range(20)]
    good = tmp_path / "good.dat"
    good.write_text("\n".join(rows) + "\n")
    frequency, ratio = generator.response(good)
    assert len(frequency) == 20 and ratio[0] == pytest.approx(0.5 - 0.1j)
    for name, row in (("nan", "100 nan 100 -0.1"), ("inf", "100 0.5 100 inf")):
        path = tmp_path / f"{name}.dat"
        path.write_text("\n".join(rows[:10] + [row] + rows[11:]) + "\n")
        with pytest.raises(analysis.MeasurementError, match=rf"{name}\.dat: row 11 \(100 Hz\) is not finite"):
            generator.response(path)


def test_phase_margin_of_a_loop_that_is_not_finite_fails(generator):
    _, loop = two_poles(1000, 5e3, 8e6)
    loop[1000] = complex(math.nan, 0)
    with pytest.raises(analysis.MeasurementError, match="point 1001 of 2801"):
        generator.phase_margin(loop)


@pytest.mark.parametrize("margins, least", [([62.0, 70.0, 80.0, 65.0, 71.0, 68.0], 62.0),
                                            ([68.0, 70.0, 80.0, 65.0, 71.0, 62.0], 62.0),
                                            ([45.1], 45.1)])
def test_least_phase_margin_in_either_order(generator, margins, least):
    assert generator.least_phase_margin(margins) == least


@pytest.mark.parametrize("margins, message", [([], "no phase margins"),
                                              ([62.0, 70.0, math.nan, 80.0, 65.0, 71.0], "value 3 of 6 is nan"),
                                              ([math.nan, 70.0], "value 1 of 2 is nan"),
                                              ([62.0, 70.0, 80.0, 65.0, 71.0, -math.inf], "value 6 of 6 is -inf")])
def test_least_phase_margin_fails_on_none_or_one_not_finite(generator, margins, message):
    with pytest.raises(analysis.MeasurementError, match=message):
        generator.least_phase_margin(margins)


OPERATING = {"reference": 0.4, "PTAT loop": 0.05}


def loops_reversed(levels):
    return dict(reversed(list(levels.items())))


@pytest.mark.parametrize("fast, slow, error, gate", [
    ({"reference": (0.4004, 0.0002), "PTAT loop": (0.04998, 0.0011)},
     {"reference": (0.3999, 0.0009), "PTAT loop": (0.05001, 0.0003)}, 0.1, 1.1),
    ({"reference": (0.4001, 0.0002), "PTAT loop": (0.05002, 0.0004)},
     {"reference": (0.3998, 0.0013), "PTAT loop": (0.04994, 0.0007)}, 0.12, 1.3)])
def test_start_up_takes_the_largest_error_and_gate_in_either_order(generator, fast, slow, error, gate):
    for operating in (OPERATING, loops_reversed(OPERATING)):
        for ramps in ([fast, slow], [slow, fast], [loops_reversed(slow), loops_reversed(fast)]):
            found = generator.start_up_figures(operating, ramps)
            assert found == pytest.approx((error, gate))


RAMP = {"reference": (0.4, 0.0002), "PTAT loop": (0.05, 0.0003)}


@pytest.mark.parametrize("operating, ramps, message", [
    (OPERATING, [], "no start-up errors"),
    ({}, [RAMP], "no start-up errors"),
    (OPERATING, [RAMP, {"reference": (0.4, 0.0009)}], "a supply ramp has no level of the PTAT loop"),
    (OPERATING, [{"PTAT loop": (0.05, 0.0009)}, RAMP], "a supply ramp has no level of the reference"),
    (OPERATING, [RAMP, dict(RAMP, reference=(math.nan, 0.0009))], "start-up errors: value 2 of 4 is nan"),
    (OPERATING, [RAMP, dict(RAMP, **{"PTAT loop": (math.inf, 0.0009)})], "start-up errors: value 4 of 4 is inf"),
    (OPERATING, [dict(RAMP, reference=(0.4, math.inf)), RAMP], "start-up gate voltages: value 1 of 4 is inf"),
    (OPERATING, [RAMP, dict(RAMP, **{"PTAT loop": (0.05, math.nan)})], "start-up gate voltages: value 4 of 4 is nan"),
    (OPERATING, [dict(RAMP, **{"PTAT loop": (0.05, -math.inf)}), RAMP],
     "start-up gate voltages: value 3 of 4 is -inf")])
def test_start_up_fails_without_a_loop_or_figures(generator, operating, ramps, message):
    with pytest.raises(analysis.MeasurementError, match=message):
        generator.start_up_figures(operating, ramps)


@pytest.mark.parametrize("loop", ["reference", "PTAT loop"])
@pytest.mark.parametrize("level", [0.0, -1e-6, math.nan, math.inf, None])
def test_start_up_fails_without_an_operating_point_of_either_loop(generator, loop, level):
    assert set(generator.LOOPS) == set(OPERATING)
    with pytest.raises(analysis.MeasurementError, match=f"the {loop} has no operating point"):
        generator.start_up_figures(dict(OPERATING, **{loop: level}), [RAMP])


def test_reference_margin_takes_the_largest_gain_in_either_order(generator):
    gains = numpy.array([0.142, 0.1, 0.05, 0.12, 0.02]) * numpy.exp(1j * numpy.linspace(0, 3, 5))
    for ratio in (gains, gains[::-1]):
        assert generator.reference_loop_margin(ratio) == pytest.approx(-20 * math.log10(0.142))


@pytest.mark.parametrize("largest, fails", [(0.999, False), (1.0, True), (1.001, True), (1e-6, False), (0.0, True)])
def test_reference_loop_gain_must_stay_below_one(generator, largest, fails):
    ratio = numpy.array([largest * 0.5, -largest, largest * 0.25j])
    if fails:
        with pytest.raises(analysis.MeasurementError, match="not between 0 and 1"):
            generator.reference_loop_margin(ratio)
    else:
        assert generator.reference_loop_margin(ratio) == pytest.approx(-20 * math.log10(largest))


def test_reference_margin_fails_on_no_gain_or_one_not_finite(generator):
    with pytest.raises(analysis.MeasurementError, match="no reference loop gains"):
        generator.reference_loop_margin(numpy.array([], dtype=complex))
    with pytest.raises(analysis.MeasurementError, match="value 2 of 3 is nan"):
        generator.reference_loop_margin(numpy.array([0.1, complex(math.nan, 0), 0.2]))


@pytest.mark.parametrize("name, judged", [
    ("Xbuffer_tail", True), ("Xbuffer_tail_ptat", True), ("Xbuffer_minus", True), ("Xbuffer_plus", True),
    ("Xbuffer_diode", True), ("Xbuffer_mirror", True), ("Xbuffer_sink", True), ("Xbuffer_source", True),
    ("Xbuffer_source_ptat", True), ("Xbuffer_boost", False), ("Xboost_sense", False), ("Xboost_limit", False),
    ("Xboost_diode", False), ("Xbuffer_zero", False), ("Xbuffer_tail_boost", False)])
def test_headroom_judges_the_amplifier_and_not_the_slew_boost(generator, name, judged):
    assert generator.AMPLIFIER_DEVICES == 9
    assert bool(generator.AMPLIFIER.match(name)) == judged


def test_least_headroom_of_each_group_in_either_order(generator):
    source, amplifier = [0.112, 0.131, 0.150], [0.077, 0.090, 0.081]
    for results in ({"source": source, "amplifier": amplifier},
                    {"source": source[::-1], "amplifier": amplifier[::-1]}):
        assert generator.least_headroom(results) == pytest.approx((112.0, 77.0))


@pytest.mark.parametrize("results, message", [
    ({"source": [0.1]}, "no amplifier headroom"),
    ({"amplifier": [0.1]}, "no source headroom"),
    ({"source": [], "amplifier": [0.1]}, "no source margins"),
    ({"source": [0.1], "amplifier": [0.08, math.nan, 0.09]}, "amplifier margins: value 2 of 3 is nan")])
def test_least_headroom_fails_on_a_missing_group_or_margin(generator, results, message):
    with pytest.raises(analysis.MeasurementError, match=message):
        generator.least_headroom(results)


def test_ac_response_whose_frequencies_do_not_rise_fails(generator, tmp_path):
    rows = [f"{10 ** (index / 4):g} 0.5 {10 ** (index / 4):g} -0.1" for index in range(20)]
    rows[12], rows[13] = rows[13], rows[12]
    path = tmp_path / "swapped.dat"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(analysis.MeasurementError, match="frequencies do not rise"):
        generator.response(path)
