import pytest

import cm_settle
import stage


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def common_mode_rows(errors, target=0.6, cmc=0.48, vctrl=0.47):
    """One row per phase end, 12.5 ns apart, phases alternating from phase 1."""
    return [(12.5e-9 * (k + 1), target + error, target, 1 + k % 2, cmc, vctrl) for k, error in enumerate(errors)]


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
