#!/usr/bin/env python3
"""Adder-to-subtractor gain ratio at one corner against the same bench at tt, 27 C, 1.8 V."""
import os
import re
import subprocess
import sys

# spin order and chop sign of the four clocks of a spinning cycle
SPIN_ORDER = ["s0", "s90", "s270", "s180"]
CHOP = [1, -1, -1, 1]

# Plate fields in mT, B +- 5 mT of coil: the adder sees B1 + B2 and the subtractor B1 - B2.
# The first 8 clocks let the bias references and the amplifiers' common mode settle from the
# operating point. The gains come from cycles at field A, B and A again, and each of them
# follows a whole cycle at its own field, because a sample keeps about 1% of the one before.
# The plates take each new field in a PH2, between two samples. The mean of the gains before
# and after the B cycle takes out a drift that is linear in time, and the limit on their
# difference bounds the rest.
FIELD_A = (15.0, 5.0)
FIELD_B = (-15.0, -5.0)
START_A = 8
START_B = 16
START_A2 = 24
CLOCKS = 28
DRIFT_LIMIT_PCT = 0.1

# controls move this long after CLK falls, inside PH2
CONTROL_DELAY = 30e-9

# expected gains: 8 times 250 uA times 67.4 V/(A T), per mT of the plates' sum or difference
NOMINAL_GAIN_UV_PER_MT = 8 * 250e-6 * 67.4 * 1e3
GAIN_RANGE = (0.5, 1.5)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    """Returns {name: value} for every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def controls(clocks, vdd="{vdd}"):
    """PWL texts of the spin and chop controls, one clock each, moving in the PH2 before use."""
    levels = {name: [] for name in SPIN_ORDER + ["ch"]}
    for clock in range(clocks):
        phase = clock % 4
        for index, name in enumerate(SPIN_ORDER):
            levels[name].append(index == phase)
        levels["ch"].append(CHOP[phase] > 0)
    waves = {}
    for name, states in levels.items():
        level = vdd if states[0] else "0"
        points = [f"0 {level}"]
        for clock in range(1, clocks):
            if states[clock] != states[clock - 1]:
                edge = clock * 1e-6 + CONTROL_DELAY
                old = vdd if states[clock - 1] else "0"
                new = vdd if states[clock] else "0"
                points += [f"{edge:.6g} {old}", f"{edge + 1e-9:.6g} {new}"]
        waves[name] = "pwl(" + " ".join(points) + ")"
    return waves


def demodulated_mean(values, first_clock):
    """Mean of the chop-signed outputs over whole spinning cycles starting at first_clock."""
    if not values or len(values) % 4:
        raise ValueError(f"{len(values)} samples are not whole spinning cycles")
    if first_clock % 4:
        raise ValueError("the samples do not start a spinning cycle")
    return sum(CHOP[k % 4] * value for k, value in enumerate(values)) / len(values)


def ratio(adder_gain, subtractor_gain):
    if subtractor_gain == 0:
        raise ValueError("subtractor gain is zero")
    return adder_gain / subtractor_gain


def deviation_pct(ratio_corner, ratio_reference):
    return 100.0 * (ratio_corner / ratio_reference - 1.0)


def reference_header(text):
    """The corner header turned into tt, typical passives, 27 C and 1.8 V, with its other lines."""
    rules = [
        (r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice"),
        (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
        (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
        (r"corners/\w+\.spice", "corners/tt.spice"),
        (r"corners/\w+/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
        (r"rescap/res_\w+?__cap_\w+?__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
        (r"rescap/res_\w+?__cap_\w+?(?<!__lin)\.spice", "rescap/res_typical__cap_typical.spice"),
        (r"^\.temp\s+\S+$", ".temp 27"),
        (r"^\.param\s+vdd\s*=\s*\S+$", ".param vdd=1.8"),
    ]
    lines = text.splitlines()
    for pattern, replacement in rules:
        hits = [k for k, line in enumerate(lines) if re.search(pattern, line)]
        if len(hits) != 1:
            raise ValueError(f"{len(hits)} header lines match {pattern}")
        lines[hits[0]] = re.sub(pattern, replacement, lines[hits[0]])
    return "* reference: tt, 27 C, 1.8 V\n" + "\n".join(lines) + "\n"


def field_pwl(index):
    a, b = FIELD_A[index], FIELD_B[index]
    to_b = (START_B - 4) * 1e-6 + 0.25e-6
    to_a = (START_A2 - 4) * 1e-6 + 0.25e-6
    return (f"pwl(0 {a} {to_b:.6g} {a} {to_b + 2e-9:.6g} {b} "
            f"{to_a:.6g} {b} {to_a + 2e-9:.6g} {a})")


def deck(header, netlist, root):
    """The transient deck; header and netlist are .include paths."""
    waves = controls(CLOCKS)
    measures = []
    for first in (START_A, START_B, START_A2):
        for clock in range(first, first + 4):
            measures += sample_lines(clock)
    body = "\n".join(measures)
    return f"""gain ratio: adder and subtractor on two spinning plates
