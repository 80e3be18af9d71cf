# ----------------------------------------------------------------------------
# adc_plan.py  converter bench timing and input levels
# ----------------------------------------------------------------------------

PERIOD_NS = 10.0
FIRST_RISE_NS = 2.5
RESET_RELEASE_NS = 50.0
LATENCY_CLOCKS = 4
CLOCKS_PER_LEVEL = 2

# input scale about a 1.10 V common mode
LSB_V = 0.0125
BOTTOM_V = -0.4
COMMON_MODE_V = 1.10

# x = 8 puts fine comparator 4 at its largest swing during the search
CAL_HOLD_X = 8.0
# Levels change half a period after a rising edge, once the fine comparators
# have sampled on their delayed clock. A change 1.5 ns after the edge reached
# the ring through the leading edge of the fine path's step response before
# clkf sampled, and read one code high at 14 of 20 levels at tt.
STAIRCASE_START_NS = 497.5
EDGE_NS = 0.2
# every comparator group is captured on the rising edge after its decision
CAPTURE_MARGIN_NS = 0.5

# comparator input common modes are averaged before reset release
COMMON_MODE_WINDOW_NS = (20.0, 45.0)

# code centres spread over the range, so every comparator changes state,
# then two levels above and one below the range
STAIRCASE_CODES = [0, 3, 7, 10, 13, 17, 20, 23, 27, 30,
                   33, 36, 40, 43, 46, 50, 53, 56, 60, 63]
OUT_OF_RANGE_X = [-6.0, 70.0, 78.0]


def levels():
    """(x, expected code, in_range) for each level, in order."""
    plan = [(code + 0.5, code, True) for code in STAIRCASE_CODES]
    for x in OUT_OF_RANGE_X:
        plan.append((x, 0 if x < 0 else 63, False))
    return plan


def level_start_ns(index):
    return STAIRCASE_START_NS + index * CLOCKS_PER_LEVEL * PERIOD_NS


def sample_edge_ns(index):
    """Rising edge that samples a level, the last of its clocks."""
    first = level_start_ns(index) + (FIRST_RISE_NS - STAIRCASE_START_NS) % PERIOD_NS
    return first + (CLOCKS_PER_LEVEL - 1) * PERIOD_NS


def capture_read_ns(index):
    """Comparator outputs of a sampled level, just before the capture edge."""
    return sample_edge_ns(index) + PERIOD_NS - CAPTURE_MARGIN_NS


def code_read_ns(index):
    """Mid-period after the edge that registers the sampled level's code."""
    return sample_edge_ns(index) + LATENCY_CLOCKS * PERIOD_NS + PERIOD_NS / 2


def stop_ns():
    return code_read_ns(len(levels()) - 1) + PERIOD_NS


def power_window_ns():
    """From the first level to the end of the last, converting throughout."""
    return STAIRCASE_START_NS, level_start_ns(len(levels()))


def differential_v(x):
    return BOTTOM_V + x * LSB_V
