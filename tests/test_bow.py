import math
import re

import numpy
import pytest

from menwil import analysis

BITS = 10
PERIOD = 6.25e-9
START = 0.168
CAPACITANCE = 3.4e-12
CURRENT = 470e-9
SPAN = 0.8
STEPS = 4      # grid points per count cycle


@pytest.fixture(scope="module")
def bow(load_bench):
    return load_bench("bow")


# DECOMPOSITION

def ramp(sink=None, x=None, unmeasured=None, bus_extra=None):
    """Waveforms of an ideal integrator over the 1023 transitions: the DAC sinks sink(tau) from x, x
    sits at START plus x(tau), an unmeasured current adds to C_ramp's, and bus_extra(tau) lands on
    the bus alone. tau runs from 0 at the first transition to 1 at the last."""
    transitions = 2 ** BITS - 1
    ramp_time = SPAN * CAPACITANCE / CURRENT
    period = ramp_time / (transitions - 1)
    times = numpy.arange(-8 * STEPS, (transitions + 8) * STEPS) * period / STEPS
    tau = times / ramp_time
    dac = -(sink(tau) if sink else numpy.full_like(times, CURRENT))
    reset = numpy.full_like(times, -1e-15)
    gate = numpy.zeros_like(times)
    cap = -(dac + reset + gate) + (unmeasured(tau) if unmeasured else 0)
    held = START + (x(tau) if x else numpy.zeros_like(times))
    steps = numpy.diff(times) * (cap[1:] + cap[:-1]) / 2
    bus = held + numpy.concatenate(([0.0], numpy.cumsum(steps))) / CAPACITANCE
    if bus_extra:
        bus = bus + bus_extra(tau)
    instants = [index * period for index in range(transitions)]
    currents = {"dac": dac, "reset": reset, "input": gate, "ramp_cap": cap}
    return list(times), list(bus), list(held), currents, instants


def test_a_straight_ramp_has_no_bow(bow):
    figures = bow.decompose(*ramp(), BITS)
    for name in ("inl_lsb", "dnl_lsb", "x_inl_lsb", "dac_inl_lsb", "reset_inl_lsb", "input_inl_lsb",
                 "ramp_cap_inl_lsb", "sum_error_lsb", "ramp_cap_error_lsb", "x_swing_mv"):
        assert figures[name] == pytest.approx(0, abs=1e-9), name
    assert figures["ramp_cap_pf"] == pytest.approx(CAPACITANCE * 1e12, rel=1e-9)
    assert figures["dac_start_na"] == pytest.approx(-CURRENT * 1e9)
    assert figures["ramp_cap_end_na"] == pytest.approx(CURRENT * 1e9)


def test_a_sink_that_grows_over_the_ramp_gives_the_hand_bow(bow):
    # A sink that grows by dI over a ramp of T, i = I + dI (tau - 1/2) with I its mean, makes
    # V(tau T) = (I tau + dI (tau^2 - tau) / 2) T / C. The middle lies dI T / (8 C) below the chord.
    # With T = C dV / I and dI = g dV that is g dV^2 / (8 I), or g dV (N - 1) / (8 I) codes for
    # N transitions over dV. The bus speeds up, so its INL is negative.
    conductance = 1e-9
    growth = conductance * SPAN
    figures = bow.decompose(*ramp(sink=lambda tau: CURRENT + growth * (tau - 0.5)), BITS)
    width = SPAN / (2 ** BITS - 2)
    expected = -conductance * SPAN ** 2 / (8 * CURRENT) / width
    assert expected == pytest.approx(-0.2174, abs=1e-4)
    assert figures["dac_inl_lsb"] == pytest.approx(expected, rel=1e-4)
    assert figures["inl_lsb"] == pytest.approx(abs(expected), rel=1e-4)
    assert figures["ramp_cap_inl_lsb"] == pytest.approx(expected, rel=1e-4)
    assert figures["x_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dac_start_na"] == pytest.approx(-(CURRENT - growth / 2) * 1e9, rel=1e-6)
    assert figures["dac_end_na"] == pytest.approx(-(CURRENT + growth / 2) * 1e9, rel=1e-6)


