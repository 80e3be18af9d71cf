#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# path_ac.py  path group delays and node poles from path_ac.sp
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

DELAY_FREQUENCIES_MHZ = (10, 62, 125)
LAG_FREQUENCY_MHZ = 62

PATHS = {
    "coarse": ["coarse8", "coarse9", "coarse10"],
    "range":  ["range12", "range13"],
    "sync":   ["sync11"],
    "fine":   [f"fine{n}" for n in range(8)],
}

# node name in the figures and its column in path_ac_NODE.txt
NODES = {"fold": "fold", "drain": "drain", "amp": "amp_out", "follower": "follower", "tap": "tap",
         "preamp": "preamp", "preamp_follower": "preamp_follower", "sync_follower": "sync_follower"}


class PathError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_table(path):
    """Columns of an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise PathError(f"{path}: too few lines")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise PathError(f"{path}: first column must be frequency")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PathError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise PathError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise PathError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    frequency = columns["frequency"]
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise PathError(f"{path}: frequency is not positive and increasing")
    return columns


# ============================================================================
# Group delay and poles
# ============================================================================

def unwrapped_phase(real, imag):
    phases = []
    for re, im in zip(real, imag):
        phase = math.atan2(im, re)
        if phases:
            while phase - phases[-1] > math.pi:
                phase -= 2 * math.pi
            while phase - phases[-1] < -math.pi:
                phase += 2 * math.pi
        phases.append(phase)
    return phases


def group_delay(frequency, real, imag, at_hz):
    """-d(phase)/d(omega) at at_hz, from the two points that bracket it."""
    if not frequency[0] < at_hz < frequency[-1]:
        raise PathError(f"{at_hz:.3g} Hz outside the sweep")
    phase = unwrapped_phase(real, imag)
    index = next(i for i, f in enumerate(frequency) if f > at_hz)
    lower = max(0, index - 1)
    upper = min(len(frequency) - 1, index)
    return -(phase[upper] - phase[lower]) / (2 * math.pi * (frequency[upper] - frequency[lower]))


def pole(frequency, magnitude):
    """Frequency where magnitude first falls 3 dB under its low-frequency value."""
    if magnitude[0] <= 0:
        raise PathError("no low-frequency response")
    target = magnitude[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if magnitude[index] <= target:
            f0, f1 = frequency[index - 1], frequency[index]
            m0, m1 = magnitude[index - 1], magnitude[index]
            share = (m0 - target) / (m0 - m1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise PathError("magnitude never falls 3 dB inside the sweep")


def strongest(table, names):
    """The transfer in names with the largest gain at the lowest frequency."""
    def gain(name):
        return math.hypot(table[f"re_{name}"][0], table[f"im_{name}"][0])
    missing = [name for name in names if f"re_{name}" not in table or f"im_{name}" not in table]
    if missing:
        raise PathError("no columns for " + " ".join(missing))
    return max(names, key=gain)


# ============================================================================
# Figures
# ============================================================================

def path_figures(table):
    figures = {}
    chosen = {}
    frequency = table["frequency"]
    for path, names in PATHS.items():
        name = strongest(table, names)
        chosen[path] = name
        real, imag = table[f"re_{name}"], table[f"im_{name}"]
        figures[f"{path}_gain_mv"] = 1e3 * math.hypot(real[0], imag[0])
        for megahertz in DELAY_FREQUENCIES_MHZ:
            delay = group_delay(frequency, real, imag, megahertz * 1e6)
            figures[f"{path}_delay_{megahertz}_ns"] = 1e9 * delay
    low, high = DELAY_FREQUENCIES_MHZ[0], DELAY_FREQUENCIES_MHZ[-1]
    figures["fine_delay_change_ns"] = (figures[f"fine_delay_{high}_ns"]
                                       - figures[f"fine_delay_{low}_ns"])
    coarse = figures[f"coarse_delay_{LAG_FREQUENCY_MHZ}_ns"]
    for path in ("sync", "fine"):
        figures[f"{path}_lag_ns"] = figures[f"{path}_delay_{LAG_FREQUENCY_MHZ}_ns"] - coarse
    return figures, chosen


def node_figures(folder):
    figures = {}
    for node, name in NODES.items():
        table = read_table(folder / f"path_ac_{node}.txt")
        if name not in table:
            raise PathError(f"path_ac_{node}.txt has no column {name}")
        figures[f"pole_{node}_mhz"] = 1e-6 * pole(table["frequency"], table[name])
    return figures


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, chosen = path_figures(read_table(folder / "path_ac_paths.txt"))
        figures.update(node_figures(folder))
    except (PathError, OSError) as error:
        print(f"path_ac: {error}", file=sys.stderr)
        return 1
    print("paths: " + " ".join(f"{path} {name}" for path, name in chosen.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
