import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from menwil import corners, kit_mos, kit_table, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])

# The cases hold one device, l0d0, swept in 50 mV steps through an EKV current with
# n 1.5, V_T0 0.5 V and I_spec 0.1 uA over a 1 pA floor, g_ds = I_D / 20 V and constant overlaps.
SLOPE, THRESHOLD, SPECIFIC, FLOOR = 1.5, 0.5, 1e-7, 1e-12
WIDTH, LENGTH = 5.0, 1.0
CASE_STEP = 0.05


@pytest.fixture
def coarse(monkeypatch):
    monkeypatch.setattr(kit_table, "GATE_STEP", CASE_STEP)


def table(cases, name="kit_table_sweep.txt"):
    return kit_table.columns((cases / name).read_text(), name)


def row(values, densities=kit_table.DENSITIES):
    return kit_table.row(values, "l0d0", LENGTH, WIDTH, densities, "case")


def model_at(density):
    """|V_GS|, g_m/I_D and the capacitance weight of the case model at a density."""
    thermal = kit_mos.thermal_voltage(27)
    current = density * WIDTH * 1e-6
    root = math.sqrt((current - FLOOR) / SPECIFIC)
    argument = math.log(math.expm1(root))
    rise = 1 / (1 + math.exp(-argument))
    return (THRESHOLD + 2 * SLOPE * thermal * argument,
            SPECIFIC * 2 * root * rise / (2 * SLOPE * thermal) / current, rise)


# PARSER

def test_row_follows_the_model(cases, coarse):
    result = row(table(cases))
    top = 5.6137  # uA/um at 1.8 V
    assert result["density_ua_um"] == [density for density in kit_table.DENSITIES if density <= top]
    assert [entry["density_ua_um"] for entry in result["left_out"]] == [6.05, 10.3, 17.6, 30.0]
    assert all("above 1.8 V" in entry["reason"] for entry in result["left_out"])
    for index, density in enumerate(result["density_ua_um"]):
        gate, ratio, weight = model_at(density)
        assert result["vgs_v"][index] == pytest.approx(gate, abs=2e-3)
        assert result["gm_id_per_v"][index] == pytest.approx(ratio, rel=5e-3)
        assert result["cgg_ff_um2"][index] == pytest.approx((9 + 10 * weight) / (WIDTH * LENGTH), rel=1e-2)
        assert result["cgd_ff_um"][index] == pytest.approx((2 + weight) / WIDTH, rel=1e-2)
    assert result["va_v"] == pytest.approx([20.0] * len(result["va_v"]), rel=1e-6)
    assert min(result["vdsat_v"]) > 0.05
    assert result["gm_id_rises_ua_um"] == []


def test_missing_column_fails(cases, coarse):
    with pytest.raises(kit_table.TableError, match="no column gds_l0d0"):
        row(table(cases, "kit_table_missing.txt"))


def test_garbled_figures_fail(cases):
    with pytest.raises(kit_table.TableError, match=r"gm_l0d0 on line 21 is '4\.65706421e'"):
        table(cases, "kit_table_garbled.txt")
    text = (cases / "kit_table_sweep.txt").read_text()
    for garbled in ("nan", "-inf", "1e999"):
        with pytest.raises(kit_table.TableError, match="not a number|not finite"):
            kit_table.columns(re.sub(r"(?m)^(\S+\s+\S+\s+)\S+", rf"\g<1>{garbled}", text, count=1), "case")
    short = text.replace(" 1.00000000e-19 \n", "\n", 1)
    with pytest.raises(kit_table.TableError, match="line 2 has 9 fields, not 10"):
        kit_table.columns(short, "case")


def test_gm_id_hump_fails(cases, coarse):
    with pytest.raises(kit_table.TableError, match="gm_id_per_v rises by .* beyond 3%"):
        row(table(cases, "kit_table_hump.txt"))


