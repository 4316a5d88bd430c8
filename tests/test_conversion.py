import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from menwil import analysis, conversion

TIMING = conversion.Timing(period=6.25e-9, sample=1e-6, hold_cycles=8, lead_cycles=35, reset_cycles=32, bits=10)
HIGH = 1.8
NAMES = ["v(bus)", "v(done0)"]
STOP = TIMING.run_rise + 250 * TIMING.period


def points(source):
    words = re.search(r"pwl\((.*)\)", source.replace("\n+", " "), re.S)[1].split()
    values = [float(word) for word in words]
    return values[0::2], values[1::2]


def level(source, time):
    times, values = points(source)
    return values[-1] if time > times[-1] else conversion.value_at(times, values, time)


def count_at(sources, time):
    return conversion.binary(sum(1 << bit for bit, source in enumerate(sources) if level(source, time) > HIGH / 2))


def test_gray_round_trip_one_bit_a_step():
    for value in range(1024):
        assert conversion.binary(conversion.gray(value)) == value
        if value:
            assert bin(conversion.gray(value) ^ conversion.gray(value - 1)).count("1") == 1
    assert conversion.gray(1023) == 0b1000000000
    assert conversion.latched_code([HIGH] + [0.0] * 8 + [HIGH], HIGH) == 1022
    with pytest.raises(analysis.MeasurementError):
        conversion.latched_code([0.9] + [0.0] * 9, HIGH)


def test_count_sources():
    sources = conversion.count_sources(TIMING, HIGH)
    assert len(sources) == 10
    middle = TIMING.period / 2
    lead = [TIMING.run_rise + cycle * TIMING.period + middle for cycle in range(TIMING.lead_cycles)]
    assert {count_at(sources, time) for time in [0.0, TIMING.run_rise - middle] + lead} == {0}
    shown = [count_at(sources, TIMING.count_edge(code) + middle) for code in range(1024)]
    assert shown == list(range(1024))
    # every edge moves one bit, and each within 50 ps
    edges = sorted(time for source in sources for time in points(source)[0][1::2])
    assert len(edges) == 1024
    assert all(later - earlier > 6e-9 for earlier, later in zip(edges, edges[1:]))
    assert TIMING.run_fall == pytest.approx(TIMING.count_edge(1023) + TIMING.period)
    assert count_at(sources, TIMING.run_fall + middle) == 1023
    assert count_at(sources, TIMING.count_return + middle) == 0
    assert count_at(sources, TIMING.end) == 0


def test_phase_sources():
    sample, az, clear, run = conversion.phase_sources(TIMING, HIGH)
    assert level(az, 0.999e-6) == HIGH and level(az, 1.001e-6) == 0
    assert level(sample, 1.019e-6) == HIGH and level(sample, 1.021e-6) == 0
    # run opens the latches onto the resting count a cycle before clear is released (design review R37)
    assert TIMING.run_rise == pytest.approx(1.02e-6 + 8 * 6.25e-9)
    assert TIMING.clear_fall == pytest.approx(TIMING.run_rise + 6.25e-9)
    assert level(clear, TIMING.run_rise + 1e-10) == HIGH and level(clear, TIMING.clear_fall + 1e-10) == 0
    assert level(run, TIMING.run_rise - 1e-10) == 0 and level(run, TIMING.run_rise + 1e-10) == HIGH
    assert level(run, TIMING.run_fall + 1e-10) == 0
    assert TIMING.end == pytest.approx(TIMING.run_fall + 32 * 6.25e-9)
    assert conversion.trim_sources(83, 8, HIGH)[0] == "Vtrim0 trim0 0 1.8"
    assert [line.split()[-1] for line in conversion.trim_sources(83, 8, HIGH)] == \
        ["1.8", "1.8", "0", "0", "1.8", "0", "1.8", "0"]
    assert [line.split()[-1] for line in conversion.trim_sources(300, 9, HIGH)] == \
        ["0", "0", "1.8", "1.8", "0", "1.8", "0", "0", "1.8"]
    with pytest.raises(ValueError):
        conversion.trim_sources(512, 9, HIGH)


def test_calibration_code_for_slow_and_fast_ramps():
    # (167 + 83) 138.121 / 100 - 167 = 178.30 and (167 + 83) 138.121 / 180 - 167 = 24.83
    assert conversion.trim_code(100e3, 138.121e3, 83, 167, 8, 3.0) == 178
    assert conversion.trim_code(180e3, 138.121e3, 83, 167, 8, 3.0) == 25
    assert conversion.trim_code(138.121e3, 138.121e3, 83, 167, 8, 3.0) == 83


@pytest.mark.parametrize("units, passes", [(174, False), (175, True), (414, True), (415, False)])
def test_code_just_outside_the_margin_fails(units, passes):
    # 3% of 255 leaves codes 8 to 247
    slope = 25000 / units
    if passes:
        assert conversion.trim_code(slope, 100, 83, 167, 8, 3.0) == units - 167
    else:
        with pytest.raises(analysis.MeasurementError, match="outside 8 to 247"):
            conversion.trim_code(slope, 100, 83, 167, 8, 3.0)


