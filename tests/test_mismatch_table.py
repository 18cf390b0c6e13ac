import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import mismatch_table

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def record(error, end, offset):
    return {"error_max_mv": error, "end_residue_vref": end, "offset_mv": offset}


def test_three_samples_known_answer():
    corner, found = mismatch_table.samples(CASES / "three")
    assert corner == "typ_1p20V_27C"
    assert sorted(found) == [1, 2, 3]
    assert found[2] == record(4.515, 1.00212, -4.0)

    values = mismatch_table.summary(found)
    assert values["count"] == 3
    assert values["offset_mean_mv"] == pytest.approx(-2.5)
    assert values["offset_sigma_mv"] == pytest.approx(1.5)
    assert values["offset_largest_mv"] == pytest.approx(-4.0)
    assert values["end_residue_vref"] == pytest.approx(1.00941)
    assert values["error_max_mv"] == pytest.approx(4.515)


def test_nominal_run_is_left_out():
    _, found = mismatch_table.samples(CASES / "three")
    assert all(row["offset_mv"] != pytest.approx(8.85658e-06) for row in found.values())


def test_worst_in_either_order():
    low, high = record(1.0, 1.001, 3.0), record(2.0, 1.012, -5.0)
    for found in ({1: low, 2: high}, {1: high, 2: low}):
        values = mismatch_table.summary(found)
        assert values["error_max_mv"] == 2.0
        assert values["end_residue_vref"] == 1.012
        assert values["offset_largest_mv"] == -5.0
        assert values["offset_sigma_mv"] == pytest.approx(8 / 2**0.5)


def test_tables_carry_the_figures():
    _, found = mismatch_table.samples(CASES / "three")
    rows = mismatch_table.sample_table(found)
    assert "   * - 2\n     - 4.515\n     - 1.0021\n     - -4.00" in rows
    summary = mismatch_table.summary_table({"all": ("typ_1p20V_27C", found)})
    assert "   * - all\n     - typ_1p20V_27C\n     - 3\n     - 1.500\n     - -2.500\n     - -4.000" in summary


def test_garbled_figure_fails():
    with pytest.raises(mismatch_table.SampleError, match="not a number"):
        mismatch_table.samples(CASES / "garbled")


def test_sample_without_figures_fails():
    with pytest.raises(mismatch_table.SampleError, match="no post.log"):
        mismatch_table.samples(CASES / "missing")


def test_missing_figure_and_repeated_figure_fail():
    with pytest.raises(mismatch_table.SampleError, match="no offset_mv"):
        mismatch_table.figures("error_max_mv = 1.0\nend_residue_vref = 1.0\n")
    with pytest.raises(mismatch_table.SampleError, match="twice"):
        mismatch_table.figures("error_max_mv = 1.0\nend_residue_vref = 1.0\noffset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(mismatch_table.SampleError, match="not finite"):
        mismatch_table.figures("error_max_mv = nan\nend_residue_vref = 1.0\noffset_mv = 1\n")


def test_gaps_corners_and_empty_folders_fail(tmp_path):
    with pytest.raises(mismatch_table.SampleError, match="0 samples"):
        mismatch_table.samples(tmp_path)

    gap = tmp_path / "gap"
    shutil.copytree(CASES / "three", gap)
    shutil.rmtree(gap / "spec" / "residue" / "typ_1p20V_27C_sample_2")
    with pytest.raises(mismatch_table.SampleError, match="not 1 to 2"):
        mismatch_table.samples(gap)

    mixed = tmp_path / "mixed"
    shutil.copytree(CASES / "three", mixed)
    runs = mixed / "spec" / "residue"
    (runs / "typ_1p20V_27C_sample_3").rename(runs / "slow_1p08V_85C_sample_3")
    with pytest.raises(mismatch_table.SampleError, match="2 corners"):
        mismatch_table.samples(mixed)


def test_command_line(capsys):
    assert mismatch_table.main(["mismatch_table.py"]) == 2
    assert mismatch_table.main(["mismatch_table.py", str(CASES / "missing")]) == 1
    assert mismatch_table.main(["mismatch_table.py", str(CASES / "three"), str(CASES / "three")]) == 1
    capsys.readouterr()
    assert mismatch_table.main(["mismatch_table.py", str(CASES / "three")]) == 0
    assert "     - 1.0094\n" in capsys.readouterr().out
