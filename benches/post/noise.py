"""Input-referred noise: .noise of the amplify phase plus the sampled kT/C term."""

import math
import os

import stage

BOLTZMANN = 1.380649e-23
CS = 400e-15
CF = 200e-15
CP = 70e-15
CLOSED_LOOP_GAIN = CS / CF
COLUMNS = ("output_rms",)


def sampled_noise(cs, cf, cp, kelvin):
    """Differential sampled noise referred to the input, in V rms.

    When the top plate opens the summing node holds Cs, Cf and Cp, so the charge
    noise is kT(Cs + Cf + Cp) per side and the input sees it divided by Cs.
    """
    return math.sqrt(2 * BOLTZMANN * kelvin * (cs + cf + cp) / cs**2)


def input_noise(output_rms, kelvin):
    amplify = output_rms / CLOSED_LOOP_GAIN
    sampled = sampled_noise(CS, CF, CP, kelvin)
    return math.hypot(amplify, sampled), amplify, sampled


def corner_kelvin():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise stage.RecordError("SIGNOFF_TEMP is not set")
    try:
        return float(celsius) + 273.15
    except ValueError:
        raise stage.RecordError(f"SIGNOFF_TEMP is not a number: {celsius}") from None


def report(folder):
    rows = stage.read(folder / "noise.txt", COLUMNS)
    if len(rows) != 1:
        raise stage.RecordError("noise.txt must hold one row")
    total, amplify, sampled = input_noise(rows[0]["output_rms"], corner_kelvin())
    yield "input_uv", total * 1e6
    yield "amplify_uv", amplify * 1e6
    yield "sampled_uv", sampled * 1e6


if __name__ == "__main__":
    stage.main(report)