def calibration_text(stop=STOP, lag=24e-9, slope=1e5, delay=50e-9, known=0.26):
    """A count-still calibration run: the bus rests at 0.173 V, rises at slope one lag after run,
    and the channel at known fires delay after the bus crosses it."""
    fired = TIMING.run_rise + lag + (known - 0.173) / slope + delay
    lines = [" ".join(NAMES[:1] + NAMES[1:2] + NAMES[2:]).join(["time ", ""])]
    step = 2.5e-9
    for index in range(int(stop / step) + 1):
        time = index * step
        bus = 0.173 + slope * max(0.0, time - TIMING.run_rise - lag)
        done = HIGH if time >= fired else 0.0
        lines.append(f"{time:.9e} {bus:.9e} {done:.9e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("units, passes", [(182, False), (183, True), (662, True), (663, False)])
def test_nine_bit_code_just_outside_the_margin_fails(units, passes):
    # 3% of 511 is 15.33 codes, which leaves codes 16 to 495 of the 9-bit law
    slope = 100e3 * 300 / units
    if passes:
        assert conversion.trim_code(slope, 100e3, 133, 167, 9, 3.0) == units - 167
    else:
        with pytest.raises(analysis.MeasurementError, match="outside 16 to 495"):
            conversion.trim_code(slope, 100e3, 133, 167, 9, 3.0)


@pytest.fixture
def waves():
    return calibration_text()


def test_calibration_from_waveforms(waves):
    calibration = conversion.calibrate(conversion.waveforms(waves, NAMES), TIMING, 83, 0.26, HIGH, STOP,
                                       bus="v(bus)", done="v(done0)")
    assert calibration.slope == pytest.approx(1e5, rel=1e-6)
    assert calibration.start == pytest.approx(0.173)
    assert calibration.intercept == pytest.approx(0.173 - 1e5 * 24e-9, abs=1e-6)
    assert calibration.delay == pytest.approx(50e-9, abs=2.5e-9)


def test_garbled_or_missing_measurement_fails(waves):
    def calibrate(text, known=0.26, stop=STOP):
        return conversion.calibrate(conversion.waveforms(text, NAMES), TIMING, 83, known, HIGH, stop,
                                    bus="v(bus)", done="v(done0)")

    lines = waves.splitlines()
    broken = {
        "garbled": "\n".join(lines[:50] + [lines[50].replace("e-01", "e-0x", 1)] + lines[51:]),
        "short line": "\n".join(lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:]),
        "no column": waves.replace("v(done0)", "v(other)", 1),
        "cut": "\n".join(lines[:150]),
        "empty": "",
        "not finite": "\n".join(lines[:50] + [lines[50].replace(lines[50].split()[1], "nan")] + lines[51:]),
    }
    for name, text in broken.items():
        with pytest.raises(analysis.MeasurementError):
            calibrate(text)
    # the bus never reaches the input, and a channel that never fires
    with pytest.raises(analysis.MeasurementError, match="never reached"):
        calibrate(waves, known=0.5)
    silent = "\n".join(line.rsplit(" ", 1)[0] + " 0" if index else line for index, line in enumerate(lines))
    with pytest.raises(analysis.MeasurementError, match="never fired"):
        calibrate(silent)
    with pytest.raises(analysis.MeasurementError):
        conversion.trim_code(math.nan, 138e3, 83, 167, 8, 3.0)
    with pytest.raises(analysis.MeasurementError):
        conversion.trim_code(-1e5, 138e3, 83, 167, 8, 3.0)


def test_input_for_a_code_from_the_calibration_ramp():
    # A calibration at the chosen code rising at 138 mV/us from 0.173 V after a 24 ns lag: the
    # middle of count 512 lies (35 + 512.5) x 6.25 = 3421.875 ns after run; 50 ns earlier the bus
    # is at 0.173 + 0.138 x (3.371875 - 0.024) = 0.635007 V.
    stop = TIMING.run_fall
    waves = conversion.waveforms(calibration_text(stop, slope=138e3), NAMES)
    vin = conversion.code_input(waves, TIMING, 512, 50e-9, bus="v(bus)")
    assert vin == pytest.approx(0.63500675, abs=2e-6)
    fired = 24e-9 + (vin - 0.173) / 138e3 + 50e-9
    cycles = fired / TIMING.period - TIMING.lead_cycles
    assert math.floor(cycles) == 512 and cycles % 1 == pytest.approx(0.5, abs=0.01)
    # the loop on the same ramp places it in code 512
    assert conversion.loop_code(conversion.transitions(waves, TIMING, 50e-9, bus="v(bus)"), vin) == 512
    short = conversion.waveforms(calibration_text(TIMING.count_edge(600), slope=138e3), NAMES)
    with pytest.raises(analysis.MeasurementError, match="no sample"):
        conversion.code_input(short, TIMING, 1000, 50e-9, bus="v(bus)")
    with pytest.raises(ValueError):
        conversion.code_input(waves, TIMING, 1024, 50e-9, bus="v(bus)")


def test_delay_of_a_channel_done_before_clear_or_before_the_crossing_fails(waves):
    columns = conversion.waveforms(waves, NAMES)
    early = dict(columns, **{"v(done0)": [HIGH] * len(columns["time"])})
    with pytest.raises(analysis.MeasurementError, match="done when clear fell"):
        conversion.comparator_delay(early, TIMING, 0.26, HIGH, bus="v(bus)", done="v(done0)")
    # a channel at 0.30 V that fired when the bus crossed 0.26 V fired before the bus reached it
    with pytest.raises(analysis.MeasurementError, match="before the bus reached"):
        conversion.comparator_delay(columns, TIMING, 0.30, HIGH, bus="v(bus)", done="v(done0)")


def staircase(levels):
    return conversion.linearity([level * 1e-3 for level in levels], 3)


def test_dnl_and_inl_on_a_staircase_with_a_wide_code():
    # code 3 is 1.6 mV wide in an average of 1.1 mV
    forward = staircase([1, 2, 3, 4.6, 5.6, 6.6, 7.6])
    assert forward.width == pytest.approx(1.1e-3)
    assert forward.dnl == pytest.approx([-1 / 11, -1 / 11, 5 / 11, -1 / 11, -1 / 11, -1 / 11])
    assert forward.inl[3] == pytest.approx(3.6 / 1.1 - 3)
    assert conversion.largest(forward.dnl) == pytest.approx(5 / 11)
    assert conversion.largest(forward.inl) == pytest.approx(3 / 11)
    # mirrored, the wide code is code 4 and the INL bows the other way
    backward = staircase([1, 2, 3, 4, 5.6, 6.6, 7.6])
    assert conversion.largest(backward.dnl) == pytest.approx(5 / 11)
    assert conversion.largest(backward.inl) == pytest.approx(-3 / 11)
    narrow = staircase([1, 2, 3, 3.5, 4.5, 5.5, 6.5])
    assert conversion.largest(narrow.dnl) == pytest.approx(0.5 / (5.5 / 6) - 1)
    assert conversion.loop_code([level * 1e-3 for level in [1, 2, 3, 4.6, 5.6, 6.6, 7.6]], 4.7e-3) == 4


