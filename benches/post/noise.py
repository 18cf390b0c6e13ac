"""Input-referred noise: .noise of the amplify phase plus the sampled kT/C term."""

import math
import os

import stage

BOLTZMANN = 1.380649e-23
CAPACITANCE_COLUMNS = ("cs", "cf", "cp", "beta")
TOTAL_COLUMNS = ("output_rms",)
PERIOD = 25e-9

# the deck as signoff wrote it into the run folder, which includes the cells
NETLIST = "run.sp"

# The off top-plate switches leak into a summing node that PHI1 resets every
# period. White current integrated on C for a time T has variance S T / (2 C^2),
# which is what its 1/f^2 density gives when integrated from 1 / (2 pi^2 T),
# so that group alone starts there. Every other device, the OTA's 1/f noise
# included, is integrated from the start of the sweep.
RESET_START = 1 / (2 * math.pi**2 * PERIOD)

# Device groups, found from each device's nets as named inside its own cell, so
# that the same rows serve the schematic and the extracted core, whose devices
# are renumbered. The first row that fits a device gives its group, and a device
# of the OTA that fits no row stops the script. The nets are the OTA's roles:
# INP/INN, TAIL, the folding nodes FP/FN, the first-stage outputs N1P/N1N and
# OUTP/OUTN, with the bias and CM lines. SP/SN, VBPC and VBN2 are inner nets of
# the present first stage, its CM control and its second-stage bias.
GROUPS = (
    # group               cell     test       nets
    ("capacitors",        "ota",   "model",   "cap_cmim c"),
    ("rz",                "ota",   "model",   "rppd"),
    ("ota_switches",      "ota",   "gate",    "phi1 phi1b"),
    ("input_pair",        "ota",   "gate",    "inp inn"),
    ("cm_control",        "ota",   "gate",    "cmc vbpc"),
    ("tail",              "ota",   "channel", "tail"),
    ("cascodes",          "ota",   "between", "fp fn / n1p n1n"),
    ("folding_sources",   "ota",   "channel", "fp fn"),
    ("first_stage_loads", "ota",   "channel", "n1p n1n sp sn"),
    ("second_stage",      "ota",   "channel", "outp outn vbn2"),
    ("dummies",           "ota",   "tied",    ""),
    ("floating_nets",     "ota",   "any",     "0"),
    ("top_plate_leakage", "mdac",  "between", "sump sumn / vcmi"),
    ("feedback_switches", "mdac",  "between", "feedback_p feedback_n / voutp voutn"),
    ("dac_switches",      "mdac",  "between", "plate_a_p plate_b_p plate_a_n plate_b_n / vrefp vrefn vcm"),
    ("mdac_other",        "mdac",  "all",     ""),
    ("cmfb",              "cmfb",  "all",     ""),
    ("bias",              "bias",  "all",     ""),
    ("bench",             "",      "all",     ""),
)
RESET_GROUPS = ("top_plate_leakage",)


def sampled_noise(cs, cf, cp, kelvin):
    """Differential sampled noise referred to the input, in V rms.

    When the top plate opens the summing node holds Cs, Cf and Cp, so the charge
    noise is kT(Cs + Cf + Cp) per side and the input sees it divided by Cs.
    """
    return math.sqrt(2 * BOLTZMANN * kelvin * (cs + cf + cp) / cs**2)


def input_noise(output_rms, cs, cf, cp, kelvin):
    """Total, amplify-phase and sampled noise at the input, in V rms."""
    amplify = output_rms / (cs / cf)
    sampled = sampled_noise(cs, cf, cp, kelvin)
    return math.hypot(amplify, sampled), amplify, sampled


def band_power(frequencies, density, start):
    """Integral of a density in V^2/Hz from start to the end of the sweep.

    Between points the density is taken as a power law, as ngspice does for its
    own totals.
    """
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(frequencies, density), zip(frequencies[1:], density[1:])):
        if f2 <= start:
            continue
        if f1 < start:
            if s1 > 0 and s2 > 0:
                s1 = s1 * (start / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))
            else:
                s1 = s1 + (s2 - s1) * (start - f1) / (f2 - f1)
            f1 = start
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def read_raw(path):
    """Vector names and their values from an ngspice ASCII raw file of real vectors."""
    if not path.is_file():
        raise stage.RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(variables)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise stage.RecordError(f"{path}: not an ASCII raw file") from None
    if len(values) != variables * points or points < 2:
        raise stage.RecordError(f"{path}: {len(values)} values, not {variables} x {points}")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, []).append(values[index::variables])
    return vectors


