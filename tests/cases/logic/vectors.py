# ----------------------------------------------------------------------------
# vectors.py  Ideal comparator patterns for the logic testbenches
# ----------------------------------------------------------------------------

import math
import random
from pathlib import Path

HERE = Path(__file__).resolve().parent

COARSE = (16.0, 32.0, 48.0)
SYNC = (-8.0, 8.0, 24.0, 40.0, 56.0, 72.0)
RANGE_LOW = -2.0
RANGE_HIGH = 66.0


def pattern(x, coarse_shift=(0, 0, 0), sync_shift=0.0, low_shift=0.0, high_shift=0.0):
    """Comparator outputs comp[13:0] for input position x in LSB."""
    bits = 0
    for n in range(8):
        if (x - n) % 16 < 8:
            bits |= 1 << n
    for j, threshold in enumerate(COARSE):
        if x > threshold + coarse_shift[j]:
            bits |= 1 << (8 + j)

    # The fold that drives the sync comparator is low between its crossings
    # at -8 and 8, so the crossing at -8 counts from below.
    shifts = sync_shift if isinstance(sync_shift, (tuple, list)) else (sync_shift,) * len(SYNC)
    crossings = [threshold + shift for threshold, shift in zip(SYNC, shifts)]
    parity = sum(x > c for c in crossings[1:]) + (x < crossings[0])
    if parity % 2:
        bits |= 1 << 11

    if x > RANGE_LOW + low_shift:
        bits |= 1 << 12
    if x > RANGE_HIGH + high_shift:
        bits |= 1 << 13
    return bits


def ideal_code(x):
    return min(63, max(0, math.floor(x)))


def line(x, bits, tolerance=0):
    return f"{x:.3f} {bits:04x} {ideal_code(x)} {tolerance}\n"


# ============================================================================
# Vector sets
# ============================================================================

def codes():
    rows = []
    for k in range(64):
        rows.append(line(k + 0.5, pattern(k + 0.5)))
    for x in (-2.5, -3.5, -6.0, -7.5, -10.0, -20.0, 66.5, 67.5, 70.0, 74.5, 78.0, 90.0):
        rows.append(line(x, pattern(x)))
    return rows


def displaced():
    rows = []
    for coarse in range(-4, 5):
        for sync in range(-4, 5):
            for k in range(64):
                x = k + 0.5
                rows.append(line(x, pattern(x, (coarse,) * 3, sync)))
    generator = random.Random(7)
    for _ in range(40):
        coarse = tuple(generator.uniform(-4, 4) for _ in COARSE)
        sync = tuple(generator.uniform(-4, 4) for _ in SYNC)
        low = generator.uniform(-2, 2)
        high = generator.uniform(-2, 2)
        for k in range(64):
            x = k + 0.5
            rows.append(line(x, pattern(x, coarse, sync, low, high)))
    return rows


def bubbles():
    rows = []
    for k in range(64):
        x = k + 0.5
        for n in range(8):
            rows.append(line(x, pattern(x) ^ (1 << n), 1))
    return rows


def latency():
    rows = []
    for x in (10.5, 40.5, 3.5, 60.5):
        rows += [line(x, pattern(x))] * 8
    return rows


SETS = {"codes": codes, "displaced": displaced, "bubbles": bubbles, "latency": latency}


def write_all():
    for name, build in SETS.items():
        (HERE / f"{name}.txt").write_text("".join(build()))


if __name__ == "__main__":
    write_all()
