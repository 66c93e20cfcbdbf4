from pathlib import Path

import pytest

from model import dwa
from scripts import dwa_vectors, logic_bench
from scripts.logic_bench import BENCH_COUNT, RESET_COUNT, BenchError


def read_case(name):
    return Path("tests/cases", name).read_text()


# CLOSING LINES

def test_bench_count_of_a_known_log():
    assert logic_bench.final_count(read_case("dwa_tb_run.log"), BENCH_COUNT) == (5315, 2)


def test_reset_count_of_a_known_log():
    assert logic_bench.final_count(read_case("dwa_reset_tb_run.log"), RESET_COUNT) == (605, 40, 2)


def test_a_bench_that_stopped_has_no_count():
    with pytest.raises(BenchError):
        logic_bench.final_count(read_case("dwa_tb_stopped.log"), BENCH_COUNT)


@pytest.mark.parametrize("text", [
    "",
    "cycles = 5315, failures = two\n",
    "cycles = 5315\n",
    "checks = 605, unknown_outputs = 0\n",
    "cycles = 5315, failures = 0\nmismatch at cycle 9: unit_on expected 01 got 02, unit_test expected 00 got 00, hold expected 0 got 0\n",
])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.final_count(text, BENCH_COUNT)


@pytest.mark.parametrize("text", [
    "checks = 605, unknown_outputs = 0\n",
    "checks = 605, unknown_outputs = 0, failures = \n",
    "cycles = 5315, failures = 0\n",
])
def test_a_reset_count_without_its_failures_fails(text):
    with pytest.raises(BenchError):
        logic_bench.final_count(text, RESET_COUNT)


# REFERENCE

def test_reference_of_a_known_stream_with_no_interval():
    rows = [
        (0, 0, 0, 0),
        (1, 3, 0, 0),   # units 0 to 2
        (1, 7, 0, 0),   # units 3 to 7, then 0 and 1
        (1, 12, 0, 0),  # clamped to 8 from pointer 2
        (1, 1, 1, 2),   # unit 2 taken by test mode
        (1, 1, 1, 5),
        (0, 4, 1, 5),
        (1, 2, 0, 0),
    ]
    assert dwa_vectors.reference(rows, startup_cycles=0) == [
        (0x00, 0x00, 0),
        (0x07, 0x00, 0),
        (0xFB, 0x00, 0),
        (0xFF, 0x00, 0),
        (0x00, 0x04, 0),
        (0x08, 0x20, 0),
        (0x00, 0x00, 0),
        (0x03, 0x00, 0),
    ]


def test_reference_holds_level_0_through_the_interval():
    rows = [
        (0, 0, 0, 0),
        (1, 3, 0, 0),   # held
        (1, 5, 1, 2),   # held, unit 2 under test
        (1, 3, 0, 0),   # units 0 to 2, the pointer still at 0
        (1, 2, 0, 0),   # units 3 and 4
        (0, 4, 0, 0),
        (1, 4, 0, 0),   # held
        (0, 4, 0, 0),   # reset inside the interval
        (1, 4, 0, 0),   # held
        (1, 4, 1, 6),   # held
        (1, 9, 1, 6),   # every unit but 6
    ]
    assert dwa_vectors.reference(rows, startup_cycles=2) == [
        (0x00, 0x00, 1),
        (0x00, 0x00, 1),
        (0x00, 0x04, 1),
        (0x07, 0x00, 0),
        (0x18, 0x00, 0),
        (0x00, 0x00, 1),
        (0x00, 0x00, 1),
        (0x00, 0x00, 1),
        (0x00, 0x00, 1),
        (0x00, 0x40, 1),
        (0xBF, 0x40, 0),
    ]


def test_reference_at_the_product_value():
    rows = [(0, 0, 0, 0)] + [(1, 8, 0, 0)] * 50
    expected = dwa_vectors.reference(rows)
    assert expected[0] == (0x00, 0x00, 1)
    assert expected[1:49] == [(0x00, 0x00, 1)] * 48
    assert expected[49:] == [(0xFF, 0x00, 0)] * 2


def test_hold_is_0_in_reset_with_no_interval():
    rows = [(0, 0, 0, 0), (1, 8, 0, 0), (0, 8, 0, 0)]
    assert [hold for _, _, hold in dwa_vectors.reference(rows, startup_cycles=0)] == [0, 0, 0]


def test_a_held_edge_keeps_the_pointer_and_test_mode():
    assert dwa.step(5, 7, True, 3, held=True) == (5, 0x00, 0x08, 1)
    assert dwa.step(5, 7, True, 3) == (4, 0xE7, 0x08, 0)
    with pytest.raises(ValueError):
        dwa.step(0, 16, held=True)


def test_stimulus_covers_codes_resets_and_test_mode():
    rows = dwa_vectors.stimulus()
    assert rows[0][0] == 0

    pointer, held, pairs = 0, 0, set()
    for rst_n, code, test_en, test_sel in rows:
        if not rst_n:
            pointer, held = 0, 0
        elif held < dwa_vectors.STARTUP_CYCLES:
            held += 1
        else:
            pairs.add((pointer, code))
            pointer = (pointer + min(code, 8)) % 8
    assert pairs == {(start, code) for start in range(8) for code in range(16)}

    running = rows[2:]
    assert sum(1 for before, after in zip(running, running[1:]) if before[0] and not after[0]) > 10
    assert sum(1 for before, after in zip(running, running[1:]) if before[0] and after[0] and before[2] != after[2]) > 10
    assert {test_sel for rst_n, _, test_en, test_sel in running if rst_n and test_en} == set(range(8))


