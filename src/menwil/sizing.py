"""Sizing: the channel and the shared generator from the converter's figures and the kit study."""

import json
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import sympy
from scipy import optimize

from . import corners as cornerlist
from . import kit as kitdata
from . import kit_passives
from .config import Device
from .generator import BIAS_UA, BOOST_BIAS_UA, CORE_DENSITY, CORE_LENGTH, PTAT_RATIO, PTAT_UA
from .sheet import Sheet, SizingError

BOLTZMANN = kitdata.BOLTZMANN
# Corners that the design rules below name for a reason of their own: tt for the typical
# figures, slow_hot for the slowest ramp and comparator, slow_cold for the least headroom and
# fast_cold for the fastest ramp. The kit table and the MOS study must hold all four.
ROLES = ("tt", "slow_hot", "slow_cold", "fast_cold")
STUDY = Path("build/kit/passives")

# DESIGN RULES
PAIR = "pfet_01v8_lvt"
NMOS = "nfet_01v8"
PAIR_LENGTH = 0.5         # um; the shortest lvt length whose V_A (about 1 V) still gives a preamplifier gain near 15
PAIR_WEAK_SHARE = 0.8     # g_m/I_D of the pair as a share of its weak-inversion value
LOAD_LENGTH = 4.0         # um; keeps the mirror's g_ds a tenth of the pair's
AZ_MARGIN = 0.05          # V of V_AZ above its floor at the weakest corner
HEADROOM = 0.05           # V, the least V_DS - V_DSsat of the headroom row
HEADROOM_GUARD = 0.05     # V kept beyond it when the tail density is chosen
TAIL_LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
PASSES = 8                # rounds of the searches that depend on each other before they must agree
FINGER_WIDTH = 5.0        # um; the widest finger the floorplan rows take
GRID = 0.01               # um
CONVERT_SHARE = 0.8       # most of the noise budget, in amplitude, the convert-state term may take
# The table's V_GS has the source at the bulk. The pair's n-well is on vdda, about 0.45 V above its
# source, which raised V_SG from 0.33 V (table) to 0.43 V at the tt trip point of the first layout.
BODY_SHIFT = 0.1          # V
TRIP_VDS = {"pair": 0.45, "tail": 0.45, "load": 0.9, "sink": 0.9, "source": 0.9}
CONVERT_BAND_LOW = 100.0  # Hz, the low end of the noise bench's convert-state band
# The bus leaves its settled line by about twice the lag S tau when run rises, because the
# integrator's reset boost turns off on the same edge (settle bench at slow_hot on the netlists
# just before commit 82cbbe7). After the trim units grew, the sign-off run of bae8253 left
# 0.1075 LSB at the first edge, so the factor is low.
START_TRANSIENT = 2.0
# The delay that the calibration measures from the bus crossing an input to done rising is 0.42
# to 0.61 of the comparator's time constant a_1 on the schematic (conversion runs at the four
# corners in the sign-off run of commit 15016cf) and about 0.7 on the extracted front end (trip
# bench). The first transition takes the least share, which puts it highest.
DELAY_SHARE = 0.4
PHASE_MARGIN_RATIO = 2.2  # second pole over unity-gain frequency, about 65 degrees
MIM_UNIT_SIDE = 30.0      # um, the largest square the ramp and buffer capacitors are cut into
RAMP_BUFFER_MIRROR_DENSITY = 0.5  # uA/um of the buffer's load and output devices

# Wiring of the first front-end layout, read off its extraction (sign-off run of commit 259df3f),
# each net to everything else, in F. The comparator's slow nodes see it beside their devices.
WIRING = {"d1": 12.4e-15, "d2": 11.7e-15, "o2": 3.4e-15, "top": 9.0e-15, "top_bot": 43.3e-15}
# Couplings that swing against their node: d2 to o2 (second-stage gain) and o2 to out
# (inverter gain, about 20 at its threshold).
COUPLING = {"d2_o2": 0.26e-15, "o2_out": 0.23e-15}
INVERTER_GAIN = 20.0
INVERTER_DENSITY = 10.0   # uA/um, both inverter devices conducting near its threshold


def grid(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 4)


