#!/usr/bin/env python3
"""Adder-to-subtractor gain ratio at one corner against tt, 27 C, 1.8 V."""
import os
import re
import subprocess
import sys

# plate differentials (V); the adder sees v1 + v2, the subtractor v1 - v2
V1 = 505e-6
V2 = 169e-6

# PH2E falls about 5 ns before each whole microsecond plus 0.5 us; samples are taken 1 ns
# before it. Plus samples come from clocks 6 to 8, minus samples from clocks 9 to 11.
T_FLIP = 8.25e-6
PLUS_WINDOWS = [6.2e-6, 7.2e-6, 8.2e-6]
MINUS_WINDOWS = [9.2e-6, 10.2e-6, 11.2e-6]
T_STOP = 11.6e-6

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    """Returns {name: value} for every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def samples(figures, prefix, count):
    """The values prefix1 .. prefixN; a missing one raises KeyError."""
    return [figures[f"{prefix}{i + 1}"] for i in range(count)]


def gain(plus, minus, input_plus, input_minus):
    """Gain from two sample sets taken at two known inputs; offsets cancel in the difference."""
    if not plus or not minus:
        raise ValueError("empty sample set")
    if input_plus == input_minus:
        raise ValueError("the two inputs are equal")
    mean_plus = sum(plus) / len(plus)
    mean_minus = sum(minus) / len(minus)
    return (mean_plus - mean_minus) / (input_plus - input_minus)


def ratio(adder_gain, subtractor_gain):
    if subtractor_gain == 0:
        raise ValueError("subtractor gain is zero")
    return adder_gain / subtractor_gain


def deviation_pct(ratio_corner, ratio_reference):
    return 100.0 * (ratio_corner / ratio_reference - 1.0)


def deck(header, netlist, root):
    """The transient deck; header and netlist are .include paths."""
    sample_lines = []
    for tag, windows in (("p", PLUS_WINDOWS), ("m", MINUS_WINDOWS)):
        for i, start in enumerate(windows):
            n = f"{tag}{i + 1}"
            sample_lines += [
                f"meas tran te_{n} when v(ph2e)=$&vhalf fall=1 td={start:.4g}",
                f"let ts_{n} = te_{n} - 1n",
                f"meas tran add_{n} find add_out at=$&ts_{n}",
                f"meas tran sub_{n} find sub_out at=$&ts_{n}",
                f"echo \"add_{n} = $&add_{n}\"",
                f"echo \"sub_{n} = $&sub_{n}\"",
            ]
    half1 = V1 / 2
    half2 = V2 / 2
    pwl = lambda sign, half: (f"pwl(0 {{0.5{sign}{half:.6g}}} {T_FLIP:.6g} {{0.5{sign}{half:.6g}}} "
                              f"{T_FLIP + 2e-9:.6g} {{0.5{'-' if sign == '+' else '+'}{half:.6g}}})")
    return f"""gain ratio: adder and subtractor on one plate pair
.include {header}
.include {netlist}
.include {root}/circuits/adder.spice
.include {root}/circuits/subtractor.spice
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply, bias, clock
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp vbpc vcmi_bias vcmo_bias bias
vcmi_src vcmi_s 0 {{vdd/2}}
rcmi vcmi_s vcmi 1k
ccmi vcmi 0 80p
vcmo_src vcmo_s 0 {{vdd/2}}
rcmo vcmo_s vcmo 1k
ccmo vcmo 0 20p
vclk clk_src 0 pulse(0 {{vdd}} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 100
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen
vch ch_src 0 {{vdd}}
rch ch_src ch 1k

* plate sense contacts, 2 kOhm and 0.5 pF each
v1p s1p 0 {pwl('+', half1)}
v1n s1n 0 {pwl('-', half1)}
v2p s2p 0 {pwl('+', half2)}
v2n s2n 0 {pwl('-', half2)}
r1p s1p in1p 2k
r1n s1n in1n 2k
r2p s2p in2p 2k
r2n s2n in2n 2k
c1p in1p 0 0.5p
c1n in1n 0 0.5p
c2p in2p 0 0.5p
c2n in2n 0 0.5p

xadd in1p in1n in2p in2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub in1p in1n in2p in2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor

* integrator tracking caps, 1 pF per side on the adder and 4 pF on the subtractor
.subckt track_load OUT VREF PH1 PH1B PH2E PH2EB VDD VSS units=1
xtn OUT PH2E top VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp OUT PH2EB top VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn top PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp top PH1B VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc top VREF sky130_fd_pr__cap_mim_m3_1 w={{22.21*sqrt(units)}} l={{22.21*sqrt(units)}}
.ends track_load
xla_p addp vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=1
xla_n addn vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=1
xls_p subp vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=4
xls_n subn vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=4

.control
set num_threads=1
save addp addn subp subn ph2e vdd
tran 1n {T_STOP:.6g} 6u
let vhalf = v(vdd)[0]/2
let add_out = v(addp)-v(addn)
let sub_out = v(subp)-v(subn)
{chr(10).join(sample_lines)}
.endc
.end
"""


def simulate(path, text, folder):
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}")
    return parse_figures(log)


def gains(figures):
    plus_add = samples(figures, "add_p", len(PLUS_WINDOWS))
    minus_add = samples(figures, "add_m", len(MINUS_WINDOWS))
    plus_sub = samples(figures, "sub_p", len(PLUS_WINDOWS))
    minus_sub = samples(figures, "sub_m", len(MINUS_WINDOWS))
    adder_gain = gain(plus_add, minus_add, V1 + V2, -(V1 + V2))
    subtractor_gain = gain(plus_sub, minus_sub, V1 - V2, -(V1 - V2))
    return adder_gain, subtractor_gain


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    reference_header = os.path.join(folder, "reference_header.spice")
    with open(reference_header, "w") as handle:
        handle.write(f"* reference: tt, 27 C, 1.8 V\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                     ".temp 27\n.param vdd=1.8\n")

    corner = gains(simulate(os.path.join(folder, "corner.sp"), deck(header, netlist, root), folder))
    reference = gains(simulate(os.path.join(folder, "reference.sp"),
                               deck(reference_header, netlist, root), folder))

    print(f"add_gain = {corner[0]:.6f}")
    print(f"sub_gain = {corner[1]:.6f}")
    print(f"ref_add_gain = {reference[0]:.6f}")
    print(f"ref_sub_gain = {reference[1]:.6f}")
    print(f"deviation_pct = {deviation_pct(ratio(*corner), ratio(*reference)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"gain_ratio: {error}", file=sys.stderr)
        sys.exit(1)
