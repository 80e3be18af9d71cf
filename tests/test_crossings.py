# ----------------------------------------------------------------------------
# test_crossings.py  tests of the crossing and spacing script
# ----------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402


def run(kind, case):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings.py"), kind, str(CASES / case)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


# ============================================================================
# Crossing search
# ============================================================================

def test_ramp_crossing_position_and_slope():
    x = np.arange(0.0, 10.0, 1.0)
    found = crossings.crossings(x, 0.02 * (x - 2.5))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(2.5)
    assert found[0][1] == pytest.approx(0.02)


def test_falling_edge_keeps_its_sign():
    x = np.arange(0.0, 10.0, 1.0)
    found = crossings.crossings(x, -0.02 * (x - 6.25))
    assert found[0][0] == pytest.approx(6.25)
    assert found[0][1] == pytest.approx(-0.02)


def test_zero_sample_counts_once_and_only_through():
    x = np.arange(5.0)
    assert crossings.crossings(x, [-1.0, 0.0, 1.0, 2.0, 3.0]) == [(1.0, 1.0)]
    assert crossings.crossings(x, [1.0, 0.0, 1.0, 2.0, 3.0]) == []


def test_unequal_sweeps_fail():
    with pytest.raises(crossings.InputError):
        crossings.crossings([0.0, 1.0, 2.0], [1.0, -1.0])


# ============================================================================
# Worst cases, in both orders
# ============================================================================

def test_worst_keeps_sign_in_both_orders():
    assert crossings.worst([0.2, -0.7, 0.5]) == -0.7
    assert crossings.worst([-0.7, 0.5, 0.2]) == -0.7
    assert crossings.worst([0.7, -0.5]) == 0.7
    assert crossings.worst([-0.5, 0.7]) == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(crossings.InputError):
        crossings.worst([])


def test_spacing_in_both_orders():
    assert crossings.spacing([0.0, 1.0, 2.6, 3.0]) == pytest.approx((0.4, 1.6))
    assert crossings.spacing([3.0, 2.6, 1.0, 0.0]) == pytest.approx((0.4, 1.6))


# ============================================================================
# DC tables
# ============================================================================

