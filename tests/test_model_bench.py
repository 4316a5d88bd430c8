import json
import os
import subprocess
import sys

import pytest


def run_model(root, tmp_path, netlist_text, sizing):
    (tmp_path / "build" / "sizing").mkdir(parents=True)
    (tmp_path / "build" / "sizing" / "adc10.json").write_text(sizing)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return subprocess.run([sys.executable, str(root / "benches" / "model.py")], cwd=tmp_path,
                          env=dict(os.environ, SIGNOFF_NETLIST=str(netlist)), capture_output=True, text=True,
                          timeout=60)


@pytest.fixture
def inputs(cases):
    return (cases / "model_front.spice").read_text(), (cases / "model_sizing.json").read_text()


def test_sized_netlist_prints_the_predictions(root, tmp_path, inputs):
    result = run_model(root, tmp_path, *inputs)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["slope_mv_per_us = 134.3", "offset_sigma_lsb = 0.9", "noise_lsb = 0.19"]


@pytest.mark.parametrize("width, passes", [("5.15", True), ("5.25", False), ("4.75", False)])
def test_pair_width_just_inside_and_past_one_percent(root, tmp_path, inputs, width, passes):
    netlist, sizing = inputs
    netlist = netlist.replace("Xpair_ref_1 d2 ref tail vdda sky130_fd_pr__pfet_01v8_lvt w=5 ",
                              f"Xpair_ref_1 d2 ref tail vdda sky130_fd_pr__pfet_01v8_lvt w={width} ")
    assert (run_model(root, tmp_path, netlist, sizing).returncode == 0) == passes


@pytest.mark.parametrize("first, second", [("20", "22"), ("22", "20")])
def test_either_capacitor_off_its_size_fails(root, tmp_path, inputs, first, second):
    netlist, sizing = inputs
    netlist = netlist.replace("Xhold top bot sky130_fd_pr__cap_mim_m3_1 w=20", f"Xhold top bot sky130_fd_pr__cap_mim_m3_1 w={first}")
    netlist = netlist.replace("Xref ref vss sky130_fd_pr__cap_mim_m3_1 w=20", f"Xref ref vss sky130_fd_pr__cap_mim_m3_1 w={second}")
    result = run_model(root, tmp_path, netlist, sizing)
    assert result.returncode == 1 and "capacitors" in result.stderr


def test_missing_or_garbled_inputs_fail(root, tmp_path, inputs):
    netlist, sizing = inputs
    data = json.loads(sizing)
    del data["predictions"]["noise_lsb"]
    assert run_model(root, tmp_path / "a", netlist, json.dumps(data)).returncode == 1
    assert run_model(root, tmp_path / "b", netlist, sizing[:-20]).returncode == 1
    assert run_model(root, tmp_path / "c", netlist.replace("adc10_front", "other"), sizing).returncode == 1
    assert run_model(root, tmp_path / "d", netlist.replace(" l=0.5", ""), sizing).returncode == 1
    result = subprocess.run([sys.executable, str(root / "benches" / "model.py")], cwd=tmp_path,
                            env=dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
