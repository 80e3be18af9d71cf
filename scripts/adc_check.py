#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_check.py  converter bench figures from the written waveforms
# ----------------------------------------------------------------------------
import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_plan as plan

COMPARATORS = 14
CODE_BITS = 6


class CheckError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise CheckError(f"{path}: first column must be time, got {lines[0][:60]!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise CheckError(f"{path}: time is missing or not increasing")
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise CheckError(f"no column {name}")


def value_at(times, values, t):
    """Linear interpolation at time t, which must lie inside the record."""
    if t < times[0] or t > times[-1]:
        raise CheckError(f"time {t:.4g} s outside the record")
    index = bisect.bisect_left(times, t)
    if times[index] == t:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def first_rise(times, values, threshold, after):
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] < threshold <= values[index]:
            return times[index]
    return None


def clocks_between(start_ns, end_ns):
    """Rising clock edges e with start < e <= end."""
    first = math.floor((start_ns - plan.FIRST_RISE_NS) / plan.PERIOD_NS) + 1
    last = math.floor((end_ns - plan.FIRST_RISE_NS) / plan.PERIOD_NS)
    return max(0, last - first + 1)


def read_code(table, t, threshold):
    times = table["time"]
    code = 0
    for bit in range(CODE_BITS):
        if value_at(times, column(table, f"code{bit}"), t) > threshold:
            code |= 1 << bit
    return code


def figures(table, vdd, vddd):
    times = table["time"]
    done = column(table, "done")
    release = plan.RESET_RELEASE_NS * 1e-9
    done_rise = first_rise(times, done, vddd / 2, release)
    if done_rise is None:
        raise CheckError("done never rose after reset release")
    cal_clocks = clocks_between(plan.RESET_RELEASE_NS, done_rise * 1e9)

    report = []
    levels = 0
    errors = 0
    states = [set() for _ in range(COMPARATORS)]
    for index, (x, expected, in_range) in enumerate(plan.levels()):
        code = read_code(table, plan.code_read_ns(index) * 1e-9, vddd / 2)
        capture = plan.capture_read_ns(index) * 1e-9
        bits = []
        for number in range(COMPARATORS):
            high = value_at(times, column(table, f"comp{number}"), capture) > vdd / 2
            states[number].add(high)
            bits.append("1" if high else "0")
        if in_range:
            levels += 1
        if code != expected:
            errors += 1
        mark = "ok" if code == expected else "ERROR"
        report.append(f"level {index:2d} x {x:6.2f} want {expected:2d} got {code:2d} "
                      f"comp13..0 {''.join(reversed(bits))} {mark}")
    idle = [number for number, seen in enumerate(states) if len(seen) < 2]
    if idle:
        report.append("idle comparators: " + " ".join(str(number) for number in idle))
    return {
        "cal_clocks": cal_clocks,
        "levels": levels,
        "code_errors": errors,
        "idle_comparators": len(idle),
    }, report


def environment_volts(name):
    text = os.environ.get(name)
    if text is None:
        raise CheckError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{name} is not a number: {text!r}") from None


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "adc_wave.txt"
    try:
        vdd = environment_volts("SIGNOFF_VDD")
        vddd = environment_volts("SIGNOFF_VDDD")
        values, report = figures(read_table(path), vdd, vddd)
    except (CheckError, OSError) as error:
        print(f"adc_check: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
