# ----------------------------------------------------------------------------
# test_adc_check.py  converter bench figures on synthetic waveforms
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_check
import adc_plan as plan

VDD = 1.8
VDDD = 1.8
# comparator outputs change this long after the edge that sampled them
DECISION_NS = 0.6


def ideal_comparators(x):
    fine = [1 if (x % 16) >= n and (x % 16) < n + 8 else 0 for n in range(8)]
    coarse = [1 if x > threshold else 0 for threshold in (16, 32, 48)]
    sync = sum(1 for threshold in (8, 24, 40, 56) if x > threshold) % 2
    return fine + coarse + [sync, 1 if x > -2 else 0, 1 if x > 66 else 0]


def write_table(path, done_ns=483.0, codes=None, stuck=None, names=None, step_ns=1.0):
    levels = plan.levels()
    codes = codes or [expected for _, expected, _ in levels]
    names = names or (["time", "done"] + [f"code{b}" for b in range(6)]
                      + [f"comp{n}" for n in range(14)])
    rows = [" ".join(names)]
    t = 0.0
    while t <= plan.stop_ns() + 5:
        row = {"time": t * 1e-9, "done": VDDD if t >= done_ns else 0.0}
        code = 0
        x = plan.CAL_HOLD_X
        decided = t - DECISION_NS
        last_edge = plan.FIRST_RISE_NS + plan.PERIOD_NS * ((decided - plan.FIRST_RISE_NS) // plan.PERIOD_NS)
        for index, (level_x, _, _) in enumerate(levels):
            if last_edge >= plan.level_start_ns(index):
                x = level_x
            if t >= plan.sample_edge_ns(index) + plan.LATENCY_CLOCKS * plan.PERIOD_NS:
                code = codes[index]
        for bit in range(6):
            row[f"code{bit}"] = VDDD if code >> bit & 1 else 0.0
        for number, high in enumerate(ideal_comparators(x)):
            if stuck is not None and number == stuck:
                high = 0
            row[f"comp{number}"] = VDD if high else 0.0
        rows.append(" ".join(f"{row[name]:.6g}" for name in names if name in row))
        t += step_ns
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return adc_check.figures(adc_check.read_table(path), VDD, VDDD)[0]


def test_clean_run(tmp_path):
    values = run(write_table(tmp_path / "w.txt"))
    assert values == {"cal_clocks": 44, "levels": 20, "code_errors": 0, "idle_comparators": 0}


def test_cal_clocks_counts_edges(tmp_path):
    # done at 923 ns is 88 edges after the 50 ns release, twice the nominal
    assert run(write_table(tmp_path / "w.txt", done_ns=923.0))["cal_clocks"] == 88


def test_wrong_codes_counted(tmp_path):
    codes = [expected for _, expected, _ in plan.levels()]
    codes[3] = codes[3] + 1
    codes[-1] = 0
    assert run(write_table(tmp_path / "w.txt", codes=codes))["code_errors"] == 2


def test_swapped_code_bits_caught(tmp_path):
    names = (["time", "done"] + [f"code{b}" for b in reversed(range(6))]
             + [f"comp{n}" for n in range(14)])
    path = write_table(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[0] = " ".join(names)
    path.write_text("\n".join(lines) + "\n")
    assert run(path)["code_errors"] > 10


def test_idle_comparator(tmp_path):
    assert run(write_table(tmp_path / "w.txt", stuck=11))["idle_comparators"] == 1


def test_done_never_rises(tmp_path):
    with pytest.raises(adc_check.CheckError):
        run(write_table(tmp_path / "w.txt", done_ns=1e6))


def test_missing_column(tmp_path):
    names = ["time", "done"] + [f"code{b}" for b in range(6)] + [f"comp{n}" for n in range(13)]
    with pytest.raises(adc_check.CheckError):
        run(write_table(tmp_path / "w.txt", names=names))


def test_garbled_and_missing_files(tmp_path):
    path = write_table(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " nan? ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_check.CheckError):
        run(path)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(adc_check.CheckError):
        run(tmp_path / "empty.txt")
    assert adc_check.main(["adc_check", str(tmp_path / "absent.txt")]) == 1


def test_short_record_fails(tmp_path):
    path = write_table(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:800]) + "\n")
    with pytest.raises(adc_check.CheckError):
        run(path)


def test_main_needs_supplies(tmp_path, monkeypatch):
    path = write_table(tmp_path / "w.txt")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert adc_check.main(["adc_check", str(path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert adc_check.main(["adc_check", str(path)]) == 0