@pytest.mark.parametrize("millivolts", [0.3, -0.5])
def test_x_moving_in_the_middle_gives_that_bow(bow, millivolts):
    figures = bow.decompose(*ramp(x=lambda tau: millivolts * 1e-3 * numpy.sin(math.pi * tau)), BITS)
    width = SPAN / (2 ** BITS - 2)
    assert figures["x_inl_lsb"] == pytest.approx(millivolts * 1e-3 / width, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(abs(millivolts) * 1e-3 / width, rel=1e-6)
    assert figures["dac_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["x_swing_mv"] == pytest.approx(abs(millivolts), rel=1e-3)


def test_parts_that_do_not_add_up_fail(bow):
    leak = 0.5e-9
    with pytest.raises(analysis.MeasurementError, match="do not add up"):
        bow.decompose(*ramp(unmeasured=lambda tau: leak * tau), BITS)
    with pytest.raises(analysis.MeasurementError, match="do not add up"):
        bow.decompose(*ramp(bus_extra=lambda tau: 0.1e-3 * numpy.sin(math.pi * tau)), BITS)


def test_a_missing_group_or_a_dead_capacitor_fails(bow):
    times, bus, held, currents, instants = ramp()
    del currents["reset"]
    with pytest.raises(analysis.MeasurementError, match="no current for reset"):
        bow.decompose(times, bus, held, currents, instants, BITS)
    times, bus, held, currents, instants = ramp()
    currents["ramp_cap"] = numpy.zeros_like(currents["ramp_cap"])
    with pytest.raises(analysis.MeasurementError, match="C_ramp"):
        bow.decompose(times, bus, held, currents, instants, BITS)


# AMMETERS

def terminals_on_x(text):
    body = re.search(r"^\.subckt\s+adc10_ramp\b.*?\n(.*?)^\.ends", text, re.S | re.M | re.I)[1]
    found = []
    for line in body.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found += [words[0] for word in words[1:] if word == "x"]
    return found


def test_every_terminal_on_x_gets_an_ammeter(bow, cases):
    netlist = (cases / "bow_generator.spice").read_text()
    text, sources = bow.ammeters(netlist)
    assert sources == {"dac": ["vx_dac_fixed_1", "vx_dac_on0_1", "vx_dac_on1_1"], "reset": ["vx_reset_1"],
                       "input": ["vx_buffer_minus_2"], "ramp_cap": ["vx_ramp_cap0_1", "vx_ramp_cap1_1"]}
    assert terminals_on_x(text) == []
    for members in sources.values():
        for source in members:
            net = source[1:]
            assert re.search(rf"^V{net} {net} x dc 0$", text, re.M | re.I)
            assert re.search(rf"^X\S+ .*\b{net}\b", text, re.M)
    assert "Xbuffer_minus o1m x_buffer_minus_2 tail vddg" in text
    assert "Xspare xx x1 vss vss" in text
    assert "Xload x y vss vss" in text
    assert analysis.ports(text, "adc10_ramp") == analysis.ports(netlist, "adc10_ramp")


def test_the_older_generator_gets_its_ammeters(bow, cases):
    netlist = (cases / "bow_generator_before.spice").read_text()
    text, sources = bow.ammeters(netlist)
    assert sum(len(members) for members in sources.values()) == len(terminals_on_x(netlist)) == 6
    assert terminals_on_x(text) == []


def test_a_netlist_without_x_fails(bow, cases):
    with pytest.raises(analysis.MeasurementError, match="no device of adc10_ramp has a terminal on x"):
        bow.ammeters((cases / "bow_no_x.spice").read_text())
    with pytest.raises(analysis.MeasurementError, match="no subcircuit"):
        bow.ammeters(".subckt other x y\nXa x y sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends other\n")


def test_a_terminal_on_x_without_a_role_fails(bow, cases):
    netlist = (cases / "bow_generator.spice").read_text()
    with pytest.raises(analysis.MeasurementError, match="Xspare has a terminal on x but no role"):
        bow.ammeters(netlist.replace("Xspare xx x1", "Xspare xx x"))
    with pytest.raises(analysis.MeasurementError, match="Cextra: no rule"):
        bow.ammeters(netlist.replace(".ends adc10_ramp", "Cextra x vss 1f\n.ends adc10_ramp"))
    with pytest.raises(analysis.MeasurementError, match="no reset terminal"):
        bow.ammeters(netlist.replace("Xreset x runb", "Xreset ramp runb"))


# PORTS

def test_both_port_lists_give_their_pins(bow, cases):
    after = analysis.ports((cases / "bow_generator.spice").read_text(), "adc10_ramp")
    before = analysis.ports((cases / "bow_generator_before.spice").read_text(), "adc10_ramp")
    assert after[:3] == ["vstart", "run", "sample"] and after[-5:] == ["ramp", "vbp", "vddg", "vddd", "vss"]
    assert bow.pins(after) == (9, 10, True)
    assert bow.pins(before) == (8, 10, False)


def test_a_gap_in_the_trim_pins_or_an_unknown_pin_fails(bow, cases):
    names = analysis.ports((cases / "bow_generator.spice").read_text(), "adc10_ramp")
    with pytest.raises(analysis.MeasurementError, match="trim pins"):
        bow.pins([name for name in names if name != "trim3"])
    with pytest.raises(analysis.MeasurementError, match="does not drive: hold"):
        bow.pins(names + ["hold"])
    with pytest.raises(analysis.MeasurementError, match="no run pin"):
        bow.pins([name for name in names if name != "run"])


# WAVEFORM FILE

PROBES = {"dac": ["i(v.xdut.vx_dac_fixed_1)", "i(v.xdut.vx_dac_on0_1)"], "reset": ["i(v.xdut.vx_reset_1)"],
          "input": ["i(v.xdut.vx_buffer_minus_2)"],
          "ramp_cap": ["i(v.xdut.vx_ramp_cap0_1)", "i(v.xdut.vx_ramp_cap1_1)"]}


def test_the_waveform_file_sums_each_group(bow, cases):
    times, bus, held, currents = bow.read(cases / "bow_waves.txt", "v(ramp)", "v(xdut.x)", PROBES)
    assert times == [0.0, 1e-9, 2e-9]
    assert bus[-1] == pytest.approx(0.168276)
    assert held[1] == pytest.approx(0.1680001)
    assert list(currents["dac"]) == pytest.approx([-460e-9] * 3)
    assert list(currents["ramp_cap"]) == pytest.approx([460e-9] * 3)


def test_a_missing_or_garbled_waveform_file_fails(bow, cases, tmp_path):
    with pytest.raises(analysis.MeasurementError, match="No such file"):
        bow.read(tmp_path / "bow.dat", "v(ramp)", "v(xdut.x)", PROBES)
    with pytest.raises(analysis.MeasurementError, match="not numbers"):
        bow.read(cases / "bow_garbled.txt", "v(ramp)", "v(xdut.x)", PROBES)
    missing = dict(PROBES, reset=["i(v.xdut.vx_reset_2)"])
    with pytest.raises(analysis.MeasurementError, match="has no i"):
        bow.read(cases / "bow_waves.txt", "v(ramp)", "v(xdut.x)", missing)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(analysis.MeasurementError, match="empty"):
        bow.read(tmp_path / "empty.dat", "v(ramp)", "v(xdut.x)", PROBES)


# SIZING

def test_a_corner_off_the_table_takes_the_shortest_delay_and_a_table_corner_needs_its_own(bow):
    held = {"comparator": True, "designed": True}
    sized = {
        "corners": {"tt": held, "slow_hot": held, "slow_cold": held,
                    "fast_hot_low_supply": {"comparator": False, "designed": True}},
        "generator": {"trim_codes": {"tt": 190, "slow_hot": 437, "fast_hot_low_supply": 159},
                      "buffer": {"bus_f": 2.9e-12}},
        "cycle_budget": {"lead_cycles": 27},
        "predictions": {"delay_ns": {"tt": 52.4, "fast_cold": 49.4}}}
    code, bus, _, delay = bow.sizing(sized, "tt")
    assert (code, bus, delay) == (190, pytest.approx(1.45e-12), pytest.approx(52.4e-9))
    assert bow.sizing(sized, "fast_hot_low_supply")[3] == pytest.approx(49.4e-9)
    with pytest.raises(analysis.MeasurementError, match="no comparator delay for slow_hot"):
        bow.sizing(sized, "slow_hot")
    with pytest.raises(analysis.MeasurementError, match="slow_cold"):
        bow.sizing(sized, "slow_cold")
    sized["generator"]["trim_codes"]["tt"] = 190.5
    with pytest.raises(analysis.MeasurementError, match="not a whole number"):
        bow.sizing(sized, "tt")
    del sized["corners"]
    with pytest.raises(analysis.MeasurementError, match="corners"):
        bow.sizing(sized, "fast_hot_low_supply")