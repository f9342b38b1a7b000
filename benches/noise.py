#!/usr/bin/env python3
"""Input-referred noise estimate at zero field over 1 kHz: .noise of the amplifiers plus kT/C.

ngspice has no periodic noise analysis, so the sampled noise is built up by hand, per 1 MHz
sample and referred to the Hall sum at the adder input:
  adder sampling      4kT/C_a, with the summing-node reset on C_f
  adder OTA           integrated output noise of the amplify phase over the gain squared
  subtractor          the same two terms, weighted by (C_ir/C_is)^2 because the reference
                      branch carries four times the signal branch's charge
  integrator          kT/C of both branches in both phases, over the gain squared
The 1 kHz band holds 1/500 of the white noise of a 1 MHz sampled signal.
"""

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 1e6
BAND_HZ = 1e3

C_ADDER_IN = 8e-12
C_ADDER_FB = 1e-12
C_SUB_IN = 40e-12
C_SUB_FB = 5e-12
C_INT_SIGNAL = 1e-12
C_INT_REFERENCE = 4e-12
GAIN = 8.0

# Hall sum per mT: two plates at 250 uA and 67.4 V/(A T)
HALL_SUM_V_PER_MT = 2 * 67.41 * 250e-6 * 1e-3


class MeasurementError(Exception):
    pass


def read_figures(path, names):
    """Values printed as 'name = number' in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} = {value} is not a positive noise")
    return values


def noise_terms(adder_out_v, subtractor_out_v, temp_c):
    """Variance per sample of each source, in V^2 at the Hall sum."""
    kt = BOLTZMANN * (temp_c + 273.15)
    weight = (C_INT_REFERENCE / C_INT_SIGNAL) ** 2
    return {
        "adder_sampling": 4 * kt / C_ADDER_IN * (1 + C_ADDER_FB / (2 * C_ADDER_IN)),
        "adder_ota": adder_out_v ** 2 / GAIN ** 2,
        "subtractor_sampling": weight * 4 * kt / C_SUB_IN * (1 + C_SUB_FB / (2 * C_SUB_IN)),
        "subtractor_ota": weight * subtractor_out_v ** 2 / GAIN ** 2,
        "integrator": 4 * kt * (C_INT_SIGNAL + C_INT_REFERENCE) / C_INT_SIGNAL ** 2 / GAIN ** 2,
    }


def input_ut_rms(terms):
    per_sample = sum(terms.values())
    in_band = per_sample * 2 * BAND_HZ / CLOCK_HZ
    return math.sqrt(in_band) / HALL_SUM_V_PER_MT * 1e3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[0] if argv else os.path.join(folder, "run.log")
    try:
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        values = read_figures(path, ["adder_out_v", "subtractor_out_v"])
        terms = noise_terms(values["adder_out_v"], values["subtractor_out_v"], temp)
    except (MeasurementError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"* {name} {value:.3e} V^2 per sample")
    print("* estimate from .noise plus kT/C, not a periodic noise analysis")
    print(f"input_ut_rms = {input_ut_rms(terms):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
