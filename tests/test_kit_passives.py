import json
import math
import re
from pathlib import Path

import pytest

from menwil import corners, spice
from menwil import kit_passives as passives

ROOT = Path(__file__).resolve().parents[1]
GRID = corners.read(ROOT / passives.CORNERS, root=ROOT)

def read(cases, name, deck):
    return passives.figures((cases / name).read_text(), passives.FIGURES[deck], name)


def temperature_series(cases, name, prefix):
    text = (cases / name).read_text()
    values = passives.figures(text, [f"{prefix}_{temp}c" for temp in passives.TEMPERATURES], name)
    return list(values.values())


# PARSER

def test_simulated_output_parses(cases):
    veb = read(cases, "passives_pnp.out", "pnp")
    assert veb == {"veb_5u": 0.72187183481, "veb_10u": 0.74029267918, "veb_20u": 0.75904849641}
    assert read(cases, "passives_res.out", "res")["r_l22p4"] == pytest.approx(70659.558554)
    assert read(cases, "passives_mim.out", "mim")["c_20x20"] == pytest.approx(8.12045e-13)
    assert read(cases, "passives_chain.out", "chain")["chain_gain_5u"] == pytest.approx(1.5331217136)


@pytest.mark.parametrize("name, deck, message", [
    ("passives_pnp_missing.out", "pnp", "veb_20u was not printed"),
    ("passives_pnp_garbled.out", "pnp", "veb_10u .* is not a number"),
    ("passives_pnp_nan.out", "pnp", "veb_10u .* is not a number"),
    ("passives_pnp_twice.out", "pnp", "veb_10u was printed 2 times"),
    ("passives_mim_garbled.out", "mim", "c_20x20 .* is not a number"),
])
def test_bad_output_fails_naming_the_figure(cases, name, deck, message):
    with pytest.raises(passives.PassiveError, match=f"{re.escape(name)}: {message}"):
        read(cases, name, deck)


def test_non_positive_figure_fails():
    with pytest.raises(passives.PassiveError, match="c_10x10 = -1e-13"):
        passives.figures("c_10x10 = -1e-13\n", ["c_10x10"], "mim_tt")


# FITS

def test_ideality_of_the_simulated_output(cases):
    n, residual = passives.ideality(read(cases, "passives_pnp.out", "pnp"), 27, "pnp_tt")
    assert n == pytest.approx(1.0368, abs=1e-4)
    assert abs(residual) < passives.LOG_RESIDUAL


def test_ideality_past_its_bounds_fails(cases):
    with pytest.raises(passives.PassiveError, match="off the log line"):
        passives.ideality(read(cases, "passives_pnp_log_past.out", "pnp"), 27, "pnp_tt")
    with pytest.raises(passives.PassiveError, match="ideality 1.205"):
        passives.ideality(read(cases, "passives_pnp_ideality_past.out", "pnp"), 27, "pnp_tt")


def test_temperature_fits_past_their_bounds_fail(cases):
    veb = temperature_series(cases, "passives_veb_temperature_past.txt", "veb")
    with pytest.raises(passives.PassiveError, match="3.060 mV off its line"):
        passives.veb_temperature_fit(passives.TEMPERATURES, veb, "pnp at tt")
    resistances = temperature_series(cases, "passives_res_temperature_past.txt", "r")
    with pytest.raises(passives.PassiveError, match="1.02e-02 of itself"):
        passives.resistor_temperature_fit(passives.TEMPERATURES, resistances, "res at nom")


def test_resistor_fit(cases):
    resistances = list(read(cases, "passives_res.out", "res").values())
    sheet, end, fraction = passives.resistor_fit(passives.LENGTHS, resistances, "res_tt")
    assert sheet == pytest.approx(2176.66, abs=0.01) and end == pytest.approx(-1.57, abs=0.01)
    assert fraction < passives.LENGTH_RESIDUAL
    reverse = passives.resistor_fit(passives.LENGTHS[::-1], resistances[::-1], "res_tt")
    assert reverse == pytest.approx((sheet, end, fraction), rel=1e-6)
    resistances = list(read(cases, "passives_res_past.out", "res").values())
    with pytest.raises(passives.PassiveError, match="1.02e-04 of itself"):
        passives.resistor_fit(passives.LENGTHS, resistances, "res_tt")


