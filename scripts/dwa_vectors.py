import random
import sys
from pathlib import Path

from model import dwa

SEED = 2024
RANDOM_CYCLES = 6000
CODES = 16
STARTUP_CYCLES = 48  # product value of the RTL's start-up interval


def reference(rows, startup_cycles=STARTUP_CYCLES):
    """Expected unit_on, unit_test and hold after each rising edge, for rows of (rst_n, code, test_en, test_sel).

    The rows start from reset. The first startup_cycles edges after a reset are held at level 0.
    """
    pointer, held = 0, 0
    expected = []
    for rst_n, code, test_en, test_sel in rows:
        if rst_n:
            holding = held < startup_cycles
            pointer, unit_on, unit_test, hold = dwa.step(pointer, code, bool(test_en), test_sel, holding)
            if holding:
                held += 1
        else:
            pointer, held, unit_on, unit_test = 0, 0, 0, 0
            hold = dwa.reset_hold(startup_cycles)
        expected.append((unit_on, unit_test, hold))
    return expected


def interval(test_en, test_sel, startup_cycles=STARTUP_CYCLES):
    """The held edges after a reset, then one full-scale code, which leaves the pointer at 0.

    Every code here is nonzero, so an interval that ends one edge early or late changes unit_on
    as well as hold.
    """
    rows = [(1, 1 + index % (CODES - 1), test_en, test_sel) for index in range(startup_cycles)]
    rows.append((1, CODES - 1, test_en, test_sel))
    return rows


def every_code(test_en, test_sel):
    """Each code from each pointer position, a move to the position before every code."""
    rows = []
    pointer = 0
    for start in range(dwa.UNITS):
        for code in range(CODES):
            move = (start - pointer) % dwa.UNITS
            rows.append((1, move, test_en, test_sel))
            rows.append((1, code, test_en, test_sel))
            pointer = (start + dwa.level_of(code)) % dwa.UNITS
    return rows


def random_stream(generator, cycles):
    rows = []
    test_en, test_sel = 0, 0
    reset_left = 0
    for _ in range(cycles):
        # reset pulses of one to three cycles
        if reset_left == 0 and generator.random() < 0.01:
            reset_left = generator.randint(1, 3)

        # test mode toggled while running
        if generator.random() < 0.05:
            test_en ^= 1
        if generator.random() < 0.1:
            test_sel = generator.randrange(dwa.UNITS)

        rst_n = 0 if reset_left else 1
        reset_left = max(reset_left - 1, 0)
        rows.append((rst_n, generator.randrange(CODES), test_en, test_sel))
    return rows


def stimulus(seed=SEED, random_cycles=RANDOM_CYCLES, startup_cycles=STARTUP_CYCLES):
    rows = [(0, 0, 0, 0), (0, 0, 0, 0)]

    # EVERY CODE, TEST MODE OFF AND ON EACH UNIT
    # Each pass starts with a reset and the start-up interval, because every_code counts its
    # moves from pointer 0.
    rows += interval(0, 0, startup_cycles)
    rows += every_code(0, 0)
    for test_sel in range(dwa.UNITS):
        rows.append((0, 0, 0, 0))
        rows += interval(1, test_sel, startup_cycles)
        rows += every_code(1, test_sel)

    # RESETS INSIDE THE INTERVAL
    # Each reset must restart the count, so the whole interval after the last one is held.
    for count in (1, startup_cycles // 2, startup_cycles - 1, startup_cycles):
        rows.append((0, 0, 0, 0))
        rows += interval(0, 0, startup_cycles)[:count]
    rows.append((0, 0, 0, 0))
    rows += interval(1, 5, startup_cycles)

    # RANDOM STREAM
    rows.append((0, 0, 0, 0))
    rows += random_stream(random.Random(seed), random_cycles)
    return rows


def vector_lines(rows, expected=None):
    """One line a cycle: rst_n, code, test_en, test_sel, then the expected unit_on, unit_test and hold, in hex."""
    if expected is None:
        expected = reference(rows)
    lines = []
    for (rst_n, code, test_en, test_sel), (unit_on, unit_test, hold) in zip(rows, expected):
        lines.append(f"{rst_n:x} {code:x} {test_en:x} {test_sel:x} {unit_on:02x} {unit_test:02x} {hold:x}\n")
    return lines


def write(path, seed=SEED, random_cycles=RANDOM_CYCLES):
    lines = vector_lines(stimulus(seed, random_cycles))
    Path(path).write_text("".join(lines))
    return len(lines)


if __name__ == "__main__":
    print(f"{write(sys.argv[1])} cycles written to {sys.argv[1]}")
