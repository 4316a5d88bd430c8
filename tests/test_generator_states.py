import math

import pytest

from menwil import analysis, powerup

NETLIST = """\
* generator under test
.subckt other a b
Rother a inner 1k
.ends other
.subckt adc10_ramp vstart run trim0 count0 cbus0 cbus1 ramp vbp vddg
+ vddd VSS
Xswitch run mid vddd VSS
+ inverter w=1
Rload mid x 10k
Cramp x 0 1p
Xbuffer x ramp cbus0 tap VSS amplifier mult=2
Vsense tap bias dc 0 ac 1
Lwire bias vbp 1n
.ends adc10_ramp
"""


@pytest.fixture(scope="module")
def generator(load_bench):
    return load_bench("generator")


# SLEW BOOST

def boost_output(boost, tail, ptat=None):
    """Deck output with the tail split 0.56 to 0.44 between its two halves, as sized."""
    ptat = 0.44 / 0.56 * tail if ptat is None else ptat
    return f"Note: no compatibility mode\nboost_a = {boost!r}\ntail_a = {tail!r}\ntail_ptat_a = {ptat!r}\n"


@pytest.mark.parametrize("tail", [2.8e-6, -2.8e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_ran_in_returns_a_boost_share_just_under_the_limit(generator, tail, sign):
    assert generator.BOOST_OFF == 0.1
    share = generator.ran_in(boost_output(sign * 0.0999 * generator.BOOST_FULL, tail), "deck")
    # both halves of the tail: 2.8 uA and 2.2 uA
    assert share == pytest.approx(0.0999 * generator.BOOST_FULL / 5.0e-6)


@pytest.mark.parametrize("tail", [2.8e-6, -2.8e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_ran_in_with_a_boost_share_just_over_the_limit_fails(generator, tail, sign):
    with pytest.raises(analysis.MeasurementError, match="deck ran with the slew boost at 0.1 of its full current"):
        generator.ran_in(boost_output(sign * 0.1001 * generator.BOOST_FULL, tail), "deck")


def test_ran_in_with_the_boost_off_returns_no_share(generator):
    assert generator.ran_in(boost_output(0.0, -2.8e-6), "deck") == 0.0


def test_ran_in_takes_the_tail_from_both_halves(generator):
    assert generator.ran_in(boost_output(1e-7, 3e-6, 1e-6), "deck") == pytest.approx(0.025)
    assert generator.ran_in(boost_output(1e-7, 1e-6, 3e-6), "deck") == pytest.approx(0.025)


@pytest.mark.parametrize("output, name", [("tail_a = -2.8e-06\ntail_ptat_a = -2.2e-06\n", "boost_a"),
                                          ("boost_a = 1e-09\ntail_ptat_a = -2.2e-06\n", "tail_a"),
                                          ("boost_a = 1e-09\ntail_a = -2.8e-06\n", "tail_ptat_a"),
                                          ("resistor_v = 0.5\n", "boost_a")])
def test_ran_in_without_a_current_fails(generator, output, name):
    with pytest.raises(analysis.MeasurementError, match=f"deck: {name} was not printed"):
        generator.ran_in(output, "deck")


def test_ran_in_with_no_tail_current_fails(generator):
    with pytest.raises(analysis.MeasurementError, match="tail carries no current"):
        generator.ran_in(boost_output(0.0, 0.0, 0.0), "deck")


@pytest.mark.parametrize("output", ["boost_a = nan\ntail_a = -2.8e-06\ntail_ptat_a = -2.2e-06\n",
                                    "boost_a = 1e-09\ntail_a = nan\ntail_ptat_a = -2.2e-06\n",
                                    "boost_a = 1e-09\ntail_a = -2.8e-06\ntail_ptat_a = nan\n"])
def test_ran_in_with_a_current_that_is_not_a_number_fails(generator, output):
    with pytest.raises(analysis.MeasurementError, match="'nan' is not a number"):
        generator.ran_in(output, "deck")


# NODESET

def test_nodeset_lines_in_net_order(generator):
    values = {"node_0": 0.15, "node_1": 1.234567891, "node_2": 0.0}
    text = powerup.nodeset(values, ["xdut.mid", "xdut.x", "ramp"])
    assert text == ".nodeset v(xdut.mid)=0.15\n.nodeset v(xdut.x)=1.23457\n.nodeset v(ramp)=0"


@pytest.mark.parametrize("values", [{"node_0": 0.15}, {"node_0": 0.15, "node_1": math.nan},
                                    {"node_0": 0.15, "node_1": math.inf}])
def test_nodeset_without_a_finite_level_fails(generator, values):
    with pytest.raises(analysis.MeasurementError, match="no level for xdut.x"):
        powerup.nodeset(values, ["xdut.mid", "xdut.x"])


def test_nodeset_without_nets_fails(generator):
    with pytest.raises(analysis.MeasurementError, match="no nets"):
        powerup.nodeset({"node_0": 0.15}, [])


# STATE NETS

def test_state_nets_are_internal_nets_and_driven_ports(generator):
    assert powerup.nets(NETLIST) == ["xdut.mid", "xdut.x", "xdut.tap", "xdut.bias",
                                             "cbus0", "cbus1", "ramp", "vbp"]


# SUBCIRCUIT NETS

def test_nets_in_order_of_first_appearance():
    assert analysis.nets(NETLIST, "adc10_ramp") == ["mid", "x", "tap", "bias"]


def test_nets_leave_out_ports_in_any_case_and_ground():
    netlist = ".subckt cell a B\nR1 A b 1k\nC1 a 0 1p\nR2 b inner 1k\n.ends\n"
    assert analysis.nets(netlist, "cell") == ["inner"]


def test_nets_join_continuation_lines():
    netlist = ".subckt cell a\n+ b\nX1 a\n+ first\n+ second sub\n.ends\n"
    assert analysis.nets(netlist, "cell") == ["first", "second"]


def test_nets_of_an_x_line_stop_before_the_subcircuit_name():
    netlist = ".subckt cell a\nX1 a inner sub w=1 l=2\nX2 other sub\n.ends\n"
    assert analysis.nets(netlist, "cell") == ["inner", "other"]


@pytest.mark.parametrize("line", ["R1 p q 1k", "C1 p q 1p ic=0", "L1 p q 1n", "V1 p q dc 0 ac 1"])
def test_nets_of_a_two_terminal_element_are_two(line):
    assert analysis.nets(f".subckt cell a\n{line}\n.ends\n", "cell") == ["p", "q"]


@pytest.mark.parametrize("line", ["M1 d g s b nfet w=1", "D1 p n diode"])
def test_nets_of_an_element_without_a_rule_fail(line):
    with pytest.raises(analysis.MeasurementError, match=f"no rule for the nets of {line.split()[0]}"):
        analysis.nets(f".subckt cell a\n{line}\n.ends\n", "cell")


def test_nets_of_a_controlled_source_include_its_controls():
    netlist = ".subckt cell a\nE1 out 0 plus minus 2\n.ends\n"
    assert analysis.nets(netlist, "cell") == ["out", "plus", "minus"]


def test_nets_of_a_missing_subcircuit_fail():
    with pytest.raises(analysis.MeasurementError, match="no subcircuit adc10_ramp"):
        analysis.nets(".subckt adc10_ramp_x a\nR1 a b 1\n.ends\n", "adc10_ramp")


# HELD BUS

def test_a_held_bus_starts_at_its_level(generator):
    levels = ".nodeset v(xdut.x)=0.15\n.nodeset v(ramp)=0.15\n.nodeset v(xdut.o1)=0.5"
    assert powerup.held(levels, 1.03) == ".nodeset v(xdut.x)=0.15\n.nodeset v(ramp)=1.03\n.nodeset v(xdut.o1)=0.5"
    assert powerup.held(levels, None) == levels


def test_levels_without_the_bus_fail_to_hold_it(generator):
    with pytest.raises(analysis.MeasurementError, match="no single level of the bus ramp"):
        powerup.held(".nodeset v(xdut.x)=0.15", 1.03)


# GENERATOR INSIDE AN ARRAY

def test_a_generator_in_an_array_takes_its_internal_nets_only():
    values = {"node_0": 0.15, "node_1": 0.5, "node_2": 0.16}
    text = powerup.nodeset(values, ["xdut.x", "xdut.o1", "ramp"], "xdut.xramp.")
    assert text == ".nodeset v(xdut.xramp.x)=0.15\n.nodeset v(xdut.xramp.o1)=0.5"


PORTS = ["vstart", "run", "trim0", "trim1", "count0", "cbus0", "ramp", "vbp", "vddg", "vddd", "vss"]


@pytest.mark.parametrize("state, run", [("following", "0"), ("integrating", "1.8")])
def test_power_up_sources_follow_the_state_and_code(state, run):
    assert powerup.STATES == {"integrating": True, "following": False}
    found = powerup.sources(PORTS, state, 1.8, 0.15, 2)
    assert found == ["Vstart vstart 0 0.15", f"Vrun run 0 {run}", "Vtrim0 trim0 0 0", "Vtrim1 trim1 0 1.8",
                     "Vcount0 count0 0 0"]


@pytest.mark.parametrize("state", ["following", "integrating"])
@pytest.mark.parametrize("port", ["sample", "enable"])
def test_power_up_sources_of_a_port_the_generator_lacks_fail(state, port):
    with pytest.raises(analysis.MeasurementError, match=f"no source for its port {port}"):
        powerup.sources(PORTS[:2] + [port] + PORTS[2:], state, 1.8, 0.15, 2)


def test_power_up_measures_every_net_at_its_end():
    assert powerup.measures(["xdut.x", "ramp"], 1.2e-4) == ("meas tran node_0 find v(xdut.x) at=0.00012\n"
                                                            "meas tran node_1 find v(ramp) at=0.00012")