def test_gm_id_rise_just_past_its_bound(cases, coarse, monkeypatch):
    values = table(cases, "kit_table_hump.txt")
    monkeypatch.setattr(kit_table, "GM_ID_RISE", math.inf)
    result = row(values)
    ratio = np.array(result["gm_id_per_v"])
    rise = ratio[1:] / ratio[:-1] - 1
    assert rise.max() > 0.03
    assert result["gm_id_rises_ua_um"] == [result["density_ua_um"][index + 1] for index in np.nonzero(rise >= 0)[0]]
    monkeypatch.setattr(kit_table, "GM_ID_RISE", rise.max() * 1.001)
    row(values)
    monkeypatch.setattr(kit_table, "GM_ID_RISE", rise.max() * 0.999)
    with pytest.raises(kit_table.TableError, match="beyond"):
        row(values)


def test_falling_current_fails_just_past_a_tie(cases, coarse):
    values = table(cases)
    current = values["id_l0d0"]
    point = 25
    row(dict(values, id_l0d0=np.where(np.arange(len(current)) == point, current[point - 1] * (1 + 1e-9), current)))
    with pytest.raises(kit_table.TableError, match="I_D falls with \\|V_GS\\| at 0.95 V"):
        row(dict(values, id_l0d0=np.where(np.arange(len(current)) == point, current[point - 1], current)))


def test_floor_that_crosses_the_lowest_density_fails(cases, coarse):
    values = table(cases)
    current = values["id_l0d0"].copy()
    current[1] = 0.0101 * WIDTH * 1e-6
    with pytest.raises(kit_table.TableError, match="falls below it again"):
        row(dict(values, id_l0d0=current))


def test_gate_limit_just_past(cases, coarse):
    values = table(cases)
    top = values["id_l0d0"][-1] / WIDTH * 1e6
    result = row(values, (0.01, top * 0.999, top * 1.001))
    assert result["density_ua_um"] == [0.01, top * 0.999]
    assert result["left_out"][0]["density_ua_um"] == top * 1.001
    assert "above 1.8 V" in result["left_out"][0]["reason"]


def test_leakage_floor_just_past(cases, coarse, monkeypatch):
    # Near the floor g_m/I_D climbs steeply with J, which is not the bound under test.
    monkeypatch.setattr(kit_table, "GM_ID_RISE", math.inf)
    values = table(cases)
    bottom = values["id_l0d0"][0] / WIDTH * 1e6
    result = row(values, (bottom, bottom * 1.001, 1.0))
    assert result["density_ua_um"] == [bottom * 1.001, 1.0]
    assert result["left_out"][0]["density_ua_um"] == bottom
    assert "at or below" in result["left_out"][0]["reason"]


def test_sweep_step_and_end_just_past(cases, monkeypatch):
    values = table(cases)
    monkeypatch.setattr(kit_table, "GATE_STEP", CASE_STEP)
    row(values)
    monkeypatch.setattr(kit_table, "GATE_STEP", CASE_STEP / 1.002)
    with pytest.raises(kit_table.TableError, match="steps of"):
        row(values)
    monkeypatch.setattr(kit_table, "GATE_STEP", CASE_STEP)
    with pytest.raises(kit_table.TableError, match="ends at 1.75 V"):
        row({name: series[:-1] for name, series in values.items()})


def test_negative_gate_capacitance_fails(cases, coarse):
    values = table(cases)
    with pytest.raises(kit_table.TableError, match="cgg_ff_um2 is not positive"):
        row(dict(values, cgg_l0d0=values["cgg_l0d0"] - 1e-13))


# STUDY

def test_a_failed_run_fails_the_study(root, monkeypatch, capsys, tmp_path):
    def failing(deck, folder, name="deck", timeout=900):
        assert deck.startswith("* mos ") and "set model = " in deck and ".subckt dut " in deck
        raise spice.SpiceError("exit 1")

    monkeypatch.chdir(root)
    monkeypatch.setattr(kit_table, "BUILD", tmp_path / "build")
    monkeypatch.setattr(kit_table.spice, "run", failing)
    monkeypatch.setattr(kit_table.spice, "version", lambda: "ngspice-45")
    assert kit_table.main(["--output", str(tmp_path / "table.json"), "--jobs", "2"]) == 1
    assert "pfet_01v8_lvt_tt: exit 1" in capsys.readouterr().err
    assert not (tmp_path / "table.json").exists()


