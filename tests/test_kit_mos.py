import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

from menwil import corners, kit_mos, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])


def figures(cases, name):
    return kit_mos.parse((cases / name).read_text(), name)


def just_past(monkeypatch, bound, call, key):
    """The check passes with its bound just above the value it measures and fails just below it."""
    monkeypatch.setattr(kit_mos, bound, math.inf)
    value = call()[key]
    assert value > 0
    monkeypatch.setattr(kit_mos, bound, value * 1.001)
    call()
    monkeypatch.setattr(kit_mos, bound, value * 0.999)
    with pytest.raises(kit_mos.KitError, match="beyond"):
        call()


# OUTPUT CONDUCTANCE

def test_early_voltage_of_straight_lines(cases):
    voltages = kit_mos.early(figures(cases, "kit_mos_early.txt"), (0.0625, 0.5), 5.0, "case")
    assert voltages == {"0.0625": pytest.approx(2.0, rel=1e-4), "0.5": pytest.approx(10.0, rel=1e-4)}


def test_early_current_off_its_target_fails(cases):
    values = figures(cases, "kit_mos_early.txt")
    kit_mos.early(dict(values, id_0_3=3.125e-7 * 1.0099), (0.0625, 0.5), 5.0, "case")
    with pytest.raises(kit_mos.KitError, match="not the forced"):
        kit_mos.early(dict(values, id_0_3=3.125e-7 * 1.0101), (0.0625, 0.5), 5.0, "case")


def test_missing_and_garbled_figures_fail(cases):
    text = (cases / "kit_mos_early.txt").read_text()
    missing = kit_mos.parse(re.sub(r"^id_1_4 = .*\n", "", text, flags=re.M), "case")
    with pytest.raises(kit_mos.KitError, match="id_1_"):
        kit_mos.early(missing, (0.0625, 0.5), 5.0, "case")
    for garbled in ("2.5e-6x", "nan", "inf"):
        with pytest.raises(kit_mos.KitError, match="id_1_4"):
            kit_mos.parse(re.sub(r"^(id_1_4 = ).*$", rf"\g<1>{garbled}", text, flags=re.M), "case")
    with pytest.raises(kit_mos.KitError, match="qb_area was not printed"):
        values = figures(cases, "kit_mos_capacitance.txt")
        del values["qb_area"]
        kit_mos.capacitances(values, 5.0, (0.5, 4.0), "case")


# CAPACITANCE

def test_capacitance_coefficients(cases):
    result = kit_mos.capacitances(figures(cases, "kit_mos_capacitance.txt"), 5.0, (0.5, 4.0), "case")
    expected = {"cgs_ff_um2": 1.0, "cgs_ff_um": 0.1, "cgd_ff_um2": 0.0, "cgd_ff_um": 0.2, "cgb_ff_um2": 2.0,
                "cgb_ff_um": 0.05, "cgg_ff_um2": 3.0, "cgg_ff_um": 0.35, "cdb_area_ff_um2": 1.0,
                "cdb_perimeter_ff_um": 0.05, "cdb_edge_ff_um": 0.1}
    assert result == {name: pytest.approx(number, abs=1e-6) for name, number in expected.items()}


def test_charge_balance_just_past_its_bound(cases):
    values = figures(cases, "kit_mos_capacitance.txt")
    for index, sign in ((0, 1), (1, -1)):
        total = values[f"qg_gate{index}"]
        kit_mos.capacitances(dict(values, **{f"qg_gate{index}": total / (1 + sign * 0.99e-3)}), 5.0, (0.5, 4.0), "c")
        with pytest.raises(kit_mos.KitError, match="C_gg"):
            kit_mos.capacitances(dict(values, **{f"qg_gate{index}": total / (1 + sign * 1.01e-3)}), 5.0,
                                 (0.5, 4.0), "case")


# NOISE

