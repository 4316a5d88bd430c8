import re

from menwil import netlist


def test_front_netlist(sized, tmp_path):
    product, result = sized
    front, params = netlist.write(product, tmp_path, product.front, result.tail_ua)
    text = front.read_text()
    assert re.search(r"^\.subckt adc10_front vin ramp vbp sample az convert out vdda vss$", text, re.M)
    devices = re.findall(r"^X(\S+) .* (sky130_fd_pr__\w+) ", text, re.M)
    pair = product.front["pair"]
    assert sum(name.startswith("pair_top") for name, _ in devices) == pair.fingers
    assert sum(name.startswith("pair_ref") for name, _ in devices) == pair.fingers
    assert sum(model.endswith("cap_mim_m3_1") for _, model in devices) == 2
    assert not re.search(r"\bm\s*=", text)
    tail = product.front["tail"]
    assert f"tail_w={tail.w * tail.fingers:.6g}" in params.read_text()
    assert f"tail_ua={result.tail_ua:.6g}" in params.read_text()