def test_a_run_without_its_sweep_fails(root, monkeypatch, capsys, tmp_path):
    def silent(deck, folder, name="deck", timeout=900):
        return ""

    monkeypatch.chdir(root)
    monkeypatch.setattr(kit_table, "BUILD", tmp_path / "build")
    monkeypatch.setattr(kit_table.spice, "run", silent)
    monkeypatch.setattr(kit_table.spice, "version", lambda: "ngspice-45")
    assert kit_table.main(["--output", str(tmp_path / "table.json")]) == 1
    assert "nfet_01v8_slow_hot: ngspice wrote no sweep_l0d0.txt" in capsys.readouterr().err


# COMMITTED TABLE

@pytest.fixture
def record(root):
    return json.loads((root / "src" / "menwil" / "data" / "sky130A_table.json").read_text())


def test_committed_json_holds_every_row(record):
    assert next(iter(record)) == "generated" and "python3 -m menwil.kit_table" in record["generated"]
    assert set(kit_table.TABLES) <= set(record["form"])
    grid = record["density_ua_um"]
    assert len(grid) >= 12 and grid[0] == 0.01 and grid[-1] == 30
    for device, lengths in {"pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4], "nfet_01v8": [0.15, 0.5, 1, 2, 4],
                            "nfet_01v8_lvt": [0.15, 0.5, 1, 2, 4], "pfet_01v8": [0.15, 0.5, 1, 2, 4]}.items():
        assert record["lengths_um"][device] == lengths
        assert set(record[device]) == set(LOCKED)
        for corner in LOCKED:
            assert set(record[device][corner]) == {f"{length:g}" for length in lengths}
            for length in lengths:
                rows = record[device][corner][f"{length:g}"]
                assert set(rows) == {"0.45", "0.9"}
                for entry in rows.values():
                    densities = entry["density_ua_um"]
                    left_out = [item["density_ua_um"] for item in entry["left_out"]]
                    assert sorted(densities + left_out) == grid
                    assert all(item["reason"] for item in entry["left_out"])
                    assert len(densities) >= 8
                    for name in kit_table.TABLES:
                        assert len(entry[name]) == len(densities)
                        assert all(math.isfinite(number) for number in entry[name])
                    assert all(np.diff(entry["vgs_v"]) > 0)
                    assert all(np.diff(entry["gm_id_per_v"]) / entry["gm_id_per_v"][:-1]
                               <= record["bounds"]["gm_id_rise"])


# HAND CALCULATIONS

# Listed miss: the pfet_01v8 cards have a subthreshold hump, and n comes out 2.25 to 2.27 at 0 C.
SLOPE_MISSES = {("pfet_01v8", "slow_cold"), ("pfet_01v8", "fast_cold")}


@pytest.mark.parametrize("corner", list(LOCKED))
@pytest.mark.parametrize("device", list(kit_table.LENGTHS))
def test_weak_inversion_slope(record, device, corner, request):
    if (device, corner) in SLOPE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: pfet_01v8 n above 2.2 at 0 C"))
    # At 0.01 uA/um, L 0.5 and 1 sit at IC of a few percent, so g_m/I_D is close to 1/(n U_T).
    thermal = kit_mos.thermal_voltage(LOCKED[corner].temp)
    for length in (0.5, 1.0):
        for vds in (0.45, 0.9):
            ratio = kit_table.lookup(record, device, corner, length, vds, "gm_id_per_v", 0.01)
            assert 1.2 < 1 / (ratio * thermal) < 2.2, f"L {length:g} V_DS {vds:g}"


def test_comparator_load_gm_id(record):
    # nfet_01v8 W 0.8 L 4 at 2.76 uA reads 5.2 /V in ngspice; the table is drawn at W 5.
    ratio = kit_table.lookup(record, "nfet_01v8", "tt", 4.0, 0.9, "gm_id_per_v", 2.76 / 0.8)
    assert ratio == pytest.approx(5.2, rel=0.15)
