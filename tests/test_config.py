import pytest

from menwil import config


def test_product_loads(root):
    product = config.load(root / "configs" / "adc10.toml")
    assert product.bits == 10
    assert product.lsb_v == pytest.approx(0.78125e-3)
    assert product.channels == (4, 8, 16)
    assert product.front["pair"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert all(device.reason for device in product.front.values())
    assert product.front["az_switch"].l == 0.35 and product.front["pair"].w == 0
    assert product.budget["spare_cycles"] == 16 and product.generator["trim_bits"] == 9


@pytest.mark.parametrize("case, key", [
    ("bits_zero", "converter.bits"),
    ("bits_fraction", "converter.bits"),
    ("range_inverted", "converter.input_max_v"),
    ("not_a_number", "converter.count_clock_mhz"),
    ("missing_key", "converter.event_rate_khz"),
    ("nokit", "product.kit"),
    ("unknown_device", "front.pair.device"),
    ("short_lvt", "front.az_switch.l"),
    ("unknown_key", "converter.chanels"),
    ("sized_pair", "front.pair.w"),
    ("missing_budget", "budget.delay_ns"),
])
def test_bad_file_names_its_key(cases, case, key):
    with pytest.raises(config.ConfigError) as caught:
        config.load(cases / f"{case}.toml")
    assert caught.value.key == key
    assert str(caught.value).startswith(f"{key}: ")


def test_garbled_file_fails(cases):
    with pytest.raises(config.ConfigError, match="not TOML"):
        config.load(cases / "garbled.toml")


def test_missing_file_fails(cases):
    with pytest.raises(config.ConfigError, match="can't be read"):
        config.load(cases / "absent.toml")


def test_range_edges():
    data = {"product": {"name": "x", "kit": "sky130A", "corners": "signoff/adc10.toml"},
            "converter": {"bits": 1, "count_clock_mhz": 1.0, "input_min_v": 0.2, "input_max_v": 0.2,
                          "vstart_v": 0.1, "supply_v": 1.8, "event_rate_khz": 1.0, "channels": [1]}}
    with pytest.raises(config.ConfigError) as caught:
        config.parse(data)
    assert caught.value.key == "converter.input_max_v"
    data["converter"]["input_max_v"] = 0.2000001
    with pytest.raises(config.ConfigError) as caught:
        config.parse(data)
    assert caught.value.key == "front"
