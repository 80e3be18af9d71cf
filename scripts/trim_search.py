#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_search.py  Comparator offset and trim search under mismatch
# ----------------------------------------------------------------------------

import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

# ============================================================================
# Settings
# ============================================================================

PERIOD_NS       = 10.0
TRIAL_CLOCKS    = 2          # bisection trial, last decision counts
SETTLE_CLOCKS   = 1          # search step, as the calibration logic does it
VOTES           = 7
SEARCH_INPUT_V  = 0.100      # across the outer inputs while cal = 1
STEP_TIME_NS    = 5.2        # trim and cal change just after a rising edge

# Centres of the fourteen comparator input common modes as the converter
# benches measure them. The shifts below span every comparator's own.
NOMINAL_CM_V    = {"tt": 0.54, "slow": 0.49, "fast": 0.525}

# At reltol = 1e-4 alone the decisions still scattered by several mV from one
# clock to the next (a search ended two codes off at tt, up to four at slow
# and fast), so every transient takes a 20 ps step limit.
STEP_LIMIT_NS   = 0.02
CM_SHIFTS_V     = (0.0, -0.05, 0.05)

RAW_SPAN_V      = 0.040
REACH_SPAN_V    = 0.016
RESIDUAL_SPAN_V = 0.003
FOLLOW_SPAN_V   = 0.003      # later common modes start from the first one
COARSE_TOL_V    = 0.5e-3
FINE_TOL_V      = 0.1e-3
TRIP_LIMIT_V    = 0.300
STEP_GUESS_V    = 3.2e-3

TRIM_MIN, TRIM_MAX = -16, 15


class BenchError(Exception):
    pass


# ============================================================================
# Arithmetic
# ============================================================================

def trim_bits(trim):
    """Two's complement bits trim0..trim4 of a trim code."""
    if not TRIM_MIN <= trim <= TRIM_MAX or int(trim) != trim:
        raise BenchError(f"trim {trim} is outside {TRIM_MIN}..{TRIM_MAX}")
    code = int(trim) & 0x1F
    return [(code >> bit) & 1 for bit in range(5)]


def decision(volts, vdd):
    """Logic level of out; a level between the rails is an error."""
    if volts > 0.8 * vdd and volts < 1.1 * vdd:
        return 1
    if volts < 0.2 * vdd and volts > -0.1 * vdd:
        return 0
    raise BenchError(f"out = {volts} V is not a logic level at vdd = {vdd} V")


def majority(votes, total=VOTES):
    """Value held by more than half of total votes, read from the first ones."""
    if (total % 2 == 0 or len(votes) > total
            or any(vote not in (0, 1) for vote in votes)):
        raise BenchError(f"cannot take a majority of {votes}")
    ones = sum(votes)
    if 2 * ones > total:
        return 1
    if 2 * (len(votes) - ones) > total:
        return 0
    raise BenchError(f"{votes} hold no majority of {total}")


def find_trip(decide, center, span, tolerance, limit=TRIP_LIMIT_V):
    """Input where decide() turns from 0 to 1, found by bisection.

    The bracket center +- span is taken on trust and checked at the end.
    A bracket that misses the trip point is moved outward by 2 spans.
    """
    low, high = center - span, center + span
    low_known = high_known = False
    while True:
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if decide(middle):
                high, high_known = middle, True
            else:
                low, low_known = middle, True

        if not high_known:
            if decide(high):
                high_known = True
            else:
                low, high, low_known = high, high + 2 * span, True
        elif not low_known:
            if not decide(low):
                low_known = True
            else:
                low, high, high_known = low - 2 * span, low, True
        else:
            return 0.5 * (low + high)

        if low < -limit or high > limit:
            raise BenchError(f"no trip point within +-{limit * 1e3:.0f} mV")


def search_trim(run_step):
    """Binary search of the calibration logic.

    run_step(previous, trial) returns the votes taken at the trial trim.
    A bit is kept when the majority of out is 0.
    """
    code = 0
    previous = 0
    for bit in range(4, -1, -1):
        trial_code = code | (1 << bit)
        trial = trial_code - 16
        if majority(run_step(previous, trial)) == 0:
            code = trial_code
        previous = trial
    return code - 16


