from pathlib import Path

import pytest

from menwil import corners, spice

LOCKED = corners.read(Path(__file__).resolve().parents[1] / "signoff" / "adc10.toml",
                      root=Path(__file__).resolve().parents[1])


def test_passive_corners_swap_the_files():
    slow = spice.header(LOCKED["slow_hot"])
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "res_high__cap_high.spice" in slow and "res_nom" not in slow and "cap_nom" not in slow
    assert ".temp 100" in slow and ".param vdd=1.71" in slow
    typical = spice.header(LOCKED["tt"], mismatch=True)
    assert "parameters_res_nom.spice" in typical and "MC_MM_SWITCH=1" in typical


def test_unknown_kit_or_section_fails(monkeypatch):
    with pytest.raises(spice.SpiceError):
        spice.header(corners.Corner("bad", "xx", 1.8, 27))
    with pytest.raises(spice.SpiceError):
        spice.header(LOCKED["tt"], kit="nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header(LOCKED["tt"])


def test_a_deck_with_an_error_fails(tmp_path):
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"mid = $&v(b)\"\n.endc\n.end\n"
    assert "mid = 0.5" in spice.run(good, tmp_path, "good")
    with pytest.raises(spice.SpiceError):
        spice.run(good.replace("v(b)", "v(nowhere)"), tmp_path, "bad")


def test_version_names_ngspice_or_fails(monkeypatch):
    assert spice.version().startswith("ngspice-")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice -v failed"):
        spice.version()
