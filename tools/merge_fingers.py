"""Merge the parallel MOS fingers of an extracted netlist into multi-finger instances.

Magic extracts every finger as its own sg13_lv_nmos or sg13_lv_pmos. The kit's model
wants one instance with ng fingers and the total junction areas (its comment: "if as is
given externally, no adjustment for ng is done, which must be done in the extractor"),
and single-finger instances simulate other diffusion and stress effects than the drawn
multi-finger devices. Every other line, the wiring capacitance included, is kept.
"""
import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos)((?: \S+=\S+)*)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(line):
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, tail = match.groups()
    params = dict(field.split("=", 1) for field in tail.split())
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    for key in ("ng", "m"):
        if key in params and number(params[key]) != 1:
            raise NetlistError(f"{name}: {key}={params[key]} is already a multiple")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def key_of(device):
    rest = tuple(sorted((key, value) for key, value in device["params"].items()
                        if key not in ("w",) + AREAS + ("ng", "m")))
    ends = tuple(sorted((device["drain"], device["source"])))
    return device["model"], device["gate"], device["bulk"], ends, rest


def merge(devices):
    first = devices[0]
    drain, source = sorted((first["drain"], first["source"]))
    totals = dict.fromkeys(("w",) + AREAS, 0.0)
    for device in devices:
        params = {key: number(device["params"].get(key, "0")) for key in ("w",) + AREAS}
        if (device["drain"], device["source"]) != (drain, source):
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        for key in totals:
            totals[key] += params[key]
    extra = " ".join(f"{key}={value}" for key, value in first["params"].items()
                     if key not in ("w", "l", "ng", "m") + AREAS)
    fields = [first["name"], drain, first["gate"], source, first["bulk"], first["model"],
              f"w={totals['w']:.6g}", f"l={first['params']['l']}", f"ng={len(devices)}", "m=1"]
    fields += [f"{key}={totals[key]:.6g}" for key in AREAS]
    if extra:
        fields.append(extra)
    return " ".join(fields)


def merge_netlist(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt ") for line in lines):
        raise NetlistError("no .subckt line")
    groups = {}
    order = []
    for index, line in enumerate(lines):
        if re.match(r"^X\S+ .*sg13_lv_[np]mos", line):
            device = parse_mos(line)
            if device is None:
                raise NetlistError(f"line {index + 1}: MOS line not understood: {line}")
            key = key_of(device)
            if key not in groups:
                groups[key] = []
                order.append((index, key))
            groups[key].append(device)
            lines[index] = None
    for index, key in order:
        lines[index] = merge(groups[key])
    return "\n".join(line for line in lines if line is not None) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice > MERGED.spice")
    try:
        with open(sys.argv[1]) as file:
            sys.stdout.write(merge_netlist(file.read()))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers.py: {error}")
