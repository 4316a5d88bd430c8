"""Sizing equations against hand calculations, corner choices in both orders, and impossible products."""

import dataclasses
import math
import re
import types
from pathlib import Path

import pytest
from scipy import integrate

from menwil import config, corners, sizing, spice
from menwil.corners import Corner
from menwil.sheet import Sheet, SizingError

ROOT = Path(__file__).resolve().parents[1]
# The locked corners and the three crossings, which the corner choices below are tried on.
DESIGNED = corners.read(ROOT / "signoff" / "adc10-crossings.toml", root=ROOT)
CORNERS = {name: DESIGNED[name] for name in sizing.ROLES}

K = 1.380649e-23


def value(expression, **inputs):
    return Sheet().evaluate("test", "x", "x", "x", expression, "", {name: (number, "") for name, number in inputs.items()})


# HAND CALCULATIONS, ONE POINT EACH

HAND = [
    ("period", sizing.EQ_PERIOD, dict(f_clk=160e6), 6.25e-9),
    ("lsb", sizing.EQ_LSB, dict(V_max=1.0, V_min=0.2, N=10), 0.8 / 1024),
    ("attenuation", sizing.EQ_ATTENUATION, dict(C_hold=1e-12, C_top=0.1e-12), 1 / 1.1),
    # With only the pair and gamma 1/2, the held variance is kT/C.
    ("held", sizing.EQ_HELD, dict(k=K, T=300, gamma_p=0.5, gamma_n=0, g_mp=50e-6, g_mn=10e-6, C_hold=1e-12,
                                  C_top=0, a=1), math.sqrt(K * 300 / 1e-12)),
    ("white", sizing.EQ_WHITE, dict(k=K, T=300, gamma_p=0.5, gamma_n=2, g_mp=50e-6, g_mn=10e-6),
     8 * K * 300 * (0.5 * 50e-6 + 2 * 10e-6) / 50e-6 ** 2),
    ("preamp", sizing.EQ_PREAMP, dict(g_mp=48e-6, g_1=2.4e-6), 20.0),
    ("enbw", sizing.EQ_ENBW, dict(a_1=50e-9), 5e6),
    ("root sum", sizing.EQ_ROOT_SUM, dict(v_convert=3.0, v_held=4.0), 5.0),
    ("source", sizing.EQ_SOURCE, dict(G_s=10, A_VTp=0.01, W_s=4, L_s=1, W_t=4, L_t=1), 10 * 0.01 * math.sqrt(0.5)),
    ("mirror", sizing.EQ_MIRROR, dict(A_VTn=0.004, W_k=1, W_n=1, L_n=4), 0.004 * math.sqrt(0.5)),
    # Only the second-stage source term: 60 mA/A of current error over g_m/I_D 5 is 12 mV.
    ("d2", sizing.EQ_D2, dict(epsilon_s=0.06, epsilon_k=0, epsilon_m=0, G_k=5, G_m=5, G_p=18, A_VTp=0,
                              W_p=1, L_p=1), 0.012),
    ("injection", sizing.EQ_INJECTION, dict(W_az=1e-6, L_az=0.35e-6, C_ox=8.3e-3, A_VTp=9.26e-9, C_hold=1e-12),
     0.35e-12 * 8.3e-3 * (9.26e-9 / math.sqrt(0.35e-12)) * math.sqrt(2) / 2 / 1e-12),
    ("offset", sizing.EQ_OFFSET, dict(sigma_d2=12e-3, A_pre=16, sigma_inj=0, a=0.9), 12e-3 / 16 / 0.9),
    ("tail room", sizing.EQ_TAIL_ROOM, dict(V_dd=1.71, V_GSn=0.88, V_SGp=0.47, V_body=0.1), 0.26),
    ("resistor", sizing.EQ_RESISTOR, dict(V_EB=0.72, I_ref=5e-6), 144e3),
    ("resistor length", sizing.EQ_RESISTOR_LENGTH, dict(R=144e3, R_end=0, W_R=0.69, R_sheet=2177), 45.64),
    ("ramp cap", sizing.EQ_RAMP_CAP, dict(k=K, T_max=373.15, v_reset=0.05 * 0.78125e-3), 3.376e-12),
    ("ramp current", sizing.EQ_RAMP_CURRENT, dict(C_ramp=3e-12, S=132e3), 0.396e-6),
    # A bow of Delta_V^2 / (8 R I) from a current falling as V / R, with x moving Delta_V / A_0.
    ("output resistance", sizing.EQ_OUTPUT_RESISTANCE,
     dict(Delta_V=0.84, I_ramp=0.4e-6, INL=0.3 * 0.78125e-3, A_0=2000),
     0.84 ** 2 / (8 * 0.4e-6 * 0.3 * 0.78125e-3 * 2000)),
    ("trim offset", sizing.EQ_TRIM_OFFSET, dict(step=0.006), 167),
    ("bus", sizing.EQ_BUS, dict(N_ch=16, C_ch=150e-15, C_wire=0.5e-12), 2.9e-12),
    ("first stage", sizing.EQ_FIRST_STAGE, dict(C_c=0.5e-12, tau=10e-9), 50e-6),
    ("second stage, no gate", sizing.EQ_SECOND_STAGE, dict(r_pm=2.2, C_bus=2.9e-12, tau=10e-9, C_1=0, C_c=0.5e-12),
     638e-6),
    # Second pole g_m6 C_c / (C_1 C_bus + C_c (C_1 + C_bus)) at 2.2 / tau.
    ("second stage", sizing.EQ_SECOND_STAGE, dict(r_pm=2.2, C_bus=2.9e-12, tau=10e-9, C_1=0.2e-12, C_c=0.5e-12),
     2.2 / 10e-9 * (0.2 * 2.9 + 0.5 * 3.1) * 1e-24 / 0.5e-12),
    ("lead", sizing.EQ_LEAD, dict(t_d=60e-9, n_tau=4, tau=18e-9, T_clk=6.25e-9), 22),
    # A start transient of twice the lag S tau, decayed to 0.1 LSB.
    ("settle", sizing.EQ_SETTLE, dict(k_start=2, S=138e3, tau=38.5e-9, e_bus=78.125e-6), 4.9127),
    ("slope", sizing.EQ_SLOPE, dict(V_max=1.0, V_start=0.19, R=980, T_clk=6.25e-9), 132.2e3),
    ("ramp end", sizing.EQ_RAMP_END, dict(V_start=0.19, S=132e3, L=9, N=10, T_clk=6.25e-9), 0.19 + 132e3 * 1033 * 6.25e-9),
    ("first transition", sizing.EQ_FIRST_TRANSITION, dict(V_start=0.19, S=132e3, L=10, T_clk=6.25e-9, t_d=70e-9,
                                                          k_d=0.4, tau=0), 0.19 + 132e3 * (11 * 6.25e-9 - 28e-9)),
    # The tail's drain sits a V_SG and the well's shift above V_start.
    ("tail margin", sizing.EQ_TAIL_MARGIN, dict(V_dd=1.71, V_start=0.15, V_SG=1.25, V_body=0.1, V_DSsat=0.125),
     0.085),
    ("pair margin", sizing.EQ_PAIR_MARGIN, {"V_start": 0.15, "V_SG": 0.6, "V_body": 0.1, "V_GS,load": 0.5,
                                            "V_DSsat": 0.12}, 0.23),
    ("amplifier offset", sizing.EQ_AMPLIFIER_OFFSET, dict(A_VTp=9e-3, A_VTn=5e-3, W_1=8, W_3=4, L=2, G_31=1.5),
     math.sqrt(2 * 9e-3 ** 2 / 16 + 1.5 ** 2 * 2 * 5e-3 ** 2 / 8)),
    ("zero resistor", sizing.EQ_ZERO, dict(g_m1=25e-6), 20e3),
    ("low margin", sizing.EQ_LOW_MARGIN, dict(V_min=0.2, V_01=0.1946, sigma_start=1e-3), 2.4e-3),
    ("decision charge", sizing.EQ_DECISION_CHARGE, dict(e_bus=78e-6, C_bus=3e-12, T_clk=6.25e-9, tau=8e-9,
                                                        N_decide=15), 78e-6 * 3e-12 / 15 / math.exp(-6.25 / 8)),
    ("decision load", sizing.EQ_DECISION_LOAD, dict(e_bus=78e-6, C_bus=3e-12, N_decide=15, S=132e3, tau=8e-9),
     78e-6 * 3e-12 / (15 * 132e3 * 8e-9)),
]