def fingers_for(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def device(kind, width, length, reason):
    count = fingers_for(width)
    return Device(kind, grid(width / count), grid(length), count, reason)


# EQUATIONS
# Every printed prediction is one of these expressions; the symbols are bound by name.

sym = sympy.symbols
V_max, V_min, N_bits, f_clk = sym("V_max V_min N f_clk")
EQ_PERIOD = 1 / f_clk
EQ_LSB = (V_max - V_min) / 2 ** N_bits

k_B, T_K, gamma_p, gamma_n, g_mp, g_mn, C_top, C_h, a_t = sym("k T gamma_p gamma_n g_mp g_mn C_top C_hold a")
EQ_ATTENUATION = C_h / (C_h + C_top)
EQ_HELD = sympy.sqrt(2 * (gamma_p * g_mp + gamma_n * g_mn) / g_mp * k_B * T_K / (C_h + C_top)) / a_t
C_1, C_2, C_c, g_1, g_2, g_mk, C_d1 = sym("C_1 C_2 C_c g_1 g_2 g_mk C_d1")
EQ_TIME = (C_1 + C_c) / g_1 + (C_2 + C_c) / g_2 + g_mk * C_c / (g_1 * g_2) + C_d1 / (2 * g_mn)
t_1 = sym("a_1")
EQ_ENBW = 1 / (4 * t_1)
S_w, B_n, P_f = sym("S_white B P_flicker")
EQ_CONVERT = sympy.sqrt(S_w * B_n + P_f) / a_t
EQ_WHITE = 8 * k_B * T_K * (gamma_p * g_mp + gamma_n * g_mn) / g_mp ** 2
K_p, K_n, A_fp, A_fn, W_p, L_p, W_n, L_n, f_1, f_2 = sym("K_p K_n af_p af_n W_p L_p W_n L_n f_1 f_2")
EQ_FLICKER = 2 * (K_p / (W_p * L_p) * (f_2 ** (1 - A_fp) - f_1 ** (1 - A_fp)) / (1 - A_fp)
                  + K_n / (W_n * L_n) * (g_mn / g_mp) ** 2 * (f_2 ** (1 - A_fn) - f_1 ** (1 - A_fn)) / (1 - A_fn))
v_c, v_h = sym("v_convert v_held")
EQ_ROOT_SUM = sympy.sqrt(v_c ** 2 + v_h ** 2)
EQ_PREAMP = g_mp / g_1
A_VTp, A_VTn, W_s, L_s, W_t, L_t, G_s, G_k, G_m, G_p, A_pre = sym(
    "A_VTp A_VTn W_s L_s W_t L_t G_s G_k G_m G_p A_pre")
# G_x is g_m/I_D of a device: the source against the tail, the sink and the mirror against the diode.
EQ_SOURCE = G_s * A_VTp * sympy.sqrt(1 / (W_s * L_s) + 1 / (W_t * L_t))
W_k = sym("W_k")
EQ_MIRROR = A_VTn * sympy.sqrt(1 / (W_k * L_n) + 1 / (W_n * L_n))
e_s, e_k, e_m = sym("epsilon_s epsilon_k epsilon_m")
EQ_D2 = sympy.sqrt((e_s ** 2 + (G_k * e_k) ** 2 + (G_m * e_m) ** 2 / 4) / G_k ** 2
                   + 2 * A_VTp ** 2 / (W_p * L_p) + (G_m * e_m / G_p) ** 2)
s_d2, W_z, L_z, C_ox, V_ov = sym("sigma_d2 W_az L_az C_ox V_ov")
EQ_INJECTION = sympy.sqrt(2) * W_z * L_z * C_ox * A_VTp / sympy.sqrt(W_z * L_z) / 2 / C_h
s_i = sym("sigma_inj")
EQ_OFFSET = sympy.sqrt((s_d2 / A_pre) ** 2 + s_i ** 2) / a_t
V_dd, V_gsn, V_sgp = sym("V_dd V_GSn V_SGp")
EQ_TAIL_ROOM = V_dd - V_gsn - V_sgp - sym("V_body")

V_EB, I_r, R_sq, R_e, W_R, R_r = sym("V_EB I_ref R_sheet R_end W_R R")
EQ_RESISTOR = V_EB / I_r
n_pnp, V_T = sym("n V_T")
EQ_DELTA_VEB = n_pnp * V_T * sympy.log(sym("N_area"))
I_p, I_c, f_p = sym("I_p I_ref f_PTAT")
I_pt, I_ct = sympy.Symbol("I_p,tt"), sympy.Symbol("I_ref,tt")
EQ_AMPLIFIER_SCALE = (1 - f_p) * I_c / I_ct + f_p * I_p / I_pt
EQ_RESISTOR_LENGTH = (R_r - 2 * R_e) * W_R / R_sq
T_hot, v_n = sym("T_max v_reset")
EQ_RAMP_CAP = k_B * T_hot / v_n ** 2
C_r, S_r = sym("C_ramp S")
EQ_RAMP_CURRENT = C_r * S_r
D_V, I_ramp, L_inl, A_0 = sym("Delta_V I_ramp INL A_0")
# The integrator holds x within Delta_V / A_0 of vstart, so the DAC's output resistance only
# needs to be A_0 times smaller than a plain current source's.
EQ_OUTPUT_RESISTANCE = D_V ** 2 / (8 * I_ramp * L_inl * A_0)
step, ratio = sym("step ratio")
EQ_TRIM_OFFSET = sympy.ceiling(1 / step)

tau, C_cc, C_bus, n_ch, C_ch, C_wb = sym("tau C_c C_bus N_ch C_ch C_wire")
EQ_BUS = n_ch * C_ch + C_wb
EQ_FIRST_STAGE = C_cc / tau
# A resistor in series with C_c puts a left-half-plane zero at twice the unity-gain frequency, where
# it lifts the phase of the follower.
EQ_ZERO = 1 / (2 * sym("g_m1"))
C_g1 = sym("C_1")
EQ_SECOND_STAGE = sym("r_pm") * (C_g1 * C_bus + C_cc * (C_g1 + C_bus)) / (tau * C_cc)
EQ_PAIR_MARGIN = (sympy.Symbol("V_start") + sympy.Symbol("V_SG") + sym("V_body") - sympy.Symbol("V_GS,load")
                  - sympy.Symbol("V_DSsat"))
EQ_SINK_MARGIN = sympy.Symbol("V_start") - sympy.Symbol("V_DSsat")
EQ_TAIL_MARGIN = (sympy.Symbol("V_dd") - sympy.Symbol("V_start") - sympy.Symbol("V_SG") - sym("V_body")
                  - sympy.Symbol("V_DSsat"))
A_p1, A_n1, W_1, W_3, L_1, G_31 = sym("A_VTp A_VTn W_1 W_3 L G_31")
EQ_AMPLIFIER_OFFSET = sympy.sqrt(2 * A_p1 ** 2 / (W_1 * L_1) + G_31 ** 2 * 2 * A_n1 ** 2 / (W_3 * L_1))
T_c, t_d = sym("T_clk t_d")
EQ_SETTLE = sympy.log(sym("k_start") * S_r * tau / sym("e_bus"))
EQ_LEAD = sympy.ceiling((t_d + sym("n_tau") * tau) / T_c)
V_s, R_c, L_c = sym("V_start R L")
EQ_SLOPE = (V_max - V_s) / (R_c * T_c)
EQ_RAMP_END = V_s + S_r * (L_c + 2 ** N_bits) * T_c
s_start = sym("sigma_start")
# The count shows 0 through the lead and for one more cycle, so code 1 starts at edge L + 1.
EQ_FIRST_TRANSITION = V_s + S_r * ((L_c + 1) * T_c - sym("k_d") * t_d - tau)
EQ_LOW_MARGIN = V_min - sym("V_01") - 3 * s_start
N_dec = sym("N_decide")
EQ_DECISION_CHARGE = sym("e_bus") * C_bus * sympy.exp(T_c / tau) / N_dec
EQ_DECISION_LOAD = sym("e_bus") * C_bus / (N_dec * S_r * tau)


@dataclass(frozen=True)
class Budget:
    noise_lsb: float
    offset_lsb: float
    delay_ns: float
    v_az_min: float
    reset_noise_lsb: float
    ramp_inl_lsb: float
    trim_step_pct: float
    trim_margin_pct: float
    vstart_error_mv: float
    amplifier_offset_mv: float
    bus_error_lsb: float
    generator_ua: float
    spare_cycles: int
    hold_cycles: int
    reset_cycles: int
    sample_ns: float


def budget_of(config):
    return Budget(**config.budget)


class Design:
    """The kit study together with the sheet the predictions go to."""

    def __init__(self, config, passives=None, mos=None, table=None, corners=None, extra=None, study=None):
        self.config = config
        self.budget = budget_of(config)
        try:
            corners = corners if corners is not None else cornerlist.read(config.corners, kit=config.kit)
        except cornerlist.CornerError as error:
            raise SizingError(f"corners: {error}") from None
        extra = {name: corner for name, corner in (extra or {}).items() if name not in corners}
        self.designed = tuple(corners)
        self.every = {**corners, **extra}
        self.table = table or kitdata.table(config.kit)
        missing = [name for name in ROLES if name not in corners or name not in self.table.corners()]
        if missing:
            raise SizingError(f"corners: the sizing needs {', '.join(missing)} among the corners of "
                              f"{config.corners} and in the kit table")
        self.locked = tuple(name for name in corners if name in self.table.corners())
        self.mos = (mos or kitdata.mos(config.kit)).at(self.every)
        study = study or (lambda corner: kit_passives.study_corner(corner, STUDY / corner.name))
        self.passives = (passives or kitdata.passives(config.kit)).for_corners(self.every, study)
        self.sheet = Sheet()

    # A device at its trip-point V_DS: g_m/I_D, V_A, V_GS, V_DSsat and gate capacitance.
    def point(self, role, kind, corner, width, length, current):
        vds = TRIP_VDS[role]
        density = current / width * 1e6
        table = self.table
        return {
            "gm": current * table.gm_id(kind, corner, length, density, vds),
            "gm_id": table.gm_id(kind, corner, length, density, vds),
            "gds": current / table.early(kind, corner, length, density, vds),
            "vgs": table.vgs(kind, corner, length, density, vds),
            "vdsat": table.vdsat(kind, corner, length, density, vds),
            "cgg": table.gate(kind, corner, length, density, vds) * width * length,
            "cgd": table.overlap(kind, corner, length, density, vds) * width,
        }


# CONVERTER

def converter(design):
    config, sheet = design.config, design.sheet
    period = sheet.evaluate("converter", "period_s", "Count period", "T_clk", EQ_PERIOD, "s",
                            {"f_clk": (config.count_clock_mhz * 1e6, "Hz")})
    lsb = sheet.evaluate("converter", "lsb_v", "LSB", "V_LSB", EQ_LSB, "V",
                         {"V_max": (config.input_max_v, "V"), "V_min": (config.input_min_v, "V"),
                          "N": (config.bits, "")})
    return period, lsb


# COMPARATOR

@dataclass(frozen=True)
class Front:
    """The comparator's operating choices: tail current, densities, lengths and the hold capacitor."""
    tail_a: float
    pair_density: float
    load_density: float
    tail_density: float
    tail_length: float
    hold_side: float
    second_copies: int = 1   # parallel copies of the second stage, for the offset study of design review R15

    def widths(self):
        side = self.tail_a / 2
        return {"pair": side / self.pair_density * 1e6, "load": side / self.load_density * 1e6,
                "sink": self.second_copies * side / self.load_density * 1e6,
                "tail": self.tail_a / self.tail_density * 1e6,
                "source": self.second_copies * self.tail_a / self.tail_density / 2 * 1e6}


def hold_capacitance(design, corner, side):
    return design.passives.mim(corner, side, side) + WIRING["top_bot"]


def comparator_state(design, front, corner):
    """Small-signal picture of the comparator at its trip point and in auto-zero."""
    widths = front.widths()
    side = front.tail_a / 2
    second = front.second_copies * front.tail_a / 2
    fixed = design.config.front
    pair = design.point("pair", PAIR, corner, widths["pair"], PAIR_LENGTH, side)
    load = design.point("load", NMOS, corner, widths["load"], LOAD_LENGTH, side)
    sink = design.point("sink", NMOS, corner, widths["sink"], LOAD_LENGTH, second)
    source = design.point("source", PAIR, corner, widths["source"], front.tail_length, second)
    tail = design.point("tail", PAIR, corner, widths["tail"], front.tail_length, front.tail_a)
    mos = design.mos
    pair_fingers = fingers_for(widths["pair"])
    switch = fixed["az_switch"]
    logic_n, logic_p = fixed["logic_n"], fixed["logic_p"]
    inverter = (design.table.gate(logic_n.device, corner, logic_n.l, INVERTER_DENSITY, 0.9) * logic_n.w * logic_n.l
                + design.table.gate(logic_p.device, corner, logic_p.l, INVERTER_DENSITY, 0.9) * logic_p.w * logic_p.l)
    c_d2 = (mos.junction(PAIR, corner, widths["pair"], pair_fingers) + mos.junction(NMOS, corner, widths["load"])
            + load["cgd"] + sink["cgg"] + mos.junction(switch.device, corner, switch.w) + WIRING["d2"])
    c_o2 = (mos.junction(NMOS, corner, widths["sink"]) + mos.junction(PAIR, corner, widths["source"])
            + source["cgd"] + inverter + WIRING["o2"] + COUPLING["o2_out"] * (1 + INVERTER_GAIN))
    c_d1 = (2 * load["cgg"] + mos.junction(PAIR, corner, widths["pair"], pair_fingers)
            + mos.junction(NMOS, corner, widths["load"]) + mos.junction(switch.device, corner, switch.w) + WIRING["d1"])
    c_top = pair["cgg"] + mos.junction(switch.device, corner, switch.w) + WIRING["top"]
    return {"pair": pair, "load": load, "sink": sink, "source": source, "tail": tail, "widths": widths,
            "C_1": c_d2, "C_2": c_o2, "C_c": sink["cgd"] + COUPLING["d2_o2"], "C_d1": c_d1, "C_top": c_top,
            "g_1": pair["gds"] + load["gds"], "g_2": sink["gds"] + source["gds"],
            "C_hold": hold_capacitance(design, corner, front.hold_side)}


def comparator_figures(design, front, corner, record=False):
    """Delay, noise and offset of the comparator at one corner; recorded on the sheet if asked."""
    sheet = design.sheet if record else Sheet()
    state = comparator_state(design, front, corner)
    pair, load, sink = state["pair"], state["load"], state["sink"]
    widths = state["widths"]
    temp = kitdata.kelvin(design.every[corner].temp)
    lsb = design.config.lsb_v
    section = "comparator"
    inputs = {"k": (BOLTZMANN, "J/K"), "T": (temp, "K"), "C_hold": (state["C_hold"], "F"),
              "C_top": (state["C_top"], "F")}
    atten = sheet.evaluate(section, "attenuation", "Top-plate attenuation", "a", EQ_ATTENUATION, "", inputs, corner)
    preamp = sheet.evaluate(section, "preamp_gain", "Preamplifier gain at the trip point", "A_pre", EQ_PREAMP, "",
                            {"g_mp": (pair["gm"], "S"), "g_1": (state["g_1"], "S")}, corner)
    time = sheet.evaluate(section, "delay_s", "Comparator time constant (ramp delay)", "a_1", EQ_TIME, "s",
                          {"C_1": (state["C_1"], "F"), "C_2": (state["C_2"], "F"), "C_c": (state["C_c"], "F"),
                           "g_1": (state["g_1"], "S"), "g_2": (state["g_2"], "S"), "g_mk": (sink["gm"], "S"),
                           "C_d1": (state["C_d1"], "F"), "g_mn": (load["gm"], "S")}, corner)
    band = sheet.evaluate(section, "noise_band_hz", "Convert-state noise bandwidth", "B", EQ_ENBW, "Hz",
                          {"a_1": (time, "s")}, corner)
    gamma_pair = design.mos.gamma(PAIR, corner, widths["pair"], PAIR_LENGTH)
    gamma_load = design.mos.gamma(NMOS, corner, widths["load"], LOAD_LENGTH)
    noise_inputs = {"k": (BOLTZMANN, "J/K"), "T": (temp, "K"), "gamma_p": (gamma_pair, ""),
                    "gamma_n": (gamma_load, ""), "g_mp": (pair["gm"], "S"), "g_mn": (load["gm"], "S")}
    white = sheet.evaluate(section, "white_v2_hz", "Input-referred white density", "S_white", EQ_WHITE, "V^2/Hz",
                           noise_inputs, corner)
    kf_pair, af_pair = design.mos.flicker(PAIR, corner, widths["pair"], PAIR_LENGTH)
    kf_load, af_load = design.mos.flicker(NMOS, corner, widths["load"], LOAD_LENGTH)
    flicker = sheet.evaluate(section, "flicker_v2", "Input-referred flicker power in the band", "P_flicker",
                             EQ_FLICKER, "V^2",
                             {"K_p": (kf_pair * 1e-12, "V^2 m^2"), "K_n": (kf_load * 1e-12, "V^2 m^2"),
                              "af_p": (af_pair, ""), "af_n": (af_load, ""), "W_p": (widths["pair"] * 1e-6, "m"),
                              "L_p": (PAIR_LENGTH * 1e-6, "m"), "W_n": (widths["load"] * 1e-6, "m"),
                              "L_n": (LOAD_LENGTH * 1e-6, "m"), "g_mp": (pair["gm"], "S"), "g_mn": (load["gm"], "S"),
                              "f_1": (CONVERT_BAND_LOW, "Hz"), "f_2": (2 * band / math.pi, "Hz")}, corner)
    convert = sheet.evaluate(section, "noise_convert_v", "Convert-state noise at the bottom plate", "v_convert",
                             EQ_CONVERT, "V", {"S_white": (white, "V^2/Hz"), "B": (band, "Hz"),
                                               "P_flicker": (flicker, "V^2"), "a": (atten, "")}, corner)
    held = sheet.evaluate(section, "noise_held_v", "Held auto-zero noise at the bottom plate", "v_held", EQ_HELD, "V",
                          dict(noise_inputs, C_hold=(state["C_hold"], "F"), C_top=(state["C_top"], "F"),
                               a=(atten, "")), corner)
    total = sheet.evaluate(section, "noise_v", "Comparator noise, root sum", "v_n", EQ_ROOT_SUM, "V",
                           {"v_convert": (convert, "V"), "v_held": (held, "V")}, corner)
    figures = {"attenuation": atten, "preamp_gain": preamp, "delay_s": time, "noise_convert_lsb": convert / lsb,
               "noise_held_lsb": held / lsb, "noise_lsb": total / lsb, "state": state}
    return figures


def offset_figure(design, front, corner="tt", record=False):
    """Residual offset sigma after auto-zero, at the bottom plate, in V."""
    sheet = design.sheet if record else Sheet()
    state = comparator_state(design, front, corner)
    widths = state["widths"]
    section = "comparator"
    avt_p, avt_n = design.mos.avt(PAIR), design.mos.avt(NMOS)
    source_mismatch = sheet.evaluate(
        section, "source_mismatch", "Second-stage current error, source against tail (sigma)", "epsilon_s", EQ_SOURCE, "",
        {"G_s": (state["source"]["gm_id"], "1/V"), "A_VTp": (avt_p, "V um"), "W_s": (widths["source"], "um"),
         "L_s": (front.tail_length, "um"), "W_t": (widths["tail"], "um"), "L_t": (front.tail_length, "um")}, corner)
    sink = sheet.evaluate(section, "sink_mismatch", "Threshold difference of the sink against the diode (sigma)",
                          "epsilon_k", EQ_MIRROR, "V",
                          {"A_VTn": (avt_n, "V um"), "W_k": (widths["sink"], "um"), "W_n": (widths["load"], "um"),
                           "L_n": (LOAD_LENGTH, "um")}, corner)
    mirror = sheet.evaluate(section, "mirror_mismatch", "Threshold difference of the mirror against the diode (sigma)",
                            "epsilon_m", EQ_MIRROR, "V",
                            {"A_VTn": (avt_n, "V um"), "W_k": (widths["load"], "um"), "W_n": (widths["load"], "um"),
                             "L_n": (LOAD_LENGTH, "um")}, corner)
    d2 = sheet.evaluate(
        section, "d2_error_v", "Trip error at d2 (sigma)", "sigma_d2", EQ_D2, "V",
        {"epsilon_s": (source_mismatch, ""), "epsilon_k": (sink, "V"), "epsilon_m": (mirror, "V"),
         "G_k": (state["sink"]["gm_id"], "1/V"), "G_m": (state["load"]["gm_id"], "1/V"),
         "G_p": (state["pair"]["gm_id"], "1/V"), "A_VTp": (avt_p, "V um"), "W_p": (widths["pair"], "um"),
         "L_p": (PAIR_LENGTH, "um")}, corner)
    switch = design.config.front["az_switch"]
    injection = sheet.evaluate(
        section, "injection_v", "Auto-zero charge-injection mismatch at the top plate (sigma)", "sigma_inj",
        EQ_INJECTION, "V", {"W_az": (switch.w * 1e-6, "m"), "L_az": (switch.l * 1e-6, "m"),
                            "C_ox": (kitdata.OXIDE_F_PER_UM2 * 1e12, "F/m^2"), "A_VTp": (avt_p * 1e-6, "V m"),
                            "C_hold": (state["C_hold"], "F")}, corner)
    atten = EQ_ATTENUATION.subs({sympy.Symbol("C_hold"): state["C_hold"], sympy.Symbol("C_top"): state["C_top"]})
    preamp = state["pair"]["gm"] / state["g_1"]
    return sheet.evaluate(section, "offset_v", "Channel offset sigma at the bottom plate", "sigma_off", EQ_OFFSET, "V",
                          {"sigma_d2": (d2, "V"), "A_pre": (preamp, ""), "sigma_inj": (injection, "V"),
                           "a": (float(atten), "")}, corner)


def search(function, low, high, what):
    """The root of function between low and high, or a SizingError that names what was sought."""
    try:
        return optimize.brentq(function, low, high, xtol=1e-12 * max(abs(low), abs(high), 1e-30), rtol=1e-10)
    except ValueError:
        raise SizingError(f"{what}: no solution between {low:.4g} and {high:.4g}") from None


def choose_front(design):
    """Densities from the rules, the tail current from the delay budget, the hold capacitor from
    what the noise budget leaves, and the tail length from the offset budget."""
    config, budget, table = design.config, design.budget, design.table
    lsb = config.lsb_v
    weak = table.gm_id(PAIR, "tt", PAIR_LENGTH, table.least_density(PAIR), TRIP_VDS["pair"])
    pair_density = table.density_at(PAIR, "tt", PAIR_LENGTH, TRIP_VDS["pair"], "gm_id", PAIR_WEAK_SHARE * weak)
    load_density = least_load_density(design)
    corner = "slow_cold"
    room = tail_room(design, pair_density, load_density)
    target = room - HEADROOM - HEADROOM_GUARD
    if target <= 0:
        raise SizingError(f"tail: the stack leaves {room * 1e3:.0f} mV at slow_cold, less than "
                          f"{(HEADROOM + HEADROOM_GUARD) * 1e3:.0f} mV of headroom")

    def tail_density(length):
        return table.density_at(PAIR, corner, length, TRIP_VDS["tail"], "vdsat", target)

    front = Front(5e-6, pair_density, load_density, tail_density(1.0), 1.0, 22.0)
    delay = budget.delay_ns * 1e-9
    for _ in range(PASSES):
        before = front
        for_delay = search(lambda value: comparator_figures(design, replace(front, tail_a=value), "slow_hot")["delay_s"]
                           - delay, 0.5e-6, 50e-6, f"tail current for a {budget.delay_ns} ns comparator at slow_hot")
        for_noise = search(lambda value: comparator_figures(design, replace(front, tail_a=value), "slow_hot")
                           ["noise_convert_lsb"] - CONVERT_SHARE * budget.noise_lsb, 0.5e-6, 200e-6,
                           "tail current for the convert-state noise")
        front = replace(front, tail_a=max(for_delay, for_noise))
        convert = comparator_figures(design, front, "slow_hot")["noise_convert_lsb"]
        held = math.sqrt(budget.noise_lsb ** 2 - convert ** 2)
        side = search(lambda value: comparator_figures(design, replace(front, hold_side=value), "slow_hot")
                      ["noise_held_lsb"] - held, 3.0, 80.0, "hold capacitor for the held noise")
        front = replace(front, hold_side=grid(side))
        for length in TAIL_LENGTHS:
            trial = replace(front, tail_length=length, tail_density=tail_density(length))
            if offset_figure(design, trial) <= budget.offset_lsb * lsb:
                front = trial
                break
        else:
            raise SizingError(f"tail length: no length up to {TAIL_LENGTHS[-1]} um keeps the offset within "
                              f"{budget.offset_lsb} LSB")
        if settled(before, front):
            return front, room
    raise SizingError(f"comparator: tail current, hold capacitor and tail length still move after {PASSES} passes")


def settled(before, after):
    """Two passes of the front-end search agree to a part in a thousand and on the grid."""
    return (abs(after.tail_a - before.tail_a) <= 1e-3 * after.tail_a and after.hold_side == before.hold_side
            and after.tail_length == before.tail_length)


def least_load_density(design):
    """The density that keeps V_AZ above its floor at the corner where the load's V_GS is lowest."""
    floor = design.budget.v_az_min + AZ_MARGIN
    return max(design.table.density_at(NMOS, corner, LOAD_LENGTH, TRIP_VDS["load"], "vgs", floor)
               for corner in design.locked)


def tail_room(design, pair_density, load_density):
    """V_SD left for the tail at slow_cold: the supply less V_AZ and the pair's V_SG, whose n-well
    sits on vdda, above its source."""
    table = design.table
    return (design.every["slow_cold"].vdd - table.vgs(NMOS, "slow_cold", LOAD_LENGTH, load_density, TRIP_VDS["load"])
            - table.vgs(PAIR, "slow_cold", PAIR_LENGTH, pair_density, TRIP_VDS["pair"]) - BODY_SHIFT)


def record_front(design, front, room):
    sheet = design.sheet
    sheet.record("comparator", "pair_density", "Pair current density", front.pair_density, "uA/um",
                 f"g_m/I_D = {PAIR_WEAK_SHARE} x its weak-inversion value at tt, L = {PAIR_LENGTH} um (kit table)")
    sheet.record("comparator", "load_density", "Load current density", front.load_density, "uA/um",
                 f"least density with V_GS >= V_AZ,min + {AZ_MARGIN} V at every corner, L = {LOAD_LENGTH} um (kit table)")
    sheet.evaluate("comparator", "tail_room_v", "Tail V_SD at the trip point", "V_SD,tail", EQ_TAIL_ROOM, "V",
                   {"V_dd": (design.every["slow_cold"].vdd, "V"),
                    "V_GSn": (design.table.vgs(NMOS, "slow_cold", LOAD_LENGTH, front.load_density, 0.9), "V"),
                    "V_SGp": (design.table.vgs(PAIR, "slow_cold", PAIR_LENGTH, front.pair_density, 0.45), "V"),
                    "V_body": (BODY_SHIFT, "V")}, "slow_cold")
    sheet.record("comparator", "tail_density", "Tail current density", front.tail_density, "uA/um",
                 f"V_DSsat = V_SD,tail - {HEADROOM} - {HEADROOM_GUARD} V at slow_cold (kit table)")
    sheet.record("comparator", "tail_current", "Tail current", front.tail_a, "A",
                 f"a_1 = {design.budget.delay_ns} ns at slow_hot, or more where the convert-state noise "
                 f"would pass {CONVERT_SHARE} x the noise budget")
    sheet.record("comparator", "hold_side_um", "Hold capacitor side", front.hold_side, "um",
                 "held noise = what the noise budget leaves beside the convert-state term at slow_hot")
    sheet.record("comparator", "tail_length_um", "Tail and source length", front.tail_length, "um",
                 f"shortest of {', '.join(map(str, TAIL_LENGTHS))} um with the offset within budget at tt")
    for corner in design.locked:
        comparator_figures(design, front, corner, record=True)
    offset_figure(design, front, "tt", record=True)


def front_devices(design, front):
    fixed = design.config.front
    widths = front.widths()
    sizes = {
        "pair": device(fixed["pair"].device, widths["pair"], PAIR_LENGTH,
                       f"{front.pair_density:.3g} uA/um, g_m/I_D at {PAIR_WEAK_SHARE:.0%} of weak inversion"),
        "tail": device(fixed["tail"].device, widths["tail"], front.tail_length,
                       f"{front.tail_a * 1e6:.3g} uA from the delay budget; density from the slow_cold headroom"),
        "load": device(fixed["load"].device, widths["load"], LOAD_LENGTH,
                       f"V_AZ at least {design.budget.v_az_min + AZ_MARGIN:.3g} V at every corner"),
        "source": device(fixed["source"].device, widths["source"], front.tail_length, "half the tail"),
    }
    hold = Device("cap_mim_m3_1", front.hold_side, front.hold_side, 1,
                  f"root-sum noise within the {design.budget.noise_lsb} LSB budget at slow_hot")
    return dict(fixed, hold=hold, **sizes)


# REFERENCE

def reference(design):
    sheet, passives, config = design.sheet, design.passives, design.config
    current = config.generator["reference_ua"] * 1e-6
    veb = passives.veb("tt", current)
    resistance = sheet.evaluate("reference", "resistor_ohm", "Reference resistor", "R", EQ_RESISTOR, "Ohm",
                                {"V_EB": (veb, "V"), "I_ref": (current, "A")})
    length = sheet.evaluate("reference", "resistor_length_um", "Resistor length, res_xhigh_po", "L_R",
                            EQ_RESISTOR_LENGTH, "um",
                            {"R": (resistance, "Ohm"), "R_end": (passives.end("tt"), "Ohm"),
                             "W_R": (passives.resistor_width(), "um"), "R_sheet": (passives.sheet("tt"), "Ohm")})
    length = grid(length)
    currents = {}
    for corner in design.every:
        value = passives.reference_current(corner, passives.resistance(corner, length))
        currents[corner] = sheet.record("reference", "reference_a", "Reference current, V_EB(I) = I R", value, "A",
                                        f"V_EB from the pnp fit with ideality {passives.ideality(corner):.4f}, "
                                        f"R = {passives.resistance(corner, length):.5g} Ohm", corner)
    return length, currents


# PTAT LOOP

def ptat(design, currents):
    """The delta-V_EB loop's resistor and current at every corner, and the share of the amplifier's
    bias it takes, chosen for the least ratio of the amplifier current's largest to least value
    over the designed corners."""
    sheet, passives = design.sheet, design.passives
    section = "ptat"
    current = PTAT_UA * 1e-6

    def delta(corner):
        return sheet.evaluate(section, "delta_veb_v", "Delta V_EB of the PTAT loop", "Delta V_EB", EQ_DELTA_VEB, "V",
                              {"n": (passives.ideality(corner), ""),
                               "V_T": (kitdata.thermal_voltage(design.every[corner].temp), "V"),
                               "N_area": (PTAT_RATIO, "")}, corner)

    resistance = sheet.evaluate(section, "ptat_resistor_ohm", "PTAT resistor", "R", EQ_RESISTOR, "Ohm",
                                {"V_EB": (delta("tt"), "V"), "I_ref": (current, "A")})
    length = grid(sheet.evaluate(section, "ptat_resistor_length_um", "PTAT resistor length, res_xhigh_po", "L_R",
                                 EQ_RESISTOR_LENGTH, "um",
                                 {"R": (resistance, "Ohm"), "R_end": (passives.end("tt"), "Ohm"),
                                  "W_R": (passives.resistor_width(), "um"), "R_sheet": (passives.sheet("tt"), "Ohm")}))
    ptat_currents = {}
    for corner in design.every:
        ptat_currents[corner] = sheet.record(
            section, "ptat_a", "PTAT current", delta(corner) / passives.resistance(corner, length), "A",
            f"Delta V_EB / R, R = {passives.resistance(corner, length):.5g} Ohm", corner)

    def scales(share):
        return {corner: (1 - share) * currents[corner] / currents["tt"]
                + share * ptat_currents[corner] / ptat_currents["tt"] for corner in design.every}

    def spread(share):
        held = [value for corner, value in scales(share).items() if corner in design.designed]
        return max(held) / min(held)

    share = min((step / 100 for step in range(101)), key=spread)
    sheet.record(section, "ptat_share", "Share of the amplifier's bias from the PTAT line", share, "",
                 "least spread over the designed corners, in steps of 0.01")
    sheet.record(section, "reference_spread", "Spread of I_ref over the designed corners", spread(0.0), "",
                 "largest over least")
    sheet.record(section, "amplifier_spread", "Spread of the amplifier's bias over the designed corners",
                 spread(share), "", "largest over least")
    amplifier = {}
    for corner in design.every:
        amplifier[corner] = sheet.evaluate(
            section, "amplifier_scale", "Amplifier bias against tt", "s", EQ_AMPLIFIER_SCALE, "",
            {"f_PTAT": (share, ""), "I_ref": (currents[corner], "A"), "I_ref,tt": (currents["tt"], "A"),
             "I_p": (ptat_currents[corner], "A"), "I_p,tt": (ptat_currents["tt"], "A")}, corner)
    return length, ptat_currents, share, amplifier


# RAMP CAPACITOR AND TRIM

def hottest_corner(corners):
    return max(corners, key=lambda corner: corner.temp)


def ramp_capacitor(design, lsb):
    sheet, passives, budget = design.sheet, design.passives, design.budget
    hottest = hottest_corner(design.every[name] for name in design.designed)
    needed = sheet.evaluate("ramp", "ramp_cap_needed_f", "Least C_ramp for the reset noise", "C_ramp", EQ_RAMP_CAP, "F",
                            {"k": (BOLTZMANN, "J/K"), "T_max": (kitdata.kelvin(hottest.temp), "K"),
                             "v_reset": (budget.reset_noise_lsb * lsb, "V")})
    units = max(1, math.ceil(needed / passives.mim("tt", MIM_UNIT_SIDE, MIM_UNIT_SIDE)))
    side = search(lambda value: units * passives.mim("tt", value, value) - needed, 2.0, MIM_UNIT_SIDE + 1,
                  "ramp capacitor side")
    side = grid(side)
    capacitance = {corner: units * passives.mim(corner, side, side) for corner in design.every}
    sheet.record("ramp", "ramp_cap_f", "C_ramp as drawn", capacitance["tt"], "F",
                 f"{units} cap_mim_m3_1 of {side} x {side} um at tt")
    return units, side, capacitance


def trim(design, currents, capacitance):
    """Trim factors that bring every corner's slope to the tt slope, and the code law k = (a + code) / (a + c_tt).
    The chosen code at each corner must lie the margin's share of the code span inside both ends."""
    sheet, budget, passives = design.sheet, design.budget, design.passives
    bits = design.config.generator["trim_bits"]
    gains, factors = {}, {}
    for corner in design.every:
        gains[corner] = sheet.record("trim", "chain_gain", "DAC chain gain", passives.chain_gain(corner, currents[corner]),
                                     "", "reference mirror and unit diode at unequal drain voltages (kit study)", corner)
    for corner in design.every:
        factors[corner] = sheet.record(
            "trim", "trim_factor", "Trim factor needed", (currents["tt"] * gains["tt"] / capacitance["tt"])
            / (currents[corner] * gains[corner] / capacitance[corner]), "",
            "k = (I_ref G / C_ramp) at tt over the same at the corner", corner)
    offset = int(sheet.evaluate("trim", "trim_offset_units", "Units always on", "a", EQ_TRIM_OFFSET, "",
                                {"step": (budget.trim_step_pct / 100, "")}))
    top = 2 ** bits - 1
    margin = budget.trim_margin_pct / 100 * top
    default, codes_at = place_codes({corner: factors[corner] for corner in design.designed}, offset, top, margin)
    codes_at.update({corner: code_for(factor, offset, default) for corner, factor in factors.items()
                     if corner not in codes_at})
    least = min(min(codes_at[corner], top - codes_at[corner]) for corner in design.designed) / top * 100
    sheet.record("trim", "trim_span", "Trim span of the code law", (offset + top) / offset, "", f"(a + {top}) / a")
    held = [factors[corner] for corner in design.designed]
    sheet.record("trim", "trim_span_needed", "Trim span needed, largest over least factor",
                 max(held) / min(held), "", "before the margins")
    for corner, code in codes_at.items():
        sheet.record("trim", "trim_code", "Trim code", code, "", "round(k (a + c_tt) - a)", corner)
    sheet.record("trim", "trim_margin_pct", "Least distance of a code from an end, share of the span", least, "%",
                 f"at least {budget.trim_margin_pct} %")
    worst_step = 1 / offset
    sheet.record("trim", "trim_step", "Largest trim step", worst_step * 100, "%", "1 / a")
    sheet.record("trim", "trim_residual", "Largest calibrated slope error", worst_step / 2 * 100, "%", "half a step")
    return offset, default, codes_at, factors, gains


def code_for(factor, offset, default):
    """The code of the law k = (a + code) / (a + c_tt) for a trim factor."""
    return round(factor * (offset + default) - offset)


def place_codes(factors, offset, top, margin):
    """The tt code that leaves equal room at both ends of the span, in codes, and the code of every
    corner; a corner within margin codes of an end fails."""
    least, most = min(factors.values()), max(factors.values())
    default = round((top + 2 * offset) / (least + most) - offset)
    codes = {corner: code_for(factor, offset, default) for corner, factor in factors.items()}
    for corner, code in codes.items():
        if not margin <= code <= top - margin:
            raise SizingError(f"trim: {corner} needs code {code}, within {margin:.1f} codes of an end of 0 to {top}; "
                              f"the span (a + {top}) / a = {(offset + top) / offset:.3f} is too narrow")
    return default, codes


# RAMP BUFFER

BUFFER_MILLER = 0.5e-12   # F; ten times the first stage's own output capacitance
BUFFER_LENGTHS = (2.0, 4.0)
BUFFER_GAIN = 2000.0
# The output sink works with the bus as its drain, near its saturation edge at the bottom of the
# ramp, where its gate-drain capacitance grows and adds to the Miller capacitor. At L 2 that
# change of the integrator's lag bowed the ramp by 0.54 LSB at ff, 100 C, 1.71 V; at L 0.75
# the bow is a fifth of that, so the sink is kept short.
SINK_LENGTH = 0.75         # um
TAU_RANGE = (2e-9, 40e-9)
# The integrator holds its inputs at V_start, so its pair sees one common mode; the mirror loads
# and the output sink are lvt devices at a low density to fit below it. An lvt pair kept only
# 10 mV of V_SD - V_DSsat at fs, 100 C, 1.71 V, low passives, where its V_SG is least and the
# loads' V_GS greatest; the regular pfet's V_SG is about 0.5 V higher there, which its tail and
# the boost tail can still take at the coldest, slowest point.
BUFFER_PAIR = "pfet_01v8"
# The reset's linear settling runs at g_m1 / C_c. At 8 um the pair sat in moderate inversion and
# the reset at slow_hot on a 2.9 pF bus took 252 ns against 210 ns at 16 um, with the same tail
# current (generator-alone reset transients outside CI, not kept).
BUFFER_PAIR_WIDTH = 16.0   # um
BUFFER_NMOS = "nfet_01v8_lvt"
BUFFER_SINK_DENSITY = 0.65  # uA/um
BIAS_RATIO = 0.25         # the bias diode runs at a quarter of a tail current, a quarter as wide
# The conversion bench read 19 to 23 fC per count edge from the generator's vddd at the four
# corners, 1.2 to 1.4 uA at 60 kHz (make pvt on commit b1099f9).
COUNT_BUFFER_UA = 2.0     # count bus buffers at 60 kHz


def second_stage(design, time, bus, length):
    """The least-current output stage whose second pole, with its own gate on the first stage's
    output, stays PHASE_MARGIN_RATIO above the unity-gain frequency; searched over the density."""
    table = design.table
    best = None
    for density in table.data["density_ua_um"]:
        try:
            gm_id = table.gm_id(NMOS, "tt", length, density, 0.9)
            per_gm = table.gate(NMOS, "tt", length, density, 0.9) * length / (gm_id * density * 1e-6)
        except kitdata.KitError:
            continue
        room = 1 - PHASE_MARGIN_RATIO * per_gm * (bus + BUFFER_MILLER) / (time * BUFFER_MILLER)
        if room <= 0:
            continue
        gm = PHASE_MARGIN_RATIO * bus / time / room
        if best is None or gm / gm_id < best[0]:
            best = (gm / gm_id, gm, density, per_gm * gm)
    return best


def ramp_buffer(design, period, lsb, slope, ramp_current, currents, tail_current, capacitance, dac_branch, bias):
    sheet, config, table, budget = design.sheet, design.config, design.table, design.budget
    section = "ramp buffer"
    channels = max(config.channels)
    bus = sheet.evaluate(section, "bus_f", "Ramp-bus load", "C_bus", EQ_BUS, "F",
                         {"N_ch": (channels, ""), "C_ch": (config.generator["channel_bus_ff"] * 1e-15, "F"),
                          "C_wire": (config.generator["bus_wire_pf"] * 1e-12, "F")})
    for length in BUFFER_LENGTHS:
        gain = 1.0
        stages = ((BUFFER_PAIR, table.least_density(BUFFER_PAIR) * 4, 0.45, length, NMOS, length),
                  (NMOS, RAMP_BUFFER_MIRROR_DENSITY, 0.9, SINK_LENGTH, PAIR, length))
        for kind, density, vds, own, other, other_length in stages:
            va = table.early(kind, "slow_cold", own, density, vds)
            va_other = table.early(other, "slow_cold", other_length, density, vds)
            gain *= table.gm_id(kind, "slow_cold", own, density, vds) * va * va_other / (va + va_other)
        if gain >= BUFFER_GAIN:
            break
    else:
        raise SizingError(f"ramp buffer: no length up to {BUFFER_LENGTHS[-1]} um gives a gain of {BUFFER_GAIN:.0f}")
    sheet.record(section, "buffer_gain", "Ramp buffer open-loop gain at slow_cold", gain, "",
                 f"product of g_m/I_D x V_A || V_A of both stages, L = {length} um, output sink "
                 f"L = {SINK_LENGTH} um (kit table)")
    sheet.record(section, "buffer_length_um", "Ramp buffer device length", length, "um",
                 f"shortest with gain >= {BUFFER_GAIN:.0f}")
    weak = table.gm_id(BUFFER_PAIR, "tt", length, table.least_density(BUFFER_PAIR), 0.45)
    first_gm_id = PAIR_WEAK_SHARE * weak

    def buffer_current(time):
        second = second_stage(design, time, bus, SINK_LENGTH)
        return float("inf") if second is None else 2 * BUFFER_MILLER / time / first_gm_id + second[0]

    # Both reference branches, the n-side bias branch, the boost limit's bias leg, the comparator
    # bias diode and the DAC's reference branch follow I_ref; the PTAT loop's two branches follow
    # its own current, the amplifier the mix of both lines, and the ramp current C_ramp. The slew
    # boost draws only while the reset drags x up, and the count buffers are held by an allowance.
    reference_current = currents["tt"]
    ptat_currents, amplifier = bias
    others = 2 * reference_current + (BIAS_UA + BOOST_BIAS_UA) * 1e-6 + BIAS_RATIO * tail_current + dac_branch
    scales = {corner: currents[corner] / reference_current for corner in design.every}

    def drawn(time, corner):
        return (others * scales[corner] + 2 * ptat_currents[corner] + buffer_current(time) * amplifier[corner]
                + capacitance[corner] / capacitance["tt"] * ramp_current + COUNT_BUFFER_UA * 1e-6)

    time, worst, how = time_for_current(drawn, design.designed, budget.generator_ua * 1e-6)
    sheet.record(section, "tau_s", "Ramp buffer closed-loop time constant at tt", time, "s", how)
    for trial in (4e-9, 8e-9, 16e-9, 32e-9):
        sheet.record(section, "tau_trade_a", f"Generator current at tau = {trial * 1e9:.0f} ns",
                     drawn(trial, "tt"), "A", "trade of tau against current at tt")
    first = sheet.evaluate(section, "first_gm_s", "First-stage g_m", "g_m1", EQ_FIRST_STAGE, "S",
                           {"C_c": (BUFFER_MILLER, "F"), "tau": (time, "s")})
    passives = design.passives
    zero = sheet.evaluate(section, "zero_ohm", "Resistor in series with C_c", "R_z", EQ_ZERO, "Ohm",
                          {"g_m1": (first, "S")})
    zero_length = grid(sheet.evaluate(section, "zero_length_um", "Zero resistor length, res_xhigh_po", "L_R",
                                      EQ_RESISTOR_LENGTH, "um",
                                      {"R": (zero, "Ohm"), "R_end": (passives.end("tt"), "Ohm"),
                                       "W_R": (passives.resistor_width(), "um"),
                                       "R_sheet": (passives.sheet("tt"), "Ohm")}))
    chosen = second_stage(design, time, bus, SINK_LENGTH)
    if chosen is None:
        raise SizingError(f"ramp buffer: at tau = {time * 1e9:.3g} ns no output-stage density keeps its own gate "
                          f"from pulling the second pole below {PHASE_MARGIN_RATIO} x the unity-gain frequency")
    current, second, density, gate = chosen
    sheet.evaluate(section, "second_gm_s", "Second-stage g_m", "g_m6", EQ_SECOND_STAGE, "S",
                   {"r_pm": (PHASE_MARGIN_RATIO, ""), "C_bus": (bus, "F"), "tau": (time, "s"), "C_1": (gate, "F"),
                    "C_c": (BUFFER_MILLER, "F")})
    sheet.record(section, "second_density", "Second-stage current density", density, "uA/um",
                 "least current over the kit table's densities")
    buffer = sheet.record(section, "buffer_a", "Ramp buffer current at tt", 2 * first / first_gm_id + current, "A",
                          "g_m1 and g_m6 over their g_m/I_D (kit table)")
    # The pair works near weak inversion, so its g_m follows the amplifier's bias over the
    # absolute temperature; C_c is a MiM, which follows the capacitor corner.
    taus, generator = {}, {}
    warm = kitdata.kelvin(design.every["tt"].temp)
    for corner in design.every:
        taus[corner] = sheet.record(section, "tau_s", "Ramp buffer time constant", time / amplifier[corner]
                                    * capacitance[corner] / capacitance["tt"]
                                    * kitdata.kelvin(design.every[corner].temp) / warm, "s",
                                    "tau_tt / s (C / C_tt) (T / T_tt), s the amplifier's bias against tt", corner)
        generator[corner] = sheet.record(
            section, "generator_a", "Generator current", drawn(time, corner), "A",
            "2 I_ref, bias and DAC branches with I_ref, the PTAT loop, the buffer with s, I_ramp and the "
            "count buffers' allowance", corner)
    deciders = channels - 1
    charge = sheet.evaluate(section, "decision_charge_c", "Allowed charge per decision", "q_decision",
                            EQ_DECISION_CHARGE, "C",
                            {"e_bus": (budget.bus_error_lsb * lsb, "V"), "C_bus": (bus, "F"), "T_clk": (period, "s"),
                             "tau": (max(taus[corner] for corner in design.designed), "s"),
                             "N_decide": (deciders, "")})
    load = sheet.evaluate(section, "decision_load_f", "Allowed load step per decision", "Delta_C",
                          EQ_DECISION_LOAD, "F",
                          {"e_bus": (budget.bus_error_lsb * lsb, "V"), "C_bus": (bus, "F"), "N_decide": (deciders, ""),
                           "S": (slope, "V/s"), "tau": (max(taus[corner] for corner in design.designed), "s")})
    pair, loads, sigma = amplifier_offset(design, length, 2 * first / first_gm_id)
    trade = {"worst": worst, "drawn": lambda value: drawn(value, worst)}
    return trade, {"tau_s": time, "tau_by_corner_s": taus, "bus_f": bus, "current_a": buffer,
            "generator_a": generator, "length_um": length, "sink_length_um": SINK_LENGTH, "first_gm_id": first_gm_id,
            "first_current_a": 2 * first / first_gm_id, "miller_f": BUFFER_MILLER, "decision_charge_c": charge,
            "decision_load_f": load, "pair_width_um": pair, "load_width_um": loads, "offset_sigma_v": sigma,
            "zero_length_um": zero_length, "pair_device": BUFFER_PAIR}


def amplifier_offset(design, length, current):
    """Widths of the amplifier's input pair and mirror loads that share its offset budget equally,
    each at least the pair's old 8 um, and the offset sigma they give at tt."""
    budget, table, mos, sheet = design.budget, design.table, design.mos, design.sheet
    share = budget.amplifier_offset_mv * 1e-3 / 3 / math.sqrt(2)
    avt_p, avt_n = mos.avt(BUFFER_PAIR), mos.avt(BUFFER_NMOS)
    pair = max(BUFFER_PAIR_WIDTH, grid(2 * avt_p ** 2 / (share ** 2 * length)))
    side = current * 1e6 / 2
    load = BUFFER_PAIR_WIDTH
    # Each pass narrows the loads less, as their g_m/I_D falls with the density they rise to.
    for _ in range(3 * PASSES):
        ratio = (table.gm_id(BUFFER_NMOS, "tt", length, side / load, 0.45)
                 / table.gm_id(BUFFER_PAIR, "tt", length, side / pair, 0.45))
        wider = max(BUFFER_PAIR_WIDTH / 4, grid(2 * (ratio * avt_n) ** 2 / (share ** 2 * length)))
        if wider == load:
            break
        load = wider
    else:
        raise SizingError(f"amplifier offset: the load width still moves after {3 * PASSES} passes")
    sigma = sheet.evaluate("ramp buffer", "amplifier_offset_v", "Ramp amplifier offset sigma at tt", "sigma_amp",
                           EQ_AMPLIFIER_OFFSET, "V",
                           {"A_VTp": (avt_p, "V um"), "A_VTn": (avt_n, "V um"), "W_1": (pair, "um"),
                            "W_3": (load, "um"), "L": (length, "um"), "G_31": (ratio, "")})
    sheet.record("ramp buffer", "pair_width_um", "Ramp amplifier pair width", pair, "um",
                 f"half of {budget.amplifier_offset_mv} mV (3 sigma) from the pair, L = {length} um")
    sheet.record("ramp buffer", "load_width_um", "Ramp amplifier mirror load width", load, "um",
                 f"half of {budget.amplifier_offset_mv} mV (3 sigma) from the loads, through g_m3 / g_m1")
    return pair, load, sigma


def time_for_current(drawn, corners, target):
    """The shortest time constant in TAU_RANGE at which no corner draws more than target, the
    corner that draws the most there, and how the time constant was reached."""
    if not corners:
        raise SizingError("generator current: no corner to hold the target at")

    def most(time):
        return max(drawn(time, corner) for corner in corners)

    if most(TAU_RANGE[1]) > target:
        time = TAU_RANGE[1]
        how = f"the longest allowed; the {target * 1e6:g} uA target can't be met"
    elif most(TAU_RANGE[0]) <= target:
        time = TAU_RANGE[0]
        how = "the shortest allowed"
    else:
        time = search(lambda value: most(value) - target, *TAU_RANGE, "ramp buffer time constant")
        how = None
    worst = max(corners, key=lambda corner: drawn(time, corner))
    return time, worst, how or f"generator current = {target * 1e6:g} uA at {worst}, the corner that draws the most"


def buffer_headroom(design, start, buffer):
    """The integrator's input pair and output sink at V_start, where its inputs always sit and the
    bus starts; worst of slow_cold and fast_cold. The pair keeps V_SD - V_DSsat above the row's
    margin over the mirror load's V_GS, and the sink keeps its V_DSsat that far below V_start.
    The pair's n-well is on vddg, so its V_SG carries the same body shift as the comparator's."""
    table, sheet = design.table, design.sheet
    section = "ramp buffer"
    length = buffer["length_um"]
    pair_density = buffer["first_current_a"] * 1e6 / 2 / buffer["pair_width_um"]
    load_density = buffer["first_current_a"] * 1e6 / 2 / buffer["load_width_um"]
    least = {}
    for corner in ("slow_cold", "fast_cold"):
        pair = table.vgs(BUFFER_PAIR, corner, length, pair_density, 0.45)
        load = table.vgs(BUFFER_NMOS, corner, length, load_density, 0.45)
        saturation = table.vdsat(BUFFER_PAIR, corner, length, pair_density, 0.45)
        least[corner] = sheet.evaluate(section, "pair_margin_v", "Input pair V_SD - V_DSsat at V_start", "m_pair",
                                       EQ_PAIR_MARGIN, "V",
                                       {"V_start": (start, "V"), "V_SG": (pair, "V"), "V_GS,load": (load, "V"),
                                        "V_DSsat": (saturation, "V"), "V_body": (BODY_SHIFT, "V")}, corner)
        sink = sheet.evaluate(section, "sink_margin_v", "Output sink V_DS - V_DSsat with the bus at V_start",
                              "m_sink", EQ_SINK_MARGIN, "V",
                              {"V_start": (start, "V"),
                               "V_DSsat": (table.vdsat(BUFFER_NMOS, corner, SINK_LENGTH, BUFFER_SINK_DENSITY, 0.45),
                                           "V")},
                              corner)
        least[corner] = min(least[corner], sink)
    # The slew boost runs only while the pair is steered and the loop open, so the tail is held
    # at the pair's own current, where its V_SG is highest at slow_cold.
    least["slow_cold"] = min(least["slow_cold"], sheet.evaluate(
        section, "tail_margin_v", "Tail V_SD - V_DSsat at V_start", "m_tail", EQ_TAIL_MARGIN, "V",
        {"V_dd": (design.every["slow_cold"].vdd, "V"), "V_start": (start, "V"),
         "V_SG": (table.vgs(BUFFER_PAIR, "slow_cold", length, pair_density, 0.45), "V"),
         "V_body": (BODY_SHIFT, "V"),
         "V_DSsat": (table.vdsat(PAIR, "slow_cold", CORE_LENGTH, CORE_DENSITY, 0.45), "V")}, "slow_cold"))
    worst = min(least, key=least.get)
    if least[worst] < HEADROOM:
        sheet.note(section, "integrator_headroom", "Integrator headroom at V_start",
                   f"NOT MET: {least[worst] * 1e3:.0f} mV at {worst}, below {HEADROOM * 1e3:.0f} mV", worst)


# CYCLE BUDGET

def start_error_sigma(design, delays, amplifier):
    """Offset sigma of the bus at release and of a channel against it: the V_start source, the
    ramp amplifier and the channel."""
    source = design.budget.vstart_error_mv * 1e-3 / 3
    return math.sqrt(source ** 2 + amplifier ** 2 + delays["offset_v"] ** 2)


def lead_cycles(design, period, lsb, delays, taus, slope, record=True):
    """Lead: the slowest corner's comparator delay plus the time for twice the integrator's lag
    to decay to the bus error allowance, in that corner's time constants."""
    sheet = design.sheet if record else Sheet()
    section = "cycle budget"
    settle = sheet.evaluate(section, "settle_taus", "Time constants for the start of the ramp to settle", "n_tau",
                            EQ_SETTLE, "",
                            {"k_start": (START_TRANSIENT, ""), "S": (slope, "V/s"), "tau": (taus["slow_hot"], "s"),
                             "e_bus": (design.budget.bus_error_lsb * lsb, "V")}, "slow_hot")
    return int(sheet.evaluate(section, "lead_cycles", "Lead", "L", EQ_LEAD, "cycles",
                              {"t_d": (delays["delay_s"]["slow_hot"], "s"), "n_tau": (settle, ""),
                               "tau": (taus["slow_hot"], "s"), "T_clk": (period, "s")}, "slow_hot"))


def first_transitions(design, period, delays, taus, slope, lead, record=True):
    """The code 0 to 1 transition at every corner. The kit table holds the comparator at the
    locked corners only, so a crossing takes the shortest of their delays, which puts its first
    transition highest."""
    sheet = design.sheet if record else Sheet()
    fastest = min(delays["delay_s"].values())
    transitions = {}
    for corner in design.every:
        transitions[corner] = sheet.evaluate(
            "cycle budget", "first_transition_v", "Code 0 to 1 transition", "V_01", EQ_FIRST_TRANSITION, "V",
            {"V_start": (design.config.vstart_v, "V"), "S": (slope, "V/s"), "L": (lead, "cycles"),
             "T_clk": (period, "s"), "t_d": (delays["delay_s"].get(corner, fastest), "s"),
             "k_d": (DELAY_SHARE, ""), "tau": (taus[corner], "s")}, corner)
    return transitions


def cycle_budget(design, period, lsb, delays, taus, residual, slope, amplifier):
    """The full-scale conversion: the ramp from V_start to V_max counts from run rising, so the
    lead, which the ramp already climbs through, is no item; the slowest comparator delay and
    the slowest integrator lag are."""
    sheet, config, budget = design.sheet, design.config, design.budget
    section = "cycle budget"
    codes = 2 ** config.bits
    slowest = max(delays["delay_s"].values())
    lag = max(taus[corner] for corner in delays["delay_s"])
    lead = lead_cycles(design, period, lsb, delays, taus, slope)
    start_sigma = start_error_sigma(design, delays, amplifier)
    ramp = 980
    for _ in range(PASSES):
        slope = (config.input_max_v - config.vstart_v) / (ramp * period)
        step = slope * period
        items = {
            "comparator delay, slowest": math.ceil(slowest / period - 1e-9),
            "integrator lag, slowest": math.ceil(lag / period - 1e-9),
            "trim residual": math.ceil(ramp * residual - 1e-9),
            "done flag and latch": 1,
            "V_start buffer error, 3 sigma": math.ceil(budget.vstart_error_mv * 1e-3 / step - 1e-9),
            "ramp amplifier offset, 3 sigma": math.ceil(3 * amplifier / step - 1e-9),
            "channel offset, 3 sigma": math.ceil(3 * delays["offset_v"] / step - 1e-9),
            "spare": budget.spare_cycles,
        }
        new = codes - sum(items.values())
        if new == ramp:
            break
        ramp = new
    else:
        raise SizingError(f"cycle budget: the ramp's cycles still move after {PASSES} passes")
    if ramp < codes // 2:
        raise SizingError(f"cycle budget: only {ramp} of {codes} cycles are left for the ramp")
    for name, cycles in items.items():
        sheet.record(section, "budget_" + name.split(",")[0].replace(" ", "_"), f"Budget: {name}", cycles, "cycles",
                     "from the figures above")
    sheet.record(section, "ramp_cycles", "Budget: ramp from V_start to V_max", ramp, "cycles", f"{codes} less the items above")
    slope = sheet.evaluate(section, "slope_v_per_s", "Calibrated ramp slope", "S", EQ_SLOPE, "V/s",
                           {"V_max": (config.input_max_v, "V"), "V_start": (config.vstart_v, "V"), "R": (ramp, "cycles"),
                            "T_clk": (period, "s")})
    end = sheet.evaluate(section, "ramp_end_v", "Ramp at the end of the count", "V_end", EQ_RAMP_END, "V",
                         {"V_start": (config.vstart_v, "V"), "S": (slope, "V/s"), "L": (lead, "cycles"),
                          "N": (config.bits, ""), "T_clk": (period, "s")})
    sheet.record(section, "code_width_lsb", "Code width against the nominal LSB", slope * period / lsb, "",
                 "S T_clk / LSB")
    transitions = first_transitions(design, period, delays, taus, slope, lead)
    first = max(transitions[corner] for corner in design.designed)
    margin = sheet.evaluate(section, "low_margin_v", "Margin of V_min above the first transition, less 3 sigma",
                            "m_low", EQ_LOW_MARGIN, "V",
                            {"V_min": (config.input_min_v, "V"), "V_01": (first, "V"),
                             "sigma_start": (start_sigma, "V")})
    if margin < 0:
        raise SizingError(f"cycle budget: V_start = {config.vstart_v} V puts the first transition {first:.4f} V, "
                          f"within 3 sigma ({3 * start_sigma * 1e3:.1f} mV) of V_min; lower vstart_v")
    cycle = (budget.hold_cycles + lead + codes + budget.reset_cycles) * period + budget.sample_ns * 1e-9
    rate = sheet.record(section, "event_rate_hz", "Highest event rate per channel", 1 / cycle, "Hz",
                        "1 / (sample + (hold + lead + count + reset) T_clk)")
    if rate < config.event_rate_khz * 1e3:
        raise SizingError(f"event rate: a conversion takes {cycle * 1e6:.2f} us, so at most {rate / 1e3:.1f} kHz "
                          f"per channel, below the {config.event_rate_khz} kHz asked")
    return {"lead_cycles": lead, "ramp_cycles": ramp, "slope_v_per_s": slope, "ramp_end_v": end,
            "first_transition_v": first, "first_transition_by_corner_v": transitions, "low_margin_v": margin,
            "start_sigma_v": start_sigma, "items": items, "amplifier_sigma_v": amplifier}


def lead_trade(design, period, lsb, delays, taus, slope, trade):
    """The lead and the highest first transition that other amplifier time constants would give,
    beside the generator current they cost at the corner that draws the most."""
    time = taus["tt"]
    for trial in (10e-9, 15e-9, 20e-9, 30e-9):
        scaled = {corner: value * trial / time for corner, value in taus.items()}
        lead = lead_cycles(design, period, lsb, delays, scaled, slope, record=False)
        found = first_transitions(design, period, delays, scaled, slope, lead, record=False)
        first = max(found[corner] for corner in design.designed)
        design.sheet.record("cycle budget", "lead_trade", f"Trade: lead at tau = {trial * 1e9:.0f} ns at tt", lead,
                            "cycles", f"{trade['drawn'](trial) * 1e6:.1f} uA at {trade['worst']}, first transition "
                                      f"at most {first * 1e3:.1f} mV")


# WHOLE SIZING

@dataclass
class Result:
    sheet: Sheet
    choice: Front
    front: dict
    tail_ua: float
    generator: dict
    budget: dict
    predictions: dict
    corners: dict


def size(config, passives=None, mos=None, table=None, corners=None, extra=None, study=None):
    """Sizes the product over corners, or the corners its configuration names, and predicts its
    figures at the extra corners too; a SizingError carries the sheet as far as it got."""
    try:
        design = Design(config, passives, mos, table, corners, extra, study)
    except (kitdata.KitError, kit_passives.PassiveError) as error:
        raise SizingError(f"kit study: {error}") from None
    try:
        return sized(design)
    except SizingError as error:
        error.sheet = design.sheet
        raise


def sized(design):
    config, sheet = design.config, design.sheet
    period, lsb = converter(design)

    front, room = choose_front(design)
    record_front(design, front, room)
    delays = {"delay_s": {corner: sheet.value("delay_s", corner) for corner in design.locked},
              "offset_v": sheet.value("offset_v", "tt")}

    length, currents = reference(design)
    ptat_length, ptat_currents, share, amplifier = ptat(design, currents)
    units, side, capacitance = ramp_capacitor(design, lsb)
    offset_units, default_code, codes, factors, gains = trim(design, currents, capacitance)
    residual = 1 / offset_units / 2

    # The buffer's time constant sets the lead, and the lead the slope, so the two are solved
    # in turn until the slope stops moving.
    slope = (config.input_max_v - config.vstart_v) / (980 * period)
    for _ in range(PASSES):
        ramp_current = capacitance["tt"] * slope
        dac_branch = design.passives.data["dac_chain"]["diode_units"] * ramp_current / (offset_units + default_code)
        trade, buffer = ramp_buffer(design, period, lsb, slope, ramp_current, currents, front.tail_a, capacitance,
                                    dac_branch, (ptat_currents, amplifier))
        budget = cycle_budget(design, period, lsb, delays, buffer["tau_by_corner_s"], residual, slope,
                              buffer["offset_sigma_v"])
        if abs(budget["slope_v_per_s"] - slope) < 1e-6 * slope:
            break
        slope = budget["slope_v_per_s"]
        design.sheet = sheet = Sheet(sheet.entries[:first_index(sheet, "ramp buffer")])
    else:
        raise SizingError(f"ramp buffer and cycle budget: the slope still moves after {PASSES} passes")
    lead_trade(design, period, lsb, delays, buffer["tau_by_corner_s"], budget["slope_v_per_s"], trade)
    buffer_headroom(design, config.vstart_v, buffer)
    buffer["sink_density_ua_um"] = BUFFER_SINK_DENSITY
    ramp_current = sheet.evaluate("ramp", "ramp_current_a", "Ramp current at tt", "I_ramp", EQ_RAMP_CURRENT, "A",
                                  {"C_ramp": (capacitance["tt"], "F"), "S": (slope, "V/s")})
    swing = budget["ramp_end_v"] - config.vstart_v
    sheet.evaluate("ramp", "ramp_output_ohm", "Least output resistance of the DAC at x", "R_out",
                   EQ_OUTPUT_RESISTANCE, "Ohm", {"Delta_V": (swing, "V"), "I_ramp": (ramp_current, "A"),
                                                 "INL": (design.budget.ramp_inl_lsb * lsb, "V"),
                                                 "A_0": (sheet.value("buffer_gain"), "")})

    predictions = {
        "slope_mv_per_us": slope * 1e-3,
        "offset_sigma_lsb": sheet.value("offset_v", "tt") / lsb,
        "noise_lsb": sheet.value("noise_v", "tt") / lsb,
        "noise_convert_lsb": sheet.value("noise_convert_v", "tt") / lsb,
        "noise_held_lsb": sheet.value("noise_held_v", "tt") / lsb,
        "delay_ns": {corner: value * 1e9 for corner, value in delays["delay_s"].items()},
    }
    generator = {
        "reference_ua": config.generator["reference_ua"], "resistor_length_um": length,
        "reference_ua_by_corner": {corner: value * 1e6 for corner, value in currents.items()},
        "ptat_ua": PTAT_UA, "ptat_resistor_length_um": ptat_length, "ptat_share": share,
        "ptat_ua_by_corner": {corner: value * 1e6 for corner, value in ptat_currents.items()},
        "amplifier_scale": amplifier,
        "ramp_cap_units": units, "ramp_cap_side_um": side, "ramp_current_ua": ramp_current * 1e6,
        "trim_offset_units": offset_units, "trim_default_code": default_code, "trim_codes": codes,
        "trim_factors": factors, "chain_gain": gains, "buffer": buffer,
    }
    corners = {name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "passives": corner.passives,
                      "designed": name in design.designed, "comparator": name in design.locked}
               for name, corner in design.every.items()}
    return Result(sheet, front, front_devices(design, front), front.tail_a * 1e6, generator, budget, predictions,
                  corners)


