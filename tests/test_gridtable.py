import pytest

from menwil import gridtable, pvt

CONFIG = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "headroom"
figure = "generator.amplifier_headroom_mv"
min = 50

[[spec]]
name = "inl"
figure = "schematic_conversion.inl_lsb"
max = 1.0
"""


@pytest.fixture
def grid(tmp_path, monkeypatch):
    (tmp_path / "grid.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_columns_name_the_figure_and_its_limit(grid):
    assert gridtable.columns("grid.toml", grid, ["generator"]) == [
        ("headroom", "generator.amplifier_headroom_mv >= 50")]
    with pytest.raises(pvt.GridError, match="no rows of bow"):
        gridtable.columns("grid.toml", grid, ["bow"])


@pytest.mark.parametrize("order", [(48.0, 75.0), (75.0, 48.0)])
def test_a_figure_printed_twice_shows_its_worst(order):
    values = {"headroom": [("cold", order[0]), ("cold", order[1]), ("tt", 80.0)]}
    limits = {"headroom": (50, None)}
    assert gridtable.entry(values, "headroom", "cold", limits) == "48"
    assert gridtable.entry(values, "headroom", "hot", limits) == "none"


def nine_bits(monkeypatch):
    product = type("Product", (), {"generator": {"trim_bits": 9}})()
    monkeypatch.setattr(gridtable.configuration, "load", lambda path: product)


def test_tables_list_every_point_and_the_conversion_where_it_ran(grid, capsys, monkeypatch, values_csv):
    sized = grid / "sized.json"
    sized.write_text('{"generator": {"trim_codes": {"tt": 190, "cold": 490}}}')
    values_csv(grid / "short.csv", [("headroom", "tt", 76.1), ("headroom", "cold", 49.5)])
    values_csv(grid / "conversion.csv", [("inl", "cold", 0.05)])
    nine_bits(monkeypatch)
    arguments = ["grid.toml", "sized.json", "short.csv", "conversion.csv", "--short-benches", "generator"]
    assert gridtable.main(arguments) == 0
    out = capsys.readouterr().out
    short, conversion = out.split("Conversion")
    assert "   * - cold\n     - 49.5\n     - 490 (4.1 %)" in short
    assert "   * - tt\n     - 76.1\n     - 190 (37.2 %)" in short
    assert "   * - cold\n     - 0.05" in conversion and "   * - tt" not in conversion


def test_a_garbled_values_file_fails(grid, capsys, monkeypatch, values_csv):
    (grid / "sized.json").write_text('{"generator": {"trim_codes": {"tt": 190}}}')
    (grid / "short.csv").write_text("row,where,value\nheadroom,tt,high\n")
    values_csv(grid / "conversion.csv", [])
    nine_bits(monkeypatch)
    arguments = ["grid.toml", "sized.json", "short.csv", "conversion.csv", "--short-benches", "generator"]
    assert gridtable.main(arguments) == 1
    assert "is not a number" in capsys.readouterr().err