.include {header}
.include {netlist}
.include {root}/circuits/adder.spice
.include {root}/circuits/subtractor.spice
.include {root}/benches/hall_plate.spice
.options vntol=1e-9 abstol=1e-14

* integrator tracking load, one 1 pF unit per side
* In PH1 the left plates are joined and the right plates sit at VCMI, where the integrator's
* summing nodes hold them, so every amplify phase starts on empty capacitors.
.subckt track_unit OUTP OUTN PH1 PH2 PH2E VCMI VSS
xfollow_p OUTP PH2 left_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_n OUTN PH2 left_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoin left_p PH1 left_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap_p left_p right_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_n left_n right_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtrack_p right_p PH2E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_n right_n PH2E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum_p right_p PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum_n right_n PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_left_p left_p VSS 10f
cw_left_n left_n VSS 10f
cw_right_p right_p VSS 10f
cw_right_n right_n VSS 10f
.ends track_unit

* supply, bias, clock
* The clock starts high so the run opens in PH1, with the summing nodes held.
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias
vclk clk_source 0 pulse({{vdd}} 0 0 1n 1n 499n 1u)
rclk clk_source clk 50
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen

* spin and chop controls through 1 kOhm, as from the controller
vs0 s0_source 0 {waves['s0']}
vs90 s90_source 0 {waves['s90']}
vs270 s270_source 0 {waves['s270']}
vs180 s180_source 0 {waves['s180']}
vch ch_source 0 {waves['ch']}
rs0 s0_source s0 1k
rs90 s90_source s90 1k
rs270 s270_source s270 1k
rs180 s180_source s180 1k
rch ch_source ch 1k
cws0 s0 0 20f
cws90 s90 0 20f
cws270 s270 0 20f
cws180 s180 0 20f
cwch ch 0 20f

* plates, their sources and spin matrices
vfield1 bfield1 0 {field_pwl(0)}
vfield2 bfield2 0 {field_pwl(1)}
xsource1 vdd vbp vbpc isrc1 plate_source
xsource2 vdd vbp vbpc isrc2 plate_source
xplate1 p1a p1b p1c p1d bfield1 hall_plate sens=1 offset_mt=10
xplate2 p2a p2b p2c p2d bfield2 hall_plate sens=1 offset_mt=-7
xspin1 p1a p1b p1c p1d isrc1 v1p v1n s0 s90 s180 s270 vdd 0 spin_matrix
xspin2 p2a p2b p2c p2d isrc2 v2p v2n s0 s90 s180 s270 vdd 0 spin_matrix
cwv1p v1p 0 30f
cwv1n v1n 0 30f
cwv2p v2p 0 30f
cwv2n v2n 0 30f

* amplifiers and their integrator loads
xadd v1p v1n v2p v2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub v1p v1n v2p v2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor
cwaddp addp 0 20f
cwaddn addn 0 20f
cwsubp subp 0 20f
cwsubn subn 0 20f
xload_add addp addn ph1 ph2 ph2e vcmi 0 track_unit
xload_sub1 subp subn ph1 ph2 ph2e vcmi 0 track_unit
xload_sub2 subp subn ph1 ph2 ph2e vcmi 0 track_unit
xload_sub3 subp subn ph1 ph2 ph2e vcmi 0 track_unit
xload_sub4 subp subn ph1 ph2 ph2e vcmi 0 track_unit

