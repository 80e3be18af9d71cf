# ----------------------------------------------------------------------------
# test_sensitivity.py  tests of the single-device sensitivity driver
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sensitivity"
sys.path.insert(0, str(ROOT / "scripts"))

import sensitivity  # noqa: E402

LIBRARY = """
.subckt leaf a b vssa
xm1 a g1 s vssa sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 a b vssa sky130_fd_pr__res_high_po w=2 l=10
.ends leaf
.subckt mid a b vssa
xl0 a b vssa leaf
xl1 b a vssa leaf
.ends mid
.subckt top a b vssa
xmid a b vssa mid
xsized a b vssa sized wide=6
.ends top
.subckt sized a b vssa wide=2 long=1.5
xm2 a b a vssa sky130_fd_pr__nfet_01v8_lvt w={wide} l={long*2}
.ends sized
"""


def library():
    return sensitivity.read_library([LIBRARY])


# ============================================================================
# Netlist
# ============================================================================

def test_continuation_joined():
    assert library()["leaf"][1].endswith("ps=8.58")


def test_threshold_moves_one_instance_only():
    moved = sensitivity.perturb(library(), "top", "xmid.xl1.xm1", "vth", 2e-3)
    assert moved["top"][1].split()[-1] == "mid_s0"
    middle = moved["mid_s0"]
    assert middle[1].split()[-1] == "leaf"
    assert middle[2].split()[-1] == "leaf_s0"
    leaf = moved["leaf_s0"]
    assert leaf[1].split()[2] == "g1_s0"
    assert leaf[2] == "vsens_s0 g1_s0 g1 0.002"
    assert moved["leaf"] == library()["leaf"]


def test_resistor_length_scaled():
    moved = sensitivity.perturb(library(), "top", "xmid.xl0.xr1", "res", 0.01)
    line = moved["leaf_s0"][2]
    assert "l=10.1" in line.split()
    assert "w=2" in line.split()


def test_two_devices_accumulate():
    moved = sensitivity.perturb(library(), "top", "xmid.xl0.xm1 xmid.xl1.xm1", "cm", 2e-3)
    middle = moved["top"][1].split()[-1]
    assert middle == "mid_s0_s1"
    leaves = [line.split()[-1] for line in moved[middle][1:3]]
    assert leaves == ["leaf_s0", "leaf_s1"]
    assert moved["leaf_s0"][2].startswith("vsens_s0")
    assert moved["leaf_s1"][2].startswith("vsens_s1")


def test_wrong_device_kind_fails():
    with pytest.raises(sensitivity.InputError):
        sensitivity.perturb(library(), "top", "xmid.xl0.xr1", "vth", 2e-3)
    with pytest.raises(sensitivity.InputError):
        sensitivity.perturb(library(), "top", "xmid.xl0.xm1", "res", 0.01)
    with pytest.raises(sensitivity.InputError):
        sensitivity.perturb(library(), "top", "xmid.xl9.xm1", "vth", 2e-3)


def test_device_sigma_from_parameters():
    sigma = sensitivity.device_sigma(library(), "top", "xsized.xm2", "vth")
    assert sigma == pytest.approx(5.456e-3 / math.sqrt(18))


def test_device_sigma_from_area():
    sigma = sensitivity.device_sigma(library(), "top", "xmid.xl0.xm1", "vth")
    assert sigma == pytest.approx(3.356e-3 / 2)
    sigma = sensitivity.device_sigma(library(), "top", "xmid.xl0.xr1", "res")
    assert sigma == pytest.approx(0.0206 / math.sqrt(20))


# ============================================================================
# Figures
# ============================================================================

def test_gap_change_known_answer_in_both_orders():
    base = np.array([0.0, 1.0, 2.0, 3.0])
    moved = np.array([0.0, 1.0, 2.25, 3.0])
    assert sensitivity.gap_change(base, moved) == pytest.approx([0.0, 0.25, -0.25])
    assert sensitivity.gap_change(base[::-1], moved[::-1]) == pytest.approx([0.0, 0.25, -0.25])


def test_gap_change_needs_equal_counts():
    with pytest.raises(sensitivity.InputError):
        sensitivity.gap_change(np.arange(4.0), np.arange(5.0))


def test_implied_sigma_known_answer():
    # one device moves two of four gaps by 0.1 and -0.1 LSB at twice its sigma
    sigma = sensitivity.implied_sigma([0.1, -0.1, 0.0, 0.0], count=8, scale=0.5)
    assert sigma == pytest.approx(0.5 * math.sqrt(8 * 0.02 / 4))


def test_implied_sigma_of_nothing_fails():
    with pytest.raises(sensitivity.InputError):
        sensitivity.implied_sigma([], count=8, scale=0.5)


def test_positions_from_table():
    found = sensitivity.positions(CASES / "ideal_dc.txt")
    assert found.size == 64
    assert np.diff(found) == pytest.approx(np.ones(63), abs=0.01)


def test_positions_missing_crossing_fails():
    with pytest.raises(sensitivity.InputError):
        sensitivity.positions(CASES / "missing_fine_dc.txt")


def test_positions_garbled_fails():
    with pytest.raises(sensitivity.crossings.InputError):
        sensitivity.positions(ROOT / "tests" / "cases" / "crossings" / "garbled_dc.txt")
