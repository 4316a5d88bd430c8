"""Corners read from a sign-off configuration, the kit study at a corner it lacks, and the
sizing's predictions at a corner that no file of the package names."""

import copy
import json
from pathlib import Path

import pytest

from menwil import config, corners, kit, kit_passives, sizing
from menwil.sheet import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOCKED = ("tt", "slow_hot", "slow_cold", "fast_cold")


# READER

def test_included_corners_come_first_and_a_new_one_follows():
    found = corners.read(CASES / "corners_warm.toml", root=ROOT)
    assert tuple(found) == LOCKED + ("warm",)
    assert found["warm"] == corners.Corner("warm", "fs", 1.75, 50.0, "high")
    assert found["tt"].passives == "nom" and found["slow_hot"].point == ("ss", 1.71, 100.0, "high")


def test_the_process_grid_holds_forty_points_and_the_locked_corners():
    found = corners.read(ROOT / "signoff" / "adc10-pvt.toml", root=ROOT)
    points = {corner.point for corner in found.values()}
    grid = {(process, vdd, temp, passives) for process in ("tt", "ss", "ff", "sf", "fs") for vdd in (1.71, 1.89)
            for temp in (0.0, 100.0) for passives in ("low", "high")}
    assert len(found) == len(points) == 41 and grid <= points
    assert points - grid == {("tt", 1.8, 27.0, "nom")}


@pytest.mark.parametrize("case, message", [
    ("corners_nokit.toml", "corner odd asks for process 'nokit', which the kit does not have (it has tt, "),
    ("corners_none.toml", "corners_none.toml names no corner"),
    ("corners_unpaired.toml", "res 'high' and cap 'low'"),
    ("corners_twice.toml", "corner tt is named twice"),
    ("garbled.toml", "garbled.toml is not TOML"),
    ("absent.toml", "absent.toml cannot be read"),
])
def test_a_configuration_that_gives_no_usable_corners_fails(case, message):
    with pytest.raises(corners.CornerError, match=message.replace("(", r"\(").replace(")", r"\)")):
        corners.read(CASES / case, root=ROOT)


@pytest.mark.parametrize("entry, message", [
    ('vdd = 0.0\ntemp = 27', "a supply of 0.0 V"),
    ('vdd = "1.8"\ntemp = 27', "no numeric vdd"),
    ('vdd = 1.8\ntemp = nan', "no numeric temp"),
    ('vdd = 1.8\ntemp = 27\nres = "typical"\ncap = "typical"', "passives 'typical'"),
])
def test_a_corner_with_an_unusable_field_fails(tmp_path, entry, message):
    (tmp_path / "one.toml").write_text(f'[[corner]]\nname = "odd"\nprocess = "tt"\n{entry}\n')
    with pytest.raises(corners.CornerError, match=message):
        corners.read(tmp_path / "one.toml", root=tmp_path)


def test_the_least_supply_is_read(tmp_path):
    (tmp_path / "one.toml").write_text('[[corner]]\nname = "low"\nprocess = "tt"\nvdd = 0.001\ntemp = 27\n')
    assert corners.read(tmp_path / "one.toml", root=tmp_path)["low"].vdd == 0.001


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = "signoff/none.toml"\n')
    with pytest.raises(corners.CornerError, match="signoff/none.toml cannot be read"):
        corners.read(tmp_path / "top.toml", root=tmp_path)