@pytest.mark.parametrize("name, expression, inputs, hand", HAND, ids=[item[0] for item in HAND])
def test_equation_against_hand(name, expression, inputs, hand):
    assert value(expression, **inputs) == pytest.approx(hand, rel=3e-3)


def test_flicker_power_against_numerical_integration():
    inputs = dict(K_p=5e-23, K_n=4e-22, af_p=0.88, af_n=0.84, W_p=30e-6, L_p=0.5e-6, W_n=0.8e-6, L_n=4e-6,
                  g_mp=48e-6, g_mn=15e-6, f_1=100.0, f_2=3e6)

    def density(f):
        return 2 * (inputs["K_p"] / (inputs["W_p"] * inputs["L_p"]) / f ** inputs["af_p"]
                    + inputs["K_n"] / (inputs["W_n"] * inputs["L_n"]) * (inputs["g_mn"] / inputs["g_mp"]) ** 2
                    / f ** inputs["af_n"])

    numeric = integrate.quad(lambda x: density(math.exp(x)) * math.exp(x), math.log(100), math.log(3e6))[0]
    assert value(sizing.EQ_FLICKER, **inputs) == pytest.approx(numeric, rel=1e-4)


def test_missing_input_names_the_symbol():
    with pytest.raises(SizingError, match="V_min"):
        Sheet().evaluate("test", "lsb", "LSB", "V_LSB", sizing.EQ_LSB, "V", {"V_max": (1, "V"), "N": (10, "")})


