import math

import pytest

import overrange
import ramp
import residue
import stage
import supply_tone

VDDD = 1.2


def conversion(vin, vres, code, index=0):
    value = code + 2
    bits = tuple(VDDD if value & mask else 0.0 for mask in (4, 2, 1))
    return stage.Conversion(index, vin, vres, bits, VDDD)


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# output code

def test_code_reads_bits_most_significant_first():
    assert stage.Conversion(0, 0, 0, (VDDD, 0, 0), VDDD).code == 2
    assert stage.Conversion(0, 0, 0, (0, 0, VDDD), VDDD).code == -1
    assert stage.Conversion(0, 0, 0, (0, VDDD, 0), VDDD).code == 0


def test_code_refuses_undecided_bit_and_impossible_value():
    with pytest.raises(stage.RecordError):
        stage.Conversion(0, 0, 0, (0, 0.6, 0), VDDD).code
    with pytest.raises(stage.RecordError):
        stage.Conversion(0, 0, 0, (VDDD, 0, VDDD), VDDD).code


# residue error

def test_ideal_residue_has_gain_two_and_subtracts_the_code():
    assert conversion(0.25, 0, 1).ideal == pytest.approx(0.1)
    assert conversion(-0.25, 0, -1).ideal == pytest.approx(-0.1)
    assert conversion(0.6, 0, 2).ideal == pytest.approx(0.4)


def test_error_is_distance_from_ideal():
    assert conversion(0.25, 0.1012, 1).error == pytest.approx(1.2e-3)
    assert conversion(0.25, 0.0988, 1).error == pytest.approx(1.2e-3)


def test_offset_is_signed_error_at_zero_input():
    records = [conversion(0.0, 0.004, 0, 1), conversion(0.5, 0.1, 2, 2), conversion(0.0, 0.002, 0, 3)]
    assert stage.residue_offset(records) == pytest.approx(3e-3)
    assert stage.residue_offset([conversion(0.0, -0.004, 0)]) == pytest.approx(-4e-3)


def test_offset_needs_a_zero_input():
    with pytest.raises(stage.RecordError):
        stage.residue_offset([conversion(0.1, 0.2, 0)])


def test_end_residue_takes_the_larger_end_in_either_order():
    low = conversion(-0.6, -0.41, -2, 1)
    high = conversion(0.6, 0.402, 2, 2)
    middle = conversion(0.3, 0.5, 1, 3)
    assert stage.end_residue([low, high, middle]) == pytest.approx(1.025)
    assert stage.end_residue([middle, high, low]) == pytest.approx(1.025)


def test_end_residue_needs_both_ends_or_one():
    with pytest.raises(stage.RecordError):
        stage.end_residue([conversion(0.3, 0.2, 1)])


def test_worst_error_in_either_order():
    small = conversion(0.0, 0.0005, 0, 1)
    large = conversion(0.0, -0.0015, 0, 2)
    assert stage.worst_error([small, large]) == (pytest.approx(1.5e-3), large)
    assert stage.worst_error([large, small]) == (pytest.approx(1.5e-3), large)


def test_errors_by_code_keeps_each_codes_worst():
    records = [conversion(0.0, 0.001, 0), conversion(0.05, 0.098, 0), conversion(0.25, 0.1, 1)]
    assert stage.errors_by_code(records) == {0: pytest.approx(0.002), 1: pytest.approx(0.0)}


def test_largest_residue_in_either_order():
    records = [conversion(0.6, 0.41, 2), conversion(-0.6, -0.42, -2)]
    assert stage.largest_residue(records) == pytest.approx(1.05)
    assert stage.largest_residue(records[::-1]) == pytest.approx(1.05)


# ramp function

def test_code_errors_counts_wrong_codes_and_missing_codes():
    good = [conversion(vin, 0, code) for vin, code in ((-0.5, -2), (-0.2, -1), (0, 0), (0.2, 1), (0.5, 2))]
    assert stage.code_errors(good) == 0
    assert stage.code_errors(good + [conversion(0.35, 0, 1)]) == 0
    assert stage.code_errors(good + [conversion(0.45, 0, 1)]) == 1
    assert stage.code_errors(good[:-1]) == 1
    assert stage.code_errors(good[:-1] + [conversion(0.55, 0, 1)]) == 2


