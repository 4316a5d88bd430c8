"""The headroom bench script against a second simulation, and its failures."""

import os
import re
import subprocess
import sys

import pytest

from menwil import analysis, netlist, spice


def _headroom(root, folder, environment):
    return subprocess.run([sys.executable, str(root / "benches" / "headroom.py")], cwd=folder,
                          env=dict(os.environ, **environment), capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def slow_cold(tmp_path_factory, sized):
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    folder = tmp_path_factory.mktemp("headroom")
    product, result = sized
    front, params = netlist.write(product, folder / "build" / "spice", product.front, result.tail_ua)
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS["slow_cold"]))
    run = folder / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = {"SIGNOFF_DIR": str(run), "SIGNOFF_NETLIST": str(front), "SIGNOFF_HEADER": str(header),
                   "SPICE_USERINIT_DIR": str(run)}
    result = _headroom(root, folder, environment)
    assert result.returncode == 0, result.stderr

    # Second simulation: the auto-zero state, where the pair sits at the same gate voltage
    # as at the trip point.
    tail = product.front["tail"]
    lines = [f"* auto-zero operating point\n{header.read_text()}.include {front}\n.include {params}",
             "Vdd vdda 0 {vdd}", "Ibias vbp 0 {tail_ua*1u}",
             "Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={tail_w} l={tail_l}",
             "Vin vin 0 1.0", "Vramp ramp 0 0.19", "Vaz az 0 {vdd}", "Vsample sample 0 {vdd}", "Vconvert convert 0 0",
             "Xdut vin ramp vbp sample az convert out vdda 0 adc10_front", ".control", "op",
             'echo "v_az = $&v(xdut.top)"', "let sd = v(vdda) - v(xdut.tail)", 'echo "tail_vsd = $&sd"']
    names = [f"xtail_{finger}" for finger in range(tail.fingers)] if tail.fingers > 1 else ["xtail"]
    lines += [f'echo "tail_vdsat_{index} = $&@m.xdut.{name}.msky130_fd_pr__pfet_01v8_lvt[vdsat]"'
              for index, name in enumerate(names)]
    lines += [".endc", ".end", ""]
    second = analysis.figures(spice.run("\n".join(lines), folder / "second", "op"))
    return analysis.figures(result.stdout), result.stdout, second


def test_least_margin_is_the_tail_at_slow_cold(slow_cold):
    figures, text, second = slow_cold
    assert re.search(r"least margin in xtail", text, re.I)
    hand = second["tail_vsd"] - abs(second["tail_vdsat_0"])
    assert figures["margin_mv"] == pytest.approx(hand * 1e3, abs=30)


def test_lowest_top_plate_follows_the_attenuated_step(slow_cold, sized):
    figures, _, second = slow_cold
    step = 1.0 - sized[0].vstart_v
    assert second["v_az"] - step < figures["top_min_v"] < second["v_az"] - 0.9 * step


def test_missing_inputs_fail(root, tmp_path, cases):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    base = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header)}
    assert _headroom(root, tmp_path, base).returncode == 1
    assert _headroom(root, tmp_path, dict(base, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))).returncode == 1
    assert _headroom(root, tmp_path, dict(base, SIGNOFF_NETLIST=str(cases / "amplifier.spice"))).returncode == 1