def test_missing_transition_fails():
    with pytest.raises(analysis.MeasurementError):
        staircase([1, 2, 3, math.nan, 5, 6, 7])
    with pytest.raises(analysis.MeasurementError):
        conversion.linearity([1e-3, 2e-3, None, 4e-3, 5e-3, 6e-3, 7e-3], 3)
    with pytest.raises(analysis.MeasurementError):
        staircase([1, 2, 3, 5, 6, 7])
    with pytest.raises(analysis.MeasurementError):
        conversion.transitions({"time": [0.0, 2e-6], "bus": [0.2, 0.4]}, TIMING, 50e-9)


def test_loop_on_a_straight_bus():
    # 0.8 mV a cycle from run rising; 50 ns of delay shifts every transition by 8 cycles
    times = [0.0, TIMING.run_rise, TIMING.run_fall, TIMING.end]
    bus = [0.173, 0.173, 0.173 + 0.8e-3 * (TIMING.lead_cycles + 1024), 0.173]
    waves = {"time": times, "bus": bus}
    levels = conversion.transitions(waves, TIMING, 50e-9)
    assert levels[0] == pytest.approx(0.173 + 0.8e-3 * (TIMING.lead_cycles + 1 - 8))
    result = conversion.linearity(levels, 10)
    assert result.width == pytest.approx(0.8e-3)
    assert max(map(abs, result.dnl + result.inl)) < 1e-6
    assert conversion.loop_code(levels, levels[510] + 0.4e-3) == 511
    assert conversion.loop_code(levels, 0.1) == 0 and conversion.loop_code(levels, 1.5) == 1023


def test_full_scale_from_run_to_done():
    rise = TIMING.run_rise + 958.5 * TIMING.period
    waves = {"time": [0.0, rise - 25e-12, rise + 25e-12, TIMING.end], "done": [0.0, 0.0, HIGH, HIGH]}
    cycles, seconds = conversion.full_scale(waves, TIMING, HIGH)
    assert cycles == pytest.approx(958.5) and seconds == pytest.approx(958.5 * 6.25e-9)
    with pytest.raises(analysis.MeasurementError, match="never rose"):
        conversion.full_scale({"time": waves["time"], "done": [0.0] * 4}, TIMING, HIGH)


def test_reset_time():
    fall = TIMING.run_fall
    times = [0.0, TIMING.run_rise, fall, fall + 100e-9, fall + 150e-9, TIMING.end]
    waves = {"time": times, "bus": [0.173, 0.173, 1.0, 0.173 + 1e-3, 0.173, 0.173]}
    # 0.1 LSB band of 78 uV crossed between 100 and 150 ns
    expected = 100e-9 + 50e-9 * (1e-3 - 78.125e-6) / 1e-3
    assert conversion.reset_time(waves, TIMING, 78.125e-6) == pytest.approx(expected)
    # a bus held 0.25 mV below its start never comes back within the band
    waves["bus"][-2:] = [0.17275, 0.17275]
    with pytest.raises(analysis.MeasurementError, match="did not complete"):
        conversion.reset_time(waves, TIMING, 78.125e-6)


def test_rest_reset_time():
    fall = TIMING.run_fall
    times = [0.0, TIMING.run_rise, fall, fall + 100e-9, fall + 150e-9, TIMING.end]
    waves = {"time": times, "bus": [0.173, 0.173, 1.0, 0.173 + 1e-3, 0.173, 0.173]}
    expected = 100e-9 + 50e-9 * (1e-3 - 78.125e-6) / 1e-3
    reset, rest = conversion.rest_reset_time(waves, TIMING, 78.125e-6)
    assert reset == pytest.approx(expected) and rest == pytest.approx(0, abs=1e-9)
    # a boost that holds the bus 0.25 mV below its start: the band is taken about that rest level
    waves["bus"][-2:] = [0.17275, 0.17275]
    reset, rest = conversion.rest_reset_time(waves, TIMING, 78.125e-6)
    assert rest == pytest.approx(-0.25e-3, abs=1e-9)
    assert reset == pytest.approx(100e-9 + 50e-9 * (1.25e-3 - 78.125e-6) / 1.25e-3, rel=1e-6)
    # still falling over the last eight cycles
    waves["bus"][-1] = 0.172
    with pytest.raises(analysis.MeasurementError, match="still moves"):
        conversion.rest_reset_time(waves, TIMING, 78.125e-6)


def test_probe_in_hierarchical_and_flat_netlists():
    hierarchical = ".subckt array a b\nXramp a b ramp adc10_ramp\n.ends\n"
    flat = ".subckt array a b\nC1 xramp_cramp 0 1p\n.ends\n"
    assert conversion.probe(hierarchical, "array", "xramp.cramp") == "xdut.xramp.cramp"
    assert conversion.probe(flat, "array", "xramp.cramp") == "xdut.xramp_cramp"
    assert conversion.probe(hierarchical, "array", "ramp") == "xdut.ramp"
    with pytest.raises(analysis.MeasurementError, match="no net ramp"):
        conversion.probe(flat, "array", "ramp")
    with pytest.raises(analysis.MeasurementError):
        conversion.probe(".subckt array a b\nR1 a b 1\n.ends\n", "array", "xramp.cramp")


