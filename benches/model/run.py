"""Model bench: block simulations give the stage model its parameters at one
corner, then the transistor stage and the model convert the residue bench's 33
inputs and their residues are compared."""

import math
import os
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import pipeline  # noqa: E402
import stage  # noqa: E402

PHASE2_RISE = 12.55e-9
# residue sampled 24.4 ns into the conversion, as lib/residue.sp reads it
PHASE2_TIME = 24.4e-9 - PHASE2_RISE
NEAR_LEVEL = 0.01
# The model describes a stage in continuous operation. At slow_1p08V_m40C the
# first conversions 200 ns after EN, where the residue bench starts, still carry
# the output common mode's start-up, so the block and stage runs here start
# their records 300 ns after EN.
WARMUP = 12
INPUTS = 33
# pipeline records: 64 hits a code for the DNL, a 65,536-point sine
PIPELINE_RAMP = 262144
PIPELINE_SINE = 65536

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"no such command|Unable to open|^Undefined parameter|failed!?$", re.M)


class BenchError(Exception):
    pass


# decks

def flatten(path, seen=()):
    """A deck with its relative .include lines replaced by the files they name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    if path in seen:
        raise BenchError(f"{path}: included from itself")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if found and not found[1].startswith(("/", "$")):
            text = flatten(path.parent / found[1], (*seen, path))
            lines += [one for one in text.splitlines() if not re.match(r"\s*\.end\s*$", one, re.I)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, name, body):
    """Run one deck through the corner's header and the cells' netlist."""
    # ngspice lowers the case of a path in sim_args, so the logic goes in by a link
    link = folder / "megra_logic.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "rtl" / "megra_logic.vvp")
    body = re.sub(r'sim_args=\["\$ROOT/build/rtl/megra_logic\.vvp"\]', 'sim_args=["./megra_logic.vvp"]', body)
    title, _, rest = body.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT)))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if ERRORS.search(line) and not line.lstrip().startswith("Warning")]
    if done.returncode != 0 or faults:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(faults[:3])}")
    return log


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


# decision path

PATH_COLUMNS = ("k", "vin", "clock", "done", "select", "bound")


def path_inputs(trips):
    """Conversions of the decision-path run: ordinary inputs, then the top
    level approached with 10, 1 and 0.1 mV of overdrive, each after -0.6 V so
    that the latch holds the other bit."""
    ordinary = [-0.6, -0.6, 0.45, -0.2, 0.6, -0.6]
    near = []
    for overdrive in (10e-3, 1e-3, 0.1e-3):
        near += [-0.6, trips[3] + overdrive]
    return ordinary + near


def path_control(inputs, vddd_half):
    lines = [".control", "save v(phi1d) v(done_all) v(select_any) v(xsubadc.xrelease.bln)",
             f"tran 50p {len(inputs) * 25e-9:.6e} 0 250p",
             'echo "' + " ".join(PATH_COLUMNS) + '" > path.txt']
    for k, vin in enumerate(inputs):
        start = k * 25e-9
        window = f"from={start + 11e-9:.6e} to={start + 20e-9:.6e}"
        lines += [f"meas tran clock{k} when v(phi1d)={vddd_half} fall=1 {window}",
                  f"meas tran done{k} when v(done_all)={vddd_half} rise=1 {window}",
                  f"meas tran select{k} when v(select_any)={vddd_half} rise=1 {window}",
                  f"meas tran bound{k} when v(xsubadc.xrelease.bln)={vddd_half} fall=1 {window}",
                  f'echo "{k} {vin:.9g} $&clock{k} $&done{k} $&select{k} $&bound{k}" >> path.txt']
    return lines + ["shell sh $ROOT/tools/cpu_seconds.sh", ".endc", ".end"]


def decision_parameters(rows, trips):
    """dac_s, decide_s, level_s and bound_s from the decision-path records.

    A decision within NEAR_LEVEL of a level is slower, and at these
    overdrives its time hardly follows the overdrive, because the latch also
    works against the bit it held, so the model takes one time for them."""
    ordinary = rows[2:6]
    near = [row for row in rows[6:] if abs(row["vin"] - trips[3]) < NEAR_LEVEL * 1.01]
    if len(ordinary) != 4 or len(near) != 3:
        raise BenchError(f"path.txt: {len(rows)} conversions, not the {len(path_inputs(trips))} of the run")
    dac = statistics.median(row["select"] - (row["k"] * 25e-9 + PHASE2_RISE) for row in ordinary)
    decide = statistics.median(row["done"] - row["clock"] for row in ordinary)
    level = statistics.median(row["done"] - row["clock"] for row in near)
    bound = statistics.median(row["bound"] - row["clock"] for row in rows)
    if not 0 < decide < bound or not 0 < dac < 5e-9 or level <= 0:
        raise BenchError(f"path.txt: decision at {decide:.3g} s, bound at {bound:.3g} s, DAC at {dac:.3g} s")
    return {"dac_s": dac, "decide_s": decide, "level_s": level, "bound_s": bound}


# amplify block

AMPLIFY_COLUMNS = ("k", "vin", "code", "level", "vend", "vfinal", "vref")
STEP_COLUMNS = ("k", "time", "vout")
STRETCH = 20e-9
PERIOD = 25e-9
VDDD_NODE = "vddd"
# step conversions (stretched PHI2), then zero residues at every code, each
# with both levels of the next stage
AMPLIFY_CONVERSIONS = [(-0.6, -2, True), (0.6, 2, True), (0.6, 2, True), (-0.6, -2, True),
                       (0.0, 0, False), (0.0, 0, False), (0.4, 2, False), (0.4, 2, False),
                       (-0.4, -2, False), (-0.4, -2, False), (0.2, 1, False), (0.2, 1, False),
                       (-0.2, -1, False), (-0.2, -1, False)]
# Two conversions at the last, asked for 2 V of residue with the DAC on the wrong
# side, more than either rail allows, so that the output stops where the OTA runs
# out of swing. The model clips there.
CLIP_CONVERSIONS = [(0.6, -2, False), (-0.6, 2, False)]


def amplify_sources(conversions, dac_at, vddd):
    """PWL clocks, input, selects, next-stage levels and the fast start, with
    the edges of lib/stage.sp; a stretched conversion moves PHI2's fall."""
    starts = [0.0]
    for _, _, long in conversions:
        starts.append(starts[-1] + PERIOD + (STRETCH if long else 0.0))
    edge = 0.1e-9
    waves = {name: [] for name in ("phi1", "phi2", "inp", "inn", "levp", "levn", "sap", "saz", "san", "sbp", "sbz", "sbn")}
    waves["far"] = [(0.0, vddd)]
    for k, (vin, code, long) in enumerate(conversions):
        begin, end = starts[k], starts[k + 1]
        fall = begin + 24.4e-9 + (STRETCH if long else 0.0)
        phase1 = [(begin, 0), (begin + edge, vddd), (begin + 11.9e-9, vddd), (begin + 11.9e-9 + edge, 0)]
        waves["phi1"] += phase1
        waves["phi2"] += [(begin + 12.5e-9, 0), (begin + 12.5e-9 + edge, vddd), (fall, vddd), (fall + edge, 0)]
        waves["inp"] += [(begin + 0.2e-9, 0.6 + vin / 2), (end, 0.6 + vin / 2)]
        waves["inn"] += [(begin + 0.2e-9, 0.6 - vin / 2), (end, 0.6 - vin / 2)]
        # the next stage's plate sits on VREFP (side P) in PHI1 of even conversions
        waves["levn" if k % 2 else "levp"] += phase1
        waves["far"] += [(fall, vddd), (fall + edge, 0), (end + 0.2e-9, 0), (end + 0.3e-9, vddd)]
        half_a = (code > 0) - (code < -1)
        half_b = (code > 1) - (code < 0)
        rise = begin + PHASE2_RISE + dac_at
        for name, on in (("sap", half_a == 1), ("saz", half_a == 0), ("san", half_a == -1),
                         ("sbp", half_b == 1), ("sbz", half_b == 0), ("sbn", half_b == -1)):
            waves[name] += [(begin + 1.0e-9, 0), (rise - edge / 2, 0), (rise + edge / 2, vddd * on), (end + 0.9e-9, vddd * on)]
    # PHI1 and the first level start high, so every plate has a DC path at the operating point
    waves["phi1"][0] = waves["levp"][0] = (0.0, vddd)
    waves["levn"] = waves["levn"] or [(0.0, 0)]
    # the logic holds FAST until the fourth PHI1 rise after enable
    fast = [(0, vddd), (4 * PERIOD + edge, vddd), (4 * PERIOD + 2 * edge, 0)]
    lines = [f"vphi1 phi1_source 0 {pwl(waves['phi1'])}", "rphi1 phi1_source phi1 50",
             f"vphi2 phi2_source 0 {pwl(waves['phi2'])}", "rphi2 phi2_source phi2 50",
             f"vinp inp_source 0 {pwl(waves['inp'])}", "rinp inp_source vinp 100",
             f"vinn inn_source 0 {pwl(waves['inn'])}", "rinn inn_source vinn 100",
             f"vlevp levp_source 0 {pwl(waves['levp'])}", "rlevp levp_source levp 50",
             f"vlevn levn_source 0 {pwl(waves['levn'])}", "rlevn levn_source levn 50",
             f"vfar far_source 0 {pwl(waves['far'])}", "rfar far_source far 50",
             f"vfast fast 0 {pwl(fast)}"]
    lines += [f"v{name} {name} 0 {pwl(waves[name])}" for name in ("sap", "saz", "san", "sbp", "sbz", "sbn")]
    return lines, starts


