# ----------------------------------------------------------------------------
# test_trim_search.py  Arithmetic and log parsing of the trim bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_search"
sys.path.insert(0, str(ROOT / "scripts"))

import trim_search as ts  # noqa: E402


def lines(name):
    return (CASES / name).read_text().splitlines(keepends=True)


# ============================================================================
# Trim code and decisions
# ============================================================================

def test_trim_bits_twos_complement():
    assert ts.trim_bits(0) == [0, 0, 0, 0, 0]
    assert ts.trim_bits(5) == [1, 0, 1, 0, 0]
    assert ts.trim_bits(15) == [1, 1, 1, 1, 0]
    assert ts.trim_bits(-1) == [1, 1, 1, 1, 1]
    assert ts.trim_bits(-16) == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("trim", [16, -17, 2.5])
def test_trim_bits_out_of_range(trim):
    with pytest.raises(ts.BenchError):
        ts.trim_bits(trim)


def test_decision_levels():
    assert ts.decision(1.79, 1.8) == 1
    assert ts.decision(0.002, 1.8) == 0
    for volts in (0.9, 2.5, -0.5):
        with pytest.raises(ts.BenchError):
            ts.decision(volts, 1.8)


def test_majority():
    assert ts.majority([0, 0, 1, 1, 1, 0, 0]) == 0
    assert ts.majority([1, 1, 0, 1, 0, 1, 0]) == 1
    with pytest.raises(ts.BenchError):
        ts.majority([1, 0])
    with pytest.raises(ts.BenchError):
        ts.majority([1, 2, 0])


def test_majority_from_first_votes():
    assert ts.majority([1, 1, 1, 1]) == 1
    assert ts.majority([0, 0, 0, 0]) == 0
    for votes in ([1, 1, 1, 0], [0, 1, 1, 1], [1, 1, 1], [1] * 8):
        with pytest.raises(ts.BenchError):
            ts.majority(votes)


# ============================================================================
# Bisection
# ============================================================================

@pytest.mark.parametrize("trip", [0.0123, -0.0123, 0.0004])
def test_find_trip_known_answer(trip):
    calls = []

    def decide(volts):
        calls.append(volts)
        return int(volts > trip)

    found = ts.find_trip(decide, 0.0, 0.040, 0.25e-3)
    assert abs(found - trip) <= 0.125e-3
    assert len(calls) <= 10


def test_find_trip_outside_first_bracket():
    found = ts.find_trip(lambda v: int(v > 0.071), 0.0, 0.020, 0.5e-3)
    assert abs(found - 0.071) <= 0.25e-3
    found = ts.find_trip(lambda v: int(v > -0.052), 0.0, 0.020, 0.5e-3)
    assert abs(found + 0.052) <= 0.25e-3


def test_find_trip_without_crossing_fails():
    with pytest.raises(ts.BenchError):
        ts.find_trip(lambda v: 0, 0.0, 0.020, 0.5e-3)
    with pytest.raises(ts.BenchError):
        ts.find_trip(lambda v: int(v < 0.01), 0.0, 0.020, 0.5e-3)


# ============================================================================
# Calibration search
# ============================================================================

def model(raw, step, calls=None):
    """Ideal comparator in cal mode: the trial capacitor takes half a step."""
    def run_step(previous, trial):
        if calls is not None:
            calls.append((previous, trial))
        return [int(raw + (trial - 0.5) * step > 0)] * 7
    return run_step


def test_search_known_answer():
    calls = []
    assert ts.search_trim(model(0.010, 0.0032, calls)) == -3
    assert calls[0] == (0, 0)
    assert calls[1] == (0, -8)
    assert len(calls) == 5
    assert ts.search_trim(model(-0.0049, 0.0032)) == 2
    assert ts.search_trim(model(-0.200, 0.0032)) == 15
    assert ts.search_trim(model(0.200, 0.0032)) == -16


def test_search_rounds_to_half_a_step():
    step = 0.0032
    for raw_uv in range(-45000, 45001, 700):
        raw = raw_uv * 1e-6
        trim = ts.search_trim(model(raw, step))
        assert abs(raw + trim * step) <= step / 2 + 1e-12


def test_search_majority_not_first_vote():
    def run_step(previous, trial):
        return [1, 0, 0, 0, 1, 0, 1] if trial >= 0 else [0, 1, 1, 1, 0, 1, 0]
    assert ts.search_trim(run_step) == 15


class FakeSimulator:
    """Answers each transient with out levels from a list of patterns."""

    def __init__(self, *patterns):
        self.patterns = list(patterns)
        self.clocks = []

    def run(self, commands):
        pattern = self.patterns.pop(0)
        stop = [c for c in commands if c.startswith("tran")][0]
        clocks = round(float(stop.split()[2].rstrip("n")) / ts.PERIOD_NS)
        self.clocks.append(clocks)
        assert len(pattern) == clocks
        return [f"d{n + 1} = {1.8 * level}\n" for n, level in enumerate(pattern)]


