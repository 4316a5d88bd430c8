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

# PTAT LOOP
PTAT_UA = 1.0                # each branch of the delta-V_BE loop at tt
# The loop gain of a delta-V_EB loop in weak inversion is (n + 1) / (n + 1 + ln N), 0.52 at N = 8;
# at N = 24 (a 5 x 5 array around the single pnp) it is 0.42, 7.5 dB below one.
PTAT_RATIO = 24              # emitter area of the second pnp over the first

# SLEW BOOST
# The sense device sits on x, which the loop holds at vstart except while the reset drags it up
# with the bus, so the boost is off whenever the loop is linear and needs no switch or latch.
# At 80 um the reset at slow_hot was 7 ns shorter, but the sense leaked 11.5 % of the tail
# current there at vstart, and the leakage followed the lag of x and bowed the ramp.
SENSE = {"device": "nfet_01v8_lvt", "w": 20.0, "l": 0.5}
BOOST_LIMIT_UA = 4.0         # most the sense branch draws
# The limit takes its gate from a leg of its own. On the n-side line of the comparator bias it
# moved vbp by up to 52 mV at each reset, and by 11 mV in the hold just after auto-zero.
BOOST_BIAS_UA = 0.5
BOOST_LENGTH = 0.5           # um; a short mirror charges its own gate within the slew
BOOST_DENSITY = 1.0          # uA/um of the boost mirror
BOOST = 3                    # boost tail over the sense branch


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

    # The amplifier's sources are each split between the V_EB/R line and the PTAT line.
    share = generator["ptat_share"]

    def mixed(current_ua):
        return on_line(current_ua * (1 - share)), on_line(current_ua * share)

    tail_ctat, tail_ptat = mixed(first_ua)
    source_ctat, source_ptat = mixed(second_ua)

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
        "ptat_p": on_line(PTAT_UA),
        "ptat_ratio": PTAT_RATIO,
        "ptat_resistor": {"model": "sky130_fd_pr__res_xhigh_po", "w": passives.resistor_width(),
                          "l": generator["ptat_resistor_length_um"]},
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
        "boost_sense": fet(SENSE["device"], SENSE["w"], SENSE["l"]),
        "boost_bias_source": on_line(BOOST_BIAS_UA),
        "boost_bias_diode": fet("nfet_01v8", 2.0 * BOOST_BIAS_UA / BIAS_UA, CORE_LENGTH),
        "boost_limit": fet("nfet_01v8", 2.0 * BOOST_LIMIT_UA / BIAS_UA, CORE_LENGTH),
        "boost_diode": fet("pfet_01v8_lvt", BOOST_LIMIT_UA / BOOST_DENSITY, BOOST_LENGTH),
        "buffer_boost": fet("pfet_01v8_lvt", BOOST * BOOST_LIMIT_UA / BOOST_DENSITY, BOOST_LENGTH),
        "buffer_tail": tail_ctat,
        "buffer_tail_ptat": tail_ptat,
        "buffer_pair": fet(buffer["pair_device"], buffer["pair_width_um"], buffer["length_um"]),
        "buffer_load": fet("nfet_01v8_lvt", buffer["load_width_um"], buffer["length_um"]),
        "buffer_sink": fet("nfet_01v8_lvt", second_width, buffer["sink_length_um"]),
        "buffer_source": source_ctat,
        "buffer_source_ptat": source_ptat,
        "buffer_miller": mim_side(passives, buffer["miller_f"]),
        "buffer_zero": {"model": "sky130_fd_pr__res_xhigh_po", "w": passives.resistor_width(),
                        "l": buffer["zero_length_um"]},
    }