def amplify_control(conversions, starts, first):
    lines = [".control", "save v(voutp) v(voutn) v(vrefp) v(vrefn)",
             f"tran 50p {starts[-1]:.6e} 0 250p",
             "let residue_wave = v(voutp) - v(voutn)", "let reference_wave = v(vrefp) - v(vrefn)",
             'echo "' + " ".join(AMPLIFY_COLUMNS) + '" > amplify.txt', 'echo "' + " ".join(STEP_COLUMNS) + '" > step.txt']
    for k in range(first, len(conversions)):
        vin, code, long = conversions[k]
        level = 1 - 2 * (k % 2)
        end = starts[k] + 24.4e-9
        final = end + (STRETCH if long else 0.0)
        lines += [f"meas tran vend{k} find residue_wave at={end:.6e}",
                  f"meas tran vfinal{k} find residue_wave at={final:.6e}",
                  f"meas tran vref{k} find reference_wave at={end:.6e}",
                  f'echo "{k} {vin} {code} {level} $&vend{k} $&vfinal{k} $&vref{k}" >> amplify.txt']
        if long:
            for j in range(0, 97):
                at = starts[k] + PHASE2_RISE + j * 0.25e-9
                lines += [f"meas tran step{k}_{j} find residue_wave at={at:.6e}",
                          f'echo "{k} {j * 0.25e-9:.6e} $&step{k}_{j}" >> step.txt']
    return lines + ["shell sh $ROOT/tools/cpu_seconds.sh", ".endc", ".end"]


