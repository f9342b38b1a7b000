#!/usr/bin/env python3
"""The real-number channel model: its runs in Icarus and the figures it gives beside the transistors."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import conversion  # noqa: E402
import noise  # noqa: E402
import noise_bench  # noqa: E402
import stability  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/ranzo_model.sv", "model/ranzo_model_bench.sv", "rtl/ranzo_ctrl.sv"]

# The whole-channel deck runs 139.2 us with its first rising clock edge at 0.5 us, so the model
# runs the same 139 clocks and reads the same 16 live bits from 11 us to 139 us.
CLOCKS = 139
BITS = 16
FULL_SCALE_MT = conversion.FULL_SCALE_MT

# design values, which the model also holds as its defaults
DESIGN = {
    "hall_g": 0.9,
    "hall_rh": 1.2,
    "rh_scale": 1.0,
    "rh_tc_per_c": 1.0e-3,
    "donor_cm3": 2.0e17,
    "thickness_um": 0.5,
    "temperature_c": 27.0,
    "plate1_ua": 250.0,
    "plate2_ua": 250.0,
    "sens1": 1.0,
    "sens2": 1.0,
    "offset1_mt": 0.0,
    "offset2_mt": 0.0,
    "coil_mt_per_ma": 0.2,
    "icoil_ma": 25.0,
    "adder_gain": 8.0,
    "adder_offset_mv": 0.0,
    "adder_settle": 0.0,
    "adder_noise_uv": 0.0,
    "sub_gain": 8.0,
    "sub_offset_mv": 0.0,
    "sub_settle": 0.0,
    "sub_noise_uv": 0.0,
    "cis_pf": 1.0,
    "int_ratio": 4.0,
    "cint_pf": 1.0,
    "int_leak": 0.0,
    "int_loss": 0.0,
    "int_change_mv": 0.0,
    "int_swing_v": 1.0,
    "comp_offset_mv": 0.0,
    "seed": 1,
}

# plates of the whole-channel deck
CHANNEL_PLATES = {"sens1": 1.025, "sens2": 0.975, "offset1_mt": 10.0, "offset2_mt": -7.0}

# r_H swept by 15% either way
RH_SCALES = (0.85, 1.15)

# temperature range of the gain drift
COLD_C = -40.0
HOT_C = 125.0
ROOM_C = 27.0

# Dynamic range: 65536 bits give 1.9 Hz bins, about 520 of them in the 1 kHz band, which holds
# the scatter of the noise estimate from one seed to the next to about 0.2 dB.
DR_CLOCKS = 8 * 65536 + CLOCKS
BAND_HZ = 1e3
CLOCK_HZ = 1e6
BIT_HZ = CLOCK_HZ / 8
# Hann leakage of the zero-field offset reaches two bins, which are left out of the noise mean
DC_BINS = 3

LINE = {
    "strobe": re.compile(r"^strobe (\S+) (\S+) ([01]) ([01])$"),
    "done": re.compile(r"^done (\S+) (\d+) ([01])$"),
    "end": re.compile(r"^end (\d+)$"),
    "finish": re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$"),
}


class ModelError(Exception):
    pass


def compile_model(folder, root=ROOT):
    """Compiles the model, its harness and the controller into folder; returns the vvp file."""
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "ranzo_model.vvp")
    sources = [os.path.join(root, source) for source in SOURCES]
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources,
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog cannot run: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return target


def plusargs(parameters):
    """Plusargs of a parameter set; a name the model does not know is refused."""
    arguments = []
    for name, value in sorted(parameters.items()):
        if name not in DESIGN:
            raise ModelError(f"the model has no parameter {name}")
        if name == "seed":
            arguments.append(f"+seed={int(value)}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value} is not a finite number")
        arguments.append(f"+{name}={value:.12g}")
    return arguments


def run(vvp, field_mt, parameters=None, clocks=CLOCKS, sine=None, test=False, wsel=0):
    """Output of one model run of a given number of clocks; sine is (amplitude in mT, frequency)."""
    arguments = ["vvp", "-n", vvp, f"+clocks={int(clocks)}", f"+field_mt={float(field_mt):.12g}",
                 f"+test={int(bool(test))}", f"+wsel={int(wsel)}"]
    if sine is not None:
        arguments += [f"+sine_amplitude_mt={float(sine[0]):.12g}", f"+sine_hz={float(sine[1]):.12g}"]
    arguments += plusargs(parameters or {})
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"vvp cannot run: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(text, clocks=None):
    """Strobes as (time ns, residue V, decision, short) and windows as (time ns, count, ovr)."""
    strobes = []
    windows = []
    ended = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = LINE["strobe"].match(line)
        if match:
            try:
                values = (float(match.group(1)), float(match.group(2)))
            except ValueError:
                raise ModelError(f"line {number}: {line!r} is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"line {number}: {line!r} is not finite")
            strobes.append(values + (int(match.group(3)), int(match.group(4))))
            continue
        match = LINE["done"].match(line)
        if match:
            windows.append((float(match.group(1)), int(match.group(2)), int(match.group(3))))
            continue
        match = LINE["end"].match(line)
        if match:
            ended = int(match.group(1))
            continue
        if LINE["finish"].match(line):
            continue
        raise ModelError(f"line {number}: {line!r} is not a model line")
    if ended is None:
        raise ModelError("the model run did not reach its end")
    if clocks is not None and ended != clocks:
        raise ModelError(f"the model ran {ended} clocks, {clocks} asked")
    if not strobes:
        raise ModelError("the model run has no strobes")
    return strobes, windows


def live_bits(strobes, bits=None):
    """Residues and decisions of the live bits from the first strobe whose bit is not shorted."""
    shorted = np.array([strobe[3] for strobe in strobes], dtype=bool)
    live = np.nonzero(~shorted)[0]
    if live.size == 0:
        raise ModelError("the integrator is never released")
    first = live[0]
    available = len(strobes) - first - 1
    if bits is None:
        bits = available
    if available < bits or bits < 1:
        raise ModelError(f"{available} live bits run, {bits} needed")
    if np.any(shorted[first:first + bits]):
        raise ModelError("the integrator was shorted inside the window")
    residues = [strobe[1] for strobe in strobes[first:first + bits + 1]]
    decisions = [strobe[2] for strobe in strobes[first:first + bits]]
    return np.array(residues), np.array(decisions, dtype=int)


def code(strobes, bits=BITS):
    """Count plus residue of the window that the whole-channel measurement reads."""
    residues, decisions = live_bits(strobes, bits)
    try:
        value, step = conversion.bit_estimate(residues, decisions)
    except conversion.MeasurementError as error:
        raise ModelError(str(error)) from None
    return {"code": value, "count": int(decisions.sum()), "dac_step_mv": 1e3 * step}


def channel_parameters(parameters=None):
    """The whole-channel deck's plates with the given block parameters over them."""
    merged = dict(CHANNEL_PLATES)
    merged.update(parameters or {})
    return merged


