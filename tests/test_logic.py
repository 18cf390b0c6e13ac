import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def test_logic_bench_and_reset(tmp_path):
    output = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "run.py"), str(tmp_path)],
                            check=True, capture_output=True, text=True).stdout
    values = figures(output)
    assert values["failures"] == 0, (tmp_path / "megra_logic_test.log").read_text()[-3000:]
    assert values["reset_unknowns"] == 0, output
    assert values["checks"] > 10000, output


def test_bench_counts():
    assert logic_run.parse_bench((CASES / "bench_three_failures.log").read_text()) == (12221, 3)


def test_reset_count():
    assert logic_run.parse_reset((CASES / "reset_two_unknowns.log").read_text()) == 2


@pytest.mark.parametrize("name", ["bench_no_summary.log", "bench_count_mismatch.log"])
def test_bench_log_not_understood(name):
    with pytest.raises(logic_run.LogicError):
        logic_run.parse_bench((CASES / name).read_text())


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_twice.log"])
def test_reset_log_not_understood(name):
    with pytest.raises(logic_run.LogicError):
        logic_run.parse_reset((CASES / name).read_text())


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module megra_logic (input logic [7:0] din, output logic [9:0] dout);\n  assign dout = ;\nendmodule\n")
    monkeypatch.setattr(logic_run, "RTL", broken)
    monkeypatch.setattr(sys, "argv", ["run.py", str(tmp_path / "work")])
    with pytest.raises(SystemExit) as stop:
        logic_run.main()
    assert stop.value.code not in (0, None)
