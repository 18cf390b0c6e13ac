from pathlib import Path

import pytest

import cm_settle
import stage

CASES = Path(__file__).resolve().parent / "cases" / "cm_settle"


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def common_mode_rows(errors, target=0.6, cmc=0.48, vctrl=0.47, bumps=None):
    """One row per phase end, 12.5 ns apart, phases alternating from phase 1. Each
    phase's extremes reach its bump (signed, from VCM) and its sampled error."""
    bumps = bumps or [0.0] * len(errors)
    return [(12.5e-9 * (k + 1), target + error, target, 1 + k % 2, cmc, vctrl, max(error, bump), min(error, bump))
            for k, (error, bump) in enumerate(zip(errors, bumps))]


def bias_rows(reference, vbn_line, vbp_line):
    return [(1e-9 * k, a, b, c) for k, (a, b, c) in enumerate(zip(reference, vbn_line, vbp_line))]


def flat(value, count=8):
    return [value] * count


# settling time

def test_settle_time_takes_the_last_entry_into_the_band():
    samples = [(10e-9, 0.70, 0.6), (20e-9, 0.62, 0.6), (30e-9, 0.64, 0.6), (40e-9, 0.61, 0.6), (50e-9, 0.59, 0.6)]
    assert cm_settle.settle_time(samples) == pytest.approx(40e-9)
    samples = [(10e-9, 0.50, 0.6), (20e-9, 0.58, 0.6)]
    assert cm_settle.settle_time(samples) == pytest.approx(20e-9)


def test_settle_time_sees_an_excursion_on_either_side():
    assert cm_settle.settle_time([(10e-9, 0.6, 0.6), (20e-9, 0.64, 0.6), (30e-9, 0.6, 0.6)]) == pytest.approx(30e-9)
    assert cm_settle.settle_time([(10e-9, 0.6, 0.6), (20e-9, 0.56, 0.6), (30e-9, 0.6, 0.6)]) == pytest.approx(30e-9)


def test_settle_time_refuses_an_unsettled_record():
    with pytest.raises(stage.RecordError):
        cm_settle.settle_time([(10e-9, 0.6, 0.6), (20e-9, 0.64, 0.6)])
    with pytest.raises(stage.RecordError):
        cm_settle.settle_time([])


# worst sampled end and bump inside PHI2, once settled

def test_largest_keeps_the_sign_in_either_order():
    assert cm_settle.largest([0.02, -0.05]) == pytest.approx(-0.05)
    assert cm_settle.largest([-0.05, 0.02]) == pytest.approx(-0.05)
    assert cm_settle.largest([0.05, -0.02]) == pytest.approx(0.05)
    assert cm_settle.largest([-0.02, 0.05]) == pytest.approx(0.05)


def test_phase2_after_takes_only_phases_wholly_after_settling():
    rows = [dict(time=12.5e-9 * (k + 1), phase=1 + k % 2) for k in range(8)]
    assert [row["time"] for row in cm_settle.phase2_after(rows, 50e-9)] == pytest.approx([75e-9, 100e-9])
    assert [row["time"] for row in cm_settle.phase2_after(rows, 37.5e-9)] == pytest.approx([50e-9, 75e-9, 100e-9])
    with pytest.raises(stage.RecordError):
        cm_settle.phase2_after(rows, 100e-9)


def test_excursion_takes_the_larger_extreme_with_its_sign():
    row = dict(time=25e-9, cm=0.61, target=0.6, high=0.09, low=-0.03)
    assert cm_settle.excursion(row) == pytest.approx(0.09)
    row = dict(time=25e-9, cm=0.61, target=0.6, high=0.03, low=-0.09)
    assert cm_settle.excursion(row) == pytest.approx(-0.09)


def test_excursion_refuses_extremes_that_miss_the_sample():
    with pytest.raises(stage.RecordError):
        cm_settle.excursion(dict(time=25e-9, cm=0.65, target=0.6, high=0.03, low=-0.09))
    with pytest.raises(stage.RecordError):
        cm_settle.excursion(dict(time=25e-9, cm=0.6, target=0.6, high=-0.01, low=0.01))


def test_report_reads_the_operating_phases_after_settling(tmp_path):
    # settles at the phase 2 end of 50 ns; the bump of the phase ending there is left out
    errors = [0.3, 0.2, 0.05, -0.02, 0.004, 0.025, -0.003, -0.018, 0.002, 0.012]
    bumps = [0.4, 0.3, 0.1, 0.15, -0.01, 0.09, -0.02, -0.11, 0.01, 0.07]
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, common_mode_rows(errors, bumps=bumps))
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, bias_rows(flat(25e-6), flat(25e-6), flat(25e-6)))
    figures = dict(cm_settle.report(tmp_path))
    assert figures["settle_ns"] == pytest.approx(50.0)
    assert figures["cm_error_phase2_worst_mv"] == pytest.approx(25.0)
    assert figures["cm_excursion_phase2_mv"] == pytest.approx(-110.0)

    # the same ends and bumps with their signs swapped
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS,
          common_mode_rows([-error for error in errors], bumps=[-bump for bump in bumps]))
    figures = dict(cm_settle.report(tmp_path))
    assert figures["cm_error_phase2_worst_mv"] == pytest.approx(-25.0)
    assert figures["cm_excursion_phase2_mv"] == pytest.approx(110.0)


def test_report_reads_the_recorded_alternating_case():
    figures = dict(cm_settle.report(CASES / "alternating"))
    assert figures["settle_ns"] == pytest.approx(174.4)
    assert figures["cm_error_phase2_worst_mv"] == pytest.approx(-18.3)
    assert figures["cm_excursion_phase2_mv"] == pytest.approx(-119.4)
    assert figures["cm_error_phase2_mv"] == pytest.approx(-3.2)