def test_code_errors_accepts_the_exact_range_ends():
    ends = [conversion(vin, 0, code) for vin, code in ((-0.6, -2), (-0.2, -1), (0, 0), (0.2, 1), (0.6, 2))]
    assert stage.code_errors(ends) == 0


# records

def test_read_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(stage.RecordError):
        stage.read(tmp_path / "absent.txt")
    path = tmp_path / "record.txt"
    write(path, ("k", "vin"), [(0, 0.1)])
    with pytest.raises(stage.RecordError):
        stage.read(path)
    write(path, stage.COLUMNS, [(0, 0.1, 0.2, 0, 0)])
    with pytest.raises(stage.RecordError):
        stage.read(path)
    write(path, stage.COLUMNS, [(0, 0.1, "nan", 0, 0, 0, 1.2)])
    with pytest.raises(stage.RecordError):
        stage.read(path)
    write(path, stage.COLUMNS, [(0, 0.1, 1e9, 0, 0, 0, 1.2)])
    with pytest.raises(stage.RecordError):
        stage.read(path)
    write(path, stage.COLUMNS, [])
    with pytest.raises(stage.RecordError):
        stage.read(path)


def test_ramp_report(tmp_path):
    rows = [(4, -0.6, -0.4, 0, 0, 0, VDDD), (5, -0.2, 0.0, 0, 0, VDDD, VDDD), (6, 0.0, 0.001, 0, VDDD, 0, VDDD),
            (7, 0.2, 0.0, 0, VDDD, VDDD, VDDD), (8, 0.6, 0.4, VDDD, 0, 0, VDDD)]
    write(tmp_path / "conversions.txt", stage.COLUMNS, rows)
    figures = dict(ramp.report(tmp_path))
    assert figures["code_errors"] == 0
    assert figures["codes_seen"] == 5
    assert figures["error_max_mv"] == pytest.approx(1.0)


# residue bench

def test_residue_report(tmp_path):
    write(tmp_path / "conversions.txt", stage.COLUMNS,
          [(4, -0.3, 0.2008, 0, 0, 0, VDDD), (5, 0.3, 0.1990, 0, VDDD, VDDD, VDDD), (6, 0.0, 0.0003, 0, VDDD, 0, VDDD),
           (7, 0.6, 0.4005, VDDD, 0, 0, VDDD)])
    write(tmp_path / "details.txt", residue.DETAILS,
          [(4, 0.3999, 0.002, 80e-15, -70e-15, 12.1e-9, 12.5e-9, 13.2e-9),
           (5, 0.3998, -0.005, -20e-15, 10e-15, 12.1e-9, 12.3e-9, 13.0e-9),
           (6, 0.4000, 0.001, 5e-15, 5e-15, 12.1e-9, 12.2e-9, 13.4e-9),
           (7, 0.4000, 0.003, 5e-15, 5e-15, 12.1e-9, 12.2e-9, 13.4e-9)])
    write(tmp_path / "cascodes.txt", residue.CASCODE_COLUMNS,
          [(4, 210e-6, 350e-6), (5, 80e-6, 340e-6), (6, 300e-6, 345e-6), (7, 120e-6, 330e-6)])
    figures = dict(residue.report(tmp_path))
    assert figures["error_max_mv"] == pytest.approx(1.0)
    assert figures["offset_mv"] == pytest.approx(0.3)
    assert figures["end_residue_vref"] == pytest.approx(1.00125)
    assert figures["cm_drift_mv"] == pytest.approx(8.0)
    assert figures["cm_error_max_mv"] == pytest.approx(5.0)
    assert figures["error_code_m2_mv"] == pytest.approx(0.8)
    assert figures["error_code_p1_mv"] == pytest.approx(1.0)
    assert figures["vref_min_mv"] == pytest.approx(399.8)
    assert figures["load_charge_max_fc"] == pytest.approx(80)
    assert figures["decision_level_ns"] == pytest.approx(0.4)
    assert figures["dac_delay_max_ns"] == pytest.approx(0.85)
    assert figures["select_after_done_min_ns"] == pytest.approx(0.7)
    assert figures["cascode_min_ua"] == pytest.approx(80)
    assert figures["cascode_min_vin_mv"] == pytest.approx(300)
    assert figures["cascode_end_min_ua"] == pytest.approx(330)


