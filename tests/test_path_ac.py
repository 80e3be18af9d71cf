# ----------------------------------------------------------------------------
# test_path_ac.py  path group delays and node poles on known transfers
# ----------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import path_ac

CASES = ROOT / "tests" / "cases" / "path_ac"
FREQUENCIES = [1e6 * 10 ** (k / 200) for k in range(0, 200 * 4 + 1)]


def one_pole(pole_hz, gain=1.0, delay_s=0.0):
    return lambda f: gain * cmath.exp(-2j * math.pi * f * delay_s) / (1 + 1j * f / pole_hz)


def write_paths(path, transfers):
    names = ["frequency"]
    for name in transfers:
        names += [f"re_{name}", f"im_{name}"]
    rows = [" ".join(names)]
    for f in FREQUENCIES:
        values = [f]
        for transfer in transfers.values():
            h = transfer(f)
            values += [h.real, h.imag]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def all_paths(**chosen):
    transfers = {}
    for names in path_ac.PATHS.values():
        for name in names:
            transfers[name] = chosen.get(name, one_pole(500e6, gain=0.001))
    return transfers


# ============================================================================
# Known answers
# ============================================================================

def test_single_pole_delay():
    pole_hz = 100e6
    real = [one_pole(pole_hz)(f).real for f in FREQUENCIES]
    imag = [one_pole(pole_hz)(f).imag for f in FREQUENCIES]
    for at_hz in (10e6, 62e6, 125e6):
        expected = 1 / (2 * math.pi * pole_hz) / (1 + (at_hz / pole_hz) ** 2)
        assert path_ac.group_delay(FREQUENCIES, real, imag, at_hz) == pytest.approx(expected, rel=0.01)


def test_pure_delay_unwraps():
    delay = 7e-9
    real = [cmath.exp(-2j * math.pi * f * delay).real for f in FREQUENCIES]
    imag = [cmath.exp(-2j * math.pi * f * delay).imag for f in FREQUENCIES]
    assert path_ac.group_delay(FREQUENCIES, real, imag, 125e6) == pytest.approx(delay, rel=0.01)


def test_pole_found():
    for pole_hz in (150e6, 600e6):
        magnitude = [abs(one_pole(pole_hz, gain=3e3)(f)) for f in FREQUENCIES]
        assert path_ac.pole(FREQUENCIES, magnitude) == pytest.approx(pole_hz, rel=0.01)


def test_strongest_path_in_both_orders(tmp_path):
    weak, strong = one_pole(100e6, gain=0.002), one_pole(300e6, gain=0.030)
    for first, second, expected in ((weak, strong, "coarse9"), (strong, weak, "coarse8")):
        table = path_ac.read_table(write_paths(tmp_path / "p.txt", all_paths(coarse8=first, coarse9=second)))
        figures, chosen = path_ac.path_figures(table)
        assert chosen["coarse"] == expected
        assert figures["coarse_gain_mv"] == pytest.approx(30.0, rel=1e-3)


def test_lags_and_delay_change(tmp_path):
    transfers = all_paths(coarse9=one_pole(800e6, gain=0.03),
                          sync11=one_pole(400e6, gain=0.03, delay_s=1e-9),
                          fine6=one_pole(150e6, gain=0.03, delay_s=2e-9))
    figures, chosen = path_ac.path_figures(path_ac.read_table(write_paths(tmp_path / "p.txt", transfers)))
    assert chosen == {"coarse": "coarse9", "range": "range12", "sync": "sync11", "fine": "fine6"}

    def delay(pole_hz, extra, f):
        return extra + 1 / (2 * math.pi * pole_hz) / (1 + (f / pole_hz) ** 2)

    assert figures["fine_delay_10_ns"] == pytest.approx(1e9 * delay(150e6, 2e-9, 10e6), rel=0.01)
    change = 1e9 * (delay(150e6, 0, 125e6) - delay(150e6, 0, 10e6))
    assert change < 0
    assert figures["fine_delay_change_ns"] == pytest.approx(change, rel=0.02)
    lag = 1e9 * (delay(150e6, 2e-9, 62e6) - delay(800e6, 0, 62e6))
    assert figures["fine_lag_ns"] == pytest.approx(lag, rel=0.01)
    assert figures["sync_lag_ns"] > 0


# ============================================================================
# Broken input fails
# ============================================================================

def test_garbled_table_fails():
    with pytest.raises(path_ac.PathError):
        path_ac.read_table(CASES / "garbled_paths.txt")


def test_missing_column_fails(tmp_path):
    transfers = all_paths()
    del transfers["fine3"]
    table = path_ac.read_table(write_paths(tmp_path / "p.txt", transfers))
    with pytest.raises(path_ac.PathError):
        path_ac.path_figures(table)


def test_pole_outside_sweep_fails():
    magnitude = [abs(one_pole(1e12)(f)) for f in FREQUENCIES]
    with pytest.raises(path_ac.PathError):
        path_ac.pole(FREQUENCIES, magnitude)


def test_missing_files_fail_the_run(tmp_path, capsys):
    write_paths(tmp_path / "path_ac_paths.txt", all_paths())
    assert path_ac.main(["path_ac.py", str(tmp_path)]) == 1
    assert "path_ac:" in capsys.readouterr().err
