import bisect
import math
import re
from dataclasses import dataclass

from .analysis import MeasurementError

EDGE_S = 50e-12
AZ_EARLY_S = 20e-9
POINTS_PER_LINE = 8
RISE_FLOOR_V = 1e-6        # a flat bus fits a slope of rounding error, of either sign


# GRAY COUNT

def gray(value):
    if value < 0:
        raise ValueError(f"no Gray code for {value}")
    return value ^ (value >> 1)


def binary(code):
    if code < 0:
        raise ValueError(f"no binary value for the Gray code {code}")
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def latched_code(levels, high):
    """Binary value of a latched Gray word, bit 0 first; a level between the rails fails."""
    code = 0
    for bit, level in enumerate(levels):
        if not math.isfinite(level):
            raise MeasurementError(f"code bit {bit} is not a number")
        if level > 0.8 * high:
            code |= 1 << bit
        elif level >= 0.2 * high:
            raise MeasurementError(f"code bit {bit} sits at {level:.3g} V, neither low nor high")
    return binary(code)


# TIMING

@dataclass(frozen=True)
class Timing:
    period: float
    sample: float
    hold_cycles: int
    lead_cycles: int
    reset_cycles: int
    bits: int

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def az_fall(self):
        return self.sample

    @property
    def sample_fall(self):
        return self.sample + AZ_EARLY_S

    @property
    def run_rise(self):
        return self.sample_fall + self.hold_cycles * self.period

    @property
    def clear_fall(self):
        """clear is released one cycle after run has opened the latches onto the resting count, so
        an input already below the bus latches code 0 (design review R37)."""
        return self.run_rise + self.period

    def count_edge(self, code):
        """The edge at which the count shows code; the count shows 0 through the lead before edge 0."""
        return self.run_rise + (self.lead_cycles + code) * self.period

    @property
    def run_fall(self):
        return self.count_edge(self.codes)

    @property
    def count_return(self):
        return self.run_fall + self.period

    @property
    def end(self):
        return self.run_fall + self.reset_cycles * self.period


def timing(config, cycle_budget):
    """The conversion timing of a configuration with the lead from its sizing."""
    try:
        lead = cycle_budget["lead_cycles"]
    except (KeyError, TypeError):
        raise MeasurementError("the sizing output has no lead_cycles") from None
    if isinstance(lead, bool) or not isinstance(lead, int) or lead < 1:
        raise MeasurementError(f"lead_cycles must be a whole number above 0, not {lead!r}")
    budget = config.budget
    return Timing(period=1e-6 / config.count_clock_mhz, sample=budget["sample_ns"] * 1e-9,
                  hold_cycles=budget["hold_cycles"], lead_cycles=lead, reset_cycles=budget["reset_cycles"],
                  bits=config.bits)


# SOURCES

def _number(value):
    return f"{value:.10g}"


