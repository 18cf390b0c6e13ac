import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 62
unit = "dB"

[[spec]]
name = "tone"
figure = "tone.shift_mv"
max = 0.5
unit = "mV"
"""


def test_table_takes_each_rows_worst_sample(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,typ_1p20V_27C,78,dB,schematic\n"
        "gain,slow_1p08V_85C,75,dB,extracted\n"
        "tone,typ_1p20V_27C sample 1,0.2,mV,schematic\n"
        "tone,typ_1p20V_27C sample 2,0.4,mV,schematic\n"
        "tone,typ_1p20V_27C sample 3,0.3,mV,schematic\n")
    text = results_table.table(results_table.limits(tmp_path / "limits.toml"), *results_table.values(tmp_path / "values.csv"))
    lines = text.splitlines()
    assert lines[2] == "| gain | ≥ 62 | dB | extracted and schematic | 78 | 75 |  |  |"
    assert lines[3] == "| tone | ≤ 0.5 | mV | schematic | 0.4 (worst of 3) |  |  |  |"


def test_table_picks_the_lowest_of_a_minimum_row(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,typ_1p20V_27C sample 1,64,dB,schematic\ngain,typ_1p20V_27C sample 2,63,dB,schematic\n")
    text = results_table.table(results_table.limits(tmp_path / "limits.toml"), *results_table.values(tmp_path / "values.csv"))
    assert "| gain | ≥ 62 | dB | schematic | 63 (worst of 2) |" in text


def test_values_refuses_garbled_tables(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(results_table.TableError):
        results_table.values(path)
    path.write_text("row,where,value\ngain,nowhere,1\n")
    with pytest.raises(results_table.TableError):
        results_table.values(path)
    path.write_text("row,where,value,netlist\ngain,typ_1p20V_27C,abc,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.values(path)
    path.write_text("row,where,value,netlist\ngain,typ_1p20V_27C,70,\n")
    with pytest.raises(results_table.TableError):
        results_table.values(path)


def test_rst_table_has_the_same_cells(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,typ_1p20V_27C,78,dB,schematic\n"
        "gain,slow_1p08V_85C,75,dB,extracted\n")
    text = results_table.rst_table(results_table.limits(tmp_path / "limits.toml"), *results_table.values(tmp_path / "values.csv"))
    lines = text.splitlines()
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - row"]
    gain = lines.index("   * - gain")
    assert lines[gain + 1:gain + 9] == ["     - ≥ 62", "     - dB", "     - extracted and schematic", "     - 78", "     - 75",
                                        "     -", "     -", "   * - tone"]
