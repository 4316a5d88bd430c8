"""The headroom bench script against a second simulation, and its failures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from menwil import analysis, corners, netlist, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])


def _headroom(root, folder, environment):
    return subprocess.run([sys.executable, str(root / "benches" / "headroom.py")], cwd=folder,
                          env=dict(os.environ, **environment), capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def slow_cold(tmp_path_factory, sized):
    root = Path(__file__).resolve().parents[1]
    folder = tmp_path_factory.mktemp("headroom")
    product, result = sized
    front, params = netlist.write(product, folder / "build" / "spice", product.front, result.tail_ua,
                                  result.budget["slope_v_per_s"])
    header = folder / "header.spice"
    header.write_text(spice.header(LOCKED["slow_cold"]))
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
    return analysis.figures(result.stdout), result.stdout, second, folder


def test_least_margin_is_the_tail_at_slow_cold(slow_cold):
    figures, text, second, _ = slow_cold
    assert re.search(r"least margin in xtail", text, re.I)
    hand = second["tail_vsd"] - abs(second["tail_vdsat_0"])
    assert figures["margin_mv"] == pytest.approx(hand * 1e3, abs=5)


def attenuated(slow_cold, sized):
    """The top plate after the bottom plate moves from 1.0 V to the ramp's start, by the sizing's
    attenuation, from the auto-zero level of the second simulation."""
    product, result = sized
    return slow_cold[2]["v_az"] - result.sheet.value("attenuation", "slow_cold") * (1.0 - product.vstart_v)


def test_settled_top_plate_follows_the_attenuated_step(slow_cold, sized):
    assert slow_cold[0]["top_settled_v"] == pytest.approx(attenuated(slow_cold, sized), abs=0.010)


def test_lowest_top_plate_lies_below_its_settled_level(slow_cold):
    figures = slow_cold[0]
    assert figures["top_min_v"] <= figures["top_settled_v"]


@pytest.mark.xfail(strict=True, reason="listed miss menwil:miss:top_plate_dip: the lowest top plate is a dip "
                                       "of about 27 mV at the convert edge, below the divider's level")
def test_lowest_top_plate_follows_the_attenuated_step(slow_cold, sized):
    assert slow_cold[0]["top_min_v"] == pytest.approx(attenuated(slow_cold, sized), abs=0.010)


def test_amplifier_device_count_against_the_schematic(slow_cold, root, tmp_path):
    # One pair finger whose drain label is lost leaves d2 on the other fingers, so only the count
    # against the schematic shows it.
    folder = slow_cold[3]
    schematic = folder / "build" / "spice" / "adc10_front.spice"
    text, count = re.subn(r"^(Xpair_ref_0 )d2 ", r"\1a_120_40# ", schematic.read_text(), flags=re.M)
    assert count == 1
    broken = tmp_path / "lost.spice"
    broken.write_text(text)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(broken),
                   "SIGNOFF_HEADER": str(folder / "header.spice")}
    result = _headroom(root, folder, environment)
    assert result.returncode == 1
    assert re.search(r"17 amplifier devices in .*lost.spice, where the schematic .* has 18", result.stderr)


def test_missing_inputs_fail(root, tmp_path, cases):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    base = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header)}
    assert _headroom(root, tmp_path, base).returncode == 1
    assert _headroom(root, tmp_path, dict(base, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))).returncode == 1
    assert _headroom(root, tmp_path, dict(base, SIGNOFF_NETLIST=str(cases / "amplifier.spice"))).returncode == 1
