"""Counting rules of the control logic in rtl/cdc_ctrl.sv: T1's length, the preset, N2, CODE and ERR."""

# phase lengths in clocks
WAKE_CLOCKS = 2
AUTOZERO_LIMIT = 128
BACKOFF_CLOCKS = 12
HOLD_CLOCKS = 8
SETTLE_CLOCKS = 8
RECOVER_CLOCKS = 8
T2_LIMIT = 512

N2_MAX = 1023
N2_MIN = 16

# trim and code ranges
FULL_SCALE = 256
GAIN_CODES = range(256)
OFFSET_CODES = range(-64, 64)
CODE_MIN = -256
CODE_MAX = 255


def t1_half_clocks(trim_gain):
    """T1 in half clocks: t1_clocks rising edges, and t1_tail's half clock for an odd TRIM_GAIN."""
    if trim_gain not in GAIN_CODES:
        raise ValueError(f"TRIM_GAIN {trim_gain} is outside 0..255")
    t1_clocks = 224 + trim_gain // 2
    return 2 * t1_clocks + trim_gain % 2


def preset(trim_offset):
    if trim_offset not in OFFSET_CODES:
        raise ValueError(f"TRIM_OFFSET {trim_offset} is outside -64..63")
    return FULL_SCALE + trim_offset


def n2_count(first_high):
    """N2 from the number of the first T2 evaluation that reads high, or None if none does.

    T2 ends on the rising edge with count T2_LIMIT, which still reads evaluations 1023 and 1024.
    Any evaluation from N2_MAX on is out of range and reports N2_MAX, as a time-out does.
    """
    if first_high is None:
        return N2_MAX
    if first_high < 0:
        raise ValueError(f"T2 evaluation {first_high} is negative")
    return first_high if first_high < N2_MAX else N2_MAX


def result(n2, trim_offset, aborted=False):
    """CODE as a signed integer and ERR as 0 or 1, as REPORT sets them."""
    if not 0 <= n2 <= N2_MAX:
        raise ValueError(f"N2 {n2} is outside 0..{N2_MAX}")
    if aborted:
        n2 = N2_MAX
    failed = aborted or n2 == N2_MAX

    difference = preset(trim_offset) - n2
    saturated = not CODE_MIN <= difference <= CODE_MAX
    code = min(max(difference, CODE_MIN), CODE_MAX)
    return code, int(failed or saturated or n2 < N2_MIN)