def closed_loop(target, gain, beta):
    return target / (1 + 1 / (gain * beta))


def amplify_parameters(rows, steps, caps, loop, dac_s):
    """Offsets, DAC level errors, gain at full swing, the kick and the slew
    from the amplify block's records."""
    cs, cf, beta = caps["cs"], caps["cf"], caps["beta"]
    vref = statistics.fmean(row["vref"] for row in rows)

    def target(row):
        return (cs * row["vin"] - cs / 2 * row["code"] * vref) / cf

    if [int(row["k"]) for row in rows] != list(range(WARMUP, WARMUP + len(AMPLIFY_CONVERSIONS) + len(CLIP_CONVERSIONS))):
        raise BenchError("amplify.txt: not the conversions of the amplify run")
    stretched = {WARMUP + index for index, (_, _, long) in enumerate(AMPLIFY_CONVERSIONS) if long}
    clipped = [row for row in rows if row["k"] >= WARMUP + len(AMPLIFY_CONVERSIONS)]
    settled = [row for row in rows if row["k"] not in stretched and row not in clipped]
    by_code = {}
    for row in settled:
        by_code.setdefault(int(row["code"]), {})[int(row["level"])] = row["vend"] - closed_loop(target(row), loop["gain_dc"], beta)
    if sorted(by_code) != [-2, -1, 0, 1, 2] or any(sorted(pair) != [-1, 1] for pair in by_code.values()):
        raise BenchError("amplify.txt: the zero residues are not one for each level at every code")
    offset = statistics.fmean(by_code[0].values())
    errors = {code: statistics.fmean(pair.values()) - offset for code, pair in by_code.items()}
    # what is left at the end of PHI2 of the next stage's kick, for each of its levels
    kick_residue = statistics.fmean((pair[1] - pair[-1]) / 2 for pair in by_code.values())

    long = [row for row in rows if row["k"] in stretched]
    gains = []
    for row in long:
        # the kick's share has gone by the end of the stretched PHI2
        static = row["vfinal"] - offset - errors[int(row["code"])]
        ratio = target(row) / static - 1
        if ratio <= 0:
            raise BenchError(f"amplify.txt: conversion {row['k']:.0f} settles above its ideal residue")
        gains.append(1 / (ratio * beta))
    gain_full = statistics.fmean(gains)

    swing = min(abs(row["vend"]) for row in clipped)
    if any(abs(row["vend"]) > 0.9 * abs(target(row)) or row["vend"] * target(row) <= 0 for row in clipped):
        raise BenchError("amplify.txt: a conversion asked for more than the swing did not clip")

    kicks, slews = [], []
    for row in long:
        wave = [(step["time"], step["vout"]) for step in steps if step["k"] == row["k"]]
        if len(wave) < 40:
            raise BenchError(f"step.txt: conversion {row['k']:.0f} has {len(wave)} points")
        start = interpolate(wave, dac_s)
        kicks.append(start / (row["level"] * vref))
        slews.append(max(abs(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(wave, wave[1:]) if a[0] >= dac_s))
    return {"vref": vref, "offset_v": offset, "dac_error_m2": errors[-2], "dac_error_m1": errors[-1],
            "dac_error_p1": errors[1], "dac_error_p2": errors[2], "gain_full": gain_full,
            "kick_share": statistics.fmean(kicks), "kick_residue_v": kick_residue, "slew": statistics.fmean(slews),
            "swing": swing}


def interpolate(wave, at):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise BenchError(f"no sample around {at:.3g} s")


# comparison

def agreement(records, model_rows):
    """Largest |Vres(model) - Vres(transistors)| in V, and the points at which
    the model took the transistors' D."""
    if len(records) != len(model_rows):
        raise BenchError(f"{len(model_rows)} model conversions against {len(records)} transistor ones")
    worst = 0.0
    for record, row in zip(records, model_rows):
        if abs(record.vin - row["vin"]) > 1e-9 or int(row["code"]) != record.code:
            raise BenchError(f"model conversion at {row['vin']:.4g} V does not match the transistors' at {record.vin:.4g} V")
        worst = max(worst, abs(row["vres"] - record.vres))
    return worst, sum(int(row["forced"]) for row in model_rows)


def read_one(path, columns):
    rows = stage.read(path, columns)
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} rows, not 1")
    return rows[0]


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # capacitances, feedback factor and loop at the corner, from the noise deck
    simulate(folder, "noise", flatten(ROOT / "benches" / "noise.sp"))
    caps = read_one(folder / "capacitance.txt", ("cs", "cf", "cp", "beta"))
    loop = read_one(folder / "loop.txt", ("gain_dc", "crossing_mhz", "margin_deg"))

    # trip points
    simulate(folder, "trip", flatten(ROOT / "benches" / "model" / "trip.sp"))
    trips = [row["trip"] for row in stage.read(folder / "trip.txt", ("level", "trip"))]
    if len(trips) != 4 or trips != sorted(trips):
        raise BenchError(f"trip.txt: levels {trips} are not four rising ones")

    # decision path
    inputs = path_inputs(trips)
    wave_p = [(k * 25e-9 + shift, 0.6 + vin / 2) for k, vin in enumerate(inputs) for shift in (0.2e-9, 25e-9)]
    wave_n = [(k * 25e-9 + shift, 0.6 - vin / 2) for k, vin in enumerate(inputs) for shift in (0.2e-9, 25e-9)]
    body = flatten(ROOT / "benches" / "model" / "path.sp").rstrip("\n")
    body += "\n" + "\n".join([f"vinp inp_source 0 {pwl(wave_p)}", "rinp inp_source vinp 100",
                              f"vinn inn_source 0 {pwl(wave_n)}", "rinn inn_source vinn 100",
                              *path_control(inputs, vddd / 2)]) + "\n"
    simulate(folder, "path", body)
    decision = decision_parameters(stage.read(folder / "path.txt", PATH_COLUMNS), trips)

    # MDAC and amplifier with the DAC at the measured time
    conversions = [(0.0, 0, False)] * WARMUP + AMPLIFY_CONVERSIONS + CLIP_CONVERSIONS
    sources, starts = amplify_sources(conversions, decision["dac_s"], vddd)
    body = flatten(ROOT / "benches" / "model" / "amplify.sp").rstrip("\n")
    body += "\n" + "\n".join(sources + amplify_control(conversions, starts, WARMUP)) + "\n"
    simulate(folder, "amplify", body)
    amplified = amplify_parameters(stage.read(folder / "amplify.txt", AMPLIFY_COLUMNS),
                                   stage.read(folder / "step.txt", STEP_COLUMNS), caps, loop, decision["dac_s"])

    parameters = {"temp_k": float(os.environ["SIGNOFF_TEMP"]) + 273.15, "cs_a": caps["cs"] / 2, "cs_b": caps["cs"] / 2,
                  "cf": caps["cf"], "cp_sample": caps["cp"], "beta": caps["beta"], "gain_dc": loop["gain_dc"],
                  "crossing_hz": loop["crossing_mhz"] * 1e6,
                  "margin_deg": loop["margin_deg"], "phase2_s": PHASE2_TIME, **decision, **amplified}
    parameters.update({f"trip{k}": trip for k, trip in enumerate(trips)})
    write_parameters(folder / "params.txt", parameters)
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")

    # the transistor stage on the residue bench's inputs
    deck, count = re.subn(r"(?m)^let warmup = 8$", f"let warmup = {WARMUP}", flatten(ROOT / "benches" / "residue.sp"))
    if count != 1:
        raise BenchError("benches/residue.sp: no warm-up line to lengthen")
    simulate(folder, "residue", deck)
    records = [record for record in stage.conversions(folder / "conversions.txt")][:INPUTS]
    if len(records) != INPUTS:
        raise BenchError(f"conversions.txt: {len(records)} conversions, not {INPUTS}")

    # the model on the same inputs; the next stage's level follows lib/stage.sp
    (folder / "inputs.txt").write_text("".join(f"{record.vin:.9g} {1 - 2 * (record.index % 2)} {record.code}\n"
                                               for record in records))
    image = folder / "agreement.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/model/agreement.sv"),
                    str(ROOT / "rtl/megra_model.sv"), str(ROOT / "rtl/megra_logic.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={folder / 'params.txt'}", f"+inputs={folder / 'inputs.txt'}",
                           f"+outputs={folder / 'model.txt'}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise BenchError(f"model run failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    model_rows = stage.read(folder / "model.txt", ("vin", "vres", "code", "forced"))
    worst, forced = agreement(records, model_rows)
    print(f"residue_delta_mv = {worst * 1e3:.6g}")
    print(f"forced_points = {forced}")

    # the 12-bit pipeline around the model at this corner's parameters
    figures = pipeline.run(folder / "params.txt", folder / "pipeline", PIPELINE_RAMP, PIPELINE_SINE, 1)
    print(f"pipeline_dnl_lsb = {figures['pipeline_dnl_lsb']:.6g}")
    print(f"pipeline_sndr_db = {figures['pipeline_sndr_db']:.6g}")
    mine, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {mine.ru_utime + mine.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, stage.RecordError, pipeline.RecordError, pipeline.RunError, subprocess.CalledProcessError,
            KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