def run_bench(root, folder, netlist, sizing, count=None):
    (folder / "configs").mkdir(parents=True)
    shutil.copy(root / "configs" / "adc10.toml", folder / "configs")
    (folder / "build" / "sizing").mkdir(parents=True)
    (folder / "build" / "sizing" / "adc10.json").write_text(sizing)
    (folder / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_RES="typ", SIGNOFF_CAP="typ")
    environment.pop("MENWIL_COUNT", None)
    if count is not None:
        environment["MENWIL_COUNT"] = count
    return subprocess.run([sys.executable, str(root / "benches" / "conversion.py")], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bench_fails_before_simulating_a_wrong_netlist_or_sizing(root, cases, tmp_path):
    netlist = (cases / "conversion_array.spice").read_text()
    sizing = (cases / "conversion_sizing.json").read_text()
    short = json.loads(sizing)
    del short["cycle_budget"]["slope_v_per_s"]
    no_prediction = json.loads(sizing)
    del no_prediction["generator"]["trim_codes"]["tt"]
    broken = {
        "ports": (re.sub(r"\bdone7\b", "", netlist, count=1), sizing),
        "no subcircuit": (netlist.replace("adc10_array8", "adc10_array4"), sizing),
        "no net ramp": (re.sub(r"\bramp\b(?!_)", "bus", netlist), sizing),
        "target slope": (netlist, json.dumps(short)),
        "prediction for tt": (netlist, json.dumps(no_prediction)),
        "is not JSON": (netlist, sizing[:-20]),
        "adc10_ramp has the ports": (netlist.replace("vstart run trim0", "vstart run sample trim0", 1), sizing),
    }
    for index, (message, (text, data)) in enumerate(broken.items()):
        result = run_bench(root, tmp_path / str(index), text, data)
        assert result.returncode == 1 and message in result.stderr, result.stderr
        assert not list((tmp_path / str(index)).rglob("*.sp"))


def test_bench_refuses_an_unknown_count_and_a_missing_sizing(root, cases, tmp_path):
    netlist = (cases / "conversion_array.spice").read_text()
    sizing = (cases / "conversion_sizing.json").read_text()
    result = run_bench(root, tmp_path / "count", netlist, sizing, count="windows")
    assert result.returncode == 1 and "MENWIL_COUNT must be one of short, full" in result.stderr
    folder = tmp_path / "missing"
    result = run_bench(root, folder, netlist, sizing)
    (folder / "build" / "sizing" / "adc10.json").unlink()
    result = subprocess.run(result.args, cwd=folder, env=dict(os.environ, SIGNOFF_DIR=str(folder / "run"),
                            SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_HEADER="h", SIGNOFF_CORNER="tt",
                            SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27"),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "adc10.json is missing" in result.stderr


# SHORT FORM

def test_windows_open_early_merge_and_cover_both_ends():
    # codes given out of order; 511 and 512 share a window, 17 joins the first
    windows = conversion.windows_for([1023, 512, 17, 0, 511, 944, 1], 41, TIMING)
    assert windows == [(0, 18), (470, 513), (903, 945), (982, 1023)]
    assert windows == conversion.windows_for([0, 1, 17, 511, 512, 944, 1023], 41, TIMING)
    # a window that opens two codes past the end of the one before leaves one code held
    assert conversion.windows_for([0, 44], 41, TIMING) == [(0, 1), (3, 1023)]
    assert conversion.windows_for([0, 43], 41, TIMING) == [(0, 1023)]
    with pytest.raises(ValueError):
        conversion.windows_for([0, 511], 0, TIMING)


def test_shown_codes_hold_between_windows():
    shown = conversion.shown_codes(TIMING, [(0, 18), (470, 513), (982, 1023)])
    assert shown[:19] == list(range(19)) and shown[19:470] == [18] * 451
    assert shown[470:514] == list(range(470, 514)) and shown[514:982] == [513] * 468
    assert shown[982:] == list(range(982, 1024))
    assert conversion.shown_codes(TIMING) == list(range(1024))
    for bad in ([(1, 1023)], [(0, 500)], [(0, 10), (10, 1023)], [(0, 10), (11, 1023)], [(0, 1024)], []):
        with pytest.raises(ValueError):
            conversion.shown_codes(TIMING, bad)


def test_entry_edges_are_the_multi_bit_jumps():
    windows = [(0, 18), (470, 513), (982, 1023)]
    assert conversion.entry_codes(TIMING, windows) == [470, 982]
    assert conversion.entry_codes(TIMING) == []
    sources = conversion.count_sources(TIMING, HIGH, windows)
    middle = TIMING.period / 2
    assert count_at(sources, TIMING.count_edge(300) + middle) == 18
    assert count_at(sources, TIMING.count_edge(470) + middle) == 470
    assert count_at(sources, TIMING.count_edge(700) + middle) == 513
    assert count_at(sources, TIMING.run_fall + middle) == 1023
    assert count_at(sources, TIMING.count_return + middle) == 0


def test_excluded_codes_leave_the_dnl_and_keep_the_inl():
    # code 3 is 1.6 mV wide; leaving it out of the DNL leaves the narrow neighbours only
    levels = [level * 1e-3 for level in [1, 2, 3, 4.6, 5.6, 6.6, 7.6]]
    whole = conversion.linearity(levels, 3)
    short = conversion.linearity(levels, 3, excluded=[3])
    assert len(short.dnl) == len(whole.dnl) - 1
    assert conversion.largest(short.dnl) == pytest.approx(-1 / 11)
    assert short.inl == whole.inl


def power_waves(windows, per_edge=10e-15, still=1e-6, analog=4e-6):
    """vddd draws a steady current plus a charge at every count edge shown; vdda draws a steady
    current."""
    shown = conversion.shown_codes(TIMING, windows)
    edges = [TIMING.count_edge(code) for code in range(1, 1024) if shown[code] != shown[code - 1]]
    times, vddd = [0.0], [-still]
    for edge in edges:
        times += [edge, edge + 0.1e-9, edge + 0.2e-9]
        vddd += [-still, -still - 2 * per_edge / 0.2e-9, -still]
    times.append(TIMING.end)
    vddd.append(-still)
    return {"time": times, "i(vddd)": vddd, "i(vdda)": [-analog] * len(times)}


def test_short_run_power_matches_the_full_count():
    # 1 uA on vddd and 4 uA on vdda plus 10 fC an edge over 1023 edges:
    # (5e-6 T_end + 1023e-14) 1.8 / T_end / 8
    windows = [(0, 18), (470, 513), (982, 1023)]
    full = conversion.channel_power(power_waves(None), TIMING, HIGH, 8)
    expected = (5e-6 * TIMING.end + 1023 * 10e-15) * HIGH / TIMING.end / 8
    assert full == pytest.approx(expected, rel=1e-6)
    assert conversion.channel_power(power_waves(windows), TIMING, HIGH, 8, windows) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(analysis.MeasurementError, match="second count window"):
        conversion.channel_power(power_waves([(0, 1023)]), TIMING, HIGH, 8, [(0, 1023)])
    with pytest.raises(analysis.MeasurementError, match="drew no charge"):
        conversion.channel_power(power_waves(windows, per_edge=0.0), TIMING, HIGH, 8, windows)


# CODE LEVELS

@pytest.mark.parametrize("level, value", [(0.8 * HIGH + 1e-6, 4), (0.2 * HIGH - 1e-6, 3)])
def test_latched_level_just_past_a_threshold_reads(level, value):
    # Gray 110 reads 4 and Gray 010 reads 3
    assert conversion.latched_code([0.0, HIGH, level], HIGH) == value


@pytest.mark.parametrize("level", [0.8 * HIGH, 0.8 * HIGH - 1e-6, 0.2 * HIGH])
def test_latched_level_between_the_thresholds_fails(level):
    with pytest.raises(analysis.MeasurementError, match="code bit 2 sits at .* neither low nor high"):
        conversion.latched_code([0.0, HIGH, level], HIGH)


@pytest.mark.parametrize("level", [math.nan, math.inf])
def test_latched_bit_that_is_not_a_number_fails(level):
    with pytest.raises(analysis.MeasurementError, match="code bit 1 is not a number"):
        conversion.latched_code([0.0, level, HIGH], HIGH)


# WAVEFORM FILE

HEADER = "time v(bus) v(done0)"
ROWS = ["0 0.173 0", "1e-9 0.174 0", "2e-9 0.175 1.8"]


def waveform_text(rows, header=HEADER):
    return "\n".join([header] + rows) + "\n"


def test_waveform_file_gives_the_named_columns():
    columns = conversion.waveforms(waveform_text(ROWS[:2]), NAMES)
    assert columns == {"time": [0.0, 1e-9], "v(bus)": [0.173, 0.174], "v(done0)": [0.0, 0.0]}
    columns = conversion.waveforms(waveform_text(ROWS, header="TIME V(BUS) v(done0)"), ["v(bus)"])
    assert columns["v(bus)"] == [0.173, 0.174, 0.175]


@pytest.mark.parametrize("second", ["0 0.174 0", "-1e-9 0.174 0"])
def test_waveform_time_that_does_not_rise_fails(second):
    with pytest.raises(analysis.MeasurementError, match="time does not rise"):
        conversion.waveforms(waveform_text([ROWS[0], second, ROWS[2]]), NAMES)


@pytest.mark.parametrize("row, count", [("1e-9 0.174", 2), ("1e-9 0.174 0 0", 4)])
def test_waveform_line_of_the_wrong_length_fails(row, count):
    with pytest.raises(analysis.MeasurementError, match=rf"line 3 has {count} columns, not 3"):
        conversion.waveforms(waveform_text([ROWS[0], row, ROWS[2]]), NAMES)


@pytest.mark.parametrize("rows", [ROWS[:1], []])
def test_waveform_file_with_fewer_than_two_points_fails(rows):
    with pytest.raises(analysis.MeasurementError, match="fewer than two points"):
        conversion.waveforms(waveform_text(rows), NAMES)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_waveform_file_fails(text):
    with pytest.raises(analysis.MeasurementError, match="is empty"):
        conversion.waveforms(text, NAMES)


@pytest.mark.parametrize("header, missing", [("time v(bus) v(other)", "v(done0)"), ("t v(bus) v(done0)", "time")])
def test_waveform_header_without_a_column_fails(header, missing):
    with pytest.raises(analysis.MeasurementError, match=rf"has no {re.escape(missing)}"):
        conversion.waveforms(waveform_text(ROWS, header=header), NAMES)


@pytest.mark.parametrize("word, message", [("0.17x", "is not numbers"), ("nan", "holds a value that is not finite"),
                                           ("inf", "holds a value that is not finite"),
                                           ("-1e999", "holds a value that is not finite")])
def test_waveform_value_that_is_not_a_finite_number_fails(word, message):
    with pytest.raises(analysis.MeasurementError, match=f"line 3 {message}"):
        conversion.waveforms(waveform_text([ROWS[0], f"1e-9 {word} 0", ROWS[2]]), NAMES)


# SETTLED LINE

def ramp_waves(end, slope=1e5):
    """A bus resting at 0.173 V that rises at slope from run rising to end."""
    return {"time": [0.0, TIMING.run_rise, end], "bus": [0.173, 0.173, 0.173 + slope * (end - TIMING.run_rise)]}


def test_settled_line_needs_ten_cycles():
    stop = TIMING.count_edge(10)
    slope, intercept = conversion.settled_line(ramp_waves(stop), TIMING, stop)
    assert slope == pytest.approx(1e5) and intercept == pytest.approx(0.173)
    stop -= TIMING.period / 100
    with pytest.raises(analysis.MeasurementError, match="only 9 settled cycles"):
        conversion.settled_line(ramp_waves(stop), TIMING, stop)


def test_settled_line_of_a_run_that_stops_early_fails():
    slope, _ = conversion.settled_line(ramp_waves(STOP - 0.009 * TIMING.period), TIMING, STOP)
    assert slope == pytest.approx(1e5)
    with pytest.raises(analysis.MeasurementError, match="the run ends at .* before"):
        conversion.settled_line(ramp_waves(STOP - 0.011 * TIMING.period), TIMING, STOP)


def test_settled_line_of_a_falling_bus_fails():
    with pytest.raises(analysis.MeasurementError, match="does not rise"):
        conversion.settled_line(ramp_waves(STOP, -1e5), TIMING, STOP)


@pytest.mark.parametrize("rest", [0.25, 0.173])
def test_settled_line_of_a_flat_bus_fails(rest):
    # 0.25 V averages without rounding, so the fit of a bus flat there gives a slope of exactly zero;
    # at 0.173 V rounding gives a slope near 1e-24 V/s at some stops, of either sign
    for cycles in range(10, 300):
        stop = TIMING.count_edge(cycles) + TIMING.period / 2
        with pytest.raises(analysis.MeasurementError, match="does not rise"):
            conversion.settled_line({"time": [0.0, stop], "bus": [rest, rest]}, TIMING, stop)


@pytest.mark.parametrize("rise, passes", [(1.1e-6, True), (0.9e-6, False), (-1.1e-6, False)])
def test_fitted_rise_just_past_its_floor(rise, passes):
    times = [0.0, 1e-6, 2e-6]
    values = [0.173, 0.173 + rise / 2, 0.173 + rise]
    if passes:
        assert conversion.rising_fit(times, values, "the bus")[0] == pytest.approx(rise / 2e-6)
    else:
        with pytest.raises(analysis.MeasurementError, match="the bus does not rise"):
            conversion.rising_fit(times, values, "the bus")


def test_fitted_rise_needs_three_points():
    with pytest.raises(analysis.MeasurementError, match="at least 3 points"):
        conversion.rising_fit([0.0, 1e-6], [0.173, 0.174], "the bus")


# RESET BAND

BAND = 78.125e-6


def reset_waves(peak, bump=0.0, spike=0.0):
    """A bus resting at 0.173 V that sits peak off it when run falls and is back 40 ns later, with a
    bump 60 to 100 ns after it and a 10 ps spike four cycles before the end."""
    fall, spike_time = TIMING.run_fall, TIMING.end - 4 * TIMING.period
    times = [0.0, TIMING.run_rise, fall, fall + 40e-9, fall + 60e-9, fall + 80e-9, fall + 100e-9,
             spike_time - 5e-12, spike_time, spike_time + 5e-12, TIMING.end]
    offsets = [0.0, 0.0, peak, 0.0, 0.0, bump, 0.0, 0.0, spike, 0.0, 0.0]
    return {"time": times, "bus": [0.173 + offset for offset in offsets]}


@pytest.mark.parametrize("sign", [1, -1])
def test_reset_time_of_a_bus_just_outside_the_band(sign):
    waves = reset_waves(sign * 1.01 * BAND)
    assert conversion.reset_time(waves, TIMING, BAND) == pytest.approx(40e-9 * 0.01 / 1.01, rel=1e-6)
    reset, rest = conversion.rest_reset_time(waves, TIMING, BAND)
    assert reset == pytest.approx(40e-9 * 0.01 / 1.01, rel=1e-6) and rest == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("peak", [0.99 * BAND, -0.99 * BAND, 0.0])
def test_bus_that_stays_inside_the_band_fails(peak):
    with pytest.raises(analysis.MeasurementError, match="already at its start level"):
        conversion.reset_time(reset_waves(peak), TIMING, BAND)
    with pytest.raises(analysis.MeasurementError, match="already at its rest level"):
        conversion.rest_reset_time(reset_waves(peak), TIMING, BAND)


@pytest.mark.parametrize("bump, expected", [
    (1.01 * BAND, 80e-9 + 20e-9 * 0.01 / 1.01),
    (-1.01 * BAND, 80e-9 + 20e-9 * 0.01 / 1.01),
    (0.99 * BAND, 40e-9 * (1e-3 - BAND) / 1e-3),
    (-0.99 * BAND, 40e-9 * (1e-3 - BAND) / 1e-3),
])
def test_reset_time_is_the_last_time_the_bus_leaves_the_band(bump, expected):
    assert conversion.reset_time(reset_waves(1e-3, bump), TIMING, BAND) == pytest.approx(expected, rel=1e-6)
    reset, _ = conversion.rest_reset_time(reset_waves(1e-3, bump), TIMING, BAND)
    assert reset == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_reset_time_counts_a_late_spike_just_outside_the_band(sign):
    spike_time = TIMING.end - 4 * TIMING.period
    expected = spike_time + 5e-12 * 0.01 / 1.01 - TIMING.run_fall
    reset = conversion.reset_time(reset_waves(1e-3, spike=sign * 1.01 * BAND), TIMING, BAND)
    assert reset == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("spike", [0.49 * BAND, -0.49 * BAND])
def test_rest_level_that_moves_under_half_the_band_passes(spike):
    # the spike lifts the rest level by a ten-thousandth of its height
    reset, rest = conversion.rest_reset_time(reset_waves(1e-3, spike=spike), TIMING, BAND)
    assert rest == pytest.approx(spike * 1e-4, rel=1e-3)
    assert reset == pytest.approx(40e-9 * (1e-3 - rest - BAND) / 1e-3, rel=1e-6)


@pytest.mark.parametrize("spike", [0.51 * BAND, -0.51 * BAND])
def test_rest_level_that_moves_over_half_the_band_fails(spike):
    with pytest.raises(analysis.MeasurementError, match="still moves"):
        conversion.rest_reset_time(reset_waves(1e-3, spike=spike), TIMING, BAND)
    # the start level does not move, and a spike inside the band leaves the reset time alone
    reset = conversion.reset_time(reset_waves(1e-3, spike=spike), TIMING, BAND)
    assert reset == pytest.approx(40e-9 * (1e-3 - BAND) / 1e-3, rel=1e-6)


def test_run_that_ends_before_the_bus_could_rest_fails():
    fall = TIMING.run_fall

    def waves(cycles):
        return {"time": [0.0, TIMING.run_rise, fall, fall + 10e-12, fall + cycles * TIMING.period],
                "bus": [0.173, 0.173, 0.174, 0.173, 0.173]}

    reset, _ = conversion.rest_reset_time(waves(8.01), TIMING, BAND)
    assert reset == pytest.approx(10e-12 * (1e-3 - BAND) / 1e-3, rel=1e-6)
    with pytest.raises(analysis.MeasurementError, match="the run ends before"):
        conversion.rest_reset_time(waves(7.99), TIMING, BAND)
    assert conversion.reset_time(waves(7.99), TIMING, BAND) == pytest.approx(reset, rel=1e-6)


@pytest.mark.parametrize("peak", [1e-3, -1e-3])
@pytest.mark.parametrize("end, completes", [(0.99 * BAND, True), (-0.99 * BAND, True), (1.01 * BAND, False),
                                            (-1.01 * BAND, False)])
def test_reset_time_of_a_bus_that_ends_near_its_start(peak, end, completes):
    fall = TIMING.run_fall
    waves = {"time": [0.0, TIMING.run_rise, fall, fall + 40e-9, TIMING.end],
             "bus": [0.173, 0.173, 0.173 + peak, 0.173 + end, 0.173 + end]}
    if completes:
        expected = 40e-9 * (peak - math.copysign(BAND, peak)) / (peak - end)
        assert conversion.reset_time(waves, TIMING, BAND) == pytest.approx(expected, rel=1e-6)
    else:
        with pytest.raises(analysis.MeasurementError, match="did not complete"):
            conversion.reset_time(waves, TIMING, BAND)


@pytest.mark.parametrize("stop", [TIMING.run_fall, TIMING.run_fall - 100e-9])
def test_reset_time_of_a_waveform_that_ends_before_run_falls_fails(stop):
    waves = {"time": [0.0, TIMING.run_rise, stop], "bus": [0.173, 0.173, 0.173]}
    with pytest.raises(analysis.MeasurementError, match="ends before run falls"):
        conversion.reset_time(waves, TIMING, BAND)


# LINEARITY LIMITS

@pytest.mark.parametrize("last", [1.0, 0.5])
def test_transitions_that_do_not_rise_fail(last):
    with pytest.raises(analysis.MeasurementError, match="do not rise"):
        staircase([1, 2, 3, 4, 5, 6, last])


def test_last_transition_just_above_the_first_passes():
    assert staircase([1, 2, 3, 4, 5, 6, 1.001]).width == pytest.approx(1e-6 / 6)


@pytest.mark.parametrize("count", [6, 8])
def test_wrong_count_of_transitions_fails(count):
    with pytest.raises(analysis.MeasurementError, match=f"{count} transitions, not 7"):
        staircase(list(range(1, count + 1)))


@pytest.mark.parametrize("bits", [0, 1])
def test_bits_with_no_inner_code_fail(bits):
    with pytest.raises(analysis.MeasurementError, match=f"{bits} bits give no inner code"):
        conversion.linearity([1e-3] * (2 ** bits - 1), bits)


def test_two_bits_give_two_inner_codes():
    result = conversion.linearity([1e-3, 2e-3, 3e-3], 2)
    assert result.dnl == pytest.approx([0, 0]) and result.inl == pytest.approx([0, 0, 0])


# SUPPLY CHARGE AND FLOORS

@pytest.mark.parametrize("still, analog, supply", [(-50e-6, 4e-6, "vddd"), (1e-6, -10e-6, "vdda"),
                                                   (0.0, 4e-6, "vddd"), (1e-6, 0.0, "vdda")])
def test_power_of_a_sinking_or_open_supply_fails(still, analog, supply):
    # Supplies that source 50 and 10 uA into the circuit's side used to give a negative power that
    # passed the 150 uW row; an unconnected pin gave about 0 uW.
    waves = power_waves(None, per_edge=0.0, still=still, analog=analog)
    with pytest.raises(analysis.MeasurementError, match=f"{supply} delivered .* not a positive charge"):
        conversion.channel_power(waves, TIMING, HIGH, 8)


def test_delivered_charge_by_hand():
    waves = {"time": [0.0, 1e-6, 2e-6], "i(vddg)": [-40e-6, -40e-6, -20e-6]}
    # 40 uA for 1 us and a linear fall to 20 uA over the next: 40 pC + 30 pC
    assert conversion.delivered(waves, "vddg", 0.0, 2e-6) == pytest.approx(70e-12)
    with pytest.raises(analysis.MeasurementError, match="vddg delivered"):
        conversion.delivered({"time": [0.0, 2e-6], "i(vddg)": [1e-9, 1e-9]}, "vddg", 0.0, 2e-6)
    with pytest.raises(analysis.MeasurementError, match="does not span"):
        conversion.delivered(waves, "vddg", 0.0, 3e-6)
    with pytest.raises(analysis.MeasurementError, match="no i\\(vdda\\)"):
        conversion.delivered(waves, "vdda", 0.0, 2e-6)


@pytest.mark.parametrize("value, passes", [(8.31e-6, True), (8.30e-6, True), (8.29e-6, False), (-13.5e-6, False)])
def test_power_just_past_its_floor(value, passes):
    # the floor of a channel is its 4.61 uA tail on 1.8 V, 8.30 uW
    floor = 4.61e-6 * 1.8
    if passes:
        assert conversion.at_least(value, floor, "power per channel") == value
    else:
        with pytest.raises(analysis.MeasurementError, match="below the 8.298e-06 that the sized bias"):
            conversion.at_least(value, floor, "power per channel")


@pytest.mark.parametrize("value, floor", [(math.nan, 1e-6), (1e-6, math.nan), (1e-6, 0.0), (1e-6, -1e-6),
                                          (math.inf, 1e-6)])
def test_floor_that_is_not_a_measurement_fails(value, floor):
    with pytest.raises(analysis.MeasurementError, match="is not a measurement"):
        conversion.at_least(value, floor, "generator current")


@pytest.mark.parametrize("second, message", [
    # 20 sample cycles and two more on each side need a window of 24 codes
    ((470, 494), None), ((470, 493), "too short to weigh"),
    # the still cycles run from edge first - 21 to first - 1, clear of the first window's last edge, 18
    ((40, 80), None), ((39, 79), "opens too soon"), ((23, 63), "opens too soon")])
def test_power_window_long_enough_and_late_enough_to_weigh_an_edge(second, message):
    windows = [(0, 18), second, (982, 1023)]
    waves = power_waves(windows)
    if message is None:
        expected = (5e-6 * TIMING.end + 1023 * 10e-15) * HIGH / TIMING.end / 8
        assert conversion.channel_power(waves, TIMING, HIGH, 8, windows) == pytest.approx(expected, rel=1e-3)
    else:
        with pytest.raises(analysis.MeasurementError, match=message):
            conversion.channel_power(waves, TIMING, HIGH, 8, windows)


# PICKS AND LIMITS OF THE BENCH

@pytest.fixture(scope="module")
def bench(load_bench):
    return load_bench("conversion")


@pytest.mark.parametrize("codes, done, highest, lowest", [([0, 3], [1, 1], 3, 1), ([3, 0], [1, 1], 3, 1),
                                                         ([0, 0], [1, 0], 0, 0), ([0, 0], [0, 1], 0, 0)])
def test_underflow_takes_the_highest_code_and_the_lowest_done_in_either_order(bench, codes, done, highest, lowest):
    assert bench.underflow(codes, done) == (highest, lowest)


@pytest.mark.parametrize("codes, done", [([], []), ([0, 0], [1]), ([0], [1, 1])])
def test_underflow_without_every_channel_fails(bench, codes, done):
    with pytest.raises(analysis.MeasurementError, match="underflow codes"):
        bench.underflow(codes, done)


def test_loop_error_leaves_out_the_voltage_channels(bench):
    # channels 2 and 4 hold 0.2 and 1.0 V, where the loop is not judged
    channels = list(bench.CODE_CHANNELS)
    assert 2 not in channels and 4 not in channels
    predicted = [0, 1, 28, 511, 937, 512, 1022, 1023]
    codes = [0, 1, 35, 511, 930, 512, 1022, 1023]
    assert bench.loop_error(codes, predicted, channels) == 0
    for first, second in ((2, -1), (1, -2)):
        wrong = list(codes)
        wrong[0] += first
        wrong[7] += second
        assert bench.loop_error(wrong, predicted, channels) == 2
    with pytest.raises(analysis.MeasurementError, match="no code for channel 7"):
        bench.loop_error(codes[:7], predicted, channels)
    with pytest.raises(analysis.MeasurementError, match="no code channels"):
        bench.loop_error(codes, predicted, [])


@pytest.mark.parametrize("cycles, passes", [(1.5, True), (1.999, True), (2.001, False)])
def test_below_bus_channel_must_fire_within_two_cycles_of_clear(bench, cycles, passes):
    fired = TIMING.clear_fall + cycles * TIMING.period
    if passes:
        assert bench.below_bus(fired, TIMING, 2, 0.1) == pytest.approx(cycles)
    else:
        with pytest.raises(analysis.MeasurementError, match="0.1 V channel did not set done within 2 cycles"):
            bench.below_bus(fired, TIMING, 2, 0.1)
    with pytest.raises(analysis.MeasurementError, match="did not set done"):
        bench.below_bus(None, TIMING, 2, 0.1)


@pytest.mark.parametrize("stale", [682, 341, 1023, 1])
def test_stale_code_of_the_latches_round_trips(bench, stale):
    levels = bench.stale_levels(stale, 10, HIGH)
    assert conversion.latched_code(levels, HIGH) == stale
    bench.started_stale(stale, stale, 6)
    for other in (0, 682 if stale != 682 else 341):
        with pytest.raises(analysis.MeasurementError, match=f"channel 6 started on code {other}, not the stale {stale}"):
            bench.started_stale(other, stale, 6)
    with pytest.raises(ValueError):
        bench.stale_levels(1024, 10, HIGH)


# METERED GENERATOR SUPPLY

ARRAY = """.subckt adc10_array8 vin0 vstart run ramp vddg vddd vss
Xramp vstart run ramp vbp vddg vddd vss adc10_ramp
Xch0 vin0 ramp vbp vddd vss adc10_channel
.ends adc10_array8
"""


def test_metered_netlist_feeds_the_generator_through_an_ammeter(bench):
    text = bench.metered(ARRAY)
    assert "Xramp vstart run ramp vbp vddg vddd_ramp vss adc10_ramp\nVramp_ddd vddd_ramp vddd 0" in text
    assert "Xch0 vin0 ramp vbp vddd vss adc10_channel" in text


@pytest.mark.parametrize("netlist, message", [
    (ARRAY.replace("Xramp", "Xgen"), "no single instance Xramp"),
    (ARRAY.replace("adc10_array8", "adc10_array4"), "no subcircuit adc10_array8"),
])
def test_metered_netlist_without_its_generator_fails(bench, netlist, message):
    with pytest.raises(analysis.MeasurementError, match=message):
        bench.metered(netlist)