def device_path(name):
    """Instance path of a noise vector: onoise_n.xamp.xota.xm1p.nsg13_lv_nmos gives xamp.xota.xm1p.nsg13_lv_nmos."""
    words = name[len("onoise_"):].split(".")
    if len(words) > 1 and len(words[0]) == 1:
        words = words[1:]
    return ".".join(words)


def leaf_of(path, leaves):
    """The netlist's device for a noise source: the longest leading part of its path
    that names a leaf, since a kit device's own inner elements are not in the netlist."""
    words = path.split(".")
    for count in range(len(words), 0, -1):
        device = leaves.get(".".join(words[:count]))
        if device is not None:
            return device
    raise stage.RecordError(f"{path}: no such device in the netlist")


def group_names():
    return list(dict.fromkeys(group for group, *_ in GROUPS))


def device_densities(vectors):
    """Each device's total output density in V^2/Hz, leaving out its per-source parts."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        if len(vectors[name]) != 1:
            raise stage.RecordError(f"{name}: more than one vector")
        totals[name] = [value**2 for value in vectors[name][0]]
    if not totals:
        raise stage.RecordError("no device noise in the record")
    return totals


def group_powers(vectors, leaves, reset=True):
    """Output variance of each device group, in V^2, with or without the reset band.

    leaves maps each leaf's instance path to its device, as stage.devices gives them.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise stage.RecordError("the record has no frequency or onoise_spectrum")
    frequencies = vectors["frequency"][0]
    totals = device_densities(vectors)
    spectrum = [value**2 for value in vectors["onoise_spectrum"][0]]
    for index, frequency in enumerate(frequencies):
        parts = sum(density[index] for density in totals.values())
        if abs(parts - spectrum[index]) > 0.01 * spectrum[index]:
            raise stage.RecordError(f"device densities do not add up to the total at {frequency:.3g} Hz")
    powers = {group: 0.0 for group in group_names()}
    for name, density in totals.items():
        group = stage.group_of(leaf_of(device_path(name), leaves), GROUPS)
        start = RESET_START if reset and group in RESET_GROUPS else frequencies[0]
        powers[group] += band_power(frequencies, density, start)
    return powers


def corner_kelvin():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise stage.RecordError("SIGNOFF_TEMP is not set")
    try:
        return float(celsius) + 273.15
    except ValueError:
        raise stage.RecordError(f"SIGNOFF_TEMP is not a number: {celsius}") from None


def read_capacitance(folder):
    rows = stage.read(folder / "capacitance.txt", CAPACITANCE_COLUMNS)
    if len(rows) != 1:
        raise stage.RecordError("capacitance.txt must hold one row")
    row = rows[0]
    if row["cs"] <= 0 or row["cf"] <= 0 or row["cp"] < 0:
        raise stage.RecordError("capacitance.txt: Cs and Cf must be positive and Cp not negative")
    if not 0 < row["beta"] < 1:
        raise stage.RecordError(f"capacitance.txt: feedback factor {row['beta']} outside 0 to 1")
    return row


def report(folder):
    capacitance = read_capacitance(folder)
    kelvin = corner_kelvin()
    rows = stage.read(folder / "noise.txt", TOTAL_COLUMNS)
    if len(rows) != 1:
        raise stage.RecordError("noise.txt must hold one row")
    vectors = read_raw(folder / "noise_density.raw")
    leaves = {device.path: device for device in stage.devices(stage.read_netlist(folder / NETLIST))}

    # the device sum over the whole sweep must give ngspice's own total
    whole_sweep = sum(group_powers(vectors, leaves, reset=False).values())
    if abs(whole_sweep - rows[0]["output_rms"] ** 2) > 0.02 * rows[0]["output_rms"] ** 2:
        raise stage.RecordError("device noise does not add up to ngspice's total")

    powers = group_powers(vectors, leaves)
    swept = sum(powers.values())
    output_rms = math.sqrt(swept)
    total, amplify, sampled = input_noise(output_rms, capacitance["cs"], capacitance["cf"], capacitance["cp"], kelvin)
    yield "input_uv", total * 1e6
    yield "amplify_uv", amplify * 1e6
    yield "sampled_uv", sampled * 1e6
    yield "cs_ff", capacitance["cs"] * 1e15
    yield "cf_ff", capacitance["cf"] * 1e15
    yield "cp_ff", capacitance["cp"] * 1e15
    yield "beta", capacitance["beta"]
    for group, power in powers.items():
        yield f"share_{group}_pct", round(100 * power / swept, 2)


if __name__ == "__main__":
    stage.main(report)
