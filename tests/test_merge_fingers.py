import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers

CASES = Path(__file__).parent / "cases" / "merge_fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def test_parallel_fingers_merge_with_their_areas():
    merged = devices(merge_fingers.merge_netlist((CASES / "three_fingers.spice").read_text()))
    assert set(merged) == {"X0", "X3", "X4"}
    nets, params = merged["X0"]
    assert nets == ["OUT", "INP", "TAIL", "VSS", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(6e-6)
    # X1 is drawn the other way round, so its drain area counts on TAIL's side
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12 + 5e-12)
    assert float(params["pd"]) == pytest.approx(4e-6)
    assert float(params["ps"]) == pytest.approx(8e-6 + 12e-6 + 20e-6)


def test_other_length_and_wiring_stay():
    text = merge_fingers.merge_netlist((CASES / "three_fingers.spice").read_text())
    merged = devices(text)
    assert merged["X3"][1]["ng"] == "1" and merged["X3"][1]["l"] == "0.5u"
    assert merged["X4"][1]["ng"] == "1"
    assert "Cw0 OUT VSS 1.5e-15" in text
    assert re.search(r"^\.ends pair$", text, re.M)


def test_numbers_with_suffixes():
    assert merge_fingers.number("2u") == pytest.approx(2e-6)
    assert merge_fingers.number("0.95p") == pytest.approx(0.95e-12)
    assert merge_fingers.number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.number("two")


def test_garbled_or_missing_input_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist("X0 a b c d sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(".subckt x a\nX0 a b c sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(".subckt x a\nX0 a b c d sg13_lv_nmos l=1u\n.ends\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(".subckt x a\nX0 a b c d sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
