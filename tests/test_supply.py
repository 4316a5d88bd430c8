import math

import pytest

from menwil import supply
from menwil.analysis import MeasurementError

PHASES = (("sample", 1e-6), ("hold", 0.5e-6), ("run", 6e-6), ("reset", 0.2e-6))
IDLE = 5e-6  # s of idle after reset


def conversion(currents, idle):
    """Waveform, phases and idle window of one conversion: each phase draws a flat current and the
    next level is reached 1 fs after the last one ends."""
    times, values, phases, moment = [], [], [], 0.0
    for (name, duration), current in zip(PHASES, currents):
        phases.append((name, moment, moment + duration))
        times += [moment + 1e-15 if times else moment, moment + duration]
        values += [current, current]
        moment += duration
    times += [moment + 1e-15, moment + IDLE]
    values += [idle, idle]
    return times, values, phases, (moment + 1e-6, moment + IDLE)


def average(currents, idle, rate_hz):
    times, values, phases, (start, stop) = conversion(currents, idle)
    charges = supply.phase_charges(times, values, phases)
    return supply.event_average(charges, phases[-1][2] - phases[0][1],
                                supply.idle_current(times, values, start, stop), rate_hz)


# AVERAGES

def test_hand_case():
    # phases 40e-12 + 20e-12 + 240e-12 + 12e-12 = 312e-12 C over 7.7 us
    # (312e-12 + 38e-6 * (16.6667 - 7.7) us) * 60e3 = 18.72 + 20.444 uA
    value = average((40e-6, 40e-6, 40e-6, 60e-6), 38e-6, 60e3)
    assert value == pytest.approx(39.164e-6, rel=1e-9)
    assert average((40e-6, 40e-6, 40e-6, 60e-6), 38e-6, 0) == pytest.approx(38e-6, rel=1e-9)
    assert average((40e-6, 40e-6, 40e-6, 60e-6), 38e-6, None) == pytest.approx(38e-6, rel=1e-9)


def test_just_past_50_ua():
    # 1/6 uA more during the 1 us sample, once per 16.67 us: 50 + 0.01 uA
    value = average((50e-6 + 1e-6 / 6, 50e-6, 50e-6, 50e-6), 50e-6, 60e3)
    assert value > 50e-6
    assert value == pytest.approx(50.01e-6, rel=1e-9)


def test_extra_charge():
    charges = {"sample": 40e-12, "run": 240e-12}
    assert supply.event_average(charges, 7e-6, 38e-6, 60e3, extra_charge=10e-12) == pytest.approx(
        (290e-12 + 38e-6 * (1 / 60e3 - 7e-6)) * 60e3, rel=1e-12)


# WORST RATE

def test_worst_in_both_orders():
    busy = average((40e-6, 40e-6, 40e-6, 60e-6), 38e-6, 60e3)
    assert supply.worst({"idle": 38e-6, "60 kHz": busy}) == ("60 kHz", busy)
    assert supply.worst({"60 kHz": busy, "idle": 38e-6}) == ("60 kHz", busy)

    quiet = average((30e-6, 30e-6, 30e-6, 30e-6), 38e-6, 60e3)
    assert quiet < 38e-6
    assert supply.worst({"idle": 38e-6, "60 kHz": quiet}) == ("idle", 38e-6)
    assert supply.worst({"60 kHz": quiet, "idle": 38e-6}) == ("idle", 38e-6)

    assert supply.worst({"a": 1e-6, "b": 1e-6}) == ("a", 1e-6)
    for figures in ({}, {"idle": 38e-6, "60 kHz": math.nan}):
        with pytest.raises(MeasurementError):
            supply.worst(figures)


# FAILING INPUTS

def test_missing_phase():
    times, values, phases, _ = conversion((40e-6, 40e-6, 40e-6, 60e-6), 38e-6)
    with pytest.raises(MeasurementError, match="the waveform ends at .* before phase reset ends at"):
        supply.phase_charges(times[:6], values[:6], phases)


@pytest.mark.parametrize("change, message", [("gap", "starts at .* but phase hold stops at"),
                                             ("repeat", "phase run is given twice"),
                                             ("unequal", "10 times but 9 currents"),
                                             ("nan", "is not finite"),
                                             ("reversed", "times do not rise")])
