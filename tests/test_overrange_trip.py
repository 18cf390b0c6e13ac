import shutil
from pathlib import Path

import pytest

import overrange_trip
import stage

CASE = Path(__file__).resolve().parent / "cases" / "overrange_trip"


@pytest.fixture
def folder(tmp_path):
    for name in ("conversions.txt", "timing.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(path, k, column, value):
    """Set one field of the row of conversion k."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        if words[0] == str(k):
            words[header.index(column)] = str(value)
            lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def figures(folder):
    return dict(overrange_trip.report(folder))


def test_known_answer(folder):
    result = figures(folder)
    assert result["dac_code_mismatches"] == 0
    assert result["code_errors"] == 0
    assert result["residue_max_vref"] == pytest.approx(1.005)
    assert result["error_max_mv"] == pytest.approx(2.0)
    assert result["trip_offset_raised_uv"] == pytest.approx(20, abs=1e-3)
    assert result["trip_offset_lowered_uv"] == pytest.approx(-10, abs=1e-3)
    assert result["bound_first_raised"] == 2
    assert result["bound_first_lowered"] == 1
    assert result["bound_releases_raised"] == 1
    assert result["bound_releases_lowered"] == 1
    assert result["decision_max_ns"] == pytest.approx(1.41)
    assert result["undecided_trials"] == 1
    assert result["bound_max_ns"] == pytest.approx(1.18)
    assert result["bound_min_ns"] == pytest.approx(1.16)
    assert result["dac_delay_max_ns"] == pytest.approx(1.80)
    assert result["all_done_to_release_min_ps"] == pytest.approx(50)
    assert result["bound_residue_max_vref"] == pytest.approx(0.80085)
    assert result["bound_to_release_min_ps"] == pytest.approx(60)
    assert result["bound_to_release_max_ps"] == pytest.approx(80)
    assert result["all_done_after_release_min_ps"] == pytest.approx(240)
    assert result["bound_releases_never_done"] == 1
    assert result["late_decisions_against_held_bit"] == 1
    assert result["late_dac_cost_mv"] == pytest.approx(0.1)


def test_release_lag_in_either_order(folder):
    edit(folder / "timing.txt", 13, "release", 13.43e-9)
    edit(folder / "timing.txt", 17, "release", 13.43e-9)
    result = figures(folder)
    assert result["bound_to_release_min_ps"] == pytest.approx(60)
    assert result["bound_to_release_max_ps"] == pytest.approx(80)


def test_done_release_delay_in_either_order(folder):
    edit(folder / "timing.txt", 9, "release", 13.18e-9)
    assert figures(folder)["all_done_to_release_min_ps"] == pytest.approx(60)


def test_bound_residue_in_either_order(folder):
    edit(folder / "conversions.txt", 17, "vres", -0.33)
    assert figures(folder)["bound_residue_max_vref"] == pytest.approx(0.825)


def test_trip_offsets_follow_their_own_shift(folder):
    edit(folder / "conversions.txt", 13, "vin", 0.35999)
    edit(folder / "conversions.txt", 17, "vin", 0.24002)
    result = figures(folder)
    assert result["trip_offset_raised_uv"] == pytest.approx(-10, abs=1e-3)
    assert result["trip_offset_lowered_uv"] == pytest.approx(20, abs=1e-3)


def figures_until_the_raised_run_fails(folder):
    """Figures reported before the raised run's record error stops the report."""
    result = {}
    with pytest.raises(stage.RecordError, match="raised"):
        for name, value in overrange_trip.report(folder):
            result[name] = value
    return result


def test_release_by_all_done_is_not_a_bound_release(folder):
    edit(folder / "timing.txt", 13, "all_done", 13.30e-9)
    result = figures_until_the_raised_run_fails(folder)
    assert result["bound_first_raised"] == 1
    assert result["bound_releases_raised"] == 0
    assert result["bound_releases_lowered"] == 1


def test_release_after_all_done_is_not_a_bound_release(folder):
    edit(folder / "timing.txt", 13, "all_done", 13.39e-9)
    result = figures_until_the_raised_run_fails(folder)
    assert result["bound_first_raised"] == 2
    assert result["bound_releases_raised"] == 0


def test_bound_release_needs_the_release_before_all_done():
    line = dict(finished=1, all_done=13.65e-9, bound=13.35e-9, release=13.41e-9)
    assert overrange_trip.released_by_bound(line)
    assert overrange_trip.released_by_bound(dict(line, finished=0, all_done=0))
    assert not overrange_trip.released_by_bound(dict(line, all_done=13.1e-9))
    assert overrange_trip.bound_first(dict(line, all_done=13.38e-9))
    assert not overrange_trip.released_by_bound(dict(line, all_done=13.38e-9))


def test_wrong_codes_are_counted(folder):
    edit(folder / "conversions.txt", 10, "d1", 1.2)
    edit(folder / "conversions.txt", 15, "d2", 1.2)
    edit(folder / "conversions.txt", 15, "d1", 0)
    edit(folder / "conversions.txt", 15, "d0", 0)
    result = figures(folder)
    assert result["code_errors"] == 1
    assert result["dac_code_mismatches"] == 2


def test_trial_code_outside_the_two_next_to_the_level(folder):
    edit(folder / "conversions.txt", 9, "d2", 0)
    edit(folder / "conversions.txt", 9, "d1", 1.2)
    assert figures(folder)["code_errors"] == 1


def test_no_bound_release_fails_after_the_figures(folder):
    edit(folder / "timing.txt", 17, "finished", 1)
    edit(folder / "timing.txt", 17, "all_done", 13.2e-9)
    printed = []
    with pytest.raises(stage.RecordError, match="lowered"):
        for name, value in overrange_trip.report(folder):
            printed.append(name)
    assert "residue_max_vref" in printed


def test_missing_records_fail(tmp_path, folder):
    with pytest.raises(stage.RecordError):
        figures(tmp_path / "empty")
    (folder / "timing.txt").unlink()
    with pytest.raises(stage.RecordError):
        figures(folder)


@pytest.mark.parametrize(
    "name, k, column, value",
    [
        ("timing.txt", 9, "finished", 0.5),
        ("timing.txt", 9, "decided", 2),
        ("timing.txt", 9, "k", 99),
        ("timing.txt", 9, "bound", 1e9),
        ("conversions.txt", 15, "shift", 0.03),
        ("conversions.txt", 15, "kind", 3),
        ("conversions.txt", 15, "vres", "nan"),
        ("conversions.txt", 15, "vres", "x"),
    ],
)
def test_garbled_records_fail(folder, name, k, column, value):
    edit(folder / name, k, column, value)
    with pytest.raises(stage.RecordError):
        figures(folder)


def test_a_move_without_trials_fails(folder):
    for k in (15, 17):
        edit(folder / "conversions.txt", k, "kind", 1)
        edit(folder / "conversions.txt", k, "vin", -0.6)
        edit(folder / "conversions.txt", k, "vres", -0.4)
        for column in ("d2", "d1", "d0"):
            edit(folder / "conversions.txt", k, column, 0)
    with pytest.raises(stage.RecordError, match="lowered"):
        figures(folder)