def cascode_records(folder, lows):
    write(folder / "conversions.txt", stage.COLUMNS,
          [(4, -0.6, -0.4, 0, 0, 0, VDDD), (5, 0.6, 0.4, VDDD, 0, 0, VDDD), (6, 0.3, 0.2, 0, VDDD, VDDD, VDDD),
           (7, 0.0, 0.0, 0, VDDD, 0, VDDD)])
    write(folder / "details.txt", residue.DETAILS,
          [(k, 0.4, 0.0, 0, 0, 12.1e-9, 12.3e-9, 13e-9) for k in (4, 5, 6, 7)])
    write(folder / "cascodes.txt", residue.CASCODE_COLUMNS,
          [(4, lows[0], 3e-4), (5, lows[1], 3e-4), (6, 200e-6, 3e-4), (7, 250e-6, 3e-4)])


def test_cascode_minimum_in_either_order(tmp_path):
    cascode_records(tmp_path, (50e-6, 150e-6))
    figures = dict(residue.report(tmp_path))
    assert (figures["cascode_min_ua"], figures["cascode_min_vin_mv"]) == (pytest.approx(50), pytest.approx(-600))
    cascode_records(tmp_path, (150e-6, 50e-6))
    figures = dict(residue.report(tmp_path))
    assert (figures["cascode_min_ua"], figures["cascode_min_vin_mv"]) == (pytest.approx(50), pytest.approx(600))


def test_cascode_records_missing_or_mismatched_fail(tmp_path):
    cascode_records(tmp_path, (50e-6, 150e-6))
    write(tmp_path / "cascodes.txt", residue.CASCODE_COLUMNS, [(4, 50e-6, 3e-4), (6, 150e-6, 3e-4)])
    with pytest.raises(stage.RecordError):
        dict(residue.report(tmp_path))
    write(tmp_path / "cascodes.txt", residue.CASCODE_COLUMNS,
          [(4, 50e-6, 3e-4), (5, 1e9, 3e-4), (6, 200e-6, 3e-4), (7, 250e-6, 3e-4)])
    with pytest.raises(stage.RecordError):
        dict(residue.report(tmp_path))
    cascode_records(tmp_path, (1.0, 1.0))
    with pytest.raises(stage.RecordError):
        dict(residue.report(tmp_path))
    (tmp_path / "cascodes.txt").unlink()
    with pytest.raises(stage.RecordError):
        dict(residue.report(tmp_path))


def test_residue_report_refuses_mismatched_records(tmp_path):
    write(tmp_path / "conversions.txt", stage.COLUMNS, [(4, 0.3, 0.199, 0, VDDD, VDDD, VDDD)])
    write(tmp_path / "details.txt", residue.DETAILS, [(5, 0.4, 0, 0, 0, 12e-9, 12.3e-9, 13e-9)])
    with pytest.raises(stage.RecordError):
        dict(residue.report(tmp_path))


# overrange bench

def test_expected_code_follows_moved_levels():
    assert overrange.expected_code(0.35, 0.06) == 1
    assert overrange.expected_code(0.37, 0.06) == 2
    assert overrange.expected_code(0.23, -0.06) == 1
    assert overrange.expected_code(0.25, -0.06) == 2
    assert overrange.expected_code(-0.25, 0.06) == -2
    assert overrange.expected_code(-0.23, 0.06) == -1


# supply tone

def test_residue_shift_in_either_order():
    assert supply_tone.residue_shift([0.1, 0.1], [0.1003, 0.0995]) == pytest.approx(0.0005)
    assert supply_tone.residue_shift([0.1, 0.1], [0.0995, 0.1003]) == pytest.approx(0.0005)
    with pytest.raises(stage.RecordError):
        supply_tone.residue_shift([], [0.1])
