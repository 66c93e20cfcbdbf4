from pathlib import Path

import pytest

from scripts import datasheet
from scripts.sweep_runs import SweepError

RIPPLE = {"name": "ripple", "figure": "ripple.vset_ripple_mv", "max": 3, "unit": "mV"}
PSRR = {"name": "psrr", "figure": "psrr.psrr_db", "min": 30, "unit": "dB"}
SIGMA = {"name": "unit_sigma", "figure": "unit_match.unit_sigma_pct", "max": 0.5, "samples": 30}
POWER = {"name": "power", "figure": "power.power_mw", "max": 0.4, "corners": ["tt"]}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def at_corners(*numbers):
    return {corner: [value] for corner, value in zip(CORNERS, numbers)}


@pytest.mark.parametrize("numbers", [(1.6, 1.2, 1.3, 2.2, 2.0), (2.2, 2.0, 1.3, 1.6, 1.2)])
def test_spread_over_corners_in_either_order(numbers):
    least, typical, greatest = datasheet.spread(RIPPLE, at_corners(*numbers))
    assert (least, greatest) == (1.2, 2.2)
    assert typical == numbers[0]


def test_spread_of_samples_is_their_range_and_mean():
    least, typical, greatest = datasheet.spread(SIGMA, {"tt": [0.2, 0.1, 0.3]})
    assert (least, greatest) == (0.1, 0.3)
    assert typical == pytest.approx(0.2)


def test_a_row_at_one_corner_ignores_the_others():
    assert datasheet.spread(POWER, {"tt": [0.22], "ff_hot": [0.9]}) == (0.22, 0.22, 0.22)


def test_judgement_of_min_and_max_rows():
    assert datasheet.judgement(RIPPLE, at_corners(1, 1, 1, 1, 2.9)) == "met"
    assert datasheet.judgement(RIPPLE, at_corners(1, 1, 3.1, 1, 1)) == "missed"
    assert datasheet.judgement(PSRR, at_corners(35, 29, 40, 40, 40)) == "missed"
    assert datasheet.judgement(PSRR, at_corners(35, 31, 40, 40, 40)) == "met"


def test_a_missing_corner_is_never_met():
    found = at_corners(1, 1, 1, 1)
    assert datasheet.judgement(RIPPLE, found) == "missed, no value at ff_hot"


def test_one_sample_over_misses():
    assert datasheet.judgement(SIGMA, {"tt": [0.1] * 29 + [0.51]}) == "missed"


def test_fill_needs_its_markers():
    text = "a\n<!-- figures: made by scripts/datasheet.py -->\nold\n<!-- end of figures -->\nb"
    assert "new" in datasheet.fill(text, "figures", "new")
    assert "old" not in datasheet.fill(text, "figures", "new")
    with pytest.raises(datasheet.SweepError):
        datasheet.fill("no markers", "figures", "new")


def test_missing_values_file_fails(tmp_path):
    assert datasheet.main(["--values", str(tmp_path / "none.csv"), "--run", "x", "--sequence", str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nripple,tt,one,mV,schematic\n")
    assert datasheet.main(["--values", str(values), "--run", "x", "--sequence", str(tmp_path)]) == 1


def test_a_missing_sequencing_run_is_written_as_failed(tmp_path):
    Path(f"{tmp_path}.commit").write_text("abc1234\n")
    table, failed = datasheet.sequence_table(tmp_path)
    assert set(failed) == {(corner, name) for corner in datasheet.SEQUENCE_CORNERS for name in datasheet.SEQUENCES}
    assert "run failed" in table


def test_sequencing_figures_are_read_from_the_post_log(tmp_path):
    for corner in datasheet.SEQUENCE_CORNERS:
        for name in datasheet.SEQUENCES:
            run = tmp_path / "spec" / name / corner
            run.mkdir(parents=True)
            (run / "run.log").write_text("ngspice done\n")
            (run / "post.log").write_text("".join(f"{figure} = {index + 0.5}\n" for index, (figure, _, _) in enumerate(datasheet.SEQUENCE_FIGURES)))
    (tmp_path / "spec" / "sequence_logic_first" / "ss_cold" / "post.log").write_text("vset_valid_us = 9\n")
    Path(f"{tmp_path}.commit").write_text("abc1234\n")
    table, failed = datasheet.sequence_table(tmp_path)
    assert list(failed) == [("ss_cold", "sequence_logic_first")]
    valid = [figure for figure, _, _ in datasheet.SEQUENCE_FIGURES].index("vset_valid_us")
    assert f"| {valid + 0.5:g} | {valid + 0.5:g} | {valid + 0.5:g} | run failed | {valid + 0.5:g} | {valid + 0.5:g} | us |" in table
    assert "`make sequence` on commit abc1234," in table
    assert ("| figure | tt, VDDA first | tt, VDDD first | ss_cold, VDDA first | ss_cold, VDDD first | "
            "ff_hot, VDDA first | ff_hot, VDDD first | unit |") in table


def test_sequencing_runs_without_their_commit_fail(tmp_path):
    with pytest.raises(SweepError):
        datasheet.sequence_table(tmp_path)