def conversion_code(vvp, field_mt, parameters=None):
    return code(parse(run(vvp, field_mt, channel_parameters(parameters)), CLOCKS)[0])["code"]


def largest(moves):
    """The move of largest size, with its sign."""
    if not moves:
        raise ModelError("no moves to compare")
    return max(moves, key=abs)


def model_rh_shift_pct(vvp, field_mt, parameters=None):
    """Largest move of the code in % of the code with r_H scaled by 0.85 and by 1.15."""
    base = channel_parameters(parameters)
    nominal = conversion_code(vvp, field_mt, base)
    if nominal == 0:
        raise ModelError("the nominal code is zero")
    moves = []
    for scale in RH_SCALES:
        shifted = dict(base)
        shifted["rh_scale"] = base.get("rh_scale", 1.0) * scale
        moves.append(100.0 * (conversion_code(vvp, field_mt, shifted) / nominal - 1.0))
    return largest(moves)


def model_gain_drift_ppm(vvp, field_mt, parameters=None, by_temperature=None):
    """Code gain drift in ppm/C from COLD_C to HOT_C, against the mean gain of the two ends.

    by_temperature maps each end's temperature to block parameters characterised there; without
    it the blocks keep the given parameters and only the plates follow the temperature.
    """
    gains = {}
    for temperature in (COLD_C, HOT_C):
        blocks = dict(parameters or {})
        if by_temperature is not None:
            if temperature not in by_temperature:
                raise ModelError(f"no block parameters at {temperature:g} C")
            blocks = dict(by_temperature[temperature])
        blocks["temperature_c"] = temperature
        gains[temperature] = conversion_code(vvp, field_mt, blocks) / (field_mt / FULL_SCALE_MT)
    mean = (gains[HOT_C] + gains[COLD_C]) / 2
    if mean <= 0:
        raise ModelError(f"code gain {mean:.4g} is not positive")
    return 1e6 * (gains[HOT_C] - gains[COLD_C]) / mean / (HOT_C - COLD_C)