def test_capacitor_fit(cases):
    capacitances = list(read(cases, "passives_mim.out", "mim").values())
    area, perimeter, fraction = passives.capacitor_fit(passives.SIZES, capacitances, "mim_tt")
    assert area == pytest.approx(2e-15, rel=1e-4) and perimeter == pytest.approx(1.5e-16, rel=1e-2)
    capacitances = list(read(cases, "passives_mim_past.out", "mim").values())
    with pytest.raises(passives.PassiveError, match="1.02e-03 of itself"):
        passives.capacitor_fit(passives.SIZES, capacitances, "mim_tt")


def test_greatest_residual_in_either_order():
    assert passives.greatest([0.1, -0.3, 0.2]) == passives.greatest([0.2, -0.3, 0.1]) == 0.3
    assert passives.greatest([-0.5, 0.4]) == passives.greatest([0.4, -0.5]) == 0.5
    first = passives.line_fit([0, 1, 2, 3], [0.1, 0, 0, 0])
    last = passives.line_fit([3, 2, 1, 0], [0, 0, 0, 0.1])
    assert first == pytest.approx(last)
    with pytest.raises(passives.PassiveError):
        passives.greatest([])


def test_card_tc1(cases):
    models = (cases / "passives_card_models.spice").read_text()
    parameters = (cases / "passives_card_parameters.spice").read_text()
    tc1, expression = passives.card_tc1(models, parameters, 1)
    assert tc1 == pytest.approx(-1.0e-3 - 4e-7 * 1500) and "sw_sky130_fd_pr__res_xhigh_po_rs" in expression
    with pytest.raises(passives.PassiveError, match="no tc1"):
        passives.card_tc1(models.replace("tc1 =", "tcx ="), parameters, 1)
    with pytest.raises(passives.PassiveError, match="cannot evaluate"):
        passives.evaluate("2000.0+corner_factor*gauss(0,1,1)", {"corner_factor": 1})


# STUDY

def synthetic(cases):
    """Every run of the study: the tt outputs of the resistor and capacitor, and a diode of
    ideality 1.04 at a fixed V_EB(5 uA) at each temperature."""
    outputs = {deck: read(cases, f"passives_{deck}.out", deck) for deck in ("res", "mim", "chain")}
    results = {}
    for deck, corner in passives.runs(GRID):
        if deck == "pnp":
            step = 1.04 * math.log(2) * passives.BOLTZMANN_OVER_Q * (corner.temp + 273.15)
            results[f"pnp_{corner.name}"] = {"veb_5u": 0.72, "veb_10u": 0.72 + step, "veb_20u": 0.72 + 2 * step}
        else:
            results[f"{deck}_{corner.name}"] = outputs[deck]
    return results


def test_runs_cover_every_corner_once():
    names = [f"{deck}_{corner.name}" for deck, corner in passives.runs(GRID)]
    # four decks at 41 corners, V_EB at five processes and the resistor at three passives, each at three temperatures
    assert len(names) == len(set(names)) == 4 * 41 + 15 + 9
    for deck in passives.FIGURES:
        assert {f"{deck}_{name}" for name in GRID} <= set(names)


def test_fit_fails_on_a_missing_run(cases):
    cards = {corner: (-2.47e-3, "expression") for corner in passives.PASSIVES}
    results = synthetic(cases)
    record = passives.fit(results, cards, "ngspice-45", GRID)
    assert record["pnp_05v5"]["ideality"]["slow_hot"] == pytest.approx(1.04)
    assert record["res_xhigh_po"]["tc1_simulated_per_k"]["high"] == pytest.approx(0, abs=1e-12)
    assert record["dac_chain"]["gain"]["slow_hot"]["5e-06"] == pytest.approx(1.5331217136)
    del results["res_high_100c"]
    with pytest.raises(passives.PassiveError, match="res_high_100c: no result"):
        passives.fit(results, cards, "ngspice-45", GRID)


def test_decks(root):
    for deck in passives.FIGURES:
        text = (root / passives.DECKS / f"{deck}.sp").read_text()
        assert text.startswith("* ") and "set num_threads=1" in text
        assert not re.search(r"/(opt|work|tmp|home)/|\.include|\.lib", text)
        composed = passives.compose(text, ".temp 27\n")
        assert composed.splitlines()[:2] == [text.splitlines()[0], ".temp 27"]


