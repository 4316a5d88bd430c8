import math

from .analysis import MeasurementError
from .conversion import average

EDGE = 1e-15  # s, slack between one phase's stop and the next one's start


# WAVEFORM

def waveform(times, currents):
    """Times and currents as floats, checked for equal length, finite values and rising times."""
    times, currents = list(times), list(currents)
    if not times:
        raise MeasurementError("the waveform is empty")
    if len(times) != len(currents):
        raise MeasurementError(f"the waveform has {len(times)} times but {len(currents)} currents")
    for index, (moment, current) in enumerate(zip(times, currents)):
        if not (math.isfinite(moment) and math.isfinite(current)):
            raise MeasurementError(f"sample {index} at {moment!r} s, {current!r} A is not finite")
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise MeasurementError(f"times do not rise at sample {index}: {times[index - 1]:.9g} s, "
                                   f"then {times[index]:.9g} s")
    return [float(moment) for moment in times], [float(current) for current in currents]


def window(times, name, start, stop):
    """Check that a window is finite, not empty and inside the waveform."""
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasurementError(f"{name} runs from {start!r} to {stop!r} s, which is not finite")
    if not stop > start:
        raise MeasurementError(f"{name} runs from {start:.9g} to {stop:.9g} s, so it is empty or reversed")
    if start < times[0]:
        raise MeasurementError(f"the waveform starts at {times[0]:.9g} s, after {name} starts at {start:.9g} s")
    if stop > times[-1]:
        raise MeasurementError(f"the waveform ends at {times[-1]:.9g} s before {name} ends at {stop:.9g} s")


def charge(times, currents, start, stop):
    """Trapezoid integral of the current from start to stop, both inside the waveform."""
    return average(times, currents, start, stop) * (stop - start)


# CONVERSION CHARGE

def phase_charges(times, currents, phases):
    """Charge drawn in each (name, start, stop) phase of one conversion, in coulombs by name.
    The phases must follow one another without gap or overlap."""
    times, currents = waveform(times, currents)
    if not phases:
        raise MeasurementError("a conversion needs at least one phase")
    charges = {}
    previous = None
    for name, start, stop in phases:
        if name in charges:
            raise MeasurementError(f"phase {name} is given twice")
        window(times, f"phase {name}", start, stop)
        if previous is not None and abs(start - previous[1]) > EDGE:
            raise MeasurementError(f"phase {name} starts at {start:.9g} s, but phase {previous[0]} "
                                   f"stops at {previous[1]:.9g} s")
        charges[name] = charge(times, currents, start, stop)
        previous = (name, stop)
    return charges


def idle_current(times, currents, start, stop):
    """Average current from start to stop, a window in which the generator idles."""
    times, currents = waveform(times, currents)
    window(times, "the idle window", start, stop)
    average = charge(times, currents, start, stop) / (stop - start)
    if not average > 0:
        raise MeasurementError(f"the idle current of {average:.4g} A from {start:.9g} to {stop:.9g} s "
                               "is not a current drawn from the supply")
    return average


# EVENT AVERAGE

def event_average(charges, conversion_time, idle, rate_hz, extra_charge=0.0):
    """Average current over one event period: the conversion's charge, plus idle current for the
    rest of the period. A rate of 0 or None means no events, so the average is the idle current."""
    numbers = {"conversion time": conversion_time, "idle current": idle, "extra charge": extra_charge}
    numbers.update({f"phase {name} charge": value for name, value in charges.items()})
    if rate_hz is not None:
        numbers["event rate"] = rate_hz
    for what, number in numbers.items():
        if not math.isfinite(number):
            raise MeasurementError(f"{what} of {number!r} is not finite")
    if not idle > 0:
        raise MeasurementError(f"the idle current of {idle:.4g} A is not a current drawn from the supply")
    if not rate_hz:
        return idle

    if rate_hz < 0:
        raise MeasurementError(f"an event rate of {rate_hz:.4g} Hz is negative")
    if not conversion_time > 0:
        raise MeasurementError(f"a conversion time of {conversion_time:.4g} s is not positive")
    period = 1 / rate_hz
    if period < conversion_time:
        raise MeasurementError(f"the event period of {period:.4g} s at {rate_hz:.4g} Hz is shorter than "
                               f"the conversion of {conversion_time:.4g} s")
    total = sum(charges.values()) + extra_charge
    if not total > 0:
        raise MeasurementError(f"the conversion draws a charge of {total:.4g} C, which is not positive")
    return (total + idle * (period - conversion_time)) * rate_hz


def worst(figures):
    """(label, value) of the greatest average current; the first label wins a tie."""
    if not figures:
        raise MeasurementError("no supply currents to judge")
    found = None
    for label, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{label}: supply current {value!r} is not finite")
        if found is None or value > found[1]:
            found = (label, value)
    return found