def figures(results):
    """Worst case over the common modes, in mV.

    Each result holds offsets in V at trim 0 (raw), at the found trim
    (residual), at +15 and at -16, where offset is the input-referred
    offset (the negative of the trip point), so a larger trim raises it.
    """
    if not results:
        raise BenchError("no common mode was measured")
    residual = max(abs(r["residual"]) for r in results)
    raw = max(abs(r["raw"]) for r in results)
    reach = min(min(r["plus15"] - r["raw"], r["raw"] - r["minus16"])
                for r in results)
    step = min((r["plus15"] - r["minus16"]) / 31 for r in results)
    return {
        "residual_mv":   1e3 * residual,
        "trim_range_mv": 1e3 * reach,
        "raw_offset_mv": 1e3 * raw,
        "trim_step_mv":  1e3 * step,
    }


MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"error|abort|timestep too small|singular matrix",
                        re.IGNORECASE)


def parse_measures(lines, names):
    """Values of the named measures in ngspice output; all must be there."""
    found = {}
    for line in lines:
        if ERROR_LINE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable measure: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"measures missing from ngspice output: {missing}")
    return [found[name] for name in names]


# ============================================================================
# ngspice session
# ============================================================================
# One process runs every transient of a sample, so its mismatch draw holds
# from the first trial to the last.