.control
set num_threads=1
save addp addn subp subn ph2e vdd
tran 0.5n {CLOCKS + 0.6:.4g}u {START_A:.4g}u 5n
let vhalf = v(vdd)[0]/2
let add_out = v(addp)-v(addn)
let sub_out = v(subp)-v(subn)
{body}
.endc
.end
"""


def sample_lines(clock):
    """Outputs 1 ns before PH2E falls after the sample of one clock, where the load lets go."""
    start = clock * 1e-6 + 1.2e-6
    return [
        f"meas tran te_{clock} when v(ph2e)=$&vhalf fall=1 from={start:.6g}",
        f"let ts_{clock} = te_{clock} - 1n",
        f"meas tran add_{clock} find add_out at=$&ts_{clock}",
        f"meas tran sub_{clock} find sub_out at=$&ts_{clock}",
        f"echo \"edge_{clock} = $&te_{clock}\"",
        f"echo \"add_{clock} = $&add_{clock}\"",
        f"echo \"sub_{clock} = $&sub_{clock}\"",
    ]


def cycle_mean(figures, name, first):
    """Demodulated mean of one output over the spinning cycle that starts at clock first."""
    edges = [figures[f"edge_{first + k}"] for k in range(4)]
    for k, edge in enumerate(edges):
        if abs(edge - ((first + k) * 1e-6 + 1.5e-6)) > 50e-9:
            raise ValueError(f"PH2E edge of clock {first + k} at {edge:g} s")
    return demodulated_mean([figures[f"{name}_{first + k}"] for k in range(4)], first)


BRANCHES = (("add", lambda a, b: a + b), ("sub", lambda a, b: a - b))


def branch_gain(figures, name, combine):
    """Gain of one amplifier in uV/mT, and its change in percent from the first A cycle to the second."""
    step = combine(*FIELD_A) - combine(*FIELD_B)
    middle = cycle_mean(figures, name, START_B)
    before = 1e6 * (cycle_mean(figures, name, START_A) - middle) / step
    after = 1e6 * (cycle_mean(figures, name, START_A2) - middle) / step
    return (before + after) / 2, 100 * (after / before - 1)


def gains(figures):
    """Adder and subtractor gains in uV per mT of the plates' sum and difference.

    Each gain is taken from the A cycles on both sides of the B cycle, and the two must agree.
    """
    result = []
    for name, combine in BRANCHES:
        value, drift = branch_gain(figures, name, combine)
        if abs(drift) > DRIFT_LIMIT_PCT:
            raise ValueError(f"{name} gain moves by {drift:.3f}% from one cycle to the next")
        if not GAIN_RANGE[0] < abs(value) / NOMINAL_GAIN_UV_PER_MT < GAIN_RANGE[1]:
            raise ValueError(f"{name} gain {value:.4g} uV/mT is far from {NOMINAL_GAIN_UV_PER_MT:.4g}")
        result.append(value)
    return tuple(result)


def start(path, text, folder):
    with open(path, "w") as handle:
        handle.write(text)
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, path):
    log, _ = process.communicate()
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if process.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path}")
    return parse_figures(log)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()

    with open(header) as handle:
        header_text = handle.read()
    reference = reference_header(header_text)
    reference_path = os.path.join(folder, "reference_header.spice")
    with open(reference_path, "w") as handle:
        handle.write(reference)

    # The corner and its reference run side by side, one thread each. At the typical corner the
    # two decks are the same, so one run serves both.
    runs = [(os.path.join(folder, "corner.sp"), header)]
    same = reference.splitlines()[2:] == header_text.splitlines()[1:]
    if not same:
        runs.append((os.path.join(folder, "reference.sp"), reference_path))
    processes = [start(path, deck(included, netlist, root), folder) for path, included in runs]
    try:
        results = [finish(process, path) for process, (path, _) in zip(processes, runs)]
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
    corner_figures = results[0]
    corner = gains(corner_figures)
    typical = corner if same else gains(results[1])

    for name, combine in BRANCHES:
        print(f"{name}_drift_pct = {branch_gain(corner_figures, name, combine)[1]:.4f}")

    print(f"add_gain_uv_per_mt = {corner[0]:.6g}")
    print(f"sub_gain_uv_per_mt = {corner[1]:.6g}")
    print(f"ratio = {ratio(*corner):.6g}")
    print(f"reference_ratio = {ratio(*typical):.6g}")
    print(f"deviation_pct = {deviation_pct(ratio(*corner), ratio(*typical)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"gain_ratio: {error}", file=sys.stderr)
        sys.exit(1)
