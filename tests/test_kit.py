import json
import math

import pytest

from menwil import kit


@pytest.fixture(scope="module")
def table():
    return kit.table()


def test_table_returns_its_own_points(table):
    row = table.data["nfet_01v8"]["tt"]["4"]["0.9"]
    density, expected = row["density_ua_um"][5], row["gm_id_per_v"][5]
    assert table.gm_id("nfet_01v8", "tt", 4.0, density, 0.9) == pytest.approx(expected)


def test_table_blends_drain_voltages(table):
    low = table.early("nfet_01v8", "tt", 4.0, 1.0, 0.45)
    high = table.early("nfet_01v8", "tt", 4.0, 1.0, 0.9)
    assert table.early("nfet_01v8", "tt", 4.0, 1.0, 0.675) == pytest.approx((low + high) / 2)


def test_table_refuses_to_extrapolate(table):
    with pytest.raises(kit.KitError, match="outside"):
        table.gm_id("nfet_01v8", "tt", 8.0, 1.0, 0.9)
    with pytest.raises(kit.KitError, match="outside"):
        table.gm_id("nfet_01v8", "tt", 4.0, 100.0, 0.9)


def test_density_lookup_round_trips(table):
    density = table.density_at("pfet_01v8_lvt", "tt", 0.5, 0.45, "vgs", 0.4)
    assert table.vgs("pfet_01v8_lvt", "tt", 0.5, density, 0.45) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(kit.KitError, match="no density"):
        table.density_at("pfet_01v8_lvt", "tt", 0.5, 0.45, "vgs", 3.0)


@pytest.mark.parametrize("order", [("1", "2", "4"), ("4", "1", "2")])
def test_interpolation_ignores_key_order(order):
    points = {"1": 10.0, "2": 20.0, "4": 40.0}
    assert kit._interpolate({key: points[key] for key in order}, math.sqrt(2)) == pytest.approx(15.0)


def test_reference_current_solves_the_loop():
    passives = kit.passives()
    resistance = passives.resistance("slow_hot", 45.0)
    current = passives.reference_current("slow_hot", resistance)
    assert passives.veb("slow_hot", current) == pytest.approx(current * resistance, rel=1e-9)
    # By hand at tt: V_EB(10 uA) / R, less n U_T ln 2 for half the current.
    assert passives.veb("tt", 5e-6) == pytest.approx(
        passives.data["pnp_05v5"]["veb_v"]["tt"] - passives.ideality("tt") * kit.thermal_voltage(27) * math.log(2))
    with pytest.raises(kit.KitError, match="no solution"):
        passives.reference_current("tt", 1.0)


def test_missing_or_garbled_study_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "DATA", tmp_path)
    with pytest.raises(kit.KitError, match="missing"):
        kit.passives()
    (tmp_path / "sky130A_passives.json").write_text("{not json")
    with pytest.raises(kit.KitError, match="not JSON"):
        kit.passives()
    (tmp_path / "sky130A_passives.json").write_text(json.dumps({"corners": {}}))
    with pytest.raises(kit.KitError, match="generated"):
        kit.passives()


def test_entry_names_the_missing_path():
    with pytest.raises(kit.KitError, match="a.b"):
        kit.entry({"a": {}}, "a", "b")
    with pytest.raises(kit.KitError, match="not finite"):
        kit.entry({"a": float("nan")}, "a")


def test_chain_gain_between_and_beyond_its_currents():
    record = {"dac_chain": {"gain": {"tt": {"3e-06": 1.7, "5e-06": 1.5}}}, "generated": "x"}
    passives = kit.Passives({**record, "corners": {"tt": {}}})
    # linear in ln I: 4 uA lies ln(4/3) / ln(5/3) = 0.5632 of the way from 3 to 5 uA
    assert passives.chain_gain("tt", 4e-6) == pytest.approx(1.7 - 0.2 * math.log(4 / 3) / math.log(5 / 3))
    assert passives.chain_gain("tt", 3e-6) == pytest.approx(1.7)
    with pytest.raises(kit.KitError, match="spans 3 to 5 uA"):
        passives.chain_gain("tt", 5.1e-6)
    with pytest.raises(kit.KitError, match="spans"):
        passives.chain_gain("tt", 2.9e-6)
    with pytest.raises(kit.KitError, match="no dac_chain.gain.slow_hot"):
        passives.chain_gain("slow_hot", 4e-6)
