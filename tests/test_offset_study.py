"""Design review R15: a second stage four times larger moves the offset prediction and the
Monte Carlo together. 40 seeded samples of the mid-scale crossing on the schematic, at tt."""

import dataclasses
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from menwil import corners, netlist, sizing, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])

SEEDS = range(1, 41)
COPIES = 4
MID = """.control
set num_threads=1
tran 0.5n 4.7u 0 1n
meas tran lsb_v find v(lsbref) at=0
meas tran ramp_mid find v(ramp) when v(out)=v(half) rise=1 from=1.15u
let offset_mid = (ramp_mid - 0.6) / lsb_v
echo "offset_mid_lsb = $&offset_mid"
.endc
.end
"""


def second_stage_copies(text, copies):
    """The sink and the source repeated, instance by instance, in parallel."""
    for name in ("Xsink", "Xsource"):
        line = re.search(rf"^{name} .*$", text, re.M)[0]
        text = text.replace(line, "\n".join(line.replace(name, f"{name}_{index}", 1) for index in range(copies)))
    return text


def sample(root, folder, front, params, seed):
    circuit = (root / "benches" / "offset.sp").read_text().split(".control")[0]
    circuit = circuit.replace(".include build/spice/adc10_params.spice\n",
                              spice.header(LOCKED["tt"], mismatch=True)
                              + f".option seed={seed}\n.include {front}\n.include {params}\n")
    circuit = circuit.replace("Vin vin 0 0.2", "Vin vin 0 0.6")
    output = spice.run(circuit + MID, folder / f"seed_{seed}", "offset")
    return float(re.search(r"^offset_mid_lsb = (\S+)", output, re.M)[1])


def sigma(root, folder, front, params):
    workers = max(1, min(4, os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(lambda seed: sample(root, folder, front, params, seed), SEEDS))
    return statistics.stdev(values)


@pytest.fixture(scope="module")
def study(sized, tmp_path_factory):
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    product, result = sized
    folder = tmp_path_factory.mktemp("offset_study")
    front, params = netlist.write(product, folder / "spice", product.front, result.tail_ua,
                                  result.budget["slope_v_per_s"])
    larger = folder / "spice" / "larger.spice"
    larger.write_text(second_stage_copies(front.read_text(), COPIES))
    design = sizing.Design(product)
    lsb = product.lsb_v
    predicted = {"base": sizing.offset_figure(design, result.choice) / lsb,
                 "larger": sizing.offset_figure(design, dataclasses.replace(result.choice, second_copies=COPIES)) / lsb}
    measured = {"base": sigma(root, folder / "base", front, params),
                "larger": sigma(root, folder / "larger", larger, params)}
    return predicted, measured


def test_larger_second_stage_netlist_repeats_instances():
    text = "Xsource o2 vbp vdda vdda m w=4 l=1\nXsink o2 d2 vss vss n w=1 l=4\n"
    larger = second_stage_copies(text, 3)
    assert larger.count("Xsink_") == 3 and larger.count("Xsource_") == 3 and "m=" not in larger


def test_prediction_and_monte_carlo_move_together(study):
    predicted, measured = study
    for name in ("base", "larger"):
        assert predicted[name] == pytest.approx(measured[name], rel=0.25), (name, predicted, measured)
    predicted_ratio = predicted["larger"] / predicted["base"]
    measured_ratio = measured["larger"] / measured["base"]
    assert measured_ratio < 0.9 and predicted_ratio < 0.9
    assert predicted_ratio == pytest.approx(measured_ratio, abs=0.15), (predicted, measured)
