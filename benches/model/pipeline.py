"""12-bit pipeline model around the stage model: build, records, DNL and SNDR."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / name for name in ("pipeline_bench.sv", "megra_pipeline.sv", "megra_model.sv", "megra_logic.sv")]

BITS = 12
CODES = 1 << BITS
AMPLITUDE = 10 ** (-0.5 / 20)
SAMPLE_RATE = 40e6
FULL_SCALE_POWER = (CODES / 2) ** 2 / 2


class RecordError(Exception):
    pass


class RunError(Exception):
    pass


# records

def _lines(path, samples):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) != samples:
        raise RecordError(f"{path}: {len(lines)} lines, not {samples}")
    return path, lines


def _code(path, number, word):
    if not re.fullmatch(r"\d+", word):
        raise RecordError(f"{path}:{number}: code {word!r} is not a whole number")
    code = int(word)
    if code >= CODES:
        raise RecordError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
    return code


def read_ramp(path, samples):
    """Codes of a ramp record, one a line."""
    path, lines = _lines(path, samples)
    codes = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 1:
            raise RecordError(f"{path}:{number}: {len(words)} fields, not 1")
        codes.append(_code(path, number, words[0]))
    return numpy.array(codes)


def read_sine(path, samples):
    """Inputs (V) and codes of a sine record, one sample a line."""
    path, lines = _lines(path, samples)
    inputs, codes = [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: {len(words)} fields, not 2")
        try:
            vin = float(words[0])
        except ValueError:
            raise RecordError(f"{path}:{number}: input {words[0]!r} is not a number") from None
        if not math.isfinite(vin):
            raise RecordError(f"{path}:{number}: input is not finite")
        inputs.append(vin)
        codes.append(_code(path, number, words[1]))
    return numpy.array(inputs), numpy.array(codes)


# DNL

def histogram(codes):
    return numpy.bincount(numpy.asarray(codes), minlength=CODES)[:CODES]


def dnl(counts):
    """DNL (LSB) of every code from the code density of a full-scale ramp, whose
    density is uniform. The end codes also collect overrange, so they come out as 0."""
    counts = numpy.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise RecordError(f"histogram of {counts.size} codes, not {CODES}")
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise RecordError("no sample fell between the end codes")
    values = numpy.zeros(CODES)
    values[1:-1] = inner / inner.mean() - 1.0
    return values


def largest_dnl(values):
    return float(numpy.max(numpy.abs(values)))


# SNDR

def spectrum(codes):
    """One-sided power of every bin from DC to Nyquist, no window."""
    codes = numpy.asarray(codes, dtype=float)
    samples = codes.size
    if samples < 16 or samples & (samples - 1):
        raise RecordError(f"{samples} samples, not a power of two of 16 or more")
    power = numpy.abs(numpy.fft.rfft(codes) / samples) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, cycles):
    """SNDR of a coherent sine of `cycles` periods: the signal bin against every
    other bin but DC, up to Nyquist."""
    power = spectrum(codes)
    if not 0 < cycles < power.size - 1:
        raise RecordError(f"{cycles} cycles do not fit {2 * (power.size - 1)} samples")
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise RecordError("no noise or distortion at all, so the record is not a converter's")
    return 10 * math.log10(power[cycles] / rest)


def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def sine_cycles(samples):
    """The largest prime number of cycles below samples/8, near fs/8."""
    cycles = samples // 8 - 1
    while not is_prime(cycles):
        cycles -= 1
    return cycles


# build and run

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pipeline.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"iverilog: {error}") from None
    if done.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def simulate(image, params, record, mode, samples, seed, outer_off, cycles=None):
    """Runs the bench and returns the reference (V) that it printed."""
    arguments = ["vvp", "-n", str(image), f"+params={params}", f"+record={record}", f"+mode={mode}",
                 f"+samples={samples}", f"+seed={seed}", f"+outer_off={int(outer_off)}"]
    if mode == "sine":
        arguments += [f"+cycles={cycles}", f"+amplitude={AMPLITUDE!r}"]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"vvp: {error}") from None
    log = done.stdout + done.stderr
    # vvp exits 0 after $error, so the log and the bench's last line are read too
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log or f"samples = {samples}\n" not in done.stdout:
        raise RunError(f"{mode} run failed ({done.returncode}):\n{log}")
    found = re.search(r"^reference = (\S+)$", done.stdout, re.M)
    if not found:
        raise RunError(f"{mode} run printed no reference:\n{log}")
    return float(found[1])


def write_dnl(path, values):
    with open(path, "w") as file:
        for code in range(1, CODES - 1):
            file.write(f"{code} {values[code]:.5f}\n")


def write_spectrum(path, power):
    samples = 2 * (power.size - 1)
    with open(path, "w") as file:
        for index, value in enumerate(power):
            level = 10 * math.log10(max(value, 1e-30) / FULL_SCALE_POWER)
            file.write(f"{index} {index * SAMPLE_RATE / samples / 1e6:.6f} {level:.3f}\n")


def _table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns:
            raise RecordError(f"{path}:{number}: {len(words)} fields, not {columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: not finite")
        rows.append(row)
    return numpy.array(rows).reshape(-1, columns)


def read_dnl(path):
    """Codes and DNL (LSB) as written by write_dnl, every code between the ends."""
    table = _table(path, 2)
    if table.shape[0] != CODES - 2 or not numpy.array_equal(table[:, 0], numpy.arange(1, CODES - 1)):
        raise RecordError(f"{path}: not the codes 1 to {CODES - 2} in order")
    return table[:, 0].astype(int), table[:, 1]


def read_spectrum(path):
    """Frequency (MHz) and level (dBFS) of every bin from DC to Nyquist."""
    table = _table(path, 3)
    bins = table.shape[0]
    if bins < 9 or (bins - 1) & (bins - 2) or not numpy.array_equal(table[:, 0], numpy.arange(bins)):
        raise RecordError(f"{path}: not the bins of a power-of-two record in order")
    return table[:, 1], table[:, 2]


FIGURES = ("params", "hits_per_code", "sine_mhz", "pipeline_dnl_lsb", "pipeline_sndr_db")


def read_figures(path):
    """The "name = value" lines that the command line printed, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise RecordError(f"{path}: {match[1]} printed twice")
        found[match[1]] = match[2]
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    for name in FIGURES[1:]:
        try:
            found[name] = float(found[name])
        except ValueError:
            raise RecordError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(found[name]):
            raise RecordError(f"{path}: {name} is not finite")
    return found


