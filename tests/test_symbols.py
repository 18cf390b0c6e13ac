import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("comparator", "ladder", "release", "mdac", "ota", "cmfb", "bias")
SCHEMATIC = Path("tests/cases/symbols/symbols.sch")


class NetlistError(Exception):
    pass


def cards(text, comment=False):
    """SPICE cards with their continuation lines joined, as lists of words."""
    continuation = "*+" if comment else "+"
    joined = []
    for line in text.splitlines():
        if line.startswith(continuation) and joined:
            joined[-1] += " " + line[len(continuation):]
        elif comment or not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined if line.strip()]


def subckt_ports(path, name):
    """Ports of the .subckt line of name, commented (**.subckt, as xschem writes a top cell) or not."""
    if not path.is_file():
        raise NetlistError(f"{path}: missing (make netlists)")
    text = path.read_text()
    for words in cards(text) + cards(text, comment=True):
        if len(words) > 1 and words[0].lower() in (".subckt", "**.subckt") and words[1] == name:
            return words[2:]
    raise NetlistError(f"{path}: no .subckt {name}")


def symbol_pins(path):
    """Pin names of an xschem symbol, in the order of its pin boxes."""
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)", path.read_text(), re.M)


def schematic_pins(path):
    return re.findall(r"^C \{i?o?pin\.sym\} .*\blab=([^\s}]+)", path.read_text(), re.M)


def reference_ports():
    """Port order of every leaf cell as `make netlists` wrote it, and of the stage's hand-written subcircuit."""
    ports = {cell: subckt_ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell) for cell in CELLS}
    ports["megra"] = subckt_ports(ROOT / "spice" / "megra.sp", "megra")
    return ports


def xschemrc():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    rc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"{rc}: missing")
    return rc


def netlist(root, folder):
    """Netlist the symbol schematic under root with the kit's xschemrc, as the Makefile does."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not installed")
    schematic = root / SCHEMATIC
    # xschem exits 1 with no netlist where HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", "symbols.spice", schematic.name]
    result = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True, timeout=300)
    output = folder / "symbols.spice"
    if result.returncode != 0 or not output.is_file():
        raise NetlistError(f"xschem exited {result.returncode} on {schematic}: {result.stderr.strip()}")
    return output.read_text()


def instance_problems(text, ports, root):
    """What is wrong with the instance of each symbol in a netlist of the symbol schematic."""
    problems = []
    instances = {words[0].lower(): words for words in cards(text) if words[0].lower().startswith("x")}
    for cell, names in ports.items():
        words = instances.get(f"x{cell}")
        if words is None:
            problems.append(f"{cell}: no instance")
            continue
        if words[-1] != cell:
            problems.append(f"{cell}: instance of {words[-1]}")
        nodes = words[1:-1]
        expected = [f"{cell}_{name}" for name in names]
        if nodes != expected:
            problems.append(f"{cell}: nodes {' '.join(nodes)}, not {' '.join(expected)}")

    stage = root / "spice" / "megra.sp"
    includes = [Path(words[1]) for words in cards(text) if words[0].lower() == ".include" and len(words) == 2]
    if stage.resolve() not in [path.resolve() for path in includes]:
        problems.append("megra: no .include of spice/megra.sp")
    elif not stage.is_file():
        problems.append(f"megra: {stage} is missing")
    return problems


def symbol_problems(root, ports):
    problems = []
    for cell, names in ports.items():
        pins = symbol_pins(root / "cells" / f"{cell}.sym")
        if pins != names:
            problems.append(f"{cell}.sym: pins {' '.join(pins)}, not {' '.join(names)}")
    return problems


def check(root, folder, ports):
    problems = symbol_problems(root, ports)
    try:
        problems += instance_problems(netlist(root, folder), ports, root)
    except NetlistError as error:
        problems.append(str(error))
    return problems


def copy_tree(destination):
    for folder, patterns in (("cells", ("*.sch", "*.sym")), ("spice", ("*.sp",))):
        (destination / folder).mkdir(parents=True)
        for pattern in patterns:
            for path in (ROOT / folder).glob(pattern):
                shutil.copy(path, destination / folder)
    (destination / SCHEMATIC).parent.mkdir(parents=True)
    shutil.copy(ROOT / SCHEMATIC, destination / SCHEMATIC)


def swap_pins(path, first, second):
    lines = path.read_text().splitlines()
    index = {name: next(number for number, line in enumerate(lines) if re.match(rf"B 5 .*\{{name={name} ", line))
             for name in (first, second)}
    lines[index[first]], lines[index[second]] = lines[index[second]], lines[index[first]]
    path.write_text("\n".join(lines) + "\n")


def drop_pin(path, name):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not re.match(rf"B 5 .*\{{name={name} ", line)) + "\n")


# symbols against the cells

def test_leaf_symbols_keep_the_schematic_port_order():
    for cell in CELLS:
        pins = schematic_pins(ROOT / "cells" / f"{cell}.sch")
        assert symbol_pins(ROOT / "cells" / f"{cell}.sym") == pins, cell
        assert subckt_ports(ROOT / "build" / "netlist" / f"{cell}.spice", cell) == pins, cell


def test_symbols_follow_the_subcircuit_ports():
    assert symbol_problems(ROOT, reference_ports()) == []


def test_netlist_places_every_symbol_in_port_order(tmp_path):
    ports = reference_ports()
    assert check(ROOT, tmp_path, ports) == []


# damaged copies

# xschem orders megra's nodes by the .subckt line of the file that spice_sym_def
# includes, so a swap in megra.sym alone shows in the symbol check, not in the netlist
@pytest.mark.parametrize("cell, damage", [
    ("ota", lambda path: swap_pins(path, "INP", "INN")),
    ("comparator", lambda path: drop_pin(path, "DONE")),
    ("mdac", lambda path: swap_pins(path, "SUMP", "VOUTP")),
    ("megra", lambda path: swap_pins(path, "VREFP", "VREFN")),
    ("megra", lambda path: drop_pin(path, "D0")),
], ids=["ota_swapped", "comparator_missing", "mdac_swapped", "megra_swapped", "megra_missing"])
def test_damaged_symbol_fails(tmp_path, cell, damage):
    ports = reference_ports()
    copy = tmp_path / "tree"
    copy_tree(copy)
    damage(copy / "cells" / f"{cell}.sym")
    output = tmp_path / "netlist"
    output.mkdir()
    problems = check(copy, output, ports)
    assert problems
    assert all(problem.startswith(cell) or "xschem" in problem for problem in problems), problems


def test_swapped_leaf_pins_reach_the_netlist(tmp_path):
    ports = reference_ports()
    copy = tmp_path / "tree"
    copy_tree(copy)
    swap_pins(copy / "cells" / "ota.sym", "INP", "INN")
    output = tmp_path / "netlist"
    output.mkdir()
    problems = instance_problems(netlist(copy, output), ports, copy)
    assert [problem for problem in problems if problem.startswith("ota: nodes")]


def test_missing_include_fails(tmp_path):
    ports = reference_ports()
    copy = tmp_path / "tree"
    copy_tree(copy)
    (copy / "spice" / "megra.sp").unlink()
    output = tmp_path / "netlist"
    output.mkdir()
    problems = instance_problems(netlist(copy, output), ports, copy)
    assert any(problem.startswith("megra") for problem in problems)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        subckt_ports(tmp_path / "ota.spice", "ota")
    (tmp_path / "ota.spice").write_text("** sch_path: ota.sch\nXM1 a b c d sg13_lv_nmos\n")
    with pytest.raises(NetlistError):
        subckt_ports(tmp_path / "ota.spice", "ota")