# SECOND SIMULATION: THE TWO-NODE COMPARATOR

TWO_NODE = """* two-node amplifier with Miller coupling
Vin in 0 dc 0 ac 1 pwl(0 0 1u 0 3u 0.01)
Rn in inr 1k
G1 d2 0 inr 0 {g_m1}
R1 d2 0 {r_1} noisy=0
C1 d2 0 {c_1}
Cc d2 o2 {c_c}
G2 o2 0 d2 0 {g_mk}
R2 o2 0 {r_2} noisy=0
C2 o2 0 {c_2}
.control
set num_threads=1
noise v(o2) vin dec 40 1 1e11
let enbw = onoise_total^2 / (4 * 1.380649e-23 * 300.15 * 1k * {gain}^2)
echo "enbw = $&enbw"
tran 0.5n 3u 0 0.5n
meas tran t_in when v(in)=0.005
meas tran t_out when v(o2)={gain_half}
let lag = t_out - t_in
echo "lag = $&lag"
.endc
.end
"""


def test_time_constant_against_a_two_node_circuit(tmp_path):
    parts = dict(C_1=50e-15, C_2=12e-15, C_c=0.5e-15, g_1=2.5e-6, g_2=0.45e-6, g_mk=15e-6, C_d1=0.0, g_mn=15e-6)
    a_1 = value(sizing.EQ_TIME, **parts)
    g_m1 = 48e-6
    gain = g_m1 / parts["g_1"] * parts["g_mk"] / parts["g_2"]
    deck = TWO_NODE.format(g_m1=g_m1, r_1=1 / parts["g_1"], c_1=parts["C_1"], c_c=parts["C_c"], g_mk=parts["g_mk"],
                           r_2=1 / parts["g_2"], c_2=parts["C_2"], gain=gain, gain_half=gain * 0.005)
    output = spice.run(deck, tmp_path, "two_node")
    found = {name: float(number) for name, number in re.findall(r"^(enbw|lag) = (\S+)", output, re.M)}
    assert found["enbw"] == pytest.approx(value(sizing.EQ_ENBW, a_1=a_1), rel=0.1)
    assert found["lag"] == pytest.approx(a_1, rel=0.1)


# CORNER CHOICES IN BOTH ORDERS

class Chain:
    """Passives whose DAC chain gain is 1.5 at every corner but those given."""

    def __init__(self, **gains):
        self.gains = gains

    def chain_gain(self, corner, current):
        return self.gains.get(corner, 1.5)


