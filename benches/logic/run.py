#!/usr/bin/env python3
"""Logic testbench and reset test in Icarus, with their failure and unknown-output counts."""
import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "megra_logic.sv"
BENCH = ROOT / "tests" / "logic" / "megra_logic_test.sv"
RESET = ROOT / "tests" / "logic" / "megra_logic_reset.sv"


class LogicError(Exception):
    pass


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise LogicError(f"{what}: expected one summary line, found {len(matches)}")
    return matches[0]


def parse_bench(text):
    """Passed and failed checks from the testbench's summary line."""
    passed, failed = only_match(r"^(\d+) passed, (\d+) failed$", text, "testbench")
    if int(passed) + int(failed) == 0:
        raise LogicError("testbench ran no checks")
    fail_lines = len(re.findall(r"^FAIL ", text, re.M))
    if fail_lines != int(failed):
        raise LogicError(f"testbench: summary gives {failed} failures but {fail_lines} FAIL lines were printed")
    return int(passed), int(failed)


def parse_reset(text):
    """Unknown output bits from the reset test's summary line."""
    count = int(only_match(r"^(\d+) unknown outputs$", text, "reset test"))
    listed = len(re.findall(r"^UNKNOWN dout\[\d+\] ", text, re.M))
    if listed != count:
        raise LogicError(f"reset test: summary gives {count} unknown outputs but {listed} were listed")
    return count


def simulate(bench, work):
    image = work / (bench.stem + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(RTL)],
                              capture_output=True, text=True)
    (work / (bench.stem + ".compile.log")).write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{bench.name} did not compile:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / (bench.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{bench.name} exited with code {run.returncode}")
    return run.stdout


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("usage: benches/logic/run.py WORK (or SIGNOFF_DIR set)")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise LogicError(f"{tool} not found")
        passed, failed = parse_bench(simulate(BENCH, work))
        unknowns = parse_reset(simulate(RESET, work))
    except (LogicError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")

    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")
    print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
