#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  zero crossings, crossing spacing and worst cases
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

# ============================================================================
# Expected crossings
# ============================================================================
# Positions are input codes x in LSB.

RANGE = (0, 63)
FINE = 8
FOLDS = {f"fb{k}": [4 * k - 16 + 16 * m for m in range(6)] for k in range(4)}
TDP = {"tdpa": [4 + 8 * m for m in range(8)], "tdpb": [8 * m for m in range(9)]}
REACH = 4.0


class InputError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_table(path, columns):
    """Columns of a whitespace table with a header line of names.

    The first column is the sweep. Every requested column must be there, and
    every value finite, with the sweep strictly increasing.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise InputError(f"{path} holds no sweep")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise InputError(f"{path} has a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise InputError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path} has a value that is not finite")
    table = {"sweep": data[:, 0]}
    for name in columns:
        if name not in names[1:]:
            raise InputError(f"{path} has no column {name}")
        table[name] = data[:, names.index(name)]
    if np.any(np.diff(table["sweep"]) <= 0):
        raise InputError(f"{path} has a sweep that does not increase")
    return table


# ============================================================================
# Crossings
# ============================================================================

def crossings(x, y):
    """(position, slope) of every sign change of y, by linear interpolation.

    A sample that is exactly zero counts once, and only where the signal goes
    on to the other sign.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.size < 2:
        raise InputError("a crossing search needs two equal sweeps of two points or more")
    found = []
    last = None
    for i in range(x.size):
        if y[i] == 0:
            continue
        if last is not None and (y[last] > 0) != (y[i] > 0):
            if i - last == 1:
                position = x[last] - y[last] * (x[i] - x[last]) / (y[i] - y[last])
            else:
                position = x[last + 1]
            found.append((float(position), float((y[i] - y[last]) / (x[i] - x[last]))))
        last = i
    return found


def match(found, expected, reach=REACH):
    """For each expected position, the nearest found crossing within reach, or None."""
    pairs = []
    for target in expected:
        near = [item for item in found if abs(item[0] - target) <= reach]
        pairs.append((target, min(near, key=lambda item: abs(item[0] - target)) if near else None))
    return pairs


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise InputError("no value to reduce")
    return max(values, key=abs)


# ============================================================================
# Spacing
# ============================================================================

