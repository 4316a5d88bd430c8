import math
import os
import re
import subprocess
import sys

import pytest

from menwil import analysis, netlist


def test_figures_and_garbled_value():
    text = "noise_lsb = 0.25\nother = 3\nnoise_held_lsb =  1e-3 \nother = \n"
    assert analysis.figures(text, "noise") == {"noise_lsb": 0.25, "noise_held_lsb": 1e-3}
    for bad in ("noise_lsb = nan", "noise_lsb = 0.2x", "noise_lsb = inf"):
        with pytest.raises(analysis.MeasurementError):
            analysis.figures(bad, "noise")


@pytest.mark.parametrize("line", ["trip_error_3_lsb = ", "trip_error_3_lsb =", "trip_error_3_lsb = 4.3 LSB",
                                  "trip_error_3_lsb = 4.3 4.4"])
def test_empty_or_multi_word_value_fails(line):
    # ngspice echoes an empty value, with exit code 0, after a measure that failed
    with pytest.raises(analysis.MeasurementError, match="trip_error_3_lsb: .* is not a number"):
        analysis.figures(f"trip_error_2_lsb = 4.2\n{line}\n", "trip_error_")


def test_repeated_name_fails_in_either_order():
    for text in ("inl_lsb = 0.1\ninl_lsb = 0.3\n", "inl_lsb = 0.3\ninl_lsb = 0.1\n", "inl_lsb = 0.3\ninl_lsb = 0.3\n"):
        with pytest.raises(analysis.MeasurementError, match="inl_lsb is given twice"):
            analysis.figures(text, "inl")
    assert analysis.figures("inl_lsb = 0.1\ndnl_lsb = 0.1\ndnl_lsb = 0.2\n", "inl") == {"inl_lsb": 0.1}


def test_indexed_needs_every_index():
    values = {"e_1_x": 2.0, "e_0_x": 1.0, "e_2_x": 3.0}
    assert analysis.indexed(values, "e_{}_x") == [1.0, 2.0, 3.0]
    del values["e_1_x"]
    with pytest.raises(analysis.MeasurementError):
        analysis.indexed(values, "e_{}_x")


def test_endpoint_inl():
    assert analysis.endpoint_inl([4.0, 4.1, 4.2, 4.3]) == pytest.approx(0.0, abs=1e-12)
    # a bow of 0.26 in the middle, just past a 0.25 LSB bar, either sign
    assert analysis.endpoint_inl([0.0, 0.26, 0.0]) == pytest.approx(0.26)
    assert analysis.endpoint_inl([1.0, 0.74, 1.0]) == pytest.approx(0.26)
    # the end points define the line, rising or falling
    assert analysis.endpoint_inl([0.0, 1.0, 2.0, 3.5, 4.0]) == pytest.approx(0.5)
    assert analysis.endpoint_inl([4.0, 3.5, 2.0, 1.0, 0.0]) == pytest.approx(0.5)


def test_endpoint_inl_rejects_short_or_broken_curves():
    with pytest.raises(analysis.MeasurementError):
        analysis.endpoint_inl([1.0, 2.0])
    with pytest.raises(analysis.MeasurementError):
        analysis.endpoint_inl([1.0, math.nan, 2.0])


def test_least_margin_in_both_orders():
    margins = [("a", -0.30, 0.12), ("b", 0.20, 0.14), ("c", -0.60, -0.05)]
    assert analysis.least_margin(margins) == ("b", pytest.approx(0.06))
    assert analysis.least_margin(margins[::-1]) == ("b", pytest.approx(0.06))
    assert analysis.least_margin([("a", 0.10, 0.051)])[1] == pytest.approx(0.049)
    with pytest.raises(analysis.MeasurementError):
        analysis.least_margin([])
    with pytest.raises(analysis.MeasurementError):
        analysis.least_margin([("a", math.nan, 0.1)])


def test_amplifier_devices_from_netlist(cases):
    devices = analysis.transistors((cases / "amplifier.spice").read_text(), "amp")
    assert [device[0] for device in devices] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    chosen = analysis.amplifier_devices(devices, ("tail", "d1"), ("vdda", "vss"))
    assert [device[0] for device in chosen] == ["X0", "X1", "X2"]
    with pytest.raises(analysis.MeasurementError, match="drain or source on d2, o2"):
        analysis.amplifier_devices(devices, ("tail", "d1", "d2", "o2"), ("vdda", "vss"))
    with pytest.raises(analysis.MeasurementError):
        analysis.transistors((cases / "amplifier.spice").read_text(), "absent")


def test_lost_tail_label_fails(sized):
    # Extraction names a net whose label is lost by its position, and the tail and every pair finger
    # would then drop out of the set.
    product, result = sized
    text = netlist.render(product, "adc10_front.spice.j2", product.front, result.tail_ua)
    nets, supplies = ("tail", "d1", "d2", "o2"), ("vdda", "vss")
    chosen = analysis.amplifier_devices(analysis.transistors(text, "adc10_front"), nets, supplies)
    front = product.front
    assert len(chosen) == front["tail"].fingers + 2 * front["pair"].fingers + 4
    renamed = re.sub(r"\btail\b", "a_120_40#", text)
    with pytest.raises(analysis.MeasurementError, match="drain or source on tail$"):
        analysis.amplifier_devices(analysis.transistors(renamed, "adc10_front"), nets, supplies)


def _post(folder, text, root):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(root / "benches" / "trip_inl.py")], env=environment,
                          capture_output=True, text=True)


def test_trip_post_script(cases, root, tmp_path):
    good = (cases / "trip_run.txt").read_text()
    result = _post(tmp_path, good, root)
    assert result.returncode == 0
    assert analysis.figures(result.stdout) == {"inl_lsb": pytest.approx(0.0, abs=1e-9)}

    bowed = good.replace("trip_error_4_lsb = 4.4", "trip_error_4_lsb = 4.66")
    assert analysis.figures(_post(tmp_path, bowed, root).stdout)["inl_lsb"] == pytest.approx(0.26)

    for broken in (good.replace("trip_error_8_lsb = 4.8\n", ""),
                   good.replace("trip_error_3_lsb = 4.3", "trip_error_3_lsb = "),
                   good.replace("trip_error_5_lsb = 4.5", "trip_error_5_lsb = 4.5e"),
                   ""):
        assert _post(tmp_path, broken, root).returncode != 0
    (tmp_path / "run.log").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert subprocess.run([sys.executable, str(root / "benches" / "trip_inl.py")], env=environment,
                          capture_output=True).returncode != 0


def test_ports_read_continuation_lines_and_leave_parameters_out():
    netlist = ".subckt other a b\n.ends\n.subckt cell vin ramp\n+ vdd vss w=2\nX1 vin ramp cellx\n.ends\n"
    assert analysis.ports(netlist, "cell") == ["vin", "ramp", "vdd", "vss"]
    assert analysis.ports(netlist, "other") == ["a", "b"]
    with pytest.raises(analysis.MeasurementError, match="no subcircuit cel\\b"):
        analysis.ports(netlist, "cel")
