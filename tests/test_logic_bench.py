from pathlib import Path

import pytest

from scripts import dwa_vectors, logic_bench
from scripts.logic_bench import BENCH_COUNT, RESET_COUNT, BenchError


def read_case(name):
    return Path("tests/cases", name).read_text()


# CLOSING LINES

def test_bench_count_of_a_known_log():
    assert logic_bench.final_count(read_case("dwa_tb_run.log"), BENCH_COUNT) == (5315, 2)


def test_reset_count_of_a_known_log():
    assert logic_bench.final_count(read_case("dwa_reset_tb_run.log"), RESET_COUNT) == (605, 40)


def test_a_bench_that_stopped_has_no_count():
    with pytest.raises(BenchError):
        logic_bench.final_count(read_case("dwa_tb_stopped.log"), BENCH_COUNT)


@pytest.mark.parametrize("text", [
    "",
    "cycles = 5315, failures = two\n",
    "cycles = 5315\n",
    "checks = 605, unknown_outputs = 0\n",
    "cycles = 5315, failures = 0\nmismatch at cycle 9: unit_on expected 01 got 02, unit_test expected 00 got 00\n",
])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.final_count(text, BENCH_COUNT)


# REFERENCE

def test_reference_of_a_known_stream():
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
    assert dwa_vectors.reference(rows) == [
        (0x00, 0x00),
        (0x07, 0x00),
        (0xFB, 0x00),
        (0xFF, 0x00),
        (0x00, 0x04),
        (0x08, 0x20),
        (0x00, 0x00),
        (0x03, 0x00),
    ]


def test_stimulus_covers_codes_resets_and_test_mode():
    rows = dwa_vectors.stimulus()
    assert rows[0][0] == 0

    pointer, pairs = 0, set()
    for rst_n, code, test_en, test_sel in rows:
        if rst_n:
            pairs.add((pointer, code))
            pointer = (pointer + min(code, 8)) % 8
        else:
            pointer = 0
    assert pairs == {(start, code) for start in range(8) for code in range(16)}

    running = rows[2:]
    assert sum(1 for before, after in zip(running, running[1:]) if before[0] and not after[0]) > 10
    assert sum(1 for before, after in zip(running, running[1:]) if before[0] and after[0] and before[2] != after[2]) > 10
    assert {test_sel for rst_n, _, test_en, test_sel in running if rst_n and test_en} == set(range(8))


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


def test_bench_stops_on_a_garbled_vector(tmp_path):
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("0 0 0 0 00 00\n1 3 0 0 07\n1 z 0 0 00 00\n")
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