def pwl(name, node, initial, changes, high):
    """An ngspice PWL source from an initial level and (time, level) changes, levels 0 or 1, each
    change a 50 ps edge centred on its time."""
    points = [(0.0, initial * high)]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        if time - EDGE_S / 2 <= points[-1][0]:
            raise ValueError(f"{name}: change at {time:.6g} s is too close to the one before")
        points += [(time - EDGE_S / 2, level * high), (time + EDGE_S / 2, new * high)]
        level = new
    words = [f"{_number(time)} {_number(value)}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), POINTS_PER_LINE):
        lines.append("+ " + " ".join(words[start:start + POINTS_PER_LINE]))
    lines[-1] += ")"
    return "\n".join(lines)


def shown_codes(timing, windows=None):
    """The code the count shows from each count edge on: every code in turn, or with windows
    [(first, last), ...] only the codes inside them, the count holding between windows."""
    top = timing.codes - 1
    if windows is None:
        return list(range(timing.codes))
    if not windows:
        raise ValueError("no count windows")
    shown, previous = [], None
    for first, last in windows:
        if not 0 <= first <= last <= top:
            raise ValueError(f"count window {first} to {last} does not lie in 0 to {top}")
        if previous is not None and first <= previous + 1:
            raise ValueError(f"count window {first} to {last} overlaps or touches the one before")
        previous = last
    if windows[0][0] != 0 or windows[-1][1] != top:
        raise ValueError(f"the count windows must start at 0 and end at {top}")
    for code in range(timing.codes):
        inside = [window for window in windows if window[0] <= code <= window[1]]
        shown.append(code if inside else shown[-1])
    return shown


def entry_codes(timing, windows=None):
    """Codes at whose edge the count jumps by more than one step into a window."""
    shown = shown_codes(timing, windows)
    return [code for code in range(1, timing.codes) if shown[code] != shown[code - 1]
            and bin(gray(shown[code]) ^ gray(shown[code - 1])).count("1") > 1]


def count_sources(timing, high, windows=None):
    """One PWL source per count bit: Gray 0 through the lead, then the shown code of each edge,
    the top code held for a cycle after run falls, then 0."""
    shown = shown_codes(timing, windows)
    sources = []
    for bit in range(timing.bits):
        changes = [(timing.count_edge(code), gray(shown[code]) >> bit & 1) for code in range(1, timing.codes)]
        changes.append((timing.count_return, 0))
        sources.append(pwl(f"Vcount{bit}", f"count{bit}", 0, changes, high))
    return sources


def windows_for(codes, opening, timing):
    """Count windows that open opening cycles before each code and close one code after it; the
    first starts at 0 and the last ends at the top code. Windows that meet are merged."""
    top = timing.codes - 1
    if isinstance(opening, bool) or not isinstance(opening, int) or opening < 1:
        raise ValueError(f"a window must open at least one cycle early, not {opening!r}")
    spans = sorted((max(0, code - opening), min(top, code + 1)) for code in codes)
    spans = [(0, spans[0][1])] + spans[1:] if spans else [(0, 0)]
    spans[-1] = (spans[-1][0], top)
    merged = [spans[0]]
    for first, last in spans[1:]:
        if first <= merged[-1][1] + 1:
            merged[-1] = (merged[-1][0], max(merged[-1][1], last))
        else:
            merged.append((first, last))
    return merged


def phase_sources(timing, high):
    return [
        pwl("Vsample", "sample", 1, [(timing.sample_fall, 0)], high),
        pwl("Vaz", "az", 1, [(timing.az_fall, 0)], high),
        pwl("Vclear", "clear", 1, [(timing.clear_fall, 0)], high),
        pwl("Vrun", "run", 0, [(timing.run_rise, 1), (timing.run_fall, 0)], high),
    ]


def trim_sources(code, bits, high):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"trim code {code} does not fit {bits} bits")
    return [f"Vtrim{bit} trim{bit} 0 {_number((code >> bit & 1) * high)}" for bit in range(bits)]


# WAVEFORMS

