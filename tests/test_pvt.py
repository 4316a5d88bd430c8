import pytest

from menwil import pvt
from menwil.corners import Corner


CONFIG = """\
include = "limits.toml"

[[corner]]
name = "nominal"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_mid"
process = "sf"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "slow_low"
process = "ss"
vdd = 1.71
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "fast_mid"
process = "fs"
vdd = 1.8
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "fast_high"
process = "ff"
vdd = 1.89
temp = 0
res = "low"
cap = "low"
"""

LIMITS = """\
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60

[[spec]]
name = "noise"
figure = "amp.noise_uv"
max = 100

[[spec]]
name = "slew"
figure = "slew.rate_v_us"
min = 1

[[spec]]
name = "power"
figure = "conversion.power_uw"
max = 50
"""


# PAIRED CORNERS

@pytest.mark.parametrize("reverse", [False, True])
def test_paired_takes_low_supply_with_high_passives_and_high_with_low(reverse):
    corners = [Corner("low_high", "ss", 1.71, 100, "high"), Corner("low_low", "ss", 1.71, 100, "low"),
               Corner("high_low", "ff", 1.89, 0, "low"), Corner("high_high", "ff", 1.89, 0, "high"),
               Corner("mid_high", "sf", 1.8, 27, "high"), Corner("mid_low", "fs", 1.8, 27, "low"),
               Corner("nominal", "tt", 1.8, 27)]
    if reverse:
        corners.reverse()
    found = pvt.paired({corner.name: corner for corner in corners})
    assert sorted(found) == ["high_low", "low_high"]


def test_paired_fails_when_no_corner_pairs():
    corners = {"low": Corner("low", "ss", 1.71, 100, "low"), "high": Corner("high", "ff", 1.89, 0, "high"),
               "nominal": Corner("nominal", "tt", 1.8, 27)}
    with pytest.raises(pvt.GridError, match="no corner pairs"):
        pvt.paired(corners)


def test_paired_fails_without_corners():
    with pytest.raises(pvt.GridError):
        pvt.paired({})


# SPEC ROWS

