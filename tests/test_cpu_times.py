import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cpu_times


def test_cpu_seconds_reads_the_one_figure():
    assert cpu_times.cpu_seconds("vres = 0.1\ncpu_s = 12.5\nNote: done\n") == pytest.approx(12.5)


def test_cpu_seconds_refuses_a_log_without_or_with_two_times():
    with pytest.raises(cpu_times.LogError):
        cpu_times.cpu_seconds("cpu_s = \n")
    with pytest.raises(cpu_times.LogError):
        cpu_times.cpu_seconds("cpu_s = 1.0\ncpu_s = 2.0\n")


def test_cpu_seconds_script_finds_its_ngspice_parent(tmp_path):
    script = Path(__file__).resolve().parent.parent / "tools" / "cpu_seconds.sh"
    parent = tmp_path / "ngspice"
    parent.symlink_to("/bin/sh")
    output = subprocess.run([str(parent), "-c", f"sh {script}; true"], capture_output=True, text=True, check=True).stdout
    assert re.fullmatch(r"cpu_s = \d+\.\d\n", output)
    alone = subprocess.run(["sh", str(script)], capture_output=True, text=True)
    assert alone.returncode == 1 and alone.stdout == ""


def test_collect_and_project(tmp_path):
    for bench, run, seconds in (("ramp", "typ", 100.0), ("residue", "slow", 300.0), ("ramp", "fast", 20.0)):
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"cpu_s = {seconds}\n")
    rows = cpu_times.collect(tmp_path)
    assert sorted(rows) == [("ramp", "fast", 20.0), ("ramp", "typ", 100.0), ("residue", "slow", 300.0)]
    assert cpu_times.projection(rows, cores=8) == (pytest.approx(420.0), pytest.approx(300.0))
    assert cpu_times.projection(rows, cores=1) == (pytest.approx(420.0), pytest.approx(420.0))


def test_collect_refuses_missing_logs(tmp_path):
    with pytest.raises(cpu_times.LogError):
        cpu_times.collect(tmp_path)
    folder = tmp_path / "spec" / "ramp" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("crashed\n")
    with pytest.raises(cpu_times.LogError):
        cpu_times.collect(tmp_path)


def test_collect_reads_command_benches(tmp_path):
    deck = tmp_path / "spec" / "ramp" / "typ"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("cpu_s = 100.0\n")
    command = tmp_path / "spec" / "model" / "typ"
    command.mkdir(parents=True)
    (command / "command.log").write_text("residue_delta_mv = 0.3\nngspice_cpu_s = 600.0\ncpu_s = 650.0\n")
    assert sorted(cpu_times.collect(tmp_path)) == [("model", "typ", 650.0), ("ramp", "typ", 100.0)]
    (command / "command.log").write_text("residue_delta_mv = 0.3\n")
    with pytest.raises(cpu_times.LogError):
        cpu_times.collect(tmp_path)
