"""Records and netlists of the whole-stage benches, and the figures taken from them."""

import dataclasses
import math
import os
import sys
from pathlib import Path

VREF = 0.4
CODES = (-2, -1, 0, 1, 2)
COLUMNS = ("k", "vin", "vres", "d2", "d1", "d0", "vddd")

# decks reset every measured value to 1e9 before measuring it again
UNMEASURED = 1e8


class RecordError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Conversion:
    index: int
    vin: float
    vres: float
    bits: tuple
    vddd: float

    @property
    def code(self):
        """D from the three output bits, which carry D + 2."""
        value = 0
        for bit in self.bits:
            if 0.1 * self.vddd <= bit <= 0.9 * self.vddd:
                raise RecordError(f"conversion {self.index}: output bit at {bit:.3f} V is neither 0 nor 1")
            value = 2 * value + (bit > 0.5 * self.vddd)
        if value > 4:
            raise RecordError(f"conversion {self.index}: output code {value} is not D + 2 of any D")
        return value - 2

    @property
    def ideal(self):
        return 2 * self.vin - self.code * VREF

    @property
    def error(self):
        return abs(self.vres - self.ideal)


def read(path, columns=COLUMNS, unmeasured=UNMEASURED):
    """Rows of numbers under a header line that names the columns. A value at
    or beyond unmeasured is a failed measurement, unless it is None."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise RecordError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise RecordError(f"{path}:{number}: {len(words)} fields, not {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not a finite number")
        if unmeasured is not None and not all(abs(value) < unmeasured for value in values):
            raise RecordError(f"{path}:{number}: a measurement failed")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def from_rows(rows):
    return [Conversion(int(row["k"]), row["vin"], row["vres"], (row["d2"], row["d1"], row["d0"]), row["vddd"]) for row in rows]


def conversions(path, columns=COLUMNS):
    return from_rows(read(path, columns))


def code_errors(records):
    """Conversions whose ideal residue leaves +-Vref, plus one for each code never produced."""
    outside = sum(1 for record in records if abs(record.ideal) > VREF * (1 + 1e-9))
    missing = len(set(CODES) - {record.code for record in records})
    return outside + missing


def worst_error(records):
    """The largest |Vres - (2Vin - D Vref)| and the conversion that gave it."""
    return max(((record.error, record) for record in records), key=lambda pair: pair[0])


def errors_by_code(records):
    worst = {}
    for record in records:
        worst[record.code] = max(worst.get(record.code, 0.0), record.error)
    return worst


def residue_offset(records):
    """Mean Vres - (2Vin - D Vref) at zero input, where gain errors add nothing."""
    at_zero = [record.vres - record.ideal for record in records if abs(record.vin) < 1e-9]
    if not at_zero:
        raise RecordError("no conversion at zero input")
    return sum(at_zero) / len(at_zero)


def end_residue(records, full_scale=0.6):
    """The largest |Vres| at the ends of the input range, in units of Vref."""
    ends = [abs(record.vres) for record in records if abs(abs(record.vin) - full_scale) < 1e-9]
    if not ends:
        raise RecordError(f"no conversion at +-{full_scale} V")
    return max(ends) / VREF


def largest_residue(records):
    """The largest |Vres| in units of Vref."""
    return max(abs(record.vres) for record in records) / VREF


# nets of each element letter (an X line lists its nets up to the subcircuit's name)
ELEMENT_NETS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
                "q": 3, "e": 4, "g": 4, "m": 4}
MODEL_AFTER_NETS = "dqm"


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    model: str
    nets: tuple


@dataclasses.dataclass(frozen=True)
class Device:
    """A leaf of the simulated hierarchy, with its nets named as inside its cell."""

    path: str
    cell: str
    model: str
    nets: tuple

    @property
    def mos(self):
        return len(self.nets) == 4 and ("nmos" in self.model or "pmos" in self.model)

    @property
    def gate(self):
        return self.nets[1] if self.mos else None

    @property
    def channel(self):
        """Drain and source of a transistor, the first two nets of anything else."""
        return (self.nets[0], self.nets[2]) if self.mos else tuple(self.nets[:2])


def netlist_lines(path, title=True, seen=()):
    """Lines of a SPICE file in lower case, joined and with its .include files in place.

    Comments, the control block and .lib lines (the kit's models) are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    if path.resolve() in seen:
        raise RecordError(f"{path}: includes itself")
    joined = []
    raw_lines = path.read_text().splitlines()
    for number, raw in enumerate(raw_lines[1:] if title else raw_lines, start=2 if title else 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise RecordError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))

    lines = []
    in_control = False
    for number, line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control or word == ".lib":
            continue
        elif word in (".include", ".inc"):
            name = line.split(maxsplit=1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise RecordError(f"{path}:{number}: include with no file")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            lines += netlist_lines(included, title=False, seen=seen + (path.resolve(),))
        else:
            lines.append(line.lower())
    if in_control:
        raise RecordError(f"{path}: control block without .endc")
    return lines


def element(words):
    name, letter = words[0], words[0][0]
    if letter == "x":
        nets = []
        for word in words[1:]:
            if "=" in word or word.startswith("params:"):
                break
            nets.append(word)
        if len(nets) < 2:
            raise RecordError(f"{name}: no nets or no subcircuit name")
        return Element(name, nets[-1], tuple(nets[:-1]))
    count = ELEMENT_NETS.get(letter)
    if count is None:
        return Element(name, letter, ())
    nets = []
    for word in words[1:count + 1]:
        if "=" in word or "(" in word:
            break
        nets.append(word)
    if len(nets) < 2:
        raise RecordError(f"{name}: fewer than two nets")
    model = letter
    if letter in MODEL_AFTER_NETS:
        if len(words) <= count + 1:
            raise RecordError(f"{name}: no model")
        model = words[count + 1]
    return Element(name, model, tuple(nets))


def read_netlist(path):
    """Each subcircuit's elements, and the top level's under the name "", from a deck."""
    cells = {"": []}
    current = ""
    for line in netlist_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise RecordError(f"{path}: subcircuit inside {current}")
            if len(words) < 2:
                raise RecordError(f"{path}: subcircuit with no name")
            current = words[1]
            if current in cells:
                raise RecordError(f"{path}: subcircuit {current} defined twice")
            cells[current] = []
        elif words[0] == ".ends":
            if not current:
                raise RecordError(f"{path}: .ends outside a subcircuit")
            current = ""
        elif not words[0].startswith("."):
            cells[current].append(element(words))
    if current:
        raise RecordError(f"{path}: subcircuit {current} has no .ends")
    return cells


def devices(cells):
    """Every leaf under the top level, named by its instance path (xamp.xota.x15)."""
    found = []

    def walk(cell, prefix, parents):
        for item in cells[cell]:
            path = prefix + item.name
            if item.name.startswith("x") and item.model in cells:
                if item.model in parents:
                    raise RecordError(f"{path}: {item.model} holds itself")
                walk(item.model, path + ".", parents + (item.model,))
            else:
                found.append(Device(path, cell, item.model, item.nets))

    walk("", "", ())
    return found


RULE_TESTS = ("gate", "channel", "between", "any", "model", "tied", "all")


def fits(device, test, nets):
    """Whether a device passes one rule of a table of (group, cell, test, nets) rows.

    gate, channel and any look for one of the nets at the gate, at the drain or
    source, or anywhere. between takes "a b / c d" and wants one end of the channel
    on each side. model compares the model name, tied wants every net the same.
    """
    if test not in RULE_TESTS:
        raise RecordError(f"unknown rule test {test}")
    if test == "between":
        sides = [set(side.split()) for side in nets.split("/")]
        if len(sides) != 2:
            raise RecordError(f"between needs two sets of nets: {nets}")
        ends = device.channel
        return len(ends) == 2 and (ends[0] in sides[0] and ends[1] in sides[1]
                                   or ends[0] in sides[1] and ends[1] in sides[0])
    wanted = set(nets.split())
    if test == "gate":
        return device.gate in wanted
    if test == "channel":
        return any(net in wanted for net in device.channel)
    if test == "any":
        return any(net in wanted for net in device.nets)
    if test == "model":
        return device.model in wanted
    if test == "tied":
        return len(set(device.nets)) == 1
    return True


def group_of(device, rules):
    for group, cell, test, nets in rules:
        if cell in ("*", device.cell) and fits(device, test, nets):
            return group
    where = device.cell or "the top level"
    raise RecordError(f"{device.path} ({device.model} in {where}, nets {' '.join(device.nets)}) fits no rule")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(report):
    """Run one bench's report, and fail loudly on a missing or garbled record."""
    try:
        for name, value in report(run_folder()):
            print(f"{name} = {value:.6g}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