def fine_matches(table):
    """For each fine comparator n (taps n and n + 8), its crossings and their
    match to the expected positions x = n + 8m in the range."""
    lo, hi = RANGE
    for n in range(FINE):
        found = crossings(table["sweep"], table[f"fine{n}"])
        expected = [n + FINE * m for m in range((hi - n) // FINE + 1)]
        yield found, match(found, expected)


def fine_crossings(table):
    """Crossings of every fine comparator near their expected positions.

    Returns the merged sorted positions within the range, the number of
    expected crossings that were not found, and the ends of the window.
    """
    lo, hi = RANGE
    merged, missing, ends = [], 0, [lo - 0.5, hi + 0.5]
    for found, pairs in fine_matches(table):
        for target, item in pairs:
            if item is None:
                missing += 1
            elif target == lo:
                ends[0] = min(ends[0], item[0])
            elif target == hi:
                ends[1] = max(ends[1], item[0])
        merged += [item[0] for item in found]
    inside = sorted(position for position in merged if ends[0] <= position <= ends[1])
    return inside, missing, ends


def fine_slope(table):
    """Smallest slope magnitude at an expected fine crossing in the range."""
    slopes = [abs(item[1]) for _, pairs in fine_matches(table)
              for _, item in pairs if item is not None]
    if not slopes:
        raise InputError("no fine crossing in the range")
    return min(slopes)


def spacing(positions):
    if len(positions) < 2:
        raise InputError("fewer than two crossings in the range")
    gaps = np.diff(np.sort(positions))
    return float(gaps.min()), float(gaps.max())


# ============================================================================
# Benches
# ============================================================================

def dc_figures(path):
    names = [*FOLDS, *TDP, *(f"fine{n}" for n in range(FINE))]
    table = read_table(path, names)
    figures = {}

    positions, missing, _ = fine_crossings(table)
    figures["spacing_min_lsb"], figures["spacing_max_lsb"] = spacing(positions)
    figures["fine_crossings"] = len(positions)
    figures["fine_missing"] = missing
    figures["fine_slope_mv"] = 1e3 * fine_slope(table)

    for name, expected in FOLDS.items():
        pairs = match(crossings(table["sweep"], table[name]), expected)
        absent = sum(item is None for _, item in pairs)
        errors = [item[0] - target for target, item in pairs if item is not None]
        span = float(table["sweep"][-1] - table["sweep"][0])
        figures[f"{name}_error_lsb"] = span if absent else worst(errors)
        figures[f"{name}_missing"] = absent

    for name, expected in TDP.items():
        pairs = match(crossings(table["sweep"], table[name]), expected)
        found = [(target, item) for target, item in pairs if item is not None]
        inside = (table["sweep"] >= RANGE[0]) & (table["sweep"] <= RANGE[1] + 1)
        # A missing crossing reads as no slope and an offset of the whole sweep.
        if len(found) == len(expected):
            figures[f"{name}_slope_mv"] = 1e3 * min(abs(item[1]) for _, item in found)
            figures[f"{name}_offset_lsb"] = worst(item[0] - target for target, item in found)
        else:
            figures[f"{name}_slope_mv"] = 0.0
            figures[f"{name}_offset_lsb"] = float(table["sweep"][-1] - table["sweep"][0])
        figures[f"{name}_missing"] = len(expected) - len(found)
        figures[f"{name}_swing_mv"] = 1e3 * float(np.ptp(table[name][inside])) / 2
    return figures


def gap_figures(path):
    """Distance of the worst adjacent fine crossing gap from 1 LSB.

    A missing crossing gives the span of the sweep, so the figure cannot pass.
    """
    table = read_table(path, [f"fine{n}" for n in range(FINE)])
    positions, missing, _ = fine_crossings(table)
    low, high = spacing(positions)
    span = float(table["sweep"][-1] - table["sweep"][0])
    return {"gap_error_lsb": span if missing else max(1.0 - low, high - 1.0),
            "spacing_min_lsb": low, "spacing_max_lsb": high,
            "fine_crossings": len(positions), "fine_missing": missing}


def psrr_figures(path, span=RANGE):
    """Rows of comparator, position, input gain and supply gain, one per crossing.

    Every crossing k + 8m of comparator k within span must have its row. As for
    the crossing gaps, the worst is taken between the crossings at the two ends
    of the span, or half an LSB beyond them, whichever is wider.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    try:
        rows = [(int(float(comparator)), float(x), float(gain), float(supply)) for comparator, x, gain, supply in rows]
    except ValueError:
        raise InputError(f"{path} has a row that is not comparator, x, input gain, supply gain") from None
    expected = {(k % FINE, k) for k in range(span[0], span[1] + 1)}
    covered = set()
    for comparator, x, gain, supply in rows:
        if not all(map(math.isfinite, (x, gain, supply))) or gain <= 0 or supply <= 0:
            raise InputError(f"{path} has a gain that is not a positive number")
        nearest = round((x - comparator) / FINE) * FINE + comparator
        if abs(x - nearest) <= REACH:
            covered.add((comparator, nearest))
    if absent := sorted(expected - covered):
        raise InputError(f"{path} has no rejection at {len(absent)} crossings, first at x = {absent[0][1]}")
    edges = []
    for target in span:
        near = [x for comparator, x, _, _ in rows if comparator == target % FINE and abs(x - target) <= REACH]
        edges.append(min(near, key=lambda x: abs(x - target)))
    lo, hi = min(span[0] - 0.5, edges[0]), max(span[1] + 0.5, edges[1])
    rejection = [(20 * math.log10(gain / supply), x) for _, x, gain, supply in rows if lo <= x <= hi]
    low = min(rejection)
    return {"psrr_db": low[0], "psrr_worst_x_lsb": low[1], "psrr_points": len(rejection)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing figures of the folder core benches.")
    parser.add_argument("kind", choices=["dc", "gaps", "psrr"])
    parser.add_argument("table", help="table written by the deck; a bare name is looked up in $SIGNOFF_DIR")
    parser.add_argument("--span", type=int, nargs=2, default=list(RANGE), metavar=("LO", "HI"),
                        help="crossings that a rejection table must cover (default: the whole range)")
    args = parser.parse_args(argv)
    if not RANGE[0] <= args.span[0] <= args.span[1] <= RANGE[1]:
        parser.error("the span must lie within the range")
    path = args.table
    if os.sep not in path and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        if args.kind == "dc":
            figures = dc_figures(path)
        elif args.kind == "gaps":
            figures = gap_figures(path)
        else:
            figures = psrr_figures(path, args.span)
    except InputError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
