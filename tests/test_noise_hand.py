"""The noise bench against a hand calculation at tt, on the schematic.

Convert state: the input-referred white floor is set by the pair and the mirror load,
S = (2 * 2 q I + 2 * 4 k T (2/3) g_load) / g_pair^2 at the gates, divided by the
attenuation to the bottom plate. The pair runs near g_m/I_D = 20 /V, in weak inversion,
so its drain noise is shot-like, 2 q I.

Auto-zero: the differential held voltage settles through g_pair against the top-plate
capacitance, so v^2 = (kT / C) * (S_pair + S_load) / (4 k T g_pair), both sides added.
"""

import dataclasses
import math
from pathlib import Path

import pytest

from menwil import analysis, corners, netlist, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])

K_T = 1.380649e-23 * 300.15
CHARGE = 1.602176634e-19
MIM_DENSITY = 2e-15  # F/um^2, kit card of cap_mim_m3_1
MIM_GROWTH = 0.15    # um added to w and l by the kit card


def mim(device):
    return MIM_DENSITY * (device.w + MIM_GROWTH) * (device.l + MIM_GROWTH)


def operating_point(product, prefix=""):
    """Lines that print the pair's and the diode load's current and g_m."""
    lines = []
    for finger in range(product.front["pair"].fingers):
        name = f"xpair_top_{finger}" if product.front["pair"].fingers > 1 else "xpair_top"
        lines.append(f'echo "{prefix}pair_gm_{finger} = $&@m.xdut.{name}.msky130_fd_pr__pfet_01v8_lvt[gm]"')
        lines.append(f'echo "{prefix}pair_id_{finger} = $&@m.xdut.{name}.msky130_fd_pr__pfet_01v8_lvt[id]"')
    lines.append(f'echo "{prefix}load_gm_0 = $&@m.xdut.xload_diode.msky130_fd_pr__nfet_01v8[gm]"')
    return lines


def run(root, folder, product, tail_ua, slope):
    front, params = netlist.write(product, folder / "spice", product.front, tail_ua, slope)
    bench = (root / "benches" / "noise.sp").read_text()
    included = spice.header(LOCKED["tt"]) + f".include {front}\n.include {params}\n"
    bench = bench.replace(".include build/spice/adc10_params.spice\n", included)
    extra = ["noise v(xdut.o2) vramp dec 10 1meg 100meg", "setplot previous",
             "let floor = vecmin(inoise_spectrum)", 'echo "white_floor = $&floor"', "op"]
    extra += operating_point(product, "convert_")
    extra += ["alter vaz dc = $&v(vdda)", "alter vsample dc = $&v(vdda)", "alter vconvert dc = 0", "op"]
    extra += operating_point(product)
    bench = bench.replace("\n.endc", "\n" + "\n".join(extra) + "\n.endc")
    return analysis.figures(spice.run(bench, folder / "run", "noise"))


def side(values, prefix):
    gm = sum(analysis.indexed(values, prefix + "pair_gm_{}"))
    current = abs(sum(analysis.indexed(values, prefix + "pair_id_{}")))
    return gm, current, values[prefix + "load_gm_0"]


def pair_and_load_density(gm, current, load_gm):
    """Noise current density of both sides together, A^2/Hz."""
    return 2 * 2 * CHARGE * current + 2 * 4 * K_T * (2 / 3) * load_gm


@pytest.fixture(scope="module")
def results(tmp_path_factory, sized):
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    product, sizing_result = sized
    hold = product.front["hold"]
    double = dataclasses.replace(product, front=dict(product.front, hold=dataclasses.replace(hold, w=2 * hold.w + MIM_GROWTH)))
    return {name: (each, run(root, tmp_path_factory.mktemp(name), each, sizing_result.tail_ua,
                         sizing_result.budget["slope_v_per_s"]))
            for name, each in (("single", product), ("double", double))}


def test_convert_state_floor_matches_the_pair(results):
    product, values = results["single"]
    gm, current, load_gm = side(values, "convert_")
    density = pair_and_load_density(gm, current, load_gm) / gm ** 2
    hand = math.sqrt(density) / values["attenuation"]
    assert 0.75 < values["white_floor"] / hand < 1.4, (values["white_floor"], hand)


def test_held_term_matches_kt_over_c(results):
    product, values = results["single"]
    gm, current, load_gm = side(values, "")
    variance = K_T / mim(product.front["hold"]) * pair_and_load_density(gm, current, load_gm) / (4 * K_T * gm)
    held = values["noise_held_lsb"] * values["attenuation"] * product.lsb_v
    assert 0.7 < held / math.sqrt(variance) < 1.45, (held, math.sqrt(variance))


def test_held_variance_halves_with_twice_the_hold_capacitor(results):
    single, values = results["single"]
    double, doubled = results["double"]
    assert mim(double.front["hold"]) / mim(single.front["hold"]) == pytest.approx(2.0)
    ratio = (doubled["noise_held_lsb"] * doubled["attenuation"]) ** 2 / (values["noise_held_lsb"] * values["attenuation"]) ** 2
    assert 0.45 < ratio < 0.6, ratio
