"""Device sizes of the shared generator, from the configuration and the sizing output."""

import math

from . import kit
from .sheet import SizingError

# REFERENCE
CORE_LENGTH = 2.0            # um; every mirror from the reference line has this length
CORE_DENSITY = 0.25          # uA/um of the reference's pfet_01v8_lvt pair
CORE_N_WIDTH = 10.0          # nfet_01v8_lvt of the V_EB/R loop
PNP = "pnp_05v5_W3p40L3p40"

# BIAS AND TRIM
BIAS_UA = 1.0                # branch that makes the n-side bias line
UNIT = {"device": "nfet_01v8", "w": 2.5, "l": 8.0}  # weak inversion at a few nA; 20 um2 for the trim step

# INTEGRATOR
BOOST = 2                    # extra first-stage tails while run is low (design review R22)
# The boost current's drop across its switch comes off the boost tail's V_SD, which is least at
# the coldest, slowest point, where the regular-threshold pair's V_SG is highest.
BOOST_SWITCH_WIDTH = 4.0     # um


def mim_side(passives, capacitance):
    """Side of a square cap_mim_m3_1 of this capacitance at tt, to 0.01 um."""
    area, perimeter = passives.mim_area("tt"), passives.mim_perimeter("tt")
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(side, 2)


def fet(device, w, l, m=1):
    return {"model": f"sky130_fd_pr__{device}", "w": round(w, 2), "l": l, "m": m}


def devices(config, sized, passives=None):
    """Template context of adc10_ramp: one entry per device."""
    try:
        return sizes(config, sized, passives or kit.passives(config.kit))
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing output lacks the generator's {error}; run menwil size again") from None


def sizes(config, sized, passives):
    generator, front = sized["generator"], sized["front"]
    buffer = generator["buffer"]
    reference_ua = generator["reference_ua"]

    tail = front["tail"]
    tail_width = tail["w"] * tail["fingers"]
    bias_ua = sized["tail_ua"] / 4

    units = generator["trim_offset_units"] + generator["trim_default_code"]
    unit_ua = generator["ramp_current_ua"] / units
    # The DAC reference mirror sits at a V_SD near 1.4 V against 0.6 V in the reference diode,
    # and the chain study's gain holds that; its diode and densities are the study's.
    chain = passives.data["dac_chain"]
    if chain["unit"] != UNIT or chain["core_density_ua_um"] != CORE_DENSITY or chain["length_um"] != CORE_LENGTH:
        raise SizingError("the DAC chain study was run on other devices than the generator draws; run make kit")
    diode_units = int(chain["diode_units"])
    dac_reference_ua = diode_units * unit_ua / generator["chain_gain"]["tt"]

    first_ua = buffer["first_current_a"] * 1e6
    second_ua = buffer["current_a"] * 1e6 - first_ua
    second_width = second_ua / buffer["sink_density_ua_um"]

    def on_line(current_ua):
        return fet("pfet_01v8_lvt", current_ua / CORE_DENSITY, CORE_LENGTH)

    return {
        "trim_bits": int(config.generator["trim_bits"]),
        "core_p": on_line(reference_ua),
        "core_n": fet("nfet_01v8_lvt", CORE_N_WIDTH, CORE_LENGTH),
        "pnp": f"sky130_fd_pr__{PNP}",
        "resistor": {"model": "sky130_fd_pr__res_xhigh_po", "w": passives.resistor_width(),
                     "l": generator["resistor_length_um"]},
        "startup_switch": fet("nfet_01v8", 0.42, 1.0),
        "startup_sense": fet("nfet_01v8", 1.0, 0.5),
        "startup_pull": fet("pfet_01v8", 0.42, 15.0),
        "bias_source": on_line(BIAS_UA),
        "bias_diode": fet("nfet_01v8", 2.0, CORE_LENGTH),
        "tail_sink": fet("nfet_01v8", 2.0 * bias_ua / BIAS_UA, CORE_LENGTH),
        "tail_diode": fet(tail["device"], tail_width / 4, tail["l"]),
        "dac_source": on_line(dac_reference_ua),
        "dac_diode": fet(UNIT["device"], UNIT["w"], UNIT["l"], diode_units),
        "dac_fixed": fet(UNIT["device"], UNIT["w"], UNIT["l"], generator["trim_offset_units"]),
        "dac_bits": [fet(UNIT["device"], UNIT["w"], UNIT["l"], 2 ** bit)
                     for bit in range(int(config.generator["trim_bits"]))],
        "dac_switch": fet("nfet_01v8", 0.42, 0.15),
        "ramp_cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "side": generator["ramp_cap_side_um"],
                     "units": generator["ramp_cap_units"]},
        "reset_switch": fet("nfet_01v8", 2.0, 0.15),
        "boost_switch": fet("pfet_01v8", BOOST_SWITCH_WIDTH, 0.15),
        "buffer_tail": on_line(first_ua),
        "buffer_boost": on_line(first_ua * BOOST),
        "buffer_pair": fet(buffer["pair_device"], buffer["pair_width_um"], buffer["length_um"]),
        "buffer_load": fet("nfet_01v8_lvt", buffer["load_width_um"], buffer["length_um"]),
        "buffer_load_boost": fet("nfet_01v8_lvt", BOOST * buffer["load_width_um"], buffer["length_um"]),
        "load_switch": fet("nfet_01v8", 1.0, 0.15),
        "buffer_sink": fet("nfet_01v8_lvt", second_width, buffer["sink_length_um"]),
        "buffer_source": on_line(second_ua),
        "buffer_miller": mim_side(passives, buffer["miller_f"]),
        "buffer_zero": {"model": "sky130_fd_pr__res_xhigh_po", "w": passives.resistor_width(),
                        "l": buffer["zero_length_um"]},
    }