def first_index(sheet, section):
    for index, item in enumerate(sheet.entries):
        if item.section == section:
            return index
    return len(sheet.entries)


def record(result, config):
    return {
        "generated": f"Generated by menwil size from {config.path.as_posix()}. Do not edit.",
        "product": config.name,
        "corners": result.corners,
        "front": {role: asdict(item) for role, item in result.front.items()},
        "tail_ua": result.tail_ua,
        "generator": result.generator,
        "cycle_budget": result.budget,
        "predictions": result.predictions,
        "findings": result.sheet.notes(),
        "sheet": result.sheet.table(),
    }


def write(result, config, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(result, config), indent=1, sort_keys=False) + "\n")
    return path


# A CORNER OF A RUN

def design_part(node, names):
    """The sizing output's figures without those given per corner."""
    if isinstance(node, dict):
        return {key: design_part(value, names) for key, value in node.items() if key not in names}
    if isinstance(node, list):
        return [design_part(item, names) for item in node]
    return node


def for_corner(data, corner, config, study):
    """The sizing output and its name for a corner's operating point. Where the output has none,
    the product is sized again over the same corners with this one as an extra, from the kit
    study's decks run there by study(corner), and the output gains the figures at it. The design
    itself must come out the same, or the output is stale."""
    try:
        known = cornerlist.from_table(data["corners"])
        designed = {name: known[name] for name, item in data["corners"].items() if item["designed"]}
    except (KeyError, TypeError, cornerlist.CornerError) as error:
        raise SizingError(f"the sizing output lists no usable corners ({error}); run menwil size again") from None
    found = cornerlist.same_point(known, corner)
    if found is not None:
        return data, found
    if corner.name in known:
        raise SizingError(f"the sizing output has a corner {corner.name} at another operating point")
    fresh = json.loads(json.dumps(record(size(config, corners=designed, extra={corner.name: corner}, study=study),
                                         config)))
    names = set(known) | {corner.name}
    parts = ("front", "tail_ua", "generator", "cycle_budget", "predictions")
    if any(design_part(fresh[part], names) != design_part(data.get(part), names) for part in parts):
        raise SizingError(f"sized again with {corner.name}, the design differs from the sizing output; "
                          "run menwil size again")
    return fresh, corner.name


def output(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError:
        raise SizingError(f"{path} is missing; run menwil size first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not JSON ({error})") from None


def load(path):
    """The whole sizing output, with the front-end devices and the tail current taken from it."""
    data = output(path)
    try:
        front = {role: Device(**item) for role, item in data["front"].items()}
        tail = float(data["tail_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path} lacks the front end or the tail current ({error})") from None
    return data, front, tail


def read(path):
    """The front-end devices and tail current that the netlister and the layout draw."""
    _, front, tail = load(path)
    return front, tail


def at_corner(path, config, corner, folder):
    """for_corner on the sizing output at path, the kit study's decks running under folder."""
    return for_corner(output(path), corner, config,
                      lambda item: kit_passives.study_corner(item, Path(folder) / "kit" / item.name))
