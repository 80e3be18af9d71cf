# ----------------------------------------------------------------------------
# test_adc_stimulus.py  committed converter stimulus matches its generator
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_stimulus_is_current(tmp_path):
    fresh = tmp_path / "adc_stimulus.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_adc_stimulus.py"), str(fresh)],
                   check=True)
    committed = ROOT / "benches/include/adc_stimulus.inc"
    assert fresh.read_text() == committed.read_text()


def test_stimulus_levels_at_code_centres():
    sys.path.insert(0, str(ROOT / "scripts"))
    import adc_plan as plan
    for x, code, in_range in plan.levels():
        if in_range:
            assert x == code + 0.5
            assert abs(plan.differential_v(x) - (-0.4 + (code + 0.5) * 0.0125)) < 1e-12
    # the calibration hold puts fine comparator 4 between its crossings at 4 and 12
    assert plan.CAL_HOLD_X == 8.0


def test_analysis_times():
    sys.path.insert(0, str(ROOT / "scripts"))
    import adc_plan as plan
    import make_adc_stimulus as stimulus
    # power from the first level to the end of the last of 23 levels of 20 ns
    assert plan.power_window_ns() == (497.5, 957.5)
    # the last level is sampled at 952.5 ns, its code read 4.5 clocks later
    assert plan.stop_ns() == 1007.5
    lines = stimulus.timing().splitlines()
    assert lines[0] == ".csparam tstop = 1007.5000e-9"
    assert ".csparam powerfrom = 497.5000e-9" in lines
    assert ".csparam powerto = 957.5000e-9" in lines
    assert ".csparam cmto = 45.0000e-9" in lines