def waveforms(text, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError("the waveform file is empty")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in ("time", *names) if name.lower() not in header]
    if missing:
        raise MeasurementError(f"the waveform file has no {', '.join(missing)}")
    columns = [[] for _ in header]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasurementError(f"waveform line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"waveform line {number} is not numbers: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"waveform line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasurementError("the waveform file holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasurementError("the waveform's time does not rise")
    return {name: columns[header.index(name.lower())] for name in ("time", *names)}


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"no sample at {time:.6g} s; the waveform spans {times[0]:.6g} to {times[-1]:.6g} s")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossing(times, values, level, after=0.0):
    """First time after 'after' at which values rise through level, or None."""
    start = bisect.bisect_left(times, after)
    for index in range(max(start, 1), len(times)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def average(times, values, start, stop):
    """Time average over start to stop, trapezoidal."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"the waveform does not span {start:.6g} to {stop:.6g} s")
    inside = [index for index in range(len(times)) if start < times[index] < stop]
    points = [(start, value_at(times, values, start))] + [(times[i], values[i]) for i in inside]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def line_fit(times, values):
    """Slope and value at time 0 of the least-squares line."""
    count = len(times)
    if count < 3:
        raise MeasurementError(f"a line needs at least 3 points, not {count}")
    mean_t, mean_v = sum(times) / count, sum(values) / count
    spread = sum((time - mean_t) ** 2 for time in times)
    slope = sum((time - mean_t) * (value - mean_v) for time, value in zip(times, values)) / spread
    return slope, mean_v - slope * mean_t


# CALIBRATION

@dataclass(frozen=True)
class Calibration:
    code: int
    start: float        # bus just before run rises, V
    intercept: float    # settled bus line at run rising, V
    slope: float        # settled bus slope, V/s
    delay: float        # comparator delay, s


def settled_line(waves, timing, stop, bus="bus"):
    """Slope and value at run rising of the bus line fitted at the middle of every count cycle
    from the first count edge to stop."""
    times = waves["time"]
    if times[-1] < stop - timing.period / 100:
        raise MeasurementError(f"the run ends at {times[-1]:.6g} s, before {stop:.6g} s")
    first = timing.count_edge(0)
    cycles = int((stop - first) / timing.period)
    if cycles < 10:
        raise MeasurementError(f"only {cycles} settled cycles before {stop:.6g} s")
    instants = [first + (index + 0.5) * timing.period for index in range(cycles)]
    return rising_fit([instant - timing.run_rise for instant in instants],
                      [value_at(times, waves[bus], instant) for instant in instants], "the ramp")


def rising_fit(times, values, what):
    """Slope and value at time 0 of the least-squares line, which must rise by more than
    RISE_FLOOR_V over the times fitted."""
    slope, intercept = line_fit(times, values)
    if not slope * (times[-1] - times[0]) > RISE_FLOOR_V:
        raise MeasurementError(f"{what} does not rise ({slope:.4g} V/s)")
    return slope, intercept


def comparator_delay(waves, timing, known, high, bus="bus", done="done"):
    """Time from the bus crossing a known input to that channel's done rising."""
    times = waves["time"]
    if value_at(times, waves[done], timing.clear_fall + timing.period / 2) > high / 2:
        raise MeasurementError(f"the channel at {known} V was done when clear fell")
    crossed = crossing(times, waves[bus], known, timing.run_rise)
    if crossed is None:
        raise MeasurementError(f"the bus never reached the calibration input, {known} V")
    fired = crossing(times, waves[done], high / 2, timing.clear_fall)
    if fired is None:
        raise MeasurementError(f"the calibration channel at {known} V never fired")
    if fired <= crossed:
        raise MeasurementError(f"the channel at {known} V fired before the bus reached it")
    return fired - crossed


def calibrate(waves, timing, code, known, high, stop, bus="bus", done="done"):
    """Settled bus line from the first count edge to stop, and the comparator delay of the channel
    holding the known input."""
    slope, intercept = settled_line(waves, timing, stop, bus)
    start = value_at(waves["time"], waves[bus], timing.run_rise - EDGE_S)
    delay = comparator_delay(waves, timing, known, high, bus, done)
    return Calibration(code=code, start=start, intercept=intercept, slope=slope, delay=delay)


def trim_code(slope, target, code, offset, bits, margin_pct):
    """Trim code for the target slope from a slope measured at code, with I_ramp = I_unit (offset + code).
    The code must lie margin_pct of the code span inside both ends, as the sizing step places it."""
    for name, value in (("measured slope", slope), ("target slope", target)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} must be a positive number, not {value!r}")
    top = 2 ** bits - 1
    chosen = math.floor((offset + code) * target / slope - offset + 0.5)
    margin = margin_pct / 100 * top
    low, high = math.ceil(margin), math.floor(top - margin)
    if not low <= chosen <= high:
        raise MeasurementError(f"a slope of {slope:.6g} at code {code} needs trim code {chosen}, outside "
                               f"{low} to {high} ({margin_pct}% of the span inside both ends)")
    return chosen


def code_input(waves, timing, target, delay, bus="bus"):
    """Input that fires in the middle of count target: the bus of a calibration run at the chosen
    code one comparator delay before the middle of that count."""
    if not 0 <= target < timing.codes:
        raise ValueError(f"no code {target} in {timing.bits} bits")
    middle = timing.count_edge(target) + timing.period / 2
    return value_at(waves["time"], waves[bus], middle - delay)


# BEHAVIOURAL LOOP

def transitions(waves, timing, delay, bus="bus"):
    """The input of each transition from code k - 1 to k: the bus one delay before edge k."""
    return [value_at(waves["time"], waves[bus], timing.count_edge(code) - delay) for code in range(1, timing.codes)]


@dataclass(frozen=True)
class Linearity:
    width: float    # average code width, V
    dnl: tuple      # codes 1 to the top but one, less any excluded, LSB
    inl: tuple      # transitions 1 to the top, LSB


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasurementError("no values to judge")
    return max(values, key=abs)


def linearity(levels, bits, excluded=()):
    """DNL and INL with an endpoint fit, both in the measured average code width. The DNL of the
    codes in excluded is left out, where a short run enters a count window."""
    expected = 2 ** bits - 1
    if len(levels) != expected:
        raise MeasurementError(f"{len(levels)} transitions, not {expected}")
    if expected < 3:
        raise MeasurementError(f"{bits} bits give no inner code")
    for index, level in enumerate(levels, 1):
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise MeasurementError(f"transition {index} is missing")
    width = (levels[-1] - levels[0]) / (expected - 1)
    if width <= 0:
        raise MeasurementError("the transitions do not rise from the first to the last")
    dnl = tuple((later - earlier) / width - 1 for code, (earlier, later) in enumerate(zip(levels, levels[1:]), 1)
                if code not in excluded)
    inl = tuple((level - levels[0]) / width - index for index, level in enumerate(levels))
    return Linearity(width, dnl, inl)


def full_scale(waves, timing, high, done="done"):
    """Time from run rising to done rising, in count cycles and in seconds."""
    fired = crossing(waves["time"], waves[done], high / 2, timing.run_rise)
    if fired is None:
        raise MeasurementError(f"{done} never rose after run")
    return (fired - timing.run_rise) / timing.period, fired - timing.run_rise


def delivered(waves, supply, start, stop):
    """Charge that a supply source delivers from start to stop. ngspice gives a source's current
    flowing into its positive node, so a supply that feeds the circuit reads negative; a charge
    that comes out zero or negative means a supply that sinks or is not connected."""
    name = f"i({supply})"
    if name not in waves:
        raise MeasurementError(f"the waveform has no {name}")
    charge = -average(waves["time"], waves[name], start, stop) * (stop - start)
    if not charge > 0:
        raise MeasurementError(f"{supply} delivered {charge:.4g} C from {start:.6g} to {stop:.6g} s, "
                               "not a positive charge")
    return charge


def at_least(value, floor, what):
    """value, unless it lies below the floor that the sized bias currents alone draw."""
    if not (math.isfinite(value) and math.isfinite(floor)) or floor <= 0:
        raise MeasurementError(f"{what}: {value!r} against a floor of {floor!r} is not a measurement")
    if value < floor:
        raise MeasurementError(f"{what} of {value:.4g} lies below the {floor:.4g} that the sized bias "
                               "currents alone draw")
    return value


def count_edge_charge(waves, timing, windows, sample_cycles=20, supply="vddd"):
    """Charge of one count edge from a supply, vddd unless named, from the second count window of a
    short run against the still cycles just before it. On vddd it holds the count buffers and every
    latch that the edge reaches."""
    if windows is None or len(windows) < 2:
        raise MeasurementError("a short run needs a second count window to weigh its count edges")
    first, last = windows[1]
    if last - first < sample_cycles + 4:
        raise MeasurementError(f"the count window {first} to {last} is too short to weigh a count edge")
    # The still cycles before the window must hold no edge, the last of the first window included.
    if first - sample_cycles - 1 <= windows[0][1]:
        raise MeasurementError(f"the count window {first} to {last} opens too soon after the first one "
                               f"to weigh a count edge against {sample_cycles} still cycles")
    start = timing.count_edge(first + 2)
    running = delivered(waves, supply, start, start + sample_cycles * timing.period)
    held = delivered(waves, supply, timing.count_edge(first - sample_cycles - 1), timing.count_edge(first - 1))
    per_edge = (running - held) / sample_cycles
    if not per_edge > 0:
        raise MeasurementError(f"the count edges of window {first} to {last} drew no charge ({per_edge:.3g} C)")
    return per_edge


def simulated_edges(timing, windows):
    """Count edges that a short run simulates."""
    shown = shown_codes(timing, windows)
    return sum(1 for code in range(1, timing.codes) if shown[code] != shown[code - 1])


def channel_power(waves, timing, high, channels, windows=None, sample_cycles=20):
    """Power per channel from vdda and vddd (which also feeds the count bus buffers) averaged to the
    end of the reset. A short run adds the vddd charge of the count edges it held still, each at
    the charge per edge measured in its second window against the still cycles just before it."""
    total = delivered(waves, "vdda", 0.0, timing.end) + delivered(waves, "vddd", 0.0, timing.end)
    if windows is not None:
        per_edge = count_edge_charge(waves, timing, windows, sample_cycles)
        total += per_edge * (timing.codes - 1 - simulated_edges(timing, windows))
    return total * high / timing.end / channels


def reset_time(waves, timing, band, bus="bus"):
    """Time from run falling until the bus stays within band of the level it held when run rose.
    A bus still outside the band at the end of the waveform has no reset time, and fails."""
    times, values = waves["time"], waves[bus]
    start = value_at(times, values, timing.run_rise - EDGE_S)
    if times[-1] <= timing.run_fall:
        raise MeasurementError("the waveform ends before run falls")
    if abs(values[-1] - start) > band:
        raise MeasurementError(f"the bus ends {abs(values[-1] - start) * 1e3:.3g} mV from its start, outside the "
                               f"{band * 1e6:.3g} uV band, so the reset did not complete in the waveform")
    return entered_band(times, values, timing.run_fall, start, band, "start") - timing.run_fall


def entered_band(times, values, since, level, band, name):
    """The last time after since at which the values come within band of level, which the last
    sample must already lie inside; values never outside the band after since fail."""
    first = bisect.bisect_left(times, since)
    outside = [index for index in range(first, len(times)) if abs(values[index] - level) > band]
    if not outside:
        raise MeasurementError(f"the bus was already at its {name} level when run fell")
    index = outside[-1]
    before, after = values[index] - level, values[index + 1] - level
    edge = math.copysign(band, before)
    fraction = (before - edge) / (before - after)
    return times[index] + fraction * (times[index + 1] - times[index])


def rest_reset_time(waves, timing, band, bus="bus", settled_cycles=8):
    """Time from run falling until the bus stays within band of the level it rests at, and that
    level against the bus before run rose: the first build's reset figure, whose boost held the bus
    a fraction of a millivolt off its start. The rest level is the one the run ends at, over its
    last settled_cycles, which must lie within half the band of it."""
    times, values = waves["time"], waves[bus]
    start = value_at(times, values, timing.run_rise - EDGE_S)
    last = times[-1] - settled_cycles * timing.period
    if last <= timing.run_fall:
        raise MeasurementError("the run ends before the bus could rest after run fell")
    rest = average(times, values, last, times[-1])
    tail = [value for time, value in zip(times, values) if time >= last]
    if max(abs(value - rest) for value in tail) > band / 2:
        raise MeasurementError(f"the bus still moves by {max(tail) - min(tail):.3g} V over the last "
                               f"{settled_cycles} cycles of the run")
    return entered_band(times, values, timing.run_fall, rest, band, "rest") - timing.run_fall, rest - start


def loop_code(levels, vin):
    """The code the loop predicts for an input: the number of transitions at or below it."""
    return sum(1 for level in levels if level <= vin)


# NETLIST PROBES

def probe(netlist, cell, path):
    """The ngspice name of an inner net under an instance of cell: xdut.xramp.cramp in a
    hierarchical netlist, xdut.xramp_cramp in a flat extracted one."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    text = body[1].replace("\n+", " ")
    instance, _, net = path.lower().rpartition(".")
    if not instance:
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w])", text, re.I):
            raise MeasurementError(f"subcircuit {cell} has no net {net}")
        return f"xdut.{net}"
    if re.search(rf"^{re.escape(instance.split('.')[0])}\s", text, re.M | re.I):
        return f"xdut.{path.lower()}"
    flat = path.lower().replace(".", "_")
    if not re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w])", text, re.I):
        raise MeasurementError(f"subcircuit {cell} has neither an instance {instance} nor a net {flat}")
    return f"xdut.{flat}"