# bias currents

def test_current_rise_gives_peak_share_and_entry_time():
    samples = [(0.0, 0.0), (1e-9, 20e-6), (2e-9, 26e-6), (3e-9, 24e-6), (4e-9, 25e-6)]
    peak, first, up = cm_settle.current_rise(samples, "reference")
    assert peak == pytest.approx(104)
    assert first == pytest.approx(2e-9)
    assert up == pytest.approx(2e-9)
    samples = [(0.0, 0.0), (1e-9, 50e-6), (2e-9, 23e-6), (3e-9, 24e-6), (4e-9, 25e-6)]
    peak, first, up = cm_settle.current_rise(samples, "reference")
    assert peak == pytest.approx(200)
    assert first == pytest.approx(3e-9)
    assert up == pytest.approx(3e-9)


def test_current_rise_keeps_a_later_dip_out_of_the_first_entry():
    samples = [(0.0, 0.0), (1e-9, 25e-6), (2e-9, 20e-6), (3e-9, 25e-6), (4e-9, 25e-6)]
    peak, first, up = cm_settle.current_rise(samples, "reference")
    assert first == pytest.approx(1e-9)
    assert up == pytest.approx(3e-9)


def test_current_rise_takes_the_peak_wherever_it_falls():
    early = [(0.0, 30e-6), (1e-9, 27e-6), (2e-9, 25e-6)]
    late = [(0.0, 27e-6), (1e-9, 30e-6), (2e-9, 25e-6)]
    assert cm_settle.current_rise(early, "x")[0] == pytest.approx(120)
    assert cm_settle.current_rise(late, "x")[0] == pytest.approx(120)


def test_current_rise_refuses_a_dead_bias():
    with pytest.raises(stage.RecordError):
        cm_settle.current_rise([(0.0, 0.0), (1e-9, 0.0)], "reference")


# whole report

def test_report_figures(tmp_path):
    errors = [0.3, 0.2, 0.05, -0.02, 0.004, -0.008, 0.003, -0.007]
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, common_mode_rows(errors))
    rise = [0, 10e-6, 30e-6, 26e-6, 25.5e-6, 25e-6, 25e-6, 25e-6]
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, bias_rows(rise, flat(25e-6), flat(25e-6)))
    figures = dict(cm_settle.report(tmp_path))
    assert figures["settle_ns"] == pytest.approx(50.0)
    assert figures["cm_error_phase1_mv"] == pytest.approx(3.0)
    assert figures["cm_error_phase2_mv"] == pytest.approx(-7.0)
    assert figures["cmc_minus_vctrl_mv"] == pytest.approx(10.0)
    assert figures["cm_error_phase2_01_mv"] == pytest.approx(200.0)
    assert figures["cm_error_phase2_04_mv"] == pytest.approx(-7.0)
    assert figures["reference_peak_pct"] == pytest.approx(120)
    assert figures["reference_up_ns"] == pytest.approx(3.0)
    assert figures["reference_first_ns"] == pytest.approx(3.0)
    assert figures["vbn_line_peak_pct"] == pytest.approx(100)
    assert figures["vbn_line_up_ns"] == pytest.approx(0.0)


def test_report_keeps_each_line_apart(tmp_path):
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, common_mode_rows(flat(0.0)))
    slow = [0, 5e-6, 10e-6, 15e-6, 20e-6, 24e-6, 25e-6, 25e-6]
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, bias_rows(flat(25e-6), slow, flat(25e-6)))
    figures = dict(cm_settle.report(tmp_path))
    assert figures["vbn_line_up_ns"] == pytest.approx(5.0)
    assert figures["vbp_line_up_ns"] == pytest.approx(0.0)
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, bias_rows(flat(25e-6), flat(25e-6), slow))
    figures = dict(cm_settle.report(tmp_path))
    assert figures["vbn_line_up_ns"] == pytest.approx(0.0)
    assert figures["vbp_line_up_ns"] == pytest.approx(5.0)


def test_report_refuses_missing_and_garbled_records(tmp_path):
    good_bias = bias_rows(flat(25e-6), flat(25e-6), flat(25e-6))
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, common_mode_rows(flat(0.0)))
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, good_bias)
    assert dict(cm_settle.report(tmp_path))["settle_ns"] == pytest.approx(12.5)

    rows = common_mode_rows(flat(0.0))
    rows[3] = rows[3][:5] + (1e9,)
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, rows)
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    rows = common_mode_rows(flat(0.0))
    rows[2] = rows[2][:3] + (3,) + rows[2][4:]
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, rows)
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS[:6], [row[:6] for row in common_mode_rows(flat(0.0))])
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    rows = common_mode_rows(flat(0.0))
    rows[5] = rows[5][:6] + (-0.01, 0.01)
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, rows)
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "common_mode.txt", ("time", "cm", "target", "phase"), [row[:4] for row in common_mode_rows(flat(0.0))])
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, [row for row in common_mode_rows(flat(0.0)) if row[3] == 1])
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))

    write(tmp_path / "common_mode.txt", cm_settle.COLUMNS, common_mode_rows(flat(0.0)))
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, [row[:3] for row in good_bias])
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
    write(tmp_path / "bias.txt", cm_settle.BIAS_COLUMNS, bias_rows(flat(25e-6), flat(0.0), flat(25e-6)))
    with pytest.raises(stage.RecordError):
        list(cm_settle.report(tmp_path))
