import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_logic_self_check(tmp_path):
    image = tmp_path / "megra_logic_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/megra_logic_test.sv"),
                    str(ROOT / "rtl/megra_logic.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    assert summary, output
    assert int(summary[1]) > 500 and int(summary[2]) == 0, output
