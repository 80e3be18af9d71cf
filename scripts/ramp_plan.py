# ----------------------------------------------------------------------------
# ramp_plan.py  full-slope ramps through the coarse thresholds
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_plan as plan

SLOPE_LSB_PER_NS = 2.0
FIRST_PASS_EDGE_NS = 532.5
PASS_CLOCKS = 6
# each pass starts this long before its first sampling edge and ends after
# its last, so every sample falls on the full slope
LEAD_NS = 3.0
SAMPLES_PER_PASS = 3

# first sample of each pass; at 20 LSB a clock the samples land on the code
# centres of f = 12 and f = 4 beside every coarse threshold (x = 16, 32, 48)
PASS_START_X = [12.5, 20.5, 8.5, 16.5, 4.5]


def pass_edge_ns(number):
    return FIRST_PASS_EDGE_NS + number * PASS_CLOCKS * plan.PERIOD_NS


def ramp_x(number, t_ns):
    return PASS_START_X[number] + SLOPE_LSB_PER_NS * (t_ns - pass_edge_ns(number))


def samples():
    """(sampling edge in ns, x at that edge) for every sample on a ramp."""
    rows = []
    for number in range(len(PASS_START_X)):
        for k in range(SAMPLES_PER_PASS):
            edge = pass_edge_ns(number) + k * plan.PERIOD_NS
            rows.append((edge, ramp_x(number, edge)))
    return rows


def breakpoints():
    """(time in ns, x) corners of the input: held at the calibration level,
    then per pass a step to its start, a ramp and a hold."""
    points = [(0.0, plan.CAL_HOLD_X)]
    for number in range(len(PASS_START_X)):
        start = pass_edge_ns(number) - LEAD_NS
        end = pass_edge_ns(number) + (SAMPLES_PER_PASS - 1) * plan.PERIOD_NS + LEAD_NS
        step = start - 3 * plan.PERIOD_NS
        points.append((step, points[-1][1]))
        points.append((step + plan.EDGE_NS, ramp_x(number, start)))
        points.append((start, ramp_x(number, start)))
        points.append((end, ramp_x(number, end)))
    return points


def code_read_ns(edge_ns):
    return edge_ns + plan.LATENCY_CLOCKS * plan.PERIOD_NS + plan.PERIOD_NS / 2


def stop_ns():
    return code_read_ns(samples()[-1][0]) + plan.PERIOD_NS
