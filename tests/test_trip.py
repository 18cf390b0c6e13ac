import pytest

import stage
import trip

VDDD = 1.2


def bits(code):
    value = code + 2
    return [VDDD if value & mask else 0.0 for mask in (4, 2, 1)]


def write_records(folder, conversions, timing):
    lines = [" ".join(trip.CONVERSIONS)]
    for k, (kind, vin, vres, code) in enumerate(conversions):
        lines.append(" ".join(str(value) for value in [k, kind, vin, vres, *bits(code), VDDD]))
    (folder / "conversions.txt").write_text("\n".join(lines) + "\n")
    lines = [" ".join(trip.TIMING)]
    for k, row in enumerate(timing):
        lines.append(" ".join(str(value) for value in [k, *row]))
    (folder / "timing.txt").write_text("\n".join(lines) + "\n")


# clock, decided, done, bound, release, select, phase2, held, final (times in s from the period start)
QUICK = (12.1e-9, 1, 12.8e-9, 13.3e-9, 12.95e-9, 13.9e-9, 12.55e-9, 1, 1)
LATE = (12.1e-9, 1, 13.6e-9, 13.3e-9, 13.36e-9, 14.3e-9, 12.55e-9, 0, 1)
NEVER = (12.1e-9, 0, 0, 13.3e-9, 13.36e-9, 14.3e-9, 12.55e-9, 0, 0)


def scenario(late_error=0.3e-3, early_error=0.1e-3):
    conversions = [
        (trip.FULL_SCALE, -0.6, -0.4, -2),
        (trip.TRIAL, 0.301, 2 * 0.301 - 0.8 + early_error, 2),
        (trip.FULL_SCALE, -0.6, -0.4, -2),
        (trip.TRIAL, 0.30002, 2 * 0.30002 - 0.4 + late_error, 1),
        (trip.FULL_SCALE, -0.6, -0.4, -2),
        (trip.TRIAL, 0.30001, 2 * 0.30001 - 0.4, 1),
    ]
    timing = [QUICK, QUICK, QUICK, LATE, QUICK, NEVER]
    return conversions, timing


def figures(folder):
    return dict(trip.report(folder))


def test_trip_report_known_answer(tmp_path):
    write_records(tmp_path, *scenario())
    result = figures(tmp_path)
    assert result["dac_code_mismatches"] == 0
    assert result["residue_max_vref"] == pytest.approx(1.0)
    assert result["error_max_mv"] == pytest.approx(0.3)
    assert result["trip_offset_uv"] == pytest.approx(10, abs=1e-3)
    assert result["decision_max_ns"] == pytest.approx(1.5)
    assert result["undecided_trials"] == 1
    assert result["bound_max_ns"] == pytest.approx(1.2)
    assert result["dac_delay_max_ns"] == pytest.approx(1.75)
    assert result["bound_releases"] == 2
    assert result["late_dac_cost_mv"] == pytest.approx(0.2)
    assert result["late_decisions_against_held_bit"] == 1


def test_late_cost_in_either_order(tmp_path):
    write_records(tmp_path, *scenario(late_error=0.1e-3, early_error=0.4e-3))
    assert figures(tmp_path)["late_dac_cost_mv"] == pytest.approx(-0.3)
    write_records(tmp_path, *scenario(late_error=0.4e-3, early_error=0.1e-3))
    assert figures(tmp_path)["late_dac_cost_mv"] == pytest.approx(0.3)


def test_dac_disagreeing_with_the_code_is_counted(tmp_path):
    conversions, timing = scenario()
    kind, vin, vres, _ = conversions[3]
    conversions[3] = (kind, vin, vres, 2)
    write_records(tmp_path, conversions, timing)
    assert figures(tmp_path)["dac_code_mismatches"] == 1


def test_bound_release_needs_the_bound_first():
    assert trip.released_by_bound(dict(zip(trip.TIMING[1:], LATE)))
    assert trip.released_by_bound(dict(zip(trip.TIMING[1:], NEVER)))
    assert not trip.released_by_bound(dict(zip(trip.TIMING[1:], QUICK)))


def test_trip_report_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(stage.RecordError):
        figures(tmp_path)
    write_records(tmp_path, *scenario())
    (tmp_path / "timing.txt").unlink()
    with pytest.raises(stage.RecordError):
        figures(tmp_path)
    conversions, timing = scenario()
    timing[2] = (12.1e-9, 0.5) + QUICK[2:]
    write_records(tmp_path, conversions, timing)
    with pytest.raises(stage.RecordError):
        figures(tmp_path)
    write_records(tmp_path, conversions[:1], timing[:1])
    with pytest.raises(stage.RecordError):
        figures(tmp_path)
    write_records(tmp_path, *scenario())
    text = (tmp_path / "conversions.txt").read_text().replace("-0.4", "1e9", 1)
    (tmp_path / "conversions.txt").write_text(text)
    with pytest.raises(stage.RecordError):
        figures(tmp_path)


def test_trip_report_needs_both_kinds_of_release(tmp_path):
    conversions, _ = scenario()
    write_records(tmp_path, conversions, [QUICK] * len(conversions))
    with pytest.raises(stage.RecordError):
        figures(tmp_path)
