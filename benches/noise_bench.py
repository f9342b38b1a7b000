#!/usr/bin/env python3
"""Amplify-phase noise and summing-node capacitance of the adder and subtractor, for noise.py."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402
import stability  # noqa: E402

# block file, bench instance, outputs, MIM side in um of the tracking load (1 pF and 4 pF)
BLOCKS = [
    ("adder", "xadd", ("addp", "addn"), 22.21),
    ("subtractor", "xsub", ("subp", "subn"), 44.6),
]
OTA_INSTANCE = "x_ota"

# The clocked run ends 10 ns into the PH1 after the last amplify phase. PH2 is taken 20 ns before
# the CLK edge that ends it and PH1 40 ns before, ahead of the early summing-node release.
CLOCKS = 16
T_PH2 = CLOCKS * 1e-6 - 0.52e-6
T_PH1 = CLOCKS * 1e-6 - 0.04e-6
T_PREVIOUS = T_PH2 - 1e-6

CM_LIMIT = 0.1
SETTLE_LIMIT = 5e-3
PLATE_CM = 0.6
NOISE_SWEEP = "dec 20 100k 10G"

# The summing-node capacitance is read from the imaginary part of its admittance at 100 kHz,
# where the plate resistance behind the bottom plates is small against the reactance of every
# capacitor at the plate nodes, so the reading is the nodal capacitance that kT/C needs.
CAP_FREQUENCY = 1e5


def bench_netlist(header, netlist, clock, solver, root="."):
    """Bias, clockgen, plate source impedance, adder, subtractor and the integrator's loads."""
    blocks = "\n".join(f".include {os.path.abspath(os.path.join(root, 'circuits', block))}.spice"
                       for block, _, _, _ in BLOCKS)
    loads = []
    for block, _, (plus, minus), side in BLOCKS:
        loads.append(f"xl{plus} {plus} vcmi sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
        loads.append(f"xl{minus} {minus} vcmi sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    load_lines = "\n".join(loads)
    return f"""* Ranzo noise bench
.include {header}
.include {netlist}
{blocks}
{solver}

* supply, bias, clock
vdd vdd_source 0 {{vdd}}
rdd vdd_source vdd 0.1
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias
vclk clk_source 0 {clock}
rclk clk_source clk 50
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen

* chop state held straight
vhigh high_source 0 {{vdd}}
rch high_source ch 1k
cwch ch 0 20f

* plate sense nodes at zero field, 2 kOhm and 0.5 pF per contact
vplate plate_source 0 dc {PLATE_CM} ac 1
r1p plate_source v1p 2k
r1n plate_source v1n 2k
r2p plate_source v2p 2k
r2n plate_source v2n 2k
c1p v1p 0 0.5p
c1n v1n 0 0.5p
c2p v2p 0 0.5p
c2n v2n 0 0.5p

* amplifiers
xadd v1p v1n v2p v2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub v1p v1n v2p v2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor

* integrator tracking loads, 1 pF and 4 pF per side
{load_lines}
"""


def transient_deck(top):
    return f"""{top}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {T_PH1 + 10e-9:.4g} {T_PREVIOUS - 0.1e-6:.4g} 20n
wrdata snapshot.dat all
.endc
.end
"""


def noise_deck(top, pin_lines):
    runs = []
    for block, _, (plus, minus), _ in BLOCKS:
        runs.append(f"""noise v({plus},{minus}) vplate {NOISE_SWEEP}
let {block}_out_v = onoise_total
print {block}_out_v
destroy all""")
    body = "\n".join(runs)
    return f"""{top}
* operating point of the amplify phase
{pin_lines}

.control
set num_threads=1
{body}
.endc
.end
"""


def capacitance_deck(top, pin_lines, probes):
    """Differential injection at each pair of summing nodes, one AC run each.

    Each side takes 0.5 A, so the admittance of one side is 1 / v(plus, minus).
    """
    sources = []
    runs = []
    for name, (plus, minus) in probes.items():
        sources.append(f"icap_{name}_p 0 {plus} dc 0 ac 0")
        sources.append(f"icap_{name}_n 0 {minus} dc 0 ac 0")
        runs.append(f"""alter @icap_{name}_p[acmag]=0.5
alter @icap_{name}_n[acmag]=0.5
alter @icap_{name}_n[acphase]=180
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let {name}_sum_node_f = imag(1 / (v({plus}) - v({minus}))) / (2 * pi * {CAP_FREQUENCY:g})
print {name}_sum_node_f
alter @icap_{name}_p[acmag]=0
alter @icap_{name}_n[acmag]=0""")
    return f"""{top}
* operating point of the sampling phase
{pin_lines}

* summing-node probes
{chr(10).join(sources)}

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def summing_nodes(folder="circuits"):
    """Top-level names of each block's summing nodes, which are its OTA's inputs."""
    found = {}
    for block, instance, outputs, _ in BLOCKS:
        with open(os.path.join(folder, f"{block}.spice")) as handle:
            ports, nets, _ = stability.ota_instance(handle.read(), block, OTA_INSTANCE)
        flat = [stability.flat(instance, ports, net) for net in nets]
        if tuple(flat[2:]) != outputs:
            raise ValueError(f"{block}: the OTA drives {flat[2]} and {flat[3]}, not the block outputs")
        found[block] = (flat[0], flat[1])
    return found


def check_amplify_phase(values, previous, sums):
    """Common modes of the held amplify phase, refused away from VCMO and VCMI or still moving."""
    figures = {}
    for block, _, (plus, minus), _ in BLOCKS:
        out_cm = (values[plus] + values[minus]) / 2
        sum_cm = (values[sums[block][0]] + values[sums[block][1]]) / 2
        if abs(out_cm - values["vcmo"]) > CM_LIMIT:
            raise ValueError(f"{block} outputs at {out_cm:.3f} V, VCMO {values['vcmo']:.3f} V")
        if abs(sum_cm - values["vcmi"]) > CM_LIMIT:
            raise ValueError(f"{block} summing nodes at {sum_cm:.3f} V, VCMI {values['vcmi']:.3f} V")
        drift = out_cm - (previous[plus] + previous[minus]) / 2
        if abs(drift) > SETTLE_LIMIT:
            raise ValueError(f"{block} output common mode still moved {drift * 1e3:.1f} mV in the last clock")
        figures[f"{block}_out_cm_v"] = out_cm
        figures[f"{block}_sum_cm_v"] = sum_cm
    figures["vcmo_v"] = values["vcmo"]
    figures["vcmi_v"] = values["vcmi"]
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sums = summing_nodes()

    clocked = bench_netlist(header, netlist, stability.CLOCK, ".option klu")
    stability.run(os.path.join(folder, "clocked.sp"), transient_deck(clocked), folder)
    table = os.path.join(folder, "snapshot.dat")
    amplify = stability.snapshot(table, T_PH2)
    sampling = stability.snapshot(table, T_PH1)
    figures = check_amplify_phase(amplify, stability.snapshot(table, T_PREVIOUS), sums)

    # Held, the summing nodes, bottom plates and CMFB nodes float, so every node is pinned through
    # 1 TH to the clocked run. KLU breaks .noise, so the held decks keep the default solver.
    skip = {"vdd", "0"}
    held = bench_netlist(header, netlist, "dc 0", "")
    log = stability.run(os.path.join(folder, "held_ph2.sp"),
                        noise_deck(held, stability.pins(amplify, skip)), folder)
    figures.update(noise.figures_in(log, ["adder_out_v", "subtractor_out_v"]))

    held = bench_netlist(header, netlist, "dc {vdd}", "")
    log = stability.run(os.path.join(folder, "held_ph1.sp"),
                        capacitance_deck(held, stability.pins(sampling, skip), sums), folder)
    figures.update(noise.figures_in(log, ["adder_sum_node_f", "subtractor_sum_node_f"]))

    terms = noise.noise_terms(figures, temp)
    for name, value in figures.items():
        if name.endswith("_f"):
            print(f"{name[:-2]}_pf = {value * 1e12:.4g}")
        elif name.endswith("_out_v"):
            print(f"{name[:-2]}_uv = {value * 1e6:.4g}")
        else:
            print(f"{name} = {value:.4g}")
    for name, value in terms.items():
        print(f"* {name} {value:.3e} V^2 per sample")
    print("* estimate from .noise plus kT/C, not a periodic noise analysis")
    print(f"input_ut_rms = {noise.input_ut_rms(terms):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError, noise.MeasurementError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
