#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ramp_check.py  sampled codes of the ramp bench against the input
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_check
import ramp_plan as ramp


def expected_code(x):
    return min(63, max(0, math.floor(x)))


def figures(table, vddd):
    rows = []
    worst = 0
    for edge_ns, x in ramp.samples():
        code = adc_check.read_code(table, ramp.code_read_ns(edge_ns) * 1e-9, vddd / 2)
        error = code - expected_code(x)
        worst = max(worst, abs(error))
        rows.append((edge_ns, x, expected_code(x), code, error))
    return rows, worst


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "adc_wave.txt"
    try:
        vddd = adc_check.environment_volts("SIGNOFF_VDDD")
        rows, worst = figures(adc_check.read_table(path), vddd)
    except (adc_check.CheckError, OSError) as error:
        print(f"ramp_check: {error}", file=sys.stderr)
        return 1
    print("edge_ns      x  want  got  error")
    for edge_ns, x, want, code, error in rows:
        print(f"{edge_ns:7.1f} {x:6.2f}  {want:4d} {code:4d}  {error:+5d}")
    print(f"ramp_samples = {len(rows)}")
    print(f"ramp_worst_error = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
