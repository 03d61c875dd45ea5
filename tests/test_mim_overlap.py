# ----------------------------------------------------------------------
# test_mim_overlap.py   MIM plate overlap taken out of an extraction
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "records"))
import mim_overlap  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "records" / "mim_overlap.py"
UNIT = 876.8 * 84.03e-18

NETLIST = """* extracted
.subckt core VIN VSS VOUT
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 bot top sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 gwt nwt sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 bot top 1e-12
Cw1 VSS VOUT 3e-13
Cw2 gwt nwt 5e-14
Cw3 VOUT top 2e-15
.ends core
"""


def values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}


def test_known_answer_in_either_node_order():
    text, notes = mim_overlap.remove_overlap(NETLIST)
    got = values(text)
    assert got["Cw0"] == pytest.approx(1e-12 - 2 * UNIT, rel=1e-5)
    assert got["Cw1"] == pytest.approx(3e-13 - UNIT, rel=1e-5)
    assert got["Cw2"] == pytest.approx(5e-14)
    assert got["Cw3"] == pytest.approx(2e-15)
    assert any("another size" in note for note in notes)


def test_unit_overlap_is_about_74_ff():
    assert mim_overlap.OVERLAP_F == pytest.approx(73.7e-15, rel=0.01)


def test_missing_wiring_capacitor_fails():
    with pytest.raises(mim_overlap.OverlapError, match="no wiring capacitor"):
        mim_overlap.remove_overlap(NETLIST.replace("Cw1 VSS VOUT 3e-13\n", ""))


def test_overlap_larger_than_extracted_fails():
    with pytest.raises(mim_overlap.OverlapError, match="less than"):
        mim_overlap.remove_overlap(NETLIST.replace("Cw1 VSS VOUT 3e-13", "Cw1 VSS VOUT 5e-14"))


def test_unit_without_size_fails():
    with pytest.raises(mim_overlap.OverlapError, match="without l and w"):
        mim_overlap.remove_overlap(NETLIST.replace("X2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
                                                   "X2 VOUT VSS sky130_fd_pr__cap_mim_m3_1"))


def test_netlist_without_units_fails():
    with pytest.raises(mim_overlap.OverlapError, match="no 30 x 30"):
        mim_overlap.remove_overlap("* empty\n.subckt core A B\nCw0 A B 1e-12\n.ends\n")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_only_the_named_subcircuit_changes():
    other = NETLIST.replace(".subckt core ", ".subckt boost ").replace(".ends core", ".ends boost")
    text, _ = mim_overlap.remove_in_subckt(other + NETLIST, "core")
    boost, core = text.split(".ends boost")
    assert values(boost)["Cw0"] == pytest.approx(1e-12)
    assert values(core)["Cw0"] == pytest.approx(1e-12 - 2 * UNIT, rel=1e-5)


def test_missing_subcircuit_fails():
    with pytest.raises(mim_overlap.OverlapError, match="0 definitions of shrydo_core"):
        mim_overlap.remove_in_subckt(NETLIST, "shrydo_core")