def run(params_path, folder, samples_dnl, samples_sine, seed, outer_off=False):
    """DNL from a ramp of samples_dnl conversions (a multiple of 4096) and SNDR from a
    coherent sine of samples_sine conversions (a power of two), both with the sampled noise."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise RunError(f"{params_path}: missing")
    if samples_dnl < CODES or samples_dnl % CODES:
        raise ValueError(f"samples_dnl = {samples_dnl} is not a multiple of {CODES}")
    if samples_sine < 16 or samples_sine & (samples_sine - 1):
        raise ValueError(f"samples_sine = {samples_sine} is not a power of two")
    folder = Path(folder).resolve()
    image = build(folder)

    ramp = folder / "ramp.txt"
    ramp.unlink(missing_ok=True)
    simulate(image, params_path, ramp, "ramp", samples_dnl, seed, outer_off)
    values = dnl(histogram(read_ramp(ramp, samples_dnl)))
    write_dnl(folder / "dnl.txt", values)

    sine = folder / "sine.txt"
    sine.unlink(missing_ok=True)
    cycles = sine_cycles(samples_sine)
    reference = simulate(image, params_path, sine, "sine", samples_sine, seed, outer_off, cycles)
    inputs, codes = read_sine(sine, samples_sine)
    expected = AMPLITUDE * reference * numpy.sin(2 * math.pi * (cycles * numpy.arange(samples_sine) % samples_sine) / samples_sine)
    if numpy.max(numpy.abs(inputs - expected)) > 1e-6 * reference:
        raise RecordError(f"{sine}: the inputs are not a sine of {cycles} cycles at {AMPLITUDE:.4f} of {reference} V")
    write_spectrum(folder / "spectrum.txt", spectrum(codes))

    return {"pipeline_dnl_lsb": largest_dnl(values), "pipeline_sndr_db": sndr_db(codes, cycles)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--dnl-samples", type=int, default=16 * CODES)
    parser.add_argument("--sine-samples", type=int, default=8192)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--outer-off", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.params, arguments.folder, arguments.dnl_samples, arguments.sine_samples,
                      arguments.seed, arguments.outer_off)
    except (RecordError, RunError, ValueError) as error:
        print(f"pipeline: {error}", file=sys.stderr)
        return 1
    cycles = sine_cycles(arguments.sine_samples)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"params = {Path(arguments.params).resolve()}")
    print(f"outer_off = {int(arguments.outer_off)}")
    print(f"hits_per_code = {arguments.dnl_samples // CODES}")
    print(f"sine_mhz = {cycles * SAMPLE_RATE / arguments.sine_samples / 1e6:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