def test_ideal_folds():
    code, figures = run("dc", "ideal_dc.txt")
    assert code == 0
    assert figures["spacing_min_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["spacing_max_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["fine_crossings"] == 64
    assert figures["fine_missing"] == 0
    # 100 mV sine of 16 LSB period, chord over 0.5 LSB steps
    slope = 1e3 * 0.1 * math.sin(math.pi / 16) / 0.5
    assert figures["tdpa_slope_mv"] == pytest.approx(slope, rel=1e-3)
    assert figures["tdpb_swing_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["fine_slope_mv"] == pytest.approx(slope, rel=1e-3)
    for k in range(4):
        assert figures[f"fb{k}_error_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_late_fine_crossing_and_early_fold():
    code, figures = run("dc", "wide_late_dc.txt")
    assert code == 0
    assert figures["spacing_min_lsb"] == pytest.approx(0.7, abs=2e-3)
    assert figures["spacing_max_lsb"] == pytest.approx(1.3, abs=2e-3)
    assert figures["fb2_error_lsb"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["fb0_error_lsb"] == pytest.approx(0.2, abs=2e-3)


def test_early_fine_crossing_and_swapped_folds():
    code, figures = run("dc", "wide_early_dc.txt")
    assert code == 0
    assert figures["spacing_min_lsb"] == pytest.approx(0.6, abs=2e-3)
    assert figures["spacing_max_lsb"] == pytest.approx(1.4, abs=2e-3)
    assert figures["fb0_error_lsb"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["fb2_error_lsb"] == pytest.approx(0.2, abs=2e-3)


def test_missing_fold_crossing_is_reported():
    code, figures = run("dc", "missing_fold_dc.txt")
    assert code == 0
    assert figures["fb1_missing"] == 1
    assert figures["fb1_error_lsb"] > 50


def test_missing_tdp_crossings_are_reported(tmp_path):
    # tdpa lifted above zero from x = 10 to 22 loses its crossings at 12 and 20
    lines = (CASES / "ideal_dc.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("tdpa")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if 10 <= float(fields[0]) <= 22:
            fields[column] = repr(abs(float(fields[column])) + 1e-3)
        rows.append(" ".join(fields))
    table = tmp_path / "lifted_tdpa_dc.txt"
    table.write_text("\n".join(rows) + "\n")
    figures = crossings.dc_figures(str(table))
    assert figures["tdpa_missing"] == 2
    assert figures["tdpa_slope_mv"] == 0.0
    assert figures["tdpa_offset_lsb"] > 50
    assert figures["tdpb_missing"] == 0
    assert figures["tdpb_slope_mv"] > 10
    # the fine crossings still give the spacing
    assert figures["spacing_min_lsb"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("case", ["garbled_dc.txt", "short_dc.txt", "absent_dc.txt"])
def test_bad_dc_table_fails(case):
    code, figures = run("dc", case)
    assert code != 0
    assert figures == {}


# ============================================================================
# Gap error of the core alone
# ============================================================================

def shifted_table(tmp_path, shifts):
    """The ideal table with fine columns moved along x by the given LSB."""
    lines = (CASES / "ideal_dc.txt").read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    for name, shift in shifts.items():
        column = names.index(name)
        data[:, column] = np.interp(data[:, 0] - shift, data[:, 0], data[:, column])
    table = tmp_path / "shifted_dc.txt"
    table.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data) + "\n")
    return str(table)


def test_gap_error_of_ideal_folds():
    code, figures = run("gaps", "ideal_dc.txt")
    assert code == 0
    assert figures["gap_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fine_crossings"] == 64
    assert figures["fine_missing"] == 0


def test_gap_error_of_symmetric_spread():
    code, figures = run("gaps", "wide_early_dc.txt")
    assert code == 0
    assert figures["gap_error_lsb"] == pytest.approx(0.4, abs=2e-3)


def test_gap_error_takes_a_wide_gap(tmp_path):
    # gaps of 1.3, 0.8 and 0.9 LSB around comparators 3 and 4
    figures = crossings.gap_figures(shifted_table(tmp_path, {"fine3": 0.3, "fine4": 0.1}))
    assert figures["spacing_max_lsb"] == pytest.approx(1.3, abs=2e-3)
    assert figures["spacing_min_lsb"] == pytest.approx(0.8, abs=2e-3)
    assert figures["gap_error_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_gap_error_takes_a_narrow_gap(tmp_path):
    # gaps of 0.7, 1.2 and 1.1 LSB around comparators 3 and 4
    figures = crossings.gap_figures(shifted_table(tmp_path, {"fine3": -0.3, "fine4": -0.1}))
    assert figures["spacing_min_lsb"] == pytest.approx(0.7, abs=2e-3)
    assert figures["spacing_max_lsb"] == pytest.approx(1.2, abs=2e-3)
    assert figures["gap_error_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_gap_error_with_a_missing_crossing_cannot_pass(tmp_path):
    # fine5's lobe between its crossings at 13 and 21 turned over, so both vanish
    lines = (CASES / "ideal_dc.txt").read_text().splitlines()
    column = lines[0].split().index("fine5")
    middle = next(float(line.split()[column]) for line in lines[1:] if float(line.split()[0]) == 17)
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if 12.5 <= float(fields[0]) <= 21.5:
            fields[column] = repr(-math.copysign(abs(float(fields[column])) + 1e-3, middle))
        rows.append(" ".join(fields))
    table = tmp_path / "missing_fine_dc.txt"
    table.write_text("\n".join(rows) + "\n")
    figures = crossings.gap_figures(str(table))
    assert figures["fine_missing"] == 2
    assert figures["gap_error_lsb"] > 50


@pytest.mark.parametrize("case", ["garbled_dc.txt", "short_dc.txt", "absent_dc.txt"])
def test_bad_gap_table_fails(case):
    code, figures = run("gaps", case)
    assert code != 0
    assert figures == {}


# ============================================================================
# Rejection tables
# ============================================================================

@pytest.mark.parametrize("case", ["psrr_worst_low.txt", "psrr_worst_high.txt"])
def test_rejection_takes_the_lowest(case):
    code, figures = run("psrr", case)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(25.0, abs=1e-3)
    assert figures["psrr_worst_x_lsb"] == pytest.approx(17.05)
    assert figures["psrr_points"] == 64


@pytest.mark.parametrize("case", ["psrr_outside_first.txt", "psrr_outside_last.txt"])
def test_rejection_beyond_the_range_ends_is_left_out(case):
    code, figures = run("psrr", case)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(33.0, abs=1e-3)
    assert figures["psrr_worst_x_lsb"] == pytest.approx(30.05)
    assert figures["psrr_points"] == 64


def test_range_end_follows_its_crossing():
    code, figures = run("psrr", "psrr_edge_low.txt")
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(26.0, abs=1e-3)
    assert figures["psrr_worst_x_lsb"] == pytest.approx(-0.8)
    assert figures["psrr_points"] == 64


@pytest.mark.parametrize("case", ["psrr_missing.txt", "psrr_garbled.txt", "absent_psrr.txt"])
def test_bad_rejection_table_fails(case):
    code, figures = run("psrr", case)
    assert code != 0
    assert figures == {}


def run_span(case, lo, hi):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings.py"), "psrr", str(CASES / case),
                           "--span", str(lo), str(hi)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_rejection_over_a_span():
    code, figures = run_span("psrr_middle.txt", 24, 39)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(33.0, abs=1e-3)
    assert figures["psrr_worst_x_lsb"] == pytest.approx(28.93)
    assert figures["psrr_points"] == 16


def test_span_needs_every_crossing_in_it():
    assert run_span("psrr_middle_gap.txt", 24, 39)[0] != 0
    assert run("psrr", "psrr_middle.txt")[0] != 0


def test_fine_slope_is_the_smallest_in_either_order(tmp_path):
    lines = (CASES / "ideal_dc.txt").read_text().splitlines()
    names = lines[0].split()
    for halved in ("fine2", "fine6"):
        column = names.index(halved)
        rows = [lines[0]]
        for line in lines[1:]:
            words = line.split()
            words[column] = repr(0.5 * float(words[column]))
            rows.append(" ".join(words))
        case = tmp_path / f"{halved}.txt"
        case.write_text("\n".join(rows) + "\n")
        table = crossings.read_table(case, [f"fine{n}" for n in range(8)])
        slope = 0.1 * math.sin(math.pi / 16) / 0.5
        assert crossings.fine_slope(table) == pytest.approx(0.5 * slope, rel=1e-3)
