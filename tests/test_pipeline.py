import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pipeline"
PLAIN = ROOT / "tests" / "cases" / "model" / "plain.params"

_spec = importlib.util.spec_from_file_location("pipeline", ROOT / "benches" / "model" / "pipeline.py")
pipeline = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pipeline)


def ideal_codes(x):
    """An ideal 12-bit quantizer of x in units of the full scale (-1 to 1)."""
    return numpy.clip(numpy.floor(2048 * (numpy.asarray(x) + 1)), 0, 4095).astype(int)


def ramp(hits):
    samples = hits * pipeline.CODES
    return -1 + (2 * numpy.arange(samples) + 1) / samples


def sine(samples, cycles, amplitude=1.0, phase=0.0):
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(samples) / samples + phase)


# DNL

def test_ideal_ramp_has_no_dnl():
    values = pipeline.dnl(pipeline.histogram(ideal_codes(ramp(4))))
    assert numpy.all(values == 0)
    assert pipeline.largest_dnl(values) == 0


def test_missing_code_gives_minus_one_and_its_neighbour_plus_one():
    codes = ideal_codes(ramp(8))
    codes[codes == 1000] = 1001
    values = pipeline.dnl(pipeline.histogram(codes))
    assert values[1000] == pytest.approx(-1)
    assert values[1001] == pytest.approx(1)
    assert values[999] == pytest.approx(0)
    assert pipeline.largest_dnl(values) == pytest.approx(1)


def test_wide_code_counts_against_the_mean():
    counts = numpy.full(pipeline.CODES, 10)
    counts[300] = 15
    counts[301] = 5
    values = pipeline.dnl(counts)
    assert values[300] == pytest.approx(0.5)
    assert values[301] == pytest.approx(-0.5)


@pytest.mark.parametrize("first, second", [(1.5, 0.2), (0.2, 1.5), (1.8, 0.5), (0.5, 1.8)])
def test_largest_dnl_takes_the_larger_magnitude_in_either_order(first, second):
    counts = numpy.full(pipeline.CODES, 1000.0)
    counts[100] = 1000 * first
    counts[3000] = 1000 * second
    counts[101] = 1000 * (2 - first)
    counts[3001] = 1000 * (2 - second)
    expected = max(abs(first - 1), abs(second - 1))
    assert pipeline.largest_dnl(pipeline.dnl(counts)) == pytest.approx(expected)


def test_end_codes_are_left_out():
    counts = numpy.full(pipeline.CODES, 16)
    counts[0] = 900
    counts[-1] = 0
    values = pipeline.dnl(counts)
    assert pipeline.largest_dnl(values) == 0


def test_dnl_refuses_a_wrong_or_empty_histogram():
    with pytest.raises(pipeline.RecordError):
        pipeline.dnl(numpy.ones(1024))
    with pytest.raises(pipeline.RecordError):
        pipeline.dnl(numpy.zeros(pipeline.CODES))


# SNDR

def test_spectrum_gives_a_sine_half_its_amplitude_squared():
    power = pipeline.spectrum(3 * sine(256, 7) + 0.5)
    assert power[7] == pytest.approx(4.5)
    assert power[0] == pytest.approx(0.25)
    assert power[3] == pytest.approx(0, abs=1e-20)


def test_spectrum_counts_the_nyquist_bin_once():
    power = pipeline.spectrum(2.0 * (-1.0) ** numpy.arange(64))
    assert power[-1] == pytest.approx(4)


def test_ideal_quantized_sine_gives_74_db():
    samples = 4096
    cycles = pipeline.sine_cycles(samples)
    codes = ideal_codes(sine(samples, cycles, 1 - 2 ** -12))
    assert pipeline.sndr_db(codes, cycles) == pytest.approx(6.02 * 12 + 1.76, abs=0.3)


def test_quantized_sine_loses_its_backoff():
    samples = 4096
    cycles = pipeline.sine_cycles(samples)
    codes = ideal_codes(sine(samples, cycles, 10 ** (-6 / 20)))
    assert pipeline.sndr_db(codes, cycles) == pytest.approx(74.0 - 6, abs=0.4)