class Simulator:
    def __init__(self, deck, folder, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT)
        self.run([])

    def run(self, commands):
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(commands + [f"echo {marker}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice quit")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError("ngspice ended before answering")
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        return self.process.wait()


# ============================================================================
# Bench runs
# ============================================================================

def transient_command(stop_ns, step_limit_ns=None):
    command = f"tran 0.2n {stop_ns}n"
    if step_limit_ns is not None:
        if step_limit_ns <= 0:
            raise BenchError(f"step limit {step_limit_ns} ns is not positive")
        command += f" 0 {step_limit_ns * 1e3:g}p"
    return command


class Bench:
    def __init__(self, simulator, vdd, vddd, step_limit_ns=None):
        self.simulator = simulator
        self.vdd = vdd
        self.vddd = vddd
        self.step_limit_ns = step_limit_ns
        self.trials = 0

    def _levels(self, name, first, second):
        return (f"alter @{name}[pulse] = [ {first:.4f} {second:.4f} "
                f"{STEP_TIME_NS}n 100p 100p 1 2 ]")

    def _transient(self, cm, differential, cal, first_trim, second_trim,
                   clocks):
        commands = [f"alter vinp dc = {cm + differential / 2:.7f}",
                    f"alter vinn dc = {cm - differential / 2:.7f}",
                    self._levels("vcal", cal * self.vddd, cal * self.vddd)]
        for bit, (a, b) in enumerate(zip(trim_bits(first_trim),
                                         trim_bits(second_trim))):
            commands.append(self._levels(f"vtrim{bit}", a * self.vddd,
                                         b * self.vddd))
        commands.append(transient_command(clocks * PERIOD_NS,
                                          self.step_limit_ns))
        names = []
        for clock in range(1, clocks + 1):
            names.append(f"d{clock}")
            commands.append(f"meas tran d{clock} find v(out) "
                            f"at={clock * PERIOD_NS}n")
        values = parse_measures(self.simulator.run(commands), names)
        return [decision(value, self.vdd) for value in values]

    def decide(self, cm, differential, trim):
        """One bisection trial with cal = 0."""
        self.trials += 1
        return self._transient(cm, differential, 0, trim, trim,
                               TRIAL_CLOCKS)[-1]

    def search_step(self, cm, previous, trial):
        """One search step with cal = 1: settling clocks, then the votes."""
        # Four equal votes already hold the majority of seven, so the first
        # run stops there. A split repeats the step with all seven votes.
        # Every transient starts from the operating point with the same
        # step limit, so its first clocks are those of the shorter run.
        first = (VOTES + 1) // 2
        decisions = self._transient(cm, SEARCH_INPUT_V, 1, previous, trial,
                                    SETTLE_CLOCKS + first)
        votes = decisions[SETTLE_CLOCKS:]
        if len(set(votes)) > 1:
            decisions = self._transient(cm, SEARCH_INPUT_V, 1, previous,
                                        trial, SETTLE_CLOCKS + VOTES)
            votes = decisions[SETTLE_CLOCKS:]
        return votes


def offset(bench, cm, trim, center, span, tolerance):
    """Input-referred offset (negative trip point) at a fixed trim."""
    trip = find_trip(lambda v: bench.decide(cm, v, trim), -center, span,
                     tolerance)
    return -trip


def measure_cm(bench, cm, previous):
    if previous is None:
        raw = offset(bench, cm, 0, 0.0, RAW_SPAN_V, COARSE_TOL_V)
        centers = {"plus15": raw + 15 * STEP_GUESS_V,
                   "minus16": raw - 16 * STEP_GUESS_V}
        span = REACH_SPAN_V
    else:
        raw = offset(bench, cm, 0, previous["raw"], FOLLOW_SPAN_V,
                     COARSE_TOL_V)
        centers = {key: previous[key] for key in ("plus15", "minus16")}
        span = FOLLOW_SPAN_V

    trim = search_trim(lambda last, trial: bench.search_step(cm, last, trial))
    residual = offset(bench, cm, trim, 0.0, RESIDUAL_SPAN_V, FINE_TOL_V)
    plus15 = offset(bench, cm, 15, centers["plus15"], span, COARSE_TOL_V)
    minus16 = offset(bench, cm, -16, centers["minus16"], span, COARSE_TOL_V)
    return {"cm": cm, "raw": raw, "trim": trim, "residual": residual,
            "plus15": plus15, "minus16": minus16}


# ============================================================================
# Main
# ============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_deck(folder, header, netlist, root):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cells = netlist.read_text()
    if re.search(r"^\s*\.subckt\s+bias\s", cells, re.IGNORECASE | re.MULTILINE):
        bias = ""
    else:
        bias_cell = root / "cells" / "bias.spice"
        if not bias_cell.is_file():
            raise BenchError(f"{bias_cell} is missing")
        bias = f'.include "{bias_cell}"'
    template = (root / "benches" / "comparator_trim" / "trim_bench.sp")
    text = string.Template(template.read_text()).substitute(
        header=header, netlist=netlist, bias_include=bias,
        step_time=f"{STEP_TIME_NS}n")
    deck = folder / "trim_bench.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return deck


def main():
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
    if corner not in NOMINAL_CM_V:
        raise BenchError(f"no input common mode is set for corner {corner}")
    deck = write_deck(folder, environment("SIGNOFF_HEADER"),
                      environment("SIGNOFF_NETLIST"), root)

    results = []
    with open(folder / "ngspice.log", "w") as log:
        simulator = Simulator(deck, folder, log)
        bench = Bench(simulator, vdd, vddd, STEP_LIMIT_NS)
        previous = None
        for shift in CM_SHIFTS_V:
            cm = NOMINAL_CM_V[corner] + shift
            previous = measure_cm(bench, cm, previous)
            results.append(previous)
        if simulator.close() != 0:
            raise BenchError("ngspice exited with an error")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime

    print(f"corner {corner}, seed {seed}, {bench.trials} bisection trials, "
          f"ngspice CPU {cpu_s:.1f} s")
    print("cm (V)  raw (mV)  trim  residual (mV)  +15 (mV)  -16 (mV)")
    for r in sorted(results, key=lambda r: r["cm"]):
        print(f"{r['cm']:6.3f}  {1e3 * r['raw']:8.2f}  {r['trim']:4d}  "
              f"{1e3 * r['residual']:13.2f}  {1e3 * r['plus15']:8.2f}  "
              f"{1e3 * r['minus16']:8.2f}")
    for name, value in figures(results).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
