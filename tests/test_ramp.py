# ----------------------------------------------------------------------------
# test_ramp.py  ramp plan, stimulus and code reading
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import adc_check
import adc_plan as plan
import ramp_check
import ramp_plan as ramp

VDDD = 1.8


def write_codes(path, codes, shift_clocks=0):
    """Code outputs that step at each sample's registering edge."""
    samples = ramp.samples()
    rows = ["time " + " ".join(f"code{b}" for b in range(6))]
    t = 0.0
    while t <= ramp.stop_ns() + 5:
        code = 0
        for (edge, _), value in zip(samples, codes):
            if t >= edge + (plan.LATENCY_CLOCKS + shift_clocks) * plan.PERIOD_NS + 0.3:
                code = value
        bits = " ".join(f"{VDDD if code >> b & 1 else 0.0:.3g}" for b in range(6))
        rows.append(f"{t * 1e-9:.6e} {bits}")
        t += 0.5
    path.write_text("\n".join(rows) + "\n")
    return path


def test_committed_stimulus_is_current(tmp_path):
    fresh = tmp_path / "ramp_stimulus.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts/make_ramp_stimulus.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches/include/ramp_stimulus.inc").read_text()


def test_samples_at_code_centres_beside_thresholds():
    xs = [x for _, x in ramp.samples()]
    for centre in (12.5, 20.5, 28.5, 36.5, 44.5, 52.5):
        assert centre in xs
    # every sample is taken on the ramp, 2 LSB/ns either side of the edge
    for number in range(len(ramp.PASS_START_X)):
        edge = ramp.pass_edge_ns(number)
        assert ramp.ramp_x(number, edge + 1.0) - ramp.ramp_x(number, edge) == pytest.approx(2.0)
    for edge, _ in ramp.samples():
        assert (edge - plan.FIRST_RISE_NS) % plan.PERIOD_NS == pytest.approx(0.0)


def test_input_waveform_passes_through_samples():
    points = ramp.breakpoints()
    times = [t for t, _ in points]
    assert times == sorted(times)
    for edge, x in ramp.samples():
        index = next(i for i, t in enumerate(times) if t > edge)
        (t0, x0), (t1, x1) = points[index - 1], points[index]
        assert x0 + (x1 - x0) * (edge - t0) / (t1 - t0) == pytest.approx(x)


def test_codes_read_at_latency(tmp_path):
    wanted = [ramp_check.expected_code(x) for _, x in ramp.samples()]
    table = adc_check.read_table(write_codes(tmp_path / "w.txt", wanted))
    rows, worst = ramp_check.figures(table, VDDD)
    assert worst == 0
    assert [row[3] for row in rows] == wanted

    late = adc_check.read_table(write_codes(tmp_path / "late.txt", wanted, shift_clocks=1))
    assert ramp_check.figures(late, VDDD)[1] > 0


def test_errors_counted_in_both_directions(tmp_path):
    wanted = [ramp_check.expected_code(x) for _, x in ramp.samples()]
    for delta in (+2, -3):
        codes = list(wanted)
        codes[4] += delta
        rows, worst = ramp_check.figures(adc_check.read_table(write_codes(tmp_path / "w.txt", codes)), VDDD)
        assert worst == abs(delta)
        assert rows[4][4] == delta


def test_expected_code_clamps():
    assert ramp_check.expected_code(-0.5) == 0
    assert ramp_check.expected_code(66.5) == 63
    assert ramp_check.expected_code(12.5) == 12


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert ramp_check.main(["ramp_check.py", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "short.txt"
    path.write_text("time code0 code1 code2 code3 code4 code5\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    assert ramp_check.main(["ramp_check.py", str(path)]) == 1