def test_the_environment_gives_the_same_corner():
    environment = {"SIGNOFF_CORNER": "warm", "SIGNOFF_PROCESS": "fs", "SIGNOFF_VDD": "1.75", "SIGNOFF_TEMP": "50",
                   "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}
    assert corners.from_environment(environment) == corners.read(CASES / "corners_warm.toml", root=ROOT)["warm"]
    typical = dict(environment, SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ")
    assert corners.from_environment(typical).passives == "nom"
    with pytest.raises(corners.CornerError, match="SIGNOFF_TEMP is None"):
        corners.from_environment({key: value for key, value in environment.items() if key != "SIGNOFF_TEMP"})
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.from_environment(dict(environment, SIGNOFF_PROCESS="nokit"))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_same_point_is_found_under_another_name(order):
    points = {"a": corners.Corner("a", "ss", 1.71, 100, "high"), "b": corners.Corner("b", "ff", 1.89, 0, "low")}
    found = {name: points[name] for name in order}
    assert corners.same_point(found, corners.Corner("slow_hot", "ss", 1.71, 100.0, "high")) == "a"
    assert corners.same_point(found, corners.Corner("x", "ss", 1.71, 100.0, "low")) is None


# KIT STUDY AT A CORNER IT LACKS

def test_a_studied_point_is_renamed_and_a_new_point_is_studied_never_borrowed():
    study = kit.passives()
    calls = []

    def fake(corner):
        calls.append(corner.name)
        found = kit_passives.taken(study.data, "tt")
        found = copy.deepcopy(dict(found, corner={"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                                  "passives": corner.passives}))
        found["veb_v"] = 0.5
        return found

    wanted = {"tt": corners.Corner("tt", "tt", 1.8, 27),
              "hot": corners.Corner("hot", "ss", 1.71, 100, "high"),
              "warm": corners.Corner("warm", "fs", 1.75, 50, "high")}
    found = study.for_corners(wanted, fake)
    assert calls == ["warm"]
    assert found.data["pnp_05v5"]["veb_v"]["hot"] == study.data["pnp_05v5"]["veb_v"]["slow_hot"]
    assert found.data["pnp_05v5"]["veb_v"]["warm"] == 0.5
    assert set(found.corners) == set(wanted)
    with pytest.raises(kit.KitError, match="slow_hot"):
        found.veb("slow_hot", 5e-6)


def test_entries_taken_from_the_study_go_back_unchanged():
    record = kit.passives().data
    copy_of = json.loads(json.dumps(record))
    kit_passives.place(copy_of, "again", kit_passives.taken(record, "slow_hot"))
    assert kit_passives.taken(copy_of, "again") == kit_passives.taken(record, "slow_hot")
    with pytest.raises(kit_passives.PassiveError, match="no corner warm"):
        kit_passives.taken(record, "warm")
    del copy_of["dac_chain"]["gain"]["again"]
    with pytest.raises(kit_passives.PassiveError, match="no dac_chain gain at again"):
        kit_passives.taken(copy_of, "again")


def test_a_table_of_corners_without_a_field_fails():
    assert corners.from_table({"hot": {"process": "ss", "vdd": 1.71, "temp": 100, "passives": "high"}}) == {
        "hot": corners.Corner("hot", "ss", 1.71, 100.0, "high")}
    with pytest.raises(corners.CornerError, match="lacks a usable entry"):
        corners.from_table({"hot": {"process": "ss", "vdd": 1.71, "passives": "high"}})
    with pytest.raises(corners.CornerError, match="lacks a usable entry"):
        corners.from_table({"hot": {"process": "ss", "vdd": "high", "temp": 100, "passives": "high"}})


def test_the_kit_decks_run_at_a_new_corner(tmp_path):
    warm = corners.Corner("warm", "fs", 1.75, 50, "high")
    found = kit_passives.study_corner(warm, tmp_path)
    study = kit.passives()
    assert found["corner"]["temp"] == 50
    # V_EB at 10 uA lies between its 27 C and 100 C values at the neighbouring processes
    hot, cool = study.data["pnp_05v5"]["veb_v"]["fs_100c_1v71_high"], study.data["pnp_05v5"]["veb_v"]["tt"]
    assert hot < found["veb_v"] < cool
    assert found["sheet_ohm"] == pytest.approx(study.sheet("fs_100c_1v71_high"), rel=1e-6)


# SIZING AT A CORNER OF A RUN

@pytest.fixture(scope="module")
def output(tmp_path_factory):
    product = config.load(ROOT / "configs" / "adc10.toml")
    result = sizing.size(product)
    return product, json.loads(json.dumps(sizing.record(result, product)))


def test_a_grid_point_under_another_name_takes_its_figures(output):
    product, data = output
    found, name = sizing.for_corner(data, corners.Corner("fast_hot_low_supply", "ff", 1.71, 100, "low"), product,
                                    None)
    assert found is data and name == "ff_100c_1v71_low"


def test_a_new_corner_is_predicted_without_changing_the_design(output, tmp_path):
    product, data = output
    warm = corners.Corner("warm", "fs", 1.75, 50, "high")
    found, name = sizing.for_corner(data, warm, product, lambda corner: kit_passives.study_corner(corner, tmp_path))
    assert name == "warm" and not found["corners"]["warm"]["designed"]
    assert found["generator"]["trim_default_code"] == data["generator"]["trim_default_code"]
    codes = found["generator"]["trim_codes"]
    # between the fs grid points at 0 and 100 C with high passives, equal to neither
    assert codes["fs_0c_1v71_high"] < codes["warm"] < codes["fs_100c_1v71_high"]
    assert "warm" in found["cycle_budget"]["first_transition_by_corner_v"]
    assert "warm" in found["generator"]["buffer"]["tau_by_corner_s"]


def test_a_stale_sizing_output_fails(output, tmp_path):
    product, data = output
    stale = copy.deepcopy(data)
    stale["generator"]["trim_default_code"] += 1
    with pytest.raises(SizingError, match="the design differs"):
        sizing.for_corner(stale, corners.Corner("warm", "fs", 1.75, 50, "high"), product,
                          lambda corner: kit_passives.study_corner(corner, tmp_path))
    clash = copy.deepcopy(data)
    with pytest.raises(SizingError, match="corner tt at another operating point"):
        sizing.for_corner(clash, corners.Corner("tt", "tt", 1.8, 50), product, None)
    del clash["corners"]
    with pytest.raises(SizingError, match="lists no usable corners"):
        sizing.for_corner(clash, corners.Corner("tt", "tt", 1.8, 27), product, None)


def test_the_sizing_needs_its_named_corners(output):
    product, _ = output
    found = corners.read(CASES / "corners_warm.toml", root=ROOT)
    del found["slow_cold"]
    with pytest.raises(SizingError, match="needs slow_cold"):
        sizing.size(product, corners=found)