def test_rows_follow_the_include_and_keep_the_benches_asked_for(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n')
    found = pvt.rows("top.toml", tmp_path, ["amp", "slew"])
    assert found == {"gain": (60, None), "noise": (None, 100), "slew": (1, None)}


def test_rows_fail_on_a_row_with_neither_limit(tmp_path):
    (tmp_path / "top.toml").write_text('[[spec]]\nname = "gain"\nfigure = "amp.gain_db"\nunit = "dB"\n')
    with pytest.raises(pvt.GridError, match="row gain has neither min nor max"):
        pvt.rows("top.toml", tmp_path, ["amp"])


def test_rows_fail_on_a_bench_without_rows(tmp_path):
    (tmp_path / "top.toml").write_text(LIMITS)
    with pytest.raises(pvt.GridError, match="no rows of settle"):
        pvt.rows("top.toml", tmp_path, ["amp", "settle"])


# VALUES

def test_values_reads_every_row_and_corner(tmp_path, values_csv):
    path = values_csv(tmp_path / "values.csv", [("gain", "tt", "61.5"), ("gain", "slow", "60.2"),
                                               ("noise", "tt", "1e2")])
    assert pvt.values(path) == {"gain": [("tt", 61.5), ("slow", 60.2)], "noise": [("tt", 100.0)]}


def test_values_fail_on_a_missing_file(tmp_path):
    with pytest.raises(pvt.GridError, match="cannot be read"):
        pvt.values(tmp_path / "values.csv")


def test_values_fail_without_a_value_column(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,unit,netlist\ngain,tt,dB,schematic\n")
    with pytest.raises(pvt.GridError, match="no row, where and value columns"):
        pvt.values(path)


@pytest.mark.parametrize("value", ["high", "", "nan", "inf", "-inf"])
def test_values_fail_on_a_value_that_is_no_finite_number(tmp_path, value, values_csv):
    path = values_csv(tmp_path / "values.csv", [("gain", "tt", "61"), ("gain", "slow", value)])
    with pytest.raises(pvt.GridError, match="line 3"):
        pvt.values(path)


# A bench that prints a figure twice in one run gives two lines of one row and corner, and
# signoff judges both.
@pytest.mark.parametrize("lines", [
    [("gain", "tt", 59), ("gain", "tt", 70), ("gain", "slow", 65)],
    [("gain", "tt", 70), ("gain", "tt", 59), ("gain", "slow", 65)],
])
def test_a_second_value_at_one_corner_is_not_lost(tmp_path, lines, values_csv):
    path = values_csv(tmp_path / "values.csv", lines)
    assert pvt.worst(pvt.values(path), {"gain": (60, None)})["gain"] == ("tt", 59.0)


# WORST POINT

def ordered(items, reverse):
    return list(reversed(items) if reverse else items)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_a_value_just_below_a_min(reverse):
    found = {"gain": ordered([("inside", 60.5), ("past", 59.999)], reverse)}
    assert pvt.worst(found, {"gain": (60, None)}) == {"gain": ("past", 59.999)}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_a_value_just_above_a_max(reverse):
    found = {"noise": ordered([("inside", 99.5), ("past", 100.001)], reverse)}
    assert pvt.worst(found, {"noise": (None, 100)}) == {"noise": ("past", 100.001)}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_min_row_is_the_least_value(reverse):
    found = {"gain": ordered([("low", 62.0), ("high", 64.0)], reverse)}
    assert pvt.worst(found, {"gain": (60, None)})["gain"] == ("low", 62.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_max_row_is_the_greatest_value(reverse):
    found = {"noise": ordered([("low", 80.0), ("high", 90.0)], reverse)}
    assert pvt.worst(found, {"noise": (None, 100)})["noise"] == ("high", 90.0)


@pytest.mark.parametrize("values, expected", [
    ([("middle", 5.0), ("near_min", 0.4), ("near_max", 9.5)], "near_min"),
    ([("middle", 5.0), ("near_min", 0.6), ("near_max", 9.5)], "near_max"),
    ([("middle", 5.0), ("near_min", 0.6), ("past_max", 10.01)], "past_max"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_row_with_both_limits_is_nearest_either(values, expected, reverse):
    found = {"offset": ordered(values, reverse)}
    assert pvt.worst(found, {"offset": (0, 10)})["offset"][0] == expected


@pytest.mark.parametrize("found", [{}, {"gain": []}, {"noise": [("tt", 50.0)]}])
def test_worst_fails_on_a_row_without_values(found):
    with pytest.raises(pvt.GridError, match="no values of row gain"):
        pvt.worst(found, {"gain": (60, None)})


# COMMAND LINE

@pytest.fixture
def grid(tmp_path, monkeypatch):
    (tmp_path / "grid.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)
    return tmp_path


VALUES = [("gain", "nominal", 70), ("gain", "fast_mid", 60.5), ("gain", "slow_low", 65),
          ("noise", "nominal", 90), ("noise", "slow_mid", 97), ("noise", "fast_high", 40),
          ("slew", "nominal", 3), ("slew", "slow_low", 1.2),
          ("power", "nominal", 60)]


@pytest.mark.parametrize("reverse", [False, True])
def test_main_prints_paired_and_worst_corners_in_configuration_order(grid, capsys, reverse, values_csv):
    values_csv(grid / "values.csv", VALUES[::-1] if reverse else VALUES)
    assert pvt.main(["grid.toml", "values.csv", "amp", "slew"]) == 0
    assert capsys.readouterr().out == "slow_mid,slow_low,fast_mid,fast_high\n"


def test_main_fails_on_a_worst_corner_the_configuration_does_not_name(grid, capsys, values_csv):
    values_csv(grid / "values.csv", VALUES + [("gain", "cold", 59)])
    assert pvt.main(["grid.toml", "values.csv", "amp", "slew"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "row gain is worst at cold" in captured.err