@pytest.mark.parametrize("level_db", [40, 50])
def test_added_tone_gives_its_level(level_db):
    samples = 1024
    record = sine(samples, 61, 1000) + sine(samples, 200, 1000 * 10 ** (-level_db / 20), 0.3)
    assert pipeline.sndr_db(record, 61) == pytest.approx(level_db, abs=0.01)


def test_added_noise_gives_its_level_and_dc_changes_nothing():
    samples = 16384
    cycles = pipeline.sine_cycles(samples)
    noise = numpy.random.default_rng(7).normal(0, 1000 / math.sqrt(2) * 10 ** (-60 / 20), samples)
    record = sine(samples, cycles, 1000) + noise
    assert pipeline.sndr_db(record, cycles) == pytest.approx(60, abs=0.2)
    assert pipeline.sndr_db(record + 250, cycles) == pytest.approx(pipeline.sndr_db(record, cycles), abs=1e-9)


def test_sndr_refuses_a_bad_length_or_bin():
    with pytest.raises(pipeline.RecordError):
        pipeline.sndr_db(sine(1000, 7), 7)
    with pytest.raises(pipeline.RecordError):
        pipeline.sndr_db(sine(1024, 7), 512)
    with pytest.raises(pipeline.RecordError):
        pipeline.sndr_db(sine(1024, 7), 0)


def test_sine_cycles_are_prime_near_an_eighth():
    assert pipeline.sine_cycles(4096) == 509
    assert pipeline.sine_cycles(65536) == 8191
    assert pipeline.sine_cycles(16384) == 2039


# records

def test_records_read_back():
    assert list(pipeline.read_ramp(CASES / "ramp_eight.txt", 8)) == [0, 17, 512, 2047, 2048, 3000, 4094, 4095]
    inputs, codes = pipeline.read_sine(CASES / "sine_four.txt", 4)
    assert list(codes) == [2048, 3981, 2047, 114]
    assert inputs[1] == pytest.approx(0.3776)


@pytest.mark.parametrize("name", ["ramp_letter.txt", "ramp_range.txt", "ramp_negative.txt", "ramp_fields.txt", "missing.txt"])
def test_garbled_or_missing_ramp_fails(name):
    with pytest.raises(pipeline.RecordError):
        pipeline.read_ramp(CASES / name, 8)


@pytest.mark.parametrize("name", ["sine_fields.txt", "sine_nan.txt", "sine_fraction.txt", "missing.txt"])
def test_garbled_or_missing_sine_fails(name):
    with pytest.raises(pipeline.RecordError):
        pipeline.read_sine(CASES / name, 4)


@pytest.mark.parametrize("samples", [7, 9])
def test_short_or_long_record_fails(samples):
    with pytest.raises(pipeline.RecordError):
        pipeline.read_ramp(CASES / "ramp_eight.txt", samples)
    with pytest.raises(pipeline.RecordError):
        pipeline.read_sine(CASES / "sine_four.txt", samples - 4)


def test_dnl_and_spectrum_files_read_back(tmp_path):
    values = numpy.zeros(pipeline.CODES)
    values[7] = -0.25
    values[4000] = 0.125
    pipeline.write_dnl(tmp_path / "dnl.txt", values)
    codes, read = pipeline.read_dnl(tmp_path / "dnl.txt")
    assert codes[0] == 1 and codes[-1] == pipeline.CODES - 2
    assert read[codes == 7][0] == pytest.approx(-0.25)
    assert read[codes == 4000][0] == pytest.approx(0.125)

    power = pipeline.spectrum(2048 * sine(64, 5))
    pipeline.write_spectrum(tmp_path / "spectrum.txt", power)
    frequency, level = pipeline.read_spectrum(tmp_path / "spectrum.txt")
    assert frequency[5] == pytest.approx(5 * 40 / 64, abs=1e-6)
    assert level[5] == pytest.approx(0, abs=1e-3)


