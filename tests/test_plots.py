import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plot_common
import plot_common_mode
import plot_loop_gain
import plot_noise_budget
import plot_residue_error
import plot_supply_tone
from plot_common import RecordError, stage

RUN = Path(__file__).resolve().parent / "cases" / "plots" / "run"
SCRIPTS = {
    "residue_error": "residue/typ_1p20V_27C/conversions.txt",
    "loop_gain": "ota_ac/typ_1p20V_27C/loop_gain.txt",
    "noise_budget": "noise/typ_1p20V_27C/post.log",
    "common_mode": "cm_settle/typ_1p20V_27C/common_mode.txt",
    "supply_tone": "supply_tone/typ_1p20V_27C_sample_1/conversions.txt",
}


def run_script(name, run, png):
    return subprocess.run([sys.executable, str(ROOT / "tools" / f"plot_{name}.py"), str(run), str(png)],
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# run folders

def test_corners_in_table_order():
    names = [name for name, _ in plot_common.bench_runs(RUN, "residue")]
    assert names == ["typ_1p20V_27C", "slow_1p08V_85C"]
    samples = [name for name, _ in plot_common.bench_runs(RUN, "supply_tone")]
    assert samples == ["typ_1p20V_27C_sample_1", "typ_1p20V_27C_sample_2"]
    assert plot_common.corner_key("typ_1p20V_27C_sample_10") > plot_common.corner_key("typ_1p20V_27C_sample_2")


def test_views_of_the_cells_of_each_bench(tmp_path):
    assert plot_common.views(RUN, "residue") == (["ota"], ["ladder"])
    assert plot_common.views(RUN, "ota_ac") == (["ota"], [])
    with pytest.raises(RecordError):
        plot_common.views(tmp_path, "residue")
    with pytest.raises(RecordError):
        plot_common.bench_runs(tmp_path, "residue")


def test_views_refuse_an_unknown_cell(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "netlists" / "ladder.schematic.spice").unlink()
    with pytest.raises(RecordError):
        plot_common.views(run, "residue")
    (run / "spec" / "residue" / "typ_1p20V_27C" / "cells.spice").unlink()
    with pytest.raises(RecordError):
        plot_common.bench_cells(run, "residue")


# residue error

def test_residue_error_known_answer():
    records = stage.conversions(RUN / "spec" / "residue" / "typ_1p20V_27C" / "conversions.txt")
    points = plot_residue_error.errors_mv(records)
    assert [vin for vin, _ in points] == [-0.6, -0.25, 0.0, 0.25, 0.6]
    assert [error for _, error in points] == pytest.approx([0.5, 1.2, 0.3, 0.8, 0.1])


def test_residue_worst_corner_in_either_order():
    low, high = [(0.0, 0.3), (0.1, 1.2)], [(0.0, 1.6), (0.1, 0.2)]
    assert plot_residue_error.worst_corner({"a": low, "b": high}) == ("b", 1.6)
    assert plot_residue_error.worst_corner({"b": high, "a": low}) == ("b", 1.6)


# loop gain

def test_crossing_known_answer():
    rows = plot_loop_gain.read_loop(RUN / "spec" / "ota_ac" / "typ_1p20V_27C")
    frequency, phase, margin = plot_loop_gain.crossing(rows)
    assert frequency == pytest.approx(150e6)
    assert phase == pytest.approx(-120)
    assert margin == pytest.approx(60)


def test_crossing_past_minus_180():
    rows = plot_loop_gain.read_loop(RUN / "spec" / "ota_ac" / "slow_1p08V_85C")
    frequency, phase, margin = plot_loop_gain.crossing(rows)
    assert frequency == pytest.approx(150e6)
    assert phase == pytest.approx(-200)
    assert margin == pytest.approx(-20)


def test_loop_without_crossing_fails():
    rows = [{"frequency": 1e3, "loop_db": -3, "loop_deg": 0}, {"frequency": 1e6, "loop_db": 5, "loop_deg": -90}]
    with pytest.raises(RecordError):
        plot_loop_gain.crossing(rows)


# noise budget

def test_noise_budget_known_answer():
    found = plot_common.figures(RUN / "spec" / "noise" / "typ_1p20V_27C" / "post.log")
    parts = plot_noise_budget.budget(found)
    assert list(parts) == ["sampled kT/C", "input pair", "dac switches", "other amplify-phase groups"]
    assert parts["sampled kT/C"] == pytest.approx(40000)
    assert parts["input pair"] == pytest.approx(13500)
    assert parts["dac switches"] == pytest.approx(8887.5)
    assert parts["other amplify-phase groups"] == pytest.approx(112.5)
    assert sum(parts.values()) == pytest.approx(250 ** 2)


@pytest.mark.parametrize("change", [
    {"share_bias_pct": 10.5},
    {"input_uv": 300},
    {"share_dac_switches_pct": -39.5},
])
def test_noise_budget_refuses_figures_that_do_not_add_up(change):
    found = plot_common.figures(RUN / "spec" / "noise" / "typ_1p20V_27C" / "post.log")
    with pytest.raises(RecordError):
        plot_noise_budget.budget({**found, **change})


def test_noise_budget_needs_every_term():
    found = plot_common.figures(RUN / "spec" / "noise" / "typ_1p20V_27C" / "post.log")
    for name in ("input_uv", "amplify_uv", "sampled_uv"):
        with pytest.raises(RecordError):
            plot_noise_budget.budget({key: value for key, value in found.items() if key != name})
    with pytest.raises(RecordError):
        plot_noise_budget.budget({key: value for key, value in found.items() if not key.startswith("share_")})


# common mode

def test_common_mode_known_answer():
    rows = stage.read(RUN / "spec" / "cm_settle" / "typ_1p20V_27C" / "common_mode.txt", plot_common_mode.cm_settle.COLUMNS)
    points = plot_common_mode.excursion(rows)
    assert [time for time, _ in points] == pytest.approx([12.5, 25, 37.5, 50, 62.5, 75])
    assert [error for _, error in points] == pytest.approx([600, -50, 100, 20, 10, 5])


# supply tone

def test_supply_tone_known_answer():
    rows = stage.read(RUN / "spec" / "supply_tone" / "typ_1p20V_27C_sample_1" / "conversions.txt",
                      plot_supply_tone.supply_tone.COLUMNS)
    points, shift = plot_supply_tone.deviation(rows)
    assert shift == pytest.approx(0.4)
    assert [time for time, _, _ in points] == pytest.approx([0.2 + 0.025 * k for k in range(8)])
    assert [value for _, value, _ in points] == pytest.approx([0.1, -0.1, 0.1, -0.1, 0.3, -0.2, 0.4, -0.1])
    assert [tone for _, _, tone in points] == [0, 0, 0, 0, 1, 1, 1, 1]


def test_supply_tone_refuses_a_changed_code():
    rows = stage.read(RUN / "spec" / "supply_tone" / "typ_1p20V_27C_sample_1" / "conversions.txt",
                      plot_supply_tone.supply_tone.COLUMNS)
    rows[5] = {**rows[5], "d0": 0.0}
    with pytest.raises(RecordError):
        plot_supply_tone.deviation(rows)


# whole scripts

@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_writes_a_small_page(name, tmp_path):
    png = tmp_path / f"{name}.png"
    result = run_script(name, RUN, png)
    assert result.returncode == 0, result.stderr
    assert png_size(png)[0] == 600
    assert png.stat().st_size < 100_000


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_fails_on_a_missing_record(name, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / SCRIPTS[name]).unlink()
    result = run_script(name, run, tmp_path / "page.png")
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "page.png").exists()


@pytest.mark.parametrize("name", sorted(SCRIPTS))
def test_script_fails_on_a_garbled_record(name, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    record = run / "spec" / SCRIPTS[name]
    lines = record.read_text().splitlines()
    lines[2] = lines[2].replace("0", "O", 1) if "=" not in lines[2] else lines[2].split("=")[0] + "= 2..5"
    record.write_text("\n".join(lines) + "\n")
    result = run_script(name, run, tmp_path / "page.png")
    assert result.returncode == 1
    assert str(record.name) in result.stderr
    assert not (tmp_path / "page.png").exists()


def test_script_fails_without_a_bench(tmp_path):
    (tmp_path / "netlists").mkdir()
    result = run_script("residue_error", tmp_path, tmp_path / "page.png")
    assert result.returncode == 1
    assert "residue" in result.stderr
