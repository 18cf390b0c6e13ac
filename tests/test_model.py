import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))

import run  # noqa: E402
import stage  # noqa: E402

PLAIN = ROOT / "tests/cases/model/plain.params"


def record(index, vin, vres, code):
    bits = [(code + 2) >> shift & 1 for shift in (2, 1, 0)]
    return stage.Conversion(index, vin, vres, tuple(1.2 * bit for bit in bits), 1.2)


# parameter extraction

def path_rows(decide=0.3e-9, level=0.44e-9, dac=0.8e-9, trip=0.3):
    rows = []
    for k, vin in enumerate(run.path_inputs([-0.3, -0.1, 0.1, trip])):
        clock = k * 25e-9 + 12.1e-9
        done = clock + (level if abs(vin - trip) < 0.0101 else decide)
        rows.append({"k": k, "vin": vin, "clock": clock, "done": done,
                     "select": k * 25e-9 + run.PHASE2_RISE + dac, "bound": clock + 0.75e-9})
    return rows


def test_decision_parameters_known_answer():
    found = run.decision_parameters(path_rows(), [-0.3, -0.1, 0.1, 0.3])
    assert found["decide_s"] == pytest.approx(0.3e-9, rel=1e-6)
    assert found["level_s"] == pytest.approx(0.44e-9, rel=1e-6)
    assert found["dac_s"] == pytest.approx(0.8e-9, rel=1e-6)
    assert found["bound_s"] == pytest.approx(0.75e-9, rel=1e-6)


def test_decision_parameters_fail_on_a_short_record():
    with pytest.raises(run.BenchError):
        run.decision_parameters(path_rows()[:-1], [-0.3, -0.1, 0.1, 0.3])


def test_decision_parameters_fail_on_a_bound_before_the_decision():
    rows = path_rows(decide=0.9e-9)
    with pytest.raises(run.BenchError):
        run.decision_parameters(rows, [-0.3, -0.1, 0.1, 0.3])


def step_wave(final, start, slew=3e8, dac=0.75e-9):
    """A step that slews from the DAC's closing to its final value."""
    wave = []
    for j in range(97):
        since = max(0.0, j * 0.25e-9 - dac)
        moved = min(abs(final - start), slew * since)
        wave.append((j * 0.25e-9, start + math.copysign(moved, final - start)))
    return wave


def amplify_records(offset=-0.17e-3, errors=None, gain_full=3000.0, kick=0.3,
                    gain_dc=4000.0, beta=0.26, vref=0.4, kick_residue=0.14e-3, clips=(0.82, -0.78)):
    errors = errors or {-2: -0.14e-3, -1: -0.07e-3, 0: 0.0, 1: 0.08e-3, 2: 0.15e-3}
    rows, steps = [], []
    for index, (vin, code, long) in enumerate(run.AMPLIFY_CONVERSIONS):
        k = run.WARMUP + index
        level = 1 - 2 * (k % 2)
        target = 2 * vin - code * vref
        gain = gain_full if long else gain_dc
        final = run.closed_loop(target, gain, beta) + offset + errors[code] + (0.0 if long else kick_residue * level)
        row = {"k": k, "vin": vin, "code": code, "level": level, "vend": final, "vfinal": final, "vref": vref}
        if long:
            start = kick * level * vref
            wave = step_wave(final, start)
            steps += [{"k": k, "time": time, "vout": value} for time, value in wave]
            row["vend"] = run.interpolate(wave, run.PHASE2_TIME)
        rows.append(row)
    for index, ((vin, code, _), vend) in enumerate(zip(run.CLIP_CONVERSIONS, clips)):
        k = run.WARMUP + len(run.AMPLIFY_CONVERSIONS) + index
        rows.append({"k": k, "vin": vin, "code": code, "level": 1 - 2 * (k % 2), "vend": vend, "vfinal": vend, "vref": vref})
    return rows, steps


def test_amplify_parameters_known_answer():
    rows, steps = amplify_records()
    found = run.amplify_parameters(rows, steps, {"cs": 400e-15, "cf": 200e-15, "beta": 0.26},
                                   {"gain_dc": 4000.0}, 0.75e-9)
    assert found["offset_v"] == pytest.approx(-0.17e-3, rel=1e-6)
    assert found["dac_error_m2"] == pytest.approx(-0.14e-3, rel=1e-6)
    assert found["dac_error_p1"] == pytest.approx(0.08e-3, rel=1e-6)
    assert found["gain_full"] == pytest.approx(3000.0, rel=1e-6)
    assert found["kick_share"] == pytest.approx(0.3, rel=1e-6)
    assert found["kick_residue_v"] == pytest.approx(0.14e-3, rel=1e-6)
    assert found["slew"] == pytest.approx(3e8, rel=1e-6)
    assert found["vref"] == pytest.approx(0.4)
    assert found["swing"] == pytest.approx(0.78)