def held_runs(rows):
    """(index of the first edge, edges run before the next reset) after each release of reset."""
    releases = [index + 1 for index, (before, after) in enumerate(zip(rows, rows[1:])) if not before[0] and after[0]]
    runs = []
    for index in releases:
        length = 0
        while index + length < len(rows) and rows[index + length][0]:
            length += 1
        runs.append((index, length))
    return runs


def test_stimulus_ends_intervals_on_nonzero_codes_and_resets_inside_them():
    rows = dwa_vectors.stimulus()
    last = dwa_vectors.STARTUP_CYCLES
    written = len(rows) - dwa_vectors.RANDOM_CYCLES

    # written sections: ten whole intervals, each ended and followed by a nonzero code, and four cut short
    runs = [(index, length) for index, length in held_runs(rows) if index < written]
    whole = [index for index, length in runs if length > last]
    assert len(whole) == 10
    assert all(rows[index + last - 1][1] and rows[index + last][1] for index in whole)
    expected = dwa_vectors.reference(rows)
    assert all(expected[index + last - 1][2] == 1 and expected[index + last][2] == 0 for index in whole)
    assert [length for _, length in runs if length <= last] == [1, last // 2, last - 1, last]

    # random stream: resets both inside and after the interval
    runs = [length for index, length in held_runs(rows) if index >= written]
    assert sum(1 for length in runs if length > last) > 20
    assert sum(1 for length in runs if length <= last) > 5


# TESTBENCHES

def test_bench_counts_every_wrong_expectation(tmp_path):
    lines = dwa_vectors.vector_lines(dwa_vectors.stimulus(random_cycles=100))
    for index in (10, 200, len(lines) - 1):
        fields = lines[index].split()
        fields[4] = f"{int(fields[4], 16) ^ 0x81:02x}"
        lines[index] = " ".join(fields) + "\n"
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("".join(lines))
    log = logic_bench.simulate(tmp_path, logic_bench.BENCH, [f"+vectors={vectors}"])
    assert logic_bench.final_count(log, BENCH_COUNT) == (len(lines), 3)


def test_bench_checks_hold_every_cycle(tmp_path):
    lines = dwa_vectors.vector_lines(dwa_vectors.stimulus(random_cycles=100))
    indices = (0, 30, 49, 50, len(lines) - 1)  # in reset, inside the interval, its last edge, the first code, running
    for index in indices:
        fields = lines[index].split()
        fields[6] = f"{int(fields[6], 16) ^ 1:x}"
        lines[index] = " ".join(fields) + "\n"
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("".join(lines))
    log = logic_bench.simulate(tmp_path, logic_bench.BENCH, [f"+vectors={vectors}"])
    assert logic_bench.final_count(log, BENCH_COUNT) == (len(lines), len(indices))


@pytest.mark.parametrize("startup_cycles", [dwa_vectors.STARTUP_CYCLES - 1, dwa_vectors.STARTUP_CYCLES + 1])
def test_bench_catches_an_interval_one_edge_off(tmp_path, startup_cycles):
    rows = dwa_vectors.stimulus(random_cycles=100)
    wrong = dwa_vectors.reference(rows, startup_cycles)
    differing = sum(1 for first, second in zip(wrong, dwa_vectors.reference(rows)) if first != second)
    lines = dwa_vectors.vector_lines(rows, wrong)
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("".join(lines))
    log = logic_bench.simulate(tmp_path, logic_bench.BENCH, [f"+vectors={vectors}"])
    assert differing > 0
    assert logic_bench.final_count(log, BENCH_COUNT) == (len(lines), differing)


@pytest.mark.parametrize("original, mutated", [
    ("(held == STARTUP_CYCLES)", "(held == STARTUP_CYCLES - 1)"),  # interval one edge short
    ("hold <= 1'b1;", "hold <= 1'b0;"),                          # hold clear in reset
    ("hold <= !started;", "hold <= 1'b1;"),                      # hold never falls
    ("assign hold = 1'b0;", "assign hold = !rst_n;"),            # hold in reset with no interval
])
def test_reset_bench_catches_a_wrong_hold(tmp_path, monkeypatch, original, mutated):
    text = Path(logic_bench.RTL).read_text()
    assert text.count(original) == 1
    rtl = tmp_path / "dwa.sv"
    rtl.write_text(text.replace(original, mutated))
    monkeypatch.setattr(logic_bench, "RTL", str(rtl))
    checks, unknown_outputs, failures = logic_bench.final_count(logic_bench.simulate(tmp_path, logic_bench.RESET_BENCH), RESET_COUNT)
    assert checks > 0 and unknown_outputs == 0
    assert failures > 0


def test_bench_stops_on_a_garbled_vector(tmp_path):
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("0 0 0 0 00 00 1\n1 3 0 0 07 00\n1 z 0 0 00 00 1\n")
    with pytest.raises(BenchError):
        logic_bench.simulate(tmp_path, logic_bench.BENCH, [f"+vectors={vectors}"])


def test_clean_design_gives_zero_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    assert capsys.readouterr().out == "failures = 0\nunknown_outputs = 0\n"


def test_missing_icarus_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_short_run_of_the_vectors_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write = dwa_vectors.write
    monkeypatch.setattr(dwa_vectors, "write", lambda path: write(path) + 1)
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""
