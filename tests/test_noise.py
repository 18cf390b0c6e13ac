import math
import shutil
from pathlib import Path

import pytest

import noise
import stage

HOT = 358.15
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
FREQUENCIES = [1e3 * 10 ** (index / 4) for index in range(29)]


def write_capacitance(folder, cs=400e-15, cf=200e-15, cp=130e-15, beta=0.27):
    text = "cs cf cp beta\n" + f"{cs} {cf} {cp} {beta}\n"
    (folder / "capacitance.txt").write_text(text)


def write_raw(folder, vectors):
    """An ngspice ASCII raw file of real vectors, densities in V/sqrt(Hz)."""
    names = ["frequency"] + list(vectors)
    columns = [FREQUENCIES] + list(vectors.values())
    lines = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(FREQUENCIES)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCIES)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    (folder / "noise_density.raw").write_text("\n".join(lines) + "\n")


def circuit(pair_density=2e-9, leakage_at_1k=1e-5):
    """A white input pair and a 1/f^2 top-plate leak, each with one per-source part."""
    pair = [pair_density] * len(FREQUENCIES)
    leak = [leakage_at_1k * 1e3 / frequency for frequency in FREQUENCIES]
    spectrum = [math.hypot(a, b) for a, b in zip(pair, leak)]
    return {
        "onoise_spectrum": spectrum,
        "onoise_n.xamp.xota.xm1p.nsg13_lv_nmos": pair,
        "onoise_n.xamp.xota.xm1p.nsg13_lv_nmos_idid": pair,
        "onoise_n.xmdac.xm2.nsg13_lv_pmos": leak,
        "onoise_n.xmdac.xm2.nsg13_lv_pmos_ibd": leak,
    }


def whole_sweep(vectors):
    return sum(noise.band_power(FREQUENCIES, [value**2 for value in vectors[name]], FREQUENCIES[0])
               for name in ("onoise_n.xamp.xota.xm1p.nsg13_lv_nmos", "onoise_n.xmdac.xm2.nsg13_lv_pmos"))


def leaves(case):
    return {device.path: device for device in stage.devices(stage.read_netlist(CASES / case / "run.sp"))}


def copy_netlist(folder, case="schematic"):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / case / name, folder / name)


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    vectors = circuit()
    write_raw(tmp_path, vectors)
    copy_netlist(tmp_path)
    write_capacitance(tmp_path)
    (tmp_path / "noise.txt").write_text(f"output_rms\n{math.sqrt(whole_sweep(vectors))}\n")
    return tmp_path


# sampled term

def test_sampled_noise_counts_cs_cf_and_cp():
    value = noise.sampled_noise(400e-15, 200e-15, 0.0, HOT)
    assert value == pytest.approx(192.6e-6, abs=0.5e-6)
    plain = math.sqrt(2 * noise.BOLTZMANN * HOT / 400e-15)
    assert abs(value - plain) > 30e-6


def test_sampled_noise_moves_with_cp():
    assert noise.sampled_noise(400e-15, 200e-15, 130e-15, HOT) == pytest.approx(212.4e-6, abs=0.5e-6)
    assert noise.sampled_noise(360e-15, 180e-15, 130e-15, HOT) == pytest.approx(226.1e-6, abs=0.5e-6)


def test_sampled_noise_catches_swapped_capacitors():
    assert noise.sampled_noise(200e-15, 400e-15, 130e-15, HOT) > 1.9 * noise.sampled_noise(400e-15, 200e-15, 130e-15, HOT)


def test_input_noise_refers_output_through_cs_over_cf():
    total, amplify, sampled = noise.input_noise(300e-6, 440e-15, 220e-15, 130e-15, HOT)
    assert amplify == pytest.approx(150e-6)
    assert sampled == pytest.approx(noise.sampled_noise(440e-15, 220e-15, 130e-15, HOT))
    assert total == pytest.approx(math.hypot(150e-6, sampled))
    _, swapped, _ = noise.input_noise(300e-6, 220e-15, 440e-15, 130e-15, HOT)
    assert swapped == pytest.approx(600e-6)