def test_broken_phases(change, message):
    times, values, phases, _ = conversion((40e-6, 40e-6, 40e-6, 60e-6), 38e-6)
    if change == "gap":
        phases[2] = ("run", phases[2][1] + 1e-9, phases[2][2])
    elif change == "repeat":
        phases[3] = ("run",) + phases[3][1:]
    elif change == "unequal":
        values = values[:-1]
    elif change == "nan":
        values[3] = math.nan
    else:
        times = times[::-1]
    with pytest.raises(MeasurementError, match=message):
        supply.phase_charges(times, values, phases)


def test_period_shorter_than_conversion():
    charges = {"sample": 40e-12, "run": 240e-12}
    with pytest.raises(MeasurementError, match="shorter than the conversion"):
        supply.event_average(charges, 7.7e-6, 38e-6, 200e3)
    for bad in ({"run": 0.0}, {"run": math.inf}):
        with pytest.raises(MeasurementError):
            supply.event_average(bad, 7.7e-6, 38e-6, 60e3)


def test_idle_window_outside_or_not_drawn():
    times, values, _, (start, stop) = conversion((40e-6, 40e-6, 40e-6, 60e-6), 38e-6)
    with pytest.raises(MeasurementError, match="the waveform ends at"):
        supply.idle_current(times, values, start, stop + 1e-6)
    with pytest.raises(MeasurementError, match="not a current drawn"):
        supply.idle_current(times, [-value for value in values], start, stop)
    with pytest.raises(MeasurementError, match="not a current drawn"):
        supply.idle_current(times, [0.0] * len(values), start, stop)


# INTERPOLATION

def test_window_edges_between_samples():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    values = [10e-6 + 4.0 * moment for moment in times]
    charges = supply.phase_charges(times, values, [("a", 0.3e-6, 1.7e-6), ("b", 1.7e-6, 2.6e-6)])
    for name, start, stop in (("a", 0.3e-6, 1.7e-6), ("b", 1.7e-6, 2.6e-6)):
        exact = 10e-6 * (stop - start) + 2.0 * (stop ** 2 - start ** 2)
        assert charges[name] == pytest.approx(exact, rel=1e-12)
    assert supply.idle_current(times, values, 0.25e-6, 0.75e-6) == pytest.approx(10e-6 + 4.0 * 0.5e-6, rel=1e-12)


# THE BENCH'S OWN CURRENTS

def test_event_average_of_the_bench_against_hand(root):
    """The 60 kHz figure that the conversion bench printed at tt, worked again by hand from its own
    phase currents: the timing is the product's (40 hold, 37 lead and 32 reset cycles of
    6.25 ns after 1 us of sample and 20 ns of auto-zero lead), and the count edges that the short
    run held still are added at the charge per edge it printed."""
    from menwil.conversion import Timing, simulated_edges

    lines = (root / "tests" / "cases" / "supply_tt_conversion.txt").read_text().splitlines()
    printed = {}
    for line in lines:
        if line.startswith("generator current, ") and line.endswith(" uA"):
            name, value = line[len("generator current, "):-3].split(": ")
            printed[name] = float(value) * 1e-6
        elif line.startswith("count edge: "):
            printed["edge"] = float(line.split()[2]) * 1e-15
        elif line.startswith("count windows: "):
            windows = [tuple(int(code) for code in part.split(" to "))
                       for part in line[len("count windows: "):].split(", ")]
        elif " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    timing = Timing(period=6.25e-9, sample=1e-6, hold_cycles=40, lead_cycles=37, reset_cycles=32, bits=10)
    # 1.02 us of sample, 0.25 us of hold, (37 + 1024) x 6.25 ns = 6.63125 us of run, 0.2 us of reset
    assert timing.end == pytest.approx(8.10125e-6)
    charge = (printed["sample"] * 1.02e-6 + printed["hold and lead"] * 0.25e-6 + printed["run"] * 6.63125e-6
              + printed["reset"] * 0.2e-6)
    held = 1023 - simulated_edges(timing, windows)
    assert 800 < held < 900
    hand = (charge + printed["edge"] * held + printed["idle"] * (1 / 60e3 - 8.10125e-6)) * 60e3
    assert hand * 1e6 == pytest.approx(printed["generator_event_ua"], abs=2e-3)
    assert printed["idle"] * 1e6 == pytest.approx(printed["generator_idle_ua"], abs=1e-3)