def test_chain_deck_draws_the_recorded_devices(root):
    text = (root / passives.DECKS / "chain.sp").read_text()
    chain, unit = passives.CHAIN, passives.CHAIN["unit"]
    assert f"sky130_fd_pr__{unit['device']} w={unit['w']:g} l={unit['l']:g} m={chain['diode_units']}" in text
    assert f"Vx5 x5 0 {chain['drain_v']:g}" in text
    core = re.search(r"^Xcore ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=(\S+) l=(\S+)", text, re.M)
    assert float(core[2]) == chain["length_um"] and 5 / float(core[1]) == chain["core_density_ua_um"]


def test_committed_record(root):
    record = json.loads((root / passives.OUTPUT).read_text())
    assert next(iter(record)) == "generated" and "python3 -m menwil.kit_passives" in record["generated"]
    names = set(GRID)
    assert set(record["corners"]) == names
    pnp, resistor, capacitor = record["pnp_05v5"], record["res_xhigh_po"], record["cap_mim_m3_1"]
    assert pnp["device"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" and pnp["reference_current_a"] == 1e-5
    for table in (pnp["veb_v"], pnp["ideality"], resistor["sheet_ohm"], resistor["end_ohm"],
                  resistor["resistance_ohm"], capacitor["area_f_per_um2"], capacitor["perimeter_f_per_um"],
                  capacitor["spread_vs_tt"]):
        assert set(table) == names
    for process in ("tt", "ss", "ff", "sf", "fs"):
        assert set(pnp["temperature_fit"][process]) >= {"v_at_27c", "slope_v_per_k", "max_residual_v"}
    for table in (resistor["tc1_simulated_per_k"], resistor["tc1_card_per_k"]):
        assert set(table) == {"nom", "high", "low"}
    assert "22.4" in resistor["resistance_ohm"]["tt"]
    assert not re.search(r"/(opt|work|tmp|home)/", json.dumps(record))


def test_fitted_figures_against_the_card(root):
    """Hand figures from the kit card: 2000 Ohm/sq over L - 0.0592 and W - 0.056 plus a
    188.2 / (W_eff + 1.41) head at each end; 2 fF/um2 over (W + 0.15)(L + 0.15)."""
    record = json.loads((root / passives.OUTPUT).read_text())
    resistor, capacitor = record["res_xhigh_po"], record["cap_mim_m3_1"]
    width = 0.69 - 0.056
    hand = 2000 * (22.4 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    fitted = resistor["sheet_ohm"]["tt"] * 22.4 / 0.69 + 2 * resistor["end_ohm"]["tt"]
    assert fitted == pytest.approx(hand, rel=1e-3)
    assert capacitor["area_f_per_um2"]["tt"] == pytest.approx(2e-15, rel=1e-3)
    assert capacitor["perimeter_f_per_um"]["tt"] == pytest.approx(2e-15 * 0.15 / 2, rel=2e-2)


def test_failed_runs_fail_the_study(cases, root, monkeypatch, tmp_path, capsys):
    outputs = {deck: (cases / f"passives_{deck}.out").read_text() for deck in passives.FIGURES}

    def run(deck, folder, name):
        if folder.name in ("mim_slow_hot", "res_low_0c"):
            raise spice.SpiceError(f"ngspice failed on {folder}/{name}.sp: Error")
        if folder.name == "pnp_tt":
            return outputs["pnp"].replace("veb_20u", "veb_2u")
        return outputs[name]

    monkeypatch.chdir(root)
    monkeypatch.setattr(spice, "header", lambda corner: f".temp {corner.temp}\n")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(passives.spice, "version", lambda: "ngspice-45")
    monkeypatch.setattr(passives, "card", lambda corner, vdd: (-2.47e-3, "expression"))
    output = tmp_path / "passives.json"
    assert passives.main(["--output", str(output), "--jobs", "2"]) == 1
    error = capsys.readouterr().err
    assert "mim_slow_hot: ngspice failed" in error and "res_low_0c: ngspice failed" in error
    assert "pnp_tt: veb_20u was not printed" in error
    assert not output.exists()