# integration

def test_band_power_of_white_and_falling_densities():
    flat = [1e-16] * len(FREQUENCIES)
    assert noise.band_power(FREQUENCIES, flat, 1e3) == pytest.approx(1e-16 * (1e10 - 1e3), rel=1e-9)
    falling = [1e-6 / frequency**2 for frequency in FREQUENCIES]
    assert noise.band_power(FREQUENCIES, falling, 1e3) == pytest.approx(1e-6 * (1e-3 - 1e-10), rel=1e-9)
    assert noise.band_power(FREQUENCIES, falling, 2e6) == pytest.approx(1e-6 * (1 / 2e6 - 1e-10), rel=1e-9)


def test_reset_band_starts_at_one_over_two_pi_squared_period():
    assert noise.RESET_START == pytest.approx(2.026e6, rel=1e-3)


# report

def test_report_figures(records):
    figures = dict(noise.report(records))
    assert figures["cs_ff"] == pytest.approx(400)
    assert figures["cf_ff"] == pytest.approx(200)
    assert figures["cp_ff"] == pytest.approx(130)
    assert figures["beta"] == pytest.approx(0.27)
    assert figures["sampled_uv"] == pytest.approx(212.4, abs=0.5)

    # the pair is white at 2 nV/sqrt(Hz) up to 10 GHz; the leak counts from RESET_START alone
    pair = (2e-9) ** 2 * (1e10 - 1e3)
    leak = (1e-5 * 1e3) ** 2 * (1 / noise.RESET_START - 1e-10)
    assert figures["amplify_uv"] == pytest.approx(math.sqrt(pair + leak) / 2 * 1e6, rel=1e-6)
    assert figures["share_input_pair_pct"] == pytest.approx(100 * pair / (pair + leak), abs=0.005)
    assert figures["share_top_plate_leakage_pct"] == pytest.approx(100 * leak / (pair + leak), abs=0.005)
    assert figures["input_uv"] == pytest.approx(math.hypot(figures["amplify_uv"], figures["sampled_uv"]))


def test_report_moves_with_cp(records):
    before = dict(noise.report(records))["input_uv"]
    write_capacitance(records, cp=480e-15)
    after = dict(noise.report(records))["input_uv"]
    assert after - before > 20


def test_missing_records_fail(records):
    for name in ("capacitance.txt", "noise.txt", "noise_density.raw", "run.sp", "cells.spice"):
        saved = (records / name).read_text()
        (records / name).unlink()
        with pytest.raises(stage.RecordError):
            dict(noise.report(records))
        (records / name).write_text(saved)


def test_garbled_records_fail(records):
    (records / "capacitance.txt").write_text("cs cf cp beta\n4e-13 2e-13 x 0.27\n")
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))
    write_capacitance(records, cp=-10e-15)
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))
    write_capacitance(records, beta=1e9)
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))
    write_capacitance(records)

    raw = (records / "noise_density.raw").read_text()
    (records / "noise_density.raw").write_text(raw[: len(raw) // 2])
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))


def test_densities_that_miss_the_spectrum_fail(records):
    vectors = circuit()
    vectors["onoise_spectrum"] = [2 * value for value in vectors["onoise_spectrum"]]
    write_raw(records, vectors)
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))


def test_total_that_misses_ngspice_fails(records):
    (records / "noise.txt").write_text("output_rms\n1e-3\n")
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))


def test_noise_needs_the_corner_temperature(records, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))


def test_only_the_top_plate_switches_get_the_reset_band():
    falling = [1e-2 / frequency for frequency in FREQUENCIES]
    vectors = {
        "frequency": [FREQUENCIES],
        "onoise_spectrum": [[math.sqrt(2) * value for value in falling]],
        "onoise_n.xamp.xota.xm3p.nsg13_lv_pmos": [falling],
        "onoise_n.xmdac.xm2.nsg13_lv_pmos": [falling],
    }
    powers = noise.group_powers(vectors, leaves("schematic"))
    assert powers["folding_sources"] == pytest.approx(1e-4 * (1e-3 - 1e-10), rel=1e-9)
    assert powers["top_plate_leakage"] == pytest.approx(1e-4 * (1 / noise.RESET_START - 1e-10), rel=1e-9)