def test_noise_white_and_flicker(cases):
    result = kit_mos.noise(figures(cases, "kit_mos_noise.txt"), 40.0, 0.5, 2.5e-6, 27, "case")
    assert result["gm_s"] == pytest.approx(4e-5, rel=1e-5)
    assert result["gamma"] == pytest.approx(0.6, rel=1e-4)
    assert result["kf_v2_um2"] == pytest.approx(5e-11, rel=1e-4)
    assert result["af"] == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize("point", [2, 12])
def test_noise_residual_just_past_its_bound(point, cases, monkeypatch):
    values = figures(cases, "kit_mos_noise.txt")
    bent = dict(values, **{f"drain_noise_{point}": values[f"drain_noise_{point}"] * 1.05})
    just_past(monkeypatch, "NOISE_RESIDUAL", lambda: kit_mos.noise(bent, 40.0, 0.5, 2.5e-6, 27, "case"), "fit_error")


# GM/ID

LENGTHS = (0.5, 1.0, 4.0)
THRESHOLDS = (0.45, 0.5, 0.52)


def sweep(slope=1.5, specific=3e-7, bend=None):
    """Gate sweep of the EKV charge model; bend scales ln I_D of one length."""
    thermal = kit_mos.thermal_voltage(27)
    vgs = np.round(np.arange(-0.2, 1.5, 0.005), 6)
    values = {f"vgs_{point}": number for point, number in enumerate(vgs)}
    for index, (length, threshold) in enumerate(zip(LENGTHS, THRESHOLDS)):
        half = lambertw(2 * np.exp((vgs - threshold) / (slope * thermal))).real / 2
        current = (half ** 2 + half) * specific * 5.0 / length
        if bend and bend[0] == index:
            current = current ** bend[1] * (current[len(vgs) // 2] ** (1 - bend[1]))
        values.update({f"id_{index}_{point}": number for point, number in enumerate(current)})
    return values


def test_fit_range_takes_the_lower_limit():
    assert kit_mos.largest_ic(kit_mos.thermal_voltage(27)) == kit_mos.IC_MAX
    hot = kit_mos.thermal_voltage(250)
    assert kit_mos.largest_ic(hot) == pytest.approx(((0.4 - 0.05 - 3 * hot) / (2 * hot)) ** 2 - 0.25)
    assert kit_mos.largest_ic(hot) < kit_mos.IC_MAX


def test_ekv_fit_recovers_the_model():
    result = kit_mos.ekv(sweep(), 5.0, LENGTHS, 27, "case")
    assert result["n"] == pytest.approx(1.5, rel=1e-3)
    assert result["ispec_a"] == pytest.approx(3e-7, rel=1e-3)
    assert result["gm_id_error"] < 2e-3 and result["vgs_error_v"] < 1e-3
    assert result["vt0_v"] == {f"{length:g}": pytest.approx(threshold, abs=1e-3)
                               for length, threshold in zip(LENGTHS, THRESHOLDS)}
    assert result["ic_range"][1] <= 10
    assert [entry["n"] for entry in result["lengths"].values()] == pytest.approx([1.5] * 3, rel=1e-3)


@pytest.mark.parametrize("index", [0, 2])
def test_ekv_largest_error_just_past_its_bound(index, monkeypatch):
    monkeypatch.setattr(kit_mos, "VGS_ERROR", math.inf)
    bent = sweep(bend=(index, 1.3))
    just_past(monkeypatch, "GM_ID_ERROR", lambda: kit_mos.ekv(bent, 5.0, LENGTHS, 27, "case"), "gm_id_error")


@pytest.mark.parametrize("index", [0, 2])
def test_ekv_vgs_error_just_past_its_bound(index, monkeypatch):
    monkeypatch.setattr(kit_mos, "GM_ID_ERROR", math.inf)
    bent = sweep(bend=(index, 1.05))
    just_past(monkeypatch, "VGS_ERROR", lambda: kit_mos.ekv(bent, 5.0, LENGTHS, 27, "case"), "vgs_error_v")


# MISMATCH

def seeds(sigmas, count=40, offset=0.0):
    """Runs of pairs with V_GS differences of the given sigma per geometry, 17% smaller at the high density."""
    generator = np.random.default_rng(7)
    outputs = []
    for _ in range(count):
        values = {f"density_{step}": density for step, density in enumerate((0.0625, 0.06375, 10, 10.2))}
        for geometry, sigma in enumerate(sigmas):
            difference = generator.normal(offset, sigma, kit_mos.PAIRS)
            for step, (scale, gate) in enumerate(((1, 0.3), (1, 0.3008), (0.83, 0.8), (0.83, 0.804))):
                for pair in range(kit_mos.PAIRS):
                    values[f"dv_{geometry}_{pair}_{step}"] = difference[pair] * scale
                    values[f"vgs_{geometry}_{pair}_{step}"] = gate
        outputs.append(values)
    return outputs


def test_mismatch_sigma_and_pelgrom_fit():
    geometries = ((5.0, 0.5), (20.0, 1.0))
    outputs = seeds([0.01 * math.sqrt(2 / (5 * 0.5)), 0.01 * math.sqrt(2 / 20)])
    result = kit_mos.mismatch(outputs, geometries, "case")
    for index, ((width, length), entry) in enumerate(zip(geometries, result["geometries"])):
        sample = [figures[f"dv_{index}_{pair}_0"] for figures in outputs for pair in range(kit_mos.PAIRS)]
        assert entry["samples"] == 320
        assert entry["avt_mv_um"] == pytest.approx(np.std(sample, ddof=1) * math.sqrt(width * length / 2) * 1e3)
        assert entry["sigma_dv_high_mv"] == pytest.approx(entry["sigma_dv_mv"] * 0.83)
        assert abs(entry["beta_vt_correlation"]) > 0.999
    assert result["avt_mv_um"] == pytest.approx(10, rel=0.1)
    assert result["pair_avt_mv_um"] == pytest.approx(result["avt_mv_um"] * math.sqrt(2))


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_spread_just_past_its_bound(order, monkeypatch):
    geometries = ((5.0, 0.5), (20.0, 1.0))[::order]
    outputs = seeds([0.01 * math.sqrt(2 / 2.5), 0.016 * math.sqrt(2 / 20)][::order])
    result = kit_mos.mismatch(outputs, geometries, "case")
    values = [entry["avt_mv_um"] for entry in result["geometries"]]
    assert result["geometry_spread"] == pytest.approx(max(abs(value / result["avt_mv_um"] - 1) for value in values))
    just_past(monkeypatch, "GEOMETRY_SPREAD", lambda: kit_mos.mismatch(outputs, geometries, "case"),
              "geometry_spread")


def test_mismatch_offset_or_missing_pair_fails():
    with pytest.raises(kit_mos.KitError, match="standard errors"):
        kit_mos.mismatch(seeds([0.01], offset=0.005), ((1.0, 1.0),), "case")
    outputs = seeds([0.01])
    del outputs[3]["dv_0_5_2"]
    with pytest.raises(kit_mos.KitError, match="dv_0_"):
        kit_mos.mismatch(outputs, ((1.0, 1.0),), "case")


def test_greatest_in_both_orders():
    assert kit_mos.greatest([0.1, 0.3]) == kit_mos.greatest([0.3, 0.1]) == 0.3
    with pytest.raises(kit_mos.KitError):
        kit_mos.greatest([0.1, float("nan")])


# STUDY

def test_a_failed_run_fails_the_study(root, monkeypatch, capsys, tmp_path):
    def failing(deck, folder, name="deck", timeout=900):
        assert deck.startswith("* mos ") and "sky130_fd_pr__" in deck
        raise spice.SpiceError("exit 1")

    monkeypatch.chdir(root)
    monkeypatch.setattr(kit_mos.spice, "run", failing)
    monkeypatch.setattr(kit_mos.spice, "version", lambda: "ngspice-45")
    assert kit_mos.main(["--output", str(tmp_path / "mos.json"), "--jobs", "2"]) == 1
    assert "ekv_pfet_01v8_lvt_tt: exit 1" in capsys.readouterr().err
    assert not (tmp_path / "mos.json").exists()


def test_committed_json_holds_every_type_corner_and_key(root):
    record = json.loads((root / "src" / "menwil" / "data" / "sky130A_mos.json").read_text())
    assert next(iter(record)) == "generated" and "python3 -m menwil.kit_mos" in record["generated"]
    required = {"pfet_01v8_lvt": {(5, 0.5), (20, 1), (1, 0.35)}, "nfet_01v8": {(0.8, 4), (1, 0.5)},
                "nfet_01v8_lvt": {(1, 0.15)}, "pfet_01v8": set()}
    for device, sizes in required.items():
        entry = record[device]
        mismatch = entry["mismatch"]
        assert mismatch["seeds"] >= 40 and mismatch["avt_mv_um"] > 0 and "abeta_pct_um" in mismatch
        assert sizes <= {(geometry["w_um"], geometry["l_um"]) for geometry in mismatch["geometries"]}
        assert len(mismatch["geometries"]) >= 2
        for corner in LOCKED:
            fit = entry["ekv"][corner]
            assert fit["n"] > 1 and fit["ispec_a"] > 0 and fit["gm_id_error"] <= record["bounds"]["gm_id_error"]
            assert set(fit["vt0_v"]) == set(fit["lengths"]) == {"0.5", "1", "4"}
            for voltages in entry["early"][corner]["va_v"].values():
                assert set(voltages) == {f"{length:g}" for length in entry["early"]["lengths_um"]}
                assert all(voltage > 0 for voltage in voltages.values())
            assert {"cgs_ff_um2", "cgd_ff_um", "cgb_ff_um2", "cdb_area_ff_um2",
                    "cdb_perimeter_ff_um"} <= set(entry["capacitance"][corner])
    sizes = {(device, size["w_um"], size["l_um"]) for device in kit_mos.SIGNS
             for size in record[device].get("noise", [])}
    assert {("pfet_01v8_lvt", 40, 0.5), ("nfet_01v8", 0.8, 4)} <= sizes and len(sizes) >= 3
    for device in ("pfet_01v8_lvt", "nfet_01v8"):
        for size in record[device]["noise"]:
            for corner in ("tt", "slow_hot"):
                assert {"gamma", "kf_v2_um2", "af"} <= set(size[corner])


# HAND CALCULATIONS

def card(device):
    models = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
    return float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", models.read_text())[1]) * 1e3


def test_nfet_load_mismatch_follows_the_card(root):
    record = json.loads((root / "src" / "menwil" / "data" / "sky130A_mos.json").read_text())
    load = next(entry for entry in record["nfet_01v8"]["mismatch"]["geometries"]
                if (entry["w_um"], entry["l_um"]) == (0.8, 4))
    # The nfet_01v8 card scales its V_T mismatch with these geometry factors.
    width, length = 0.8, 4.0
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    assert load["avt_mv_um"] == pytest.approx(card("nfet_01v8") * factor, rel=0.1)


def test_pfet_lvt_mismatch_against_the_card(root):
    record = json.loads((root / "src" / "menwil" / "data" / "sky130A_mos.json").read_text())
    mismatch = record["pfet_01v8_lvt"]["mismatch"]
    # The card's V_T term is 10.89 mV um. The V_GS difference comes out about 15% smaller,
    # because the card's mobility also depends on V_T, and smaller still at the high density.
    ratio = mismatch["avt_mv_um"] / card("pfet_01v8_lvt")
    assert 0.75 < ratio < 0.95
    assert all(entry["sigma_dv_high_mv"] < entry["sigma_dv_mv"] for entry in mismatch["geometries"])