def fake_design(product, **parts):
    parts.setdefault("passives", Chain())
    return types.SimpleNamespace(config=product, budget=sizing.budget_of(product), sheet=Sheet(), every=DESIGNED,
                                 designed=tuple(DESIGNED), locked=tuple(CORNERS), **parts)


def every(value, **others):
    return {corner: others.get(corner, value) for corner in DESIGNED}


@pytest.fixture(scope="module")
def product():
    return config.load(ROOT / "configs" / "adc10.toml")


@pytest.mark.parametrize("weak", ["slow_hot", "fast_cold"])
def test_load_density_follows_the_weakest_corner(product, weak):
    class Table:
        def density_at(self, kind, corner, length, vds, quantity, target):
            return 4.0 if corner == weak else 2.0 + 0.1 * list(CORNERS).index(corner)
    assert sizing.least_load_density(fake_design(product, table=Table())) == 4.0


@pytest.mark.parametrize("temps", [(100, 0), (0, 100)])
def test_hottest_corner_in_both_orders(temps):
    first, second = Corner("a", "tt", 1.8, temps[0]), Corner("b", "tt", 1.8, temps[1])
    assert sizing.hottest_corner([first, second]).temp == 100


@pytest.mark.parametrize("slow, fast", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_trim_takes_both_extremes(product, slow, fast):
    currents, capacitance = every(5e-6), every(3e-12)
    currents[slow], currents[fast] = 5e-6 / 1.5, 5e-6 / 0.75
    offset, default, codes, factors, gains = sizing.trim(fake_design(product), currents, capacitance)
    assert factors[slow] == pytest.approx(1.5) and factors[fast] == pytest.approx(0.75)
    assert codes[slow] == max(codes.values()) and codes[fast] == min(codes.values())
    assert (offset + codes[slow]) / (offset + codes["tt"]) == pytest.approx(1.5, rel=0.005)
    # equal room at both ends: (511 + 2 x 167) / 2.25 - 167 = 208.6
    assert default == 209 and codes[slow] == round(1.5 * 376 - 167) and codes[fast] == round(0.75 * 376 - 167)


@pytest.mark.parametrize("slow, fast", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_trim_factor_holds_the_chain_gain(product, slow, fast):
    # a corner whose mirrors give 1.2 times the tt gain needs 1 / 1.2 of the code law's units
    design = fake_design(product, passives=Chain(**{slow: 1.5 / 1.2, fast: 1.5 * 1.2}))
    offset, default, codes, factors, gains = sizing.trim(design, every(5e-6), every(3e-12))
    assert factors[slow] == pytest.approx(1.2) and factors[fast] == pytest.approx(1 / 1.2)
    assert gains[fast] == pytest.approx(1.8)


@pytest.mark.parametrize("first, second", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_placed_codes_just_inside_and_past_the_margin(first, second):
    # a = 167, 511 codes, 15.33 codes of margin: the widest ratio is (511 + 167 - 15.33) / (167 + 15.33) = 3.634,
    # less up to two codes that the rounding of the tt code and the corner codes can take
    widest = (511 + 167 - 511 * 0.03) / (167 + 511 * 0.03)
    factors = every(1.0, **{first: 1.0, second: widest * 0.98})
    default, codes = sizing.place_codes(factors, 167, 511, 511 * 0.03)
    assert min(codes.values()) >= 16 and max(codes.values()) <= 495
    factors[second] = widest * 1.01
    with pytest.raises(SizingError, match="within 15.3 codes of an end"):
        sizing.place_codes(factors, 167, 511, 511 * 0.03)


@pytest.mark.parametrize("quick, settled", [("fast_cold", "slow_cold"), ("slow_cold", "fast_cold")])
def test_first_transition_takes_the_corner_with_the_least_delay_and_tau(product, quick, settled):
    # 0.4 of a 10 ns delay beside 20 ns of tau (4 + 20 = 24 ns, the crossings too, which take the
    # shortest delay) against 0.4 of 50 ns beside 12 ns (20 + 12 = 32 ns): the first is highest
    delays = {corner: 50e-9 for corner in CORNERS}
    taus = every(20e-9)
    delays[quick], taus[settled] = 10e-9, 12e-9
    design = fake_design(product)
    budget = sizing.cycle_budget(design, 6.25e-9, product.lsb_v, {"delay_s": delays, "offset_v": 0.7e-3}, taus, 0.003,
                                 138e3, 4.8e-3)
    lead = budget["lead_cycles"] * 6.25e-9
    assert sizing.DELAY_SHARE == 0.4
    assert budget["first_transition_v"] == pytest.approx(
        product.vstart_v + budget["slope_v_per_s"] * (lead + 6.25e-9 - 4e-9 - 20e-9))
    assert budget["first_transition_by_corner_v"][quick] == pytest.approx(budget["first_transition_v"])
    # the slowest delay and the slowest lag at a locked corner are budget items
    assert budget["items"]["comparator delay, slowest"] == math.ceil(50 / 6.25)
    assert budget["items"]["integrator lag, slowest"] == math.ceil(20 / 6.25)
    assert "lead" not in budget["items"]


def test_lead_follows_slow_hot_not_the_longest_delay(product):
    delays = {corner: 40e-9 for corner in CORNERS}
    taus = every(10e-9)
    delays["slow_cold"], taus["fast_cold"] = 70e-9, 30e-9
    budget = sizing.cycle_budget(fake_design(product), 6.25e-9, product.lsb_v,
                                 {"delay_s": delays, "offset_v": 0.7e-3}, taus, 0.003, 138e3,
                                 4.8e-3)
    settle = math.log(2 * 138e3 * 10e-9 / (0.1 * product.lsb_v))
    assert budget["lead_cycles"] == math.ceil((40e-9 + settle * 10e-9) / 6.25e-9)


# IMPOSSIBLE PRODUCTS

@pytest.mark.parametrize("case, message", [
    ("event_rate_high", "event rate"),
    ("trim_short", "trim: .* is too narrow"),
    ("vstart_high", "lower vstart_v"),
])
def test_impossible_product_fails_clearly(cases, case, message):
    with pytest.raises(SizingError, match=message):
        sizing.size(config.load(cases / f"{case}.toml"))


def test_trim_span_just_past_its_limit(product):
    widest = (511 + 167 - 511 * 0.03) / (167 + 511 * 0.03)
    currents, capacitance = every(5e-6), every(3e-12)
    currents["fast_cold"] = 5e-6 * 1.2
    currents["slow_hot"] = 5e-6 / (widest * 0.98 / 1.2)
    sizing.trim(fake_design(product), currents, capacitance)
    currents["slow_hot"] = 5e-6 / (widest * 1.01 / 1.2)
    with pytest.raises(SizingError, match="too narrow"):
        sizing.trim(fake_design(product), currents, capacitance)


# THE PRODUCT

def test_product_meets_its_budgets(sized):
    product, result = sized
    predictions = result.predictions
    assert predictions["noise_lsb"] <= product.budget["noise_lsb"]
    assert predictions["offset_sigma_lsb"] <= product.budget["offset_lsb"]
    assert result.budget["low_margin_v"] >= 0
    assert result.budget["ramp_cycles"] + sum(result.budget["items"].values()) == 2 ** product.bits
    assert all(0 <= code < 2 ** product.generator["trim_bits"] for code in result.generator["trim_codes"].values())
    assert not any(device.w == 0 for device in result.front.values())


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold", "sf_0c_1v71_high", "fs_100c_1v89_low"])
def test_time_constant_follows_bias_capacitor_and_temperature(sized, corner):
    # tau = tau_tt / s x C / C_tt x T / T_tt, C following the MiM corner as the ramp capacitor's
    # squares do: at slow_hot (100 C) the temperature alone adds 373.15 / 300.15 = 1.243, at the
    # 0 C corners it takes 0.910 off.
    from menwil import kit

    product, result = sized
    generator, every = result.generator, result.corners
    side = generator["ramp_cap_side_um"]
    passives = kit.passives(product.kit)
    ratio = passives.mim(corner, side, side) / passives.mim("tt", side, side)
    hand = (generator["buffer"]["tau_s"] / generator["amplifier_scale"][corner] * ratio
            * (every[corner]["temp"] + 273.15) / (every["tt"]["temp"] + 273.15))
    assert generator["buffer"]["tau_by_corner_s"][corner] == pytest.approx(hand, rel=1e-9)


def test_decision_rows_sit_within_the_sizing_allowance(sized, root):
    import tomllib
    product, result = sized
    rows = {row["name"]: row for row in tomllib.loads((root / "signoff" / "adc10.toml").read_text())["spec"]}
    assert rows["decision_charge"]["max"] * 1e-15 <= result.generator["buffer"]["decision_charge_c"]
    assert rows["decision_load"]["max"] * 1e-15 <= result.generator["buffer"]["decision_load_f"]


def test_sizing_output_round_trips(sized, tmp_path):
    product, result = sized
    path = sizing.write(result, product, tmp_path / "adc10.json")
    front, tail = sizing.read(path)
    assert front == result.front and tail == pytest.approx(result.tail_ua)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SizingError, match="not JSON"):
        sizing.read(path)
    with pytest.raises(SizingError, match="missing"):
        sizing.read(tmp_path / "absent.json")


# SEARCHES THAT MUST AGREE OR FAIL

def test_front_passes_settle_within_a_part_in_a_thousand():
    base = sizing.Front(5e-6, 0.08, 3.0, 0.5, 1.0, 19.37)
    assert sizing.settled(base, dataclasses.replace(base, tail_a=5e-6 * 1.0009))
    assert not sizing.settled(base, dataclasses.replace(base, tail_a=5e-6 * 1.0011))
    assert not sizing.settled(base, dataclasses.replace(base, hold_side=19.38))
    assert not sizing.settled(dataclasses.replace(base, tail_length=1.5), base)


def test_second_stage_that_cannot_keep_its_pole_is_none(product):
    design = sizing.Design(product)
    assert sizing.second_stage(design, 20e-9, 2.9e-12, 2.0) is not None
    assert sizing.second_stage(design, 0.05e-9, 2.9e-12, 2.0) is None


# The output sink at L 0.75 has a V_DSsat of 66 mV at 0.65 uA/um at slow_cold (kit table), so V_start
# must stay 116 mV up. The 16 um pair at 1.4 uA a side has a V_SG of 1.108 V at slow_cold; with V_dd
# of 1.71 V, the tail's V_DSsat of 125 mV and 0.1 V of body shift, V_start must stay below 327 mV.
@pytest.mark.parametrize("start, met", [(0.33, False), (0.325, True), (0.173, True), (0.118, True),
                                        (0.115, False)])
def test_integrator_headroom_at_vstart(product, start, met):
    design = sizing.Design(product)
    sizing.buffer_headroom(design, start, {"length_um": 2.0, "first_current_a": 2.8e-6,
                                           "pair_width_um": sizing.BUFFER_PAIR_WIDTH, "load_width_um": 6.06})
    assert any("NOT MET" in note for note in design.sheet.notes()) != met


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(SizingError, match="not finite"):
        value(sizing.EQ_ENBW, a_1=0)


# GENERATOR CURRENT AND AMPLIFIER OFFSET

@pytest.mark.parametrize("heavy, light", [("fast_cold", "slow_cold"), ("slow_cold", "fast_cold")])
def test_time_constant_holds_the_current_at_the_corner_that_draws_most(heavy, light):
    # 10 uA fixed plus 400 uA ns / tau, scaled by 1.25 at the heavy corner: 50 uA there at
    # tau = 1.25 x 400 / (50 - 12.5) = 13.33 ns
    scale = {heavy: 1.25, light: 1.0}

    def drawn(time, corner):
        return scale[corner] * (10e-6 + 400e-15 / time)

    time, worst, how = sizing.time_for_current(drawn, [heavy, light], 50e-6)
    assert time == pytest.approx(1.25 * 400e-15 / (50e-6 - 12.5e-6), rel=1e-6) and worst == heavy
    assert "at " + heavy in how
    # a target just below what the longest time constant draws can't be met
    longest = drawn(sizing.TAU_RANGE[1], heavy)
    time, worst, how = sizing.time_for_current(drawn, [heavy, light], longest * 0.999)
    assert time == sizing.TAU_RANGE[1] and "can't be met" in how
    time, worst, how = sizing.time_for_current(drawn, [heavy, light], longest * 1.001)
    assert time < sizing.TAU_RANGE[1]
    # a target that the shortest time constant already meets takes it; just below, the search runs
    shortest = drawn(sizing.TAU_RANGE[0], heavy)
    time, worst, how = sizing.time_for_current(drawn, [heavy, light], shortest * 1.001)
    assert time == sizing.TAU_RANGE[0] and how == "the shortest allowed" and worst == heavy
    time, worst, how = sizing.time_for_current(drawn, [heavy, light], shortest * 0.999)
    assert time > sizing.TAU_RANGE[0] and worst == heavy


def test_time_constant_needs_a_corner():
    with pytest.raises(SizingError, match="no corner"):
        sizing.time_for_current(lambda time, corner: 1e-6, [], 50e-6)


# The pair reaches its 16 um floor at a budget of 5.79 mV (A_VT of 5.46 mV um, L 2 um).
@pytest.mark.parametrize("budget, floor", [(15.0, True), (6.0, True), (5.5, False)])
def test_amplifier_offset_widths_meet_their_budget(product, budget, floor):
    design = sizing.Design(dataclasses.replace(product, budget=dict(product.budget, amplifier_offset_mv=budget)))
    pair, load, sigma = sizing.amplifier_offset(design, 2.0, 3.3e-6)
    assert (pair == sizing.BUFFER_PAIR_WIDTH) == floor
    # each half of the budget within a grid step, the sum within the budget at three sigma
    assert 3 * sigma <= budget * 1e-3 * 1.01
    assert 3 * sigma >= budget * 1e-3 * (0.6 if floor else 0.95)


# PTAT LOOP

class Resistors:
    """Passives with one sheet resistance and ideality 1 but for the corners given."""

    def __init__(self, sheet=2000.0, **ideality):
        self.value, self.idealities = sheet, ideality

    def ideality(self, corner):
        return self.idealities.get(corner, 1.0)

    def sheet(self, corner):
        return self.value

    def end(self, corner):
        return 100.0

    def resistor_width(self):
        return 0.69

    def resistance(self, corner, length):
        return self.value * length / 0.69 + 200.0


def thermal(corner):
    return K * (DESIGNED[corner].temp + 273.15) / 1.602176634e-19


def test_ptat_current_against_hand():
    design = fake_design(config.load(ROOT / "configs" / "adc10.toml"), passives=Resistors())
    length, currents, share, scales = sizing.ptat(design, every(5e-6))
    # delta V_EB = V_T ln 24 = 82.2 mV at 27 C; R = 82.2 kOhm, (R - 200) x 0.69 / 2000 um long,
    # drawn on the next 0.01 um up
    delta = thermal("tt") * math.log(24)
    assert length == pytest.approx(math.ceil((delta / 1e-6 - 200) * 0.69 / 2000 / 0.01) * 0.01)
    resistance = 2000 * length / 0.69 + 200
    for corner in ("tt", "slow_hot", "fast_cold"):
        assert currents[corner] == pytest.approx(thermal(corner) * math.log(24) / resistance, rel=1e-9)
    assert currents["slow_hot"] / currents["fast_cold"] == pytest.approx(373.15 / 273.15, rel=1e-9)


@pytest.mark.parametrize("hot, cold", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_ptat_share_cancels_the_reference_spread(hot, cold):
    # Idealities that put the PTAT current at 1.2 and 0.8 of tt where I_ref sits at 0.8 and 1.2:
    # half of each gives 1.0 everywhere.
    ideality = {corner: 1.0 * thermal("tt") / thermal(corner) for corner in DESIGNED}
    ideality[hot], ideality[cold] = 1.2 * thermal("tt") / thermal(hot), 0.8 * thermal("tt") / thermal(cold)
    design = fake_design(config.load(ROOT / "configs" / "adc10.toml"), passives=Resistors(**ideality))
    reference = every(5e-6, **{hot: 4e-6, cold: 6e-6})
    length, currents, share, scales = sizing.ptat(design, reference)
    assert share == pytest.approx(0.5)
    assert scales[hot] == pytest.approx(1.0) and scales[cold] == pytest.approx(1.0)
    assert design.sheet.value("amplifier_spread") == pytest.approx(1.0)
    assert design.sheet.value("reference_spread") == pytest.approx(1.5)
