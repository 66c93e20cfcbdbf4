import numpy as np

UNITS = 8
TOP_LEVEL = 8


def level_of(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is not a 4-bit value")
    return min(code, TOP_LEVEL)


def window(pointer, level):
    """Units pointer to pointer + level - 1, modulo 8, as a bit mask."""
    mask = 0
    for offset in range(level):
        mask |= 1 << ((pointer + offset) % UNITS)
    return mask


def step(pointer, code, test_en=False, test_sel=0, held=False):
    """One rising edge of clk_logic: returns the next pointer, unit_on, unit_test and hold.

    A held edge, one inside the start-up interval after reset, takes level 0 whatever the code
    and leaves hold at 1. The first edge that is not held clears it.
    """
    level = level_of(code)
    if held:
        level = 0
    test_mask = (1 << test_sel) if test_en else 0
    unit_on = window(pointer, level) & ~test_mask & 0xFF
    return (pointer + level) % UNITS, unit_on, test_mask, int(held)


def reset_hold(startup_cycles):
    """hold while reset is asserted: 1 with a start-up interval, 0 in a build without one."""
    return int(startup_cycles > 0)


def selections(codes, pointer=0):
    """Rows of 0/1 unit selections, one a clock cycle, for a stream of codes."""
    rows = np.zeros((len(codes), UNITS), dtype=int)
    for index, code in enumerate(codes):
        pointer, unit_on, *_ = step(pointer, int(code))
        rows[index] = [(unit_on >> unit) & 1 for unit in range(UNITS)]
    return rows