def test_search_step_stops_at_four_equal_votes():
    simulator = FakeSimulator([0, 1, 1, 1, 1])
    bench = ts.Bench(simulator, 1.8, 1.8)
    assert bench.search_step(0.5, 0, -8) == [1, 1, 1, 1]
    assert simulator.clocks == [5]


def test_search_step_split_takes_all_votes():
    simulator = FakeSimulator([1, 0, 0, 1, 0], [1, 0, 0, 1, 0, 1, 1, 0])
    bench = ts.Bench(simulator, 1.8, 1.8)
    votes = bench.search_step(0.5, 0, -8)
    assert votes == [0, 0, 1, 0, 1, 1, 0]
    assert ts.majority(votes) == 0
    assert simulator.clocks == [5, 8]


# ============================================================================
# Worst case over common modes
# ============================================================================

RESULT_A = {"raw": 0.0080, "residual": -0.0021, "plus15": 0.0560,
            "minus16": -0.0420}
RESULT_B = {"raw": -0.0110, "residual": 0.0012, "plus15": 0.0300,
            "minus16": -0.0600}


@pytest.mark.parametrize("order", [(RESULT_A, RESULT_B), (RESULT_B, RESULT_A)])
def test_figures_pick_worst(order):
    result = ts.figures(list(order))
    assert result["residual_mv"] == pytest.approx(2.1)
    assert result["raw_offset_mv"] == pytest.approx(11.0)
    # A reaches +48.0 and -50.0 mV, B reaches +41.0 and -49.0 mV
    assert result["trim_range_mv"] == pytest.approx(41.0)
    # A spans 98 mV, B spans 90 mV over 31 steps
    assert result["trim_step_mv"] == pytest.approx(90.0 / 31)


def test_figures_swapped_trim_sign_goes_negative():
    swapped = {"raw": 0.0, "residual": 0.0, "plus15": -0.045,
               "minus16": 0.048}
    assert ts.figures([swapped])["trim_range_mv"] < 0


def test_figures_need_results():
    with pytest.raises(ts.BenchError):
        ts.figures([])


# ============================================================================
# ngspice output
# ============================================================================

def test_transient_step_limit():
    assert ts.transient_command(20.0) == "tran 0.2n 20.0n"
    assert ts.transient_command(80.0, 0.02) == "tran 0.2n 80.0n 0 20p"
    assert ts.STEP_LIMIT_NS == 0.02
    with pytest.raises(ts.BenchError):
        ts.transient_command(20.0, 0.0)


def test_parse_measures():
    values = ts.parse_measures(lines("decisions.log"), ["d1", "d2"])
    assert values == [pytest.approx(1.799871), pytest.approx(-2.31544e-4)]
    assert [ts.decision(v, 1.8) for v in values] == [1, 0]


@pytest.mark.parametrize("case", ["missing.log", "garbled.log", "aborted.log"])
def test_parse_measures_bad_output(case):
    with pytest.raises(ts.BenchError):
        ts.parse_measures(lines(case), ["d1", "d2"])


def bench_environment(tmp_path, fake_ngspice):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias nbias vdda vssa\n.ends bias\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(fake_ngspice)
    ngspice.chmod(0o755)
    env = dict(os.environ)
    env.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDD": "1.8",
                "SIGNOFF_SEED": "1", "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(netlist),
                "PATH": f"{tools}{os.pathsep}{env.get('PATH', '')}"})
    return env


def run_bench(env):
    return subprocess.run([sys.executable, "scripts/trim_search.py"],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def test_bench_fails_when_ngspice_dies(tmp_path):
    env = bench_environment(tmp_path, "#!/bin/sh\necho 'fatal error'\nexit 1\n")
    result = run_bench(env)
    assert result.returncode != 0
    assert "residual_mv" not in result.stdout


def test_bench_fails_on_garbled_answers(tmp_path):
    # Answers every marker, but each measure line carries junk.
    fake = ("#!/bin/sh\nwhile read -r line; do\n  case \"$line\" in\n"
            "    \"echo \"*) echo \"${line#echo }\" ;;\n"
            "    *) echo \"d1 = 1.8e+00 volts\" ;;\n  esac\ndone\n")
    env = bench_environment(tmp_path, fake)
    result = run_bench(env)
    assert result.returncode != 0
    assert "residual_mv" not in result.stdout


def test_bench_fails_without_environment():
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    result = run_bench(env)
    assert result.returncode != 0