def test_amplify_parameters_take_the_smaller_swing_in_either_order():
    rows, steps = amplify_records(clips=(0.71, -0.93))
    found = run.amplify_parameters(rows, steps, {"cs": 400e-15, "cf": 200e-15, "beta": 0.26},
                                   {"gain_dc": 4000.0}, 0.75e-9)
    assert found["swing"] == pytest.approx(0.71)


@pytest.mark.parametrize("clips", [(1.95, -0.8), (0.8, 0.8)])
def test_amplify_parameters_fail_where_the_output_did_not_clip(clips):
    rows, steps = amplify_records(clips=clips)
    with pytest.raises(run.BenchError):
        run.amplify_parameters(rows, steps, {"cs": 400e-15, "cf": 200e-15, "beta": 0.26}, {"gain_dc": 4000.0}, 0.75e-9)


def test_amplify_parameters_need_every_code():
    rows, steps = amplify_records()
    rows = [row for row in rows if row["code"] != -1]
    with pytest.raises(run.BenchError):
        run.amplify_parameters(rows, steps, {"cs": 400e-15, "cf": 200e-15, "beta": 0.26}, {"gain_dc": 4000.0}, 0.75e-9)


# comparison

def test_agreement_takes_the_largest_difference_in_either_order():
    records = [record(8, -0.6, -0.4002, -2), record(9, 0.6, 0.3995, 2)]
    rows = [{"vin": -0.6, "vres": -0.4000, "code": -2, "forced": 0}, {"vin": 0.6, "vres": 0.3999, "code": 2, "forced": 1}]
    assert run.agreement(records, rows) == (pytest.approx(0.4e-3), 1)
    assert run.agreement(records[::-1], rows[::-1]) == (pytest.approx(0.4e-3), 1)


def test_agreement_fails_on_another_input_or_code():
    records = [record(8, -0.6, -0.4, -2)]
    with pytest.raises(run.BenchError):
        run.agreement(records, [{"vin": -0.5625, "vres": -0.4, "code": -2, "forced": 0}])
    with pytest.raises(run.BenchError):
        run.agreement(records, [{"vin": -0.6, "vres": -0.4, "code": -1, "forced": 0}])
    with pytest.raises(run.BenchError):
        run.agreement(records, [])


# decks and records

def test_flatten_inlines_relative_includes(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "part.sp").write_text("r1 a b 1k\n.end\n")
    (tmp_path / "deck.sp").write_text("title\n.include lib/part.sp\n.include /abs/path.sp\n.end\n")
    text = run.flatten(tmp_path / "deck.sp")
    assert "r1 a b 1k" in text and ".include /abs/path.sp" in text and text.count(".end") == 1


def test_flatten_fails_on_a_missing_file(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.sp\n")
    with pytest.raises(run.BenchError):
        run.flatten(tmp_path / "deck.sp")


def test_read_one_fails_on_two_rows(tmp_path):
    (tmp_path / "loop.txt").write_text("gain_dc crossing_mhz margin_deg\n4000 150 70\n4000 150 70\n")
    with pytest.raises(run.BenchError):
        run.read_one(tmp_path / "loop.txt", ("gain_dc", "crossing_mhz", "margin_deg"))


def test_read_one_fails_on_a_failed_measurement(tmp_path):
    (tmp_path / "loop.txt").write_text("gain_dc crossing_mhz margin_deg\n4000 1e9 70\n")
    with pytest.raises(stage.RecordError):
        run.read_one(tmp_path / "loop.txt", ("gain_dc", "crossing_mhz", "margin_deg"))


# the model itself

def test_model_noise_and_thresholds(tmp_path):
    image = tmp_path / "model_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/model/model_test.sv"),
                    str(ROOT / "rtl/megra_model.sv"), str(ROOT / "rtl/megra_logic.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image), f"+params={PLAIN}"], check=True, capture_output=True, text=True).stdout
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    assert summary and int(summary[2]) == 0, output
    assert int(summary[1]) == 243


def test_model_fails_on_a_missing_parameter(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("\n".join(line for line in PLAIN.read_text().splitlines() if not line.startswith("beta ")) + "\n")
    image = tmp_path / "model_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/model/model_test.sv"),
                    str(ROOT / "rtl/megra_model.sv"), str(ROOT / "rtl/megra_logic.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)
    assert "has no beta" in done.stdout + done.stderr
    assert "passed" not in done.stdout