def noise_parameters(terms, parameters=None):
    """Per-sample noise at the amplifier outputs from the noise estimate's terms in V^2 at the Hall sum.

    The integrator's term goes with the adder. The subtractor's terms carry the reference branch's
    weight of (C_ir / C_is)^2, which the model applies itself, so it is taken out here.
    """
    needed = ["adder_sampling", "adder_ota", "subtractor_sampling", "subtractor_ota", "integrator"]
    missing = [name for name in needed if name not in terms]
    if missing:
        raise ModelError(f"noise terms missing: {', '.join(missing)}")
    for name in needed:
        if not math.isfinite(terms[name]) or terms[name] < 0:
            raise ModelError(f"noise term {name} = {terms[name]} is not a variance")
    merged = dict(parameters or {})
    adder_gain = merged.get("adder_gain", DESIGN["adder_gain"])
    sub_gain = merged.get("sub_gain", DESIGN["sub_gain"])
    weight = merged.get("int_ratio", DESIGN["int_ratio"]) ** 2
    adder = terms["adder_sampling"] + terms["adder_ota"] + terms["integrator"]
    subtractor = (terms["subtractor_sampling"] + terms["subtractor_ota"]) / weight
    merged["adder_noise_uv"] = 1e6 * adder_gain * math.sqrt(adder)
    merged["sub_noise_uv"] = 1e6 * sub_gain * math.sqrt(subtractor)
    return merged


def in_band_noise(decisions, bit_hz=BIT_HZ, band_hz=BAND_HZ):
    """Power of the bitstream, in code units squared, in the band, from a Hann periodogram.

    The mean density of the band's bins above the offset's leakage stands for the whole band.
    """
    values = 2.0 * np.asarray(decisions, dtype=float) - 1.0
    size = values.size
    if size < 1024:
        raise ModelError(f"{size} bits are too few for a spectrum")
    window = np.hanning(size)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    density = 2.0 * np.abs(spectrum) ** 2 / (bit_hz * np.sum(window ** 2))
    bin_hz = bit_hz / size
    top = int(band_hz / bin_hz)
    if top <= DC_BINS + 8:
        raise ModelError("too few bins in the band")
    return float(np.mean(density[DC_BINS:top + 1]) * band_hz)


def model_dynamic_range_db(vvp, noise_terms, parameters=None, clocks=DR_CLOCKS):
    """Full-scale sine (20 mT amplitude) against the zero-field noise in 1 kHz, in dB."""
    noisy = noise_parameters(noise_terms, channel_parameters(parameters))
    strobes, _ = parse(run(vvp, 0.0, noisy, clocks=clocks), clocks)
    _, decisions = live_bits(strobes)
    return 10.0 * math.log10(0.5 / in_band_noise(decisions))


def noise_estimate(header, netlist, folder, temp_c):
    """Noise terms per sample, V^2 at the Hall sum, from the noise bench's .noise plus kT/C estimate."""
    os.makedirs(folder, exist_ok=True)
    sums = noise_bench.summing_nodes(os.path.join(ROOT, "circuits"))
    clocked = noise_bench.bench_netlist(header, netlist, stability.CLOCK, ".option klu", ROOT)
    stability.run(os.path.join(folder, "clocked.sp"), noise_bench.transient_deck(clocked), folder)
    table = os.path.join(folder, "snapshot.dat")
    amplify = stability.snapshot(table, noise_bench.T_PH2)
    sampling = stability.snapshot(table, noise_bench.T_PH1)
    noise_bench.check_amplify_phase(amplify, stability.snapshot(table, noise_bench.T_PREVIOUS), sums)
    skip = {"vdd", "0"}
    figures = {}
    held = noise_bench.bench_netlist(header, netlist, "dc 0", "", ROOT)
    log = stability.run(os.path.join(folder, "held_ph2.sp"),
                        noise_bench.noise_deck(held, stability.pins(amplify, skip)), folder)
    figures.update(noise.figures_in(log, ["adder_out_v", "subtractor_out_v"]))
    held = noise_bench.bench_netlist(header, netlist, "dc {vdd}", "", ROOT)
    log = stability.run(os.path.join(folder, "held_ph1.sp"),
                        noise_bench.capacitance_deck(held, stability.pins(sampling, skip), sums), folder)
    figures.update(noise.figures_in(log, ["adder_sum_node_f", "subtractor_sum_node_f"]))
    return noise.noise_terms(figures, temp_c)


