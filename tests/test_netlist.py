import re

from menwil import config, netlist


def test_front_netlist(root, tmp_path):
    product = config.load(root / "configs" / "adc10.toml")
    front, params = netlist.write(product, tmp_path)
    text = front.read_text()
    assert re.search(r"^\.subckt adc10_front vin ramp vbp sample az convert out vdda vss$", text, re.M)
    devices = re.findall(r"^X(\S+) .* (sky130_fd_pr__\w+) ", text, re.M)
    pair = product.front["pair"]
    assert sum(name.startswith("pair_top") for name, _ in devices) == pair.fingers
    assert sum(name.startswith("pair_ref") for name, _ in devices) == pair.fingers
    assert sum(model.endswith("cap_mim_m3_1") for _, model in devices) == 2
    assert not re.search(r"\bm\s*=", text)
    assert "tail_w=10" in params.read_text()