def test_garbled_or_cut_dnl_and_spectrum_files_fail(tmp_path):
    pipeline.write_dnl(tmp_path / "dnl.txt", numpy.zeros(pipeline.CODES))
    lines = (tmp_path / "dnl.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-1]) + "\n")
    (tmp_path / "word.txt").write_text("\n".join(lines[:5] + ["6 low"] + lines[6:]) + "\n")
    for name in ("cut.txt", "word.txt", "none.txt"):
        with pytest.raises(pipeline.RecordError):
            pipeline.read_dnl(tmp_path / name)

    pipeline.write_spectrum(tmp_path / "spectrum.txt", pipeline.spectrum(sine(64, 5)))
    lines = (tmp_path / "spectrum.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-2]) + "\n")
    (tmp_path / "fields.txt").write_text("\n".join(lines[:3] + ["3 1.875"] + lines[4:]) + "\n")
    for name in ("short.txt", "fields.txt", "none.txt"):
        with pytest.raises(pipeline.RecordError):
            pipeline.read_spectrum(tmp_path / name)


def test_printed_figures_read_back():
    figures = pipeline.read_figures(CASES / "figures.txt")
    assert figures["pipeline_dnl_lsb"] == pytest.approx(0.1734)
    assert figures["pipeline_sndr_db"] == pytest.approx(72.81)
    assert figures["hits_per_code"] == 64
    assert figures["params"].endswith("plain.params")


@pytest.mark.parametrize("name", ["figures_missing.txt", "figures_twice.txt", "figures_garbled.txt", "none.txt"])
def test_missing_twice_or_garbled_figures_fail(name):
    with pytest.raises(pipeline.RecordError):
        pipeline.read_figures(CASES / name)


# end to end, in Icarus

def changed_params(path, changes):
    lines = []
    for line in PLAIN.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            lines.append(f"{words[0]} {changes.pop(words[0])}")
        else:
            lines.append(line)
    assert not changes, f"plain.params has no {', '.join(changes)}"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_run_refuses_bad_sample_counts(tmp_path):
    with pytest.raises(ValueError):
        pipeline.run(PLAIN, tmp_path, 5000, 1024, 1)
    with pytest.raises(ValueError):
        pipeline.run(PLAIN, tmp_path, 4096, 1000, 1)


def test_run_fails_on_a_missing_or_incomplete_parameter_file(tmp_path):
    with pytest.raises(pipeline.RunError):
        pipeline.run(tmp_path / "none.params", tmp_path / "none", 4096, 1024, 1)
    short = tmp_path / "short.params"
    short.write_text("".join(line + "\n" for line in PLAIN.read_text().splitlines() if not line.startswith("vref ")))
    with pytest.raises(pipeline.RunError):
        pipeline.run(short, tmp_path / "short", 4096, 1024, 1)


def test_near_ideal_stage_gives_the_ideal_quantizer(tmp_path):
    # A stage with no noise, gain error, offset, kick or settling error must give
    # exactly floor(2048 (vin/vref + 1)), which checks every weight of the correction.
    params = changed_params(tmp_path / "ideal.params", {
        "temp_k": "1e-12", "gain_dc": "1e12", "gain_full": "1e12", "crossing_hz": "1e12",
        "slew": "1e18", "kick_share": "0", "offset_v": "0"})
    figures = pipeline.run(params, tmp_path / "run", 4096, 2048, 3)
    assert figures["pipeline_dnl_lsb"] == 0
    assert list(pipeline.read_ramp(tmp_path / "run" / "ramp.txt", 4096)) == list(range(4096))

    inputs, codes = pipeline.read_sine(tmp_path / "run" / "sine.txt", 2048)
    position = 2048 * (inputs / 0.4 + 1)
    clear = numpy.abs(position - numpy.round(position)) > 1e-6
    assert numpy.array_equal(codes[clear], ideal_codes(inputs / 0.4)[clear])
    assert figures["pipeline_sndr_db"] == pytest.approx(pipeline.sndr_db(ideal_codes(inputs / 0.4), 251), abs=0.01)


def test_plain_stage_sndr(tmp_path):
    # At -0.5 dBFS an ideal 12-bit converter gives 73.5 dB. The stage's sampled noise,
    # 200 uV rms at its input and 25 uV at the converter's input behind the gain of 8,
    # adds to the 56 uV of quantization noise and costs about 0.8 dB, and the plain
    # stage's finite gain about 0.05 dB, so we expect about 72.7 dB. Without the noise
    # it would be 73.6 dB, and with twice the noise 71.1 dB.
    figures = pipeline.run(PLAIN, tmp_path, 4096, 4096, 1)
    assert 72.2 < figures["pipeline_sndr_db"] < 73.3
    assert (tmp_path / "dnl.txt").is_file() and (tmp_path / "spectrum.txt").is_file()
