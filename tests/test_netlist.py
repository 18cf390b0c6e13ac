import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import noise
import residue
import stage

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
RESIDUE = Path(__file__).resolve().parent.parent / "benches" / "post" / "residue.py"

# the same roles under both views: schematic name, extracted name, group
ROLES = (
    ("xm1p", "x15", "input_pair"),
    ("xm1n", "x62", "input_pair"),
    ("xmt", "x6", "tail"),
    ("xm3p", "x7", "folding_sources"),
    ("xm4p", "x3", "cascodes"),
    ("xm4n", "x2", "cascodes"),
    ("xm3cp", "x167", "cm_control"),
    ("xmcm", "x48", "cm_control"),
    ("xm5p", "x1", "first_stage_loads"),
    ("xm6p", "x36", "first_stage_loads"),
    ("xm7p", "x10", "second_stage"),
    ("xmb2", "x283", "second_stage"),
    ("xmrn", "x252", "ota_switches"),
    ("xccp", "x85", "capacitors"),
    ("xrzp", "x103", "rz"),
)
OTHERS = {
    "xmdac.xm2": "top_plate_leakage",
    "xmdac.xm5": "feedback_switches",
    "xmdac.xm25": "dac_switches",
    "xmdac.xm15": "mdac_other",
    "xmdac.xc5": "mdac_other",
    "xamp.xcmfb.xm15": "cmfb",
    "xamp.xcmfb.x15": "cmfb",
    "rsupply_a": "bench",
    "vsupply_a": "bench",
    "xloadp": "bench",
}


def groups(case):
    found = stage.devices(stage.read_netlist(CASES / case / "run.sp"))
    return {device.path: stage.group_of(device, noise.GROUPS) for device in found}


