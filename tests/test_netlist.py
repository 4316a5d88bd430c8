import os
import re

import pytest

from menwil import netlist, sizing, spice
from menwil.config import ConfigError
from menwil.sheet import SizingError


def test_front_netlist(sized, tmp_path):
    product, result = sized
    front, params = netlist.write(product, tmp_path, product.front, result.tail_ua,
                                  result.budget["slope_v_per_s"])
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
    assert f"slope={result.budget['slope_v_per_s']:.6g}" in params.read_text()


@pytest.mark.parametrize("budget", [{}, {"slope_v_per_s": 0.0}, {"slope_v_per_s": -140e3},
                                    {"slope_v_per_s": float("nan")}, {"slope_v_per_s": "140e3"},
                                    {"slope_v_per_s": True}, None])
def test_bench_slope_must_come_from_the_sizing(budget):
    with pytest.raises(SizingError, match="ramp slope"):
        netlist.sized_slope({"cycle_budget": budget} if budget is not None else {})
    assert netlist.sized_slope({"cycle_budget": {"slope_v_per_s": 140932.6}}) == 140932.6


# CHANNEL, DUMMY AND ARRAYS

def statements(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def instances(text):
    return [line.split() for line in statements(text) if line.startswith("X")]


@pytest.fixture(scope="module")
def written(sized, tmp_path_factory):
    product, result = sized
    folder = tmp_path_factory.mktemp("spice")
    data, front, tail_ua = sizing.load(sizing.write(result, product, folder / "adc10.json"))
    paths = netlist.write_all(product, folder, front, tail_ua, data)
    return folder, {path.stem: path.read_text() for path in paths}


def test_every_netlist_is_written(written):
    _, texts = written
    assert list(texts) == ["adc10_front", "adc10_params", "adc10_channel", "adc10_dummy", "adc10_ramp",
                           "adc10_array4", "adc10_array8", "adc10_array16"]
    for name in ("channel", "dummy", "ramp", "array4", "array8", "array16", "front"):
        for line in texts[f"adc10_{name}"].splitlines():
            if re.search(r"\bm\s*=", line):
                assert re.match(r"X\S+ .* sky130_fd_pr__\w+ ", line), line


def test_only_kit_devices_carry_a_multiplier(written):
    _, texts = written
    multiplied = [line for line in texts["adc10_ramp"].splitlines() if re.search(r"\bm\s*=", line)]
    assert multiplied and all("sky130_fd_pr__nfet_01v8 " in line for line in multiplied)


@pytest.mark.parametrize("count", [4, 8, 16])
def test_array_holds_its_channels_generator_and_dummies(sized, written, count):
    product, _ = sized
    _, texts = written
    bits, trim_bits = range(product.bits), range(product.generator["trim_bits"])
    pins = ([f"vin{index}" for index in range(count)] + ["vstart", "sample", "az", "clear", "run"]
            + [f"trim{bit}" for bit in trim_bits] + [f"count{bit}" for bit in bits]
            + [f"code{index}_{bit}" for index in range(count) for bit in bits]
            + [f"done{index}" for index in range(count)] + ["vddg", "vdda", "vddd", "vss"])
    text = texts[f"adc10_array{count}"]
    header = next(line for line in statements(text) if line.startswith(".subckt"))
    assert header.split() == [".subckt", f"adc10_array{count}", *pins]

    found = instances(text)
    cells = [words[-1] for words in found]
    assert [words[0] for words in found if words[-1] == "adc10_channel"] == [f"Xch{index}" for index in range(count)]
    assert cells.count("adc10_ramp") == 1 and cells.count("adc10_dummy") == 2
    assert found[0][0] == "Xdummy_left" and found[-1][0] == "Xdummy_right"
    ports = {cell: len(next(line for line in statements(texts[cell]) if line.startswith(".subckt")).split()) - 2
             for cell in ("adc10_channel", "adc10_ramp", "adc10_dummy")}
    assert all(len(words) - 2 == ports[words[-1]] for words in found)


def test_channel_latches_the_count(written):
    _, texts = written
    found = instances(texts["adc10_channel"])
    cells = [words[-1] for words in found]
    assert cells.count("adc10_front") == 1 and cells.count("sky130_fd_sc_hd__dlrtp_1") == 1
    latches = [(words[1], words[-2]) for words in found if words[-1] == "sky130_fd_sc_hd__dlxtp_1"]
    assert sorted(latches) == sorted((f"count{bit}", f"code{bit}") for bit in range(10))


@pytest.mark.parametrize("count, message", [(0, "above 0, not 0"), (-1, "above 0, not -1"),
                                            (5, "no array of 5 channels; the configuration lists 4, 8, 16")])
def test_array_of_an_unlisted_count_fails(sized, count, message):
    product, _ = sized
    with pytest.raises(ConfigError, match=f"^converter.channels: .*{message}"):
        netlist.array(product, count)


def test_channel_operating_point(written):
    folder, _ = written
    root = os.environ["PDK_ROOT"]
    counts = " ".join(f"count{bit}" for bit in range(10))
    codes = " ".join(f"code{bit}" for bit in range(10))
    sources = "".join(f"Vcount{bit} count{bit} 0 0\n" for bit in range(10))
    deck = f"""* adc10_channel operating point, cleared and sampling
.lib {root}/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {folder}/adc10_params.spice
.include {folder}/adc10_front.spice
.include {folder}/adc10_channel.spice
.include {folder}/adc10_dummy.spice
Vdda vdda 0 1.8
Vddd vddd 0 1.8
Vss vss 0 0
Vrun run 0 0
Vclear clear 0 1.8
Vsample sample 0 1.8
Vaz az 0 1.8
Vin vin 0 0.5
Vramp ramp 0 0.173
{sources}Ibias vbp 0 {{tail_ua*1u}}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={{tail_w}} l={{tail_l}}
Xchannel vin ramp vbp sample az clear run {counts} {codes} done vdda vddd vss adc10_channel
Xdummy vss adc10_dummy
.control
set num_threads=1
op
echo "done = $&v(done)"
.endc
.end
"""
    output = spice.run(deck, folder / "op", "channel_op")
    assert float(re.search(r"^done = (\S+)", output, re.M)[1]) < 0.1