# groups on the extracted core

def extracted_circuit(pair=2e-9, cascode=1e-9, sink=0.5e-9):
    """White densities on the extracted core's renumbered devices."""
    parts = {
        "onoise_n.xamp.xota.x15.nsg13_lv_nmos": pair,
        "onoise_n.xamp.xota.x3.nsg13_lv_pmos": cascode,
        "onoise_n.xamp.xota.x36.nsg13_lv_nmos": sink,
    }
    vectors = {name: [[value] * len(FREQUENCIES)] for name, value in parts.items()}
    total = math.sqrt(sum(value**2 for value in parts.values()))
    vectors["onoise_spectrum"] = [[total] * len(FREQUENCIES)]
    vectors["frequency"] = [FREQUENCIES]
    return vectors


def test_extracted_split_by_nets():
    powers = noise.group_powers(extracted_circuit(), leaves("extracted"))
    band = 1e10 - 1e3
    assert powers["input_pair"] == pytest.approx(4e-18 * band, rel=1e-9)
    assert powers["cascodes"] == pytest.approx(1e-18 * band, rel=1e-9)
    assert powers["first_stage_loads"] == pytest.approx(0.25e-18 * band, rel=1e-9)
    assert sum(powers.values()) == pytest.approx(5.25e-18 * band, rel=1e-9)
    swapped = noise.group_powers(extracted_circuit(pair=1e-9, cascode=2e-9), leaves("extracted"))
    assert swapped["cascodes"] == pytest.approx(4e-18 * band, rel=1e-9)
    assert swapped["input_pair"] == pytest.approx(1e-18 * band, rel=1e-9)


def test_report_shares_on_the_extracted_core(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    vectors = extracted_circuit()
    write_raw(tmp_path, {name: value[0] for name, value in vectors.items() if name != "frequency"})
    write_capacitance(tmp_path)
    copy_netlist(tmp_path, "extracted")
    output = math.sqrt(5.25e-18 * (1e10 - 1e3))
    (tmp_path / "noise.txt").write_text(f"output_rms\n{output}\n")
    figures = dict(noise.report(tmp_path))
    assert figures["share_input_pair_pct"] == pytest.approx(100 * 4 / 5.25, abs=0.005)
    assert figures["share_cascodes_pct"] == pytest.approx(100 * 1 / 5.25, abs=0.005)
    assert figures["share_first_stage_loads_pct"] == pytest.approx(100 * 0.25 / 5.25, abs=0.005)
    assert sum(value for name, value in figures.items() if name.startswith("share_")) == pytest.approx(100, abs=0.05)


def test_noise_of_a_device_outside_the_netlist_fails():
    vectors = extracted_circuit()
    vectors["onoise_n.xamp.xota.x999.nsg13_lv_nmos"] = vectors.pop("onoise_n.xamp.xota.x36.nsg13_lv_nmos")
    with pytest.raises(stage.RecordError):
        noise.group_powers(vectors, leaves("extracted"))


def test_noise_of_a_device_that_fits_no_rule_fails(tmp_path):
    copy_netlist(tmp_path, "extracted")
    cells = (tmp_path / "cells.spice").read_text().replace("X36 VSS VBN sp VSS", "X36 VSS VBN other VSS")
    (tmp_path / "cells.spice").write_text(cells)
    found = {device.path: device for device in stage.devices(stage.read_netlist(tmp_path / "run.sp"))}
    with pytest.raises(stage.RecordError, match="x36"):
        noise.group_powers(extracted_circuit(), found)


def test_garbled_netlist_fails_the_report(records):
    (records / "cells.spice").write_text(".subckt ota VDDA VSS\nX1 a b c d sg13_lv_nmos\n")
    with pytest.raises(stage.RecordError):
        dict(noise.report(records))