def write_case(folder, cells):
    shutil.copy(CASES / "extracted" / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp"


# reading

def test_reader_joins_lines_and_follows_includes():
    cells = stage.read_netlist(CASES / "extracted" / "run.sp")
    assert set(cells) == {"", "amp", "ota", "cmfb", "mdac"}
    load = next(item for item in cells[""] if item.name == "xloadp")
    assert load == stage.Element("xloadp", "cap_cmim", ("amp_outp", "vcm"))
    assert "xbogus" not in [item.name for item in cells[""]]


def test_devices_carry_the_nets_of_their_own_cell():
    found = {device.path: device for device in stage.devices(stage.read_netlist(CASES / "extracted" / "run.sp"))}
    pair = found["xamp.xota.x15"]
    assert (pair.cell, pair.model, pair.gate, pair.channel) == ("ota", "sg13_lv_nmos", "inp", ("fp", "tail"))
    assert found["xamp.xota.rfloat0"].channel == ("net_0_87_515", "0")
    assert "xamp.xota" not in found


def test_missing_include_fails(tmp_path):
    shutil.copy(CASES / "extracted" / "run.sp", tmp_path / "run.sp")
    with pytest.raises(stage.RecordError):
        stage.read_netlist(tmp_path / "run.sp")


@pytest.mark.parametrize("cells", [
    ".subckt ota VDDA VSS\nX1 a b c d sg13_lv_nmos\n",
    "X1 a b c d sg13_lv_nmos\n.ends\n",
    ".subckt ota VDDA VSS\n.subckt inner a\n.ends\n.ends\n",
    ".subckt ota VDDA VSS\nX1 w=1u l=1u\n.ends\n",
    ".subckt ota VDDA VSS\nR1 a\n.ends\n",
    "+ w=1u\n",
])
def test_garbled_netlist_fails(tmp_path, cells):
    with pytest.raises(stage.RecordError):
        stage.devices(stage.read_netlist(write_case(tmp_path, cells)))


# groups by nets

@pytest.mark.parametrize("column, case", [(0, "schematic"), (1, "extracted")])
def test_groups_by_role_in_both_views(column, case):
    found = groups(case)
    for role in ROLES:
        assert found[f"xamp.xota.{role[column]}"] == role[2], role
    for path, group in OTHERS.items():
        if path in found:
            assert found[path] == group, path


def test_extraction_leftovers_have_their_own_groups():
    found = groups("extracted")
    assert found["xamp.xota.x108"] == "dummies"
    assert found["xamp.xota.rfloat0"] == "floating_nets"


def test_between_takes_either_channel_order():
    ends = ("fp", "n1p")
    for nets in (ends, ends[::-1]):
        device = stage.Device("x", "ota", "sg13_lv_pmos", (nets[0], "vcasp", nets[1], "vdda"))
        assert stage.fits(device, "between", "fp fn / n1p n1n")
        assert not stage.fits(device, "between", "fp fn / outp outn")


def test_device_that_fits_no_rule_fails(tmp_path):
    cells = (CASES / "extracted" / "cells.spice").read_text()
    cells = cells.replace("Rfloat0 net_0_87_515 0 1e15\n", "X99 foo VBP bar VDDA sg13_lv_pmos w=1u l=1u\nRfloat0 net_0_87_515 0 1e15\n")
    found = {device.path: device for device in stage.devices(stage.read_netlist(write_case(tmp_path, cells)))}
    with pytest.raises(stage.RecordError, match="x99"):
        stage.group_of(found["xamp.xota.x99"], noise.GROUPS)


def test_unknown_rule_test_fails():
    device = stage.Device("x", "ota", "sg13_lv_nmos", ("a", "b", "c", "d"))
    with pytest.raises(stage.RecordError):
        stage.group_of(device, (("group", "ota", "drain", "a"),))


# cascode probes of the residue bench

@pytest.mark.parametrize("case, names", [
    ("extracted", ("x3", "x2")),
    ("schematic", ("xm4p", "xm4n")),
])
def test_cascode_probes(case, names):
    probes = residue.cascode_probes(CASES / case / "run.sp")
    assert probes == [f"@n.xamp.xota.{name}.nsg13_lv_pmos[ids]" for name in names]


def test_no_cascode_fails(tmp_path):
    cells = (CASES / "extracted" / "cells.spice").read_text()
    cells = cells.replace("X3 fp VCASP n1p", "X3 fp VCASP outp").replace("X2 n1n VCASP fn", "X2 n1n VCASP sn")
    with pytest.raises(stage.RecordError):
        residue.cascode_probes(write_case(tmp_path, cells))


def test_probes_come_from_the_first_deck_that_exists(tmp_path):
    # the model bench's own deck, which includes its header and cells by absolute paths
    folder = tmp_path / "Model_Run"
    folder.mkdir()
    shutil.copy(CASES / "schematic" / "cells.spice", folder / "Cells.spice")
    (folder / "Header.spice").write_text("* corner\n.lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    deck = (CASES / "extracted" / "run.sp").read_text().replace(
        ".include cells.spice", f".include {folder / 'Header.spice'}\n.include {folder / 'Cells.spice'}")
    (folder / "residue.sp").write_text(deck)
    output = folder / "cascode_probes.txt"
    residue.write_probes(output, [str(folder / "run.sp"), str(folder / "residue.sp")])
    assert output.read_text().split() == [f"@n.xamp.xota.{name}.nsg13_lv_pmos[ids]" for name in ("xm4p", "xm4n")]

    # a failed search leaves no list behind
    (folder / "residue.sp").unlink()
    with pytest.raises(stage.RecordError):
        residue.write_probes(output, [str(folder / "run.sp"), str(folder / "residue.sp")])
    assert not output.exists()


def test_cascode_command_writes_probes_or_fails(tmp_path):
    output = tmp_path / "probes.txt"
    done = subprocess.run([sys.executable, str(RESIDUE), "cascodes", str(output), str(tmp_path / "run.sp"),
                           str(CASES / "extracted" / "run.sp")], capture_output=True, text=True)
    assert done.returncode == 0
    assert output.read_text().split() == residue.cascode_probes(CASES / "extracted" / "run.sp")
    missing = subprocess.run([sys.executable, str(RESIDUE), "cascodes", str(output), str(tmp_path / "run.sp")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert not output.exists()