def channel_figures(header, netlist, folder, field_mt, transistor_code, temp_c=ROOM_C,
                    noise_terms=None, drift_blocks=False, log=print):
    """The model's four figures at the corner of header, beside the transistor code at field_mt.

    The blocks are characterised at the corner, and the noise is the noise bench's estimate at
    the corner unless noise_terms gives it. With drift_blocks the blocks are characterised again
    at both ends of the temperature range for the gain drift; otherwise only the plates move.
    """
    blocks = characterise.characterise(header, netlist, os.path.join(folder, "blocks"), log=log)
    parameters = dict(blocks)
    parameters["temperature_c"] = temp_c
    if noise_terms is None:
        noise_terms = noise_estimate(header, netlist, os.path.join(folder, "noise"), temp_c)
    by_temperature = None
    if drift_blocks:
        by_temperature = {}
        for temperature in (COLD_C, HOT_C):
            by_temperature[temperature] = characterise.characterise_at(
                header, netlist, os.path.join(folder, f"blocks_{temperature:g}"), temperature, log=log)
    vvp = compile_model(os.path.join(folder, "model"))

    model_code = conversion_code(vvp, field_mt, parameters)
    log(f"* model code {model_code:.5f}, transistors {transistor_code:.5f}")
    log("* model noise from the noise bench's estimate (.noise plus kT/C, not a periodic noise "
        "analysis): " + ", ".join(f"{name} {value:.3e}" for name, value in noise_terms.items())
        + " V^2 per sample at the Hall sum")
    if drift_blocks:
        log("* gain drift: blocks characterised at -40 C and 125 C")
    else:
        log("* gain drift: blocks as characterised at this corner, plates at -40 C and 125 C")
    return {
        "model_agreement_pct": 100.0 * (model_code - transistor_code),
        "model_rh_shift_pct": model_rh_shift_pct(vvp, field_mt, parameters),
        "model_dynamic_range_db": model_dynamic_range_db(vvp, noise_terms, parameters),
        "model_gain_drift_ppm": model_gain_drift_ppm(vvp, field_mt, parameters, by_temperature),
    }


def parameter_pair(text):
    name, separator, value = text.partition("=")
    if not separator:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} has no number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build and run folder")
    parser.add_argument("--field", type=float, default=10.0, help="field in mT")
    parser.add_argument("--set", type=parameter_pair, action="append", default=[],
                        help="model parameter, NAME=VALUE")
    parser.add_argument("--ideal", action="store_true", help="matched plates with no offset")
    parser.add_argument("--transistor-code", type=float, default=None,
                        help="characterise the blocks from HEADER and NETLIST and print the four figures")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", ROOM_C)))
    parser.add_argument("--drift-blocks", action="store_true",
                        help="characterise the blocks at -40 C and 125 C for the gain drift")
    args = parser.parse_args(argv)
    try:
        if args.transistor_code is not None:
            if not args.header or not args.netlist:
                raise ModelError("the figures need --header and --netlist")
            figures = channel_figures(args.header, args.netlist, args.folder, args.field,
                                      args.transistor_code, args.temp, drift_blocks=args.drift_blocks)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        vvp = compile_model(args.folder)
        parameters = {} if args.ideal else dict(CHANNEL_PLATES)
        parameters.update(dict(args.set))
        strobes, _ = parse(run(vvp, args.field, parameters), CLOCKS)
        result = code(strobes)
    except (ModelError, characterise.CharacterisationError, noise.MeasurementError,
            RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"* count {result['count']} of {BITS}, DAC step {result['dac_step_mv']:.3f} mV")
    print(f"model_code = {result['code']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
