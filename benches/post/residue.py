"""Figures of the residue bench, and the cascode probes that its deck saves."""

import sys
from pathlib import Path

import stage

DETAILS = ("k", "vref", "cm", "charge_p", "charge_n", "clock", "done", "select")
CASCODE_COLUMNS = ("k", "low", "end")

# the OTA's cascodes sit between the folding nodes and the first-stage outputs
CASCODE_CELL = "ota"
CASCODE_NETS = "fp fn / n1p n1n"
PHASE2_RISE = 12.55e-9
LEVEL = 0.3


def report(folder):
    records = stage.conversions(folder / "conversions.txt")
    details = stage.read(folder / "details.txt", DETAILS)
    if [row["k"] for row in details] != [record.index for record in records]:
        raise stage.RecordError("details.txt and conversions.txt list different conversions")

    yield "error_max_mv", stage.worst_error(records)[0] * 1e3
    for code, error in sorted(stage.errors_by_code(records).items()):
        yield f"error_code_{'m' if code < 0 else 'p'}{abs(code)}_mv", error * 1e3

    yield "offset_mv", stage.residue_offset(records) * 1e3
    yield "end_residue_vref", stage.end_residue(records)

    yield "vref_min_mv", min(row["vref"] for row in details) * 1e3
    yield "vref_max_mv", max(row["vref"] for row in details) * 1e3
    common = [row["cm"] for row in details]
    yield "cm_drift_mv", (max(common) - min(common)) * 1e3
    yield "cm_error_max_mv", max(abs(value) for value in common) * 1e3
    yield "load_charge_max_fc", max(max(abs(row["charge_p"]), abs(row["charge_n"])) for row in details) * 1e15

    decisions = [(row["done"] - row["clock"], record) for row, record in zip(details, records)]
    on_level = [time for time, record in decisions if abs(abs(record.vin) - LEVEL) < 1e-6]
    if not on_level:
        raise stage.RecordError("no conversion sits on a decision level")
    yield "decision_level_ns", max(on_level) * 1e9
    yield "decision_max_ns", max(time for time, _ in decisions) * 1e9

    yield "dac_delay_max_ns", max(row["select"] - PHASE2_RISE for row in details) * 1e9
    yield "select_after_done_min_ns", min(row["select"] - row["done"] for row in details) * 1e9

    cascodes = stage.read(folder / "cascodes.txt", CASCODE_COLUMNS)
    if [row["k"] for row in cascodes] != [record.index for record in records]:
        raise stage.RecordError("cascodes.txt and conversions.txt list different conversions")
    # With no probe the deck's running minimum keeps its starting value of 1 A
    if any(row["low"] >= 0.1 or row["end"] >= 0.1 for row in cascodes):
        raise stage.RecordError("cascodes.txt: 0.1 A or more, so the deck had no cascode to probe")
    lowest, record = min(zip(cascodes, records), key=lambda pair: pair[0]["low"])
    yield "cascode_min_ua", lowest["low"] * 1e6
    yield "cascode_min_vin_mv", record.vin * 1e3
    yield "cascode_end_min_ua", min(row["end"] for row in cascodes) * 1e6


def cascode_probes(netlist):
    """ngspice names of the drain currents of the OTA's cascodes.

    The kit's transistor wrappers hold one PSP device named N followed by the
    wrapper's own name (Nsg13_lv_pmos in sg13_lv_pmos).
    """
    probes = []
    for device in stage.devices(stage.read_netlist(netlist)):
        if device.cell == CASCODE_CELL and device.mos and stage.fits(device, "between", CASCODE_NETS):
            probes.append(f"@n.{device.path}.n{device.model}[ids]")
    if not probes:
        raise stage.RecordError(f"{netlist}: no transistor between {CASCODE_NETS} in {CASCODE_CELL}")
    return probes


def write_probes(output, decks):
    """Write the cascode probes of the first deck of decks that exists, for the deck's
    control block to read back."""
    output = Path(output)
    output.unlink(missing_ok=True)
    found = [Path(deck) for deck in decks if Path(deck).is_file()]
    if not found:
        raise stage.RecordError(f"none of {' '.join(decks)} is here")
    output.write_text(" ".join(cascode_probes(found[0])) + "\n")


if __name__ == "__main__":
    if sys.argv[1:2] == ["cascodes"]:
        try:
            if len(sys.argv) < 4:
                raise stage.RecordError("usage: residue.py cascodes OUTPUT DECK...")
            write_probes(sys.argv[2], sys.argv[3:])
        except stage.RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        stage.main(report)
