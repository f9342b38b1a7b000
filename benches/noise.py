#!/usr/bin/env python3
"""Input-referred noise estimate at zero field over 1 kHz: .noise of the amplifiers plus kT/C.

ngspice has no periodic noise analysis, so the sampled noise is built up by hand, per 1 MHz
sample and referred to the Hall sum at the adder input:
  adder sampling      kT C_x per side frozen on the summing nodes when their reset opens, where
                      C_x is the measured nodal capacitance (2 C_a, C_f and the OTA input)
  adder OTA           integrated output noise of the amplify phase over the gain squared
  subtractor          the same two terms, weighted by (C_ir/C_is)^2 because the reference
                      branch carries four times the signal branch's charge
  integrator          kT/C of both branches in both phases, over the gain squared
The bottom-plate park reservoir is reset to VCMO and shared by all four bottom plates of a cell,
so its kT/C is common mode and adds nothing here. The 1 kHz band holds 1/500 of the white noise
of a 1 MHz sampled signal.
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


FIGURES = ["adder_out_v", "subtractor_out_v", "adder_sum_node_f", "subtractor_sum_node_f"]

# a summing-node capacitance outside this share of 2 C_a + C_f is a failed measurement
NODE_RANGE = (0.9, 3.0)


def figures_in(text, names):
    """Values printed as 'name = number' in an ngspice log, each a positive number."""
    values = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{line.strip()} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} = {value} is not a positive figure")
    return values


def read_figures(path, names):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    try:
        return figures_in(text, names)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def sampling_term(node_f, input_f, feedback_f, name):
    """Differential kT/C of one amplifier's summing nodes at its input, per kT."""
    nominal = 2 * input_f + feedback_f
    if not NODE_RANGE[0] * nominal <= node_f <= NODE_RANGE[1] * nominal:
        raise MeasurementError(f"{name} = {node_f:.3g} F, against {nominal:.3g} F of capacitors")
    return 2 * node_f / input_f ** 2


def noise_terms(figures, temp_c):
    """Variance per sample of each source, in V^2 at the Hall sum."""
    kt = BOLTZMANN * (temp_c + 273.15)
    weight = (C_INT_REFERENCE / C_INT_SIGNAL) ** 2
    adder_node = sampling_term(figures["adder_sum_node_f"], C_ADDER_IN, C_ADDER_FB, "adder_sum_node_f")
    subtractor_node = sampling_term(figures["subtractor_sum_node_f"], C_SUB_IN, C_SUB_FB,
                                    "subtractor_sum_node_f")
    return {
        "adder_sampling": kt * adder_node,
        "adder_ota": figures["adder_out_v"] ** 2 / GAIN ** 2,
        "subtractor_sampling": weight * kt * subtractor_node,
        "subtractor_ota": weight * figures["subtractor_out_v"] ** 2 / GAIN ** 2,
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
        terms = noise_terms(read_figures(path, FIGURES), temp)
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
