#!/usr/bin/env python3
"""Loop gains of the adder, subtractor and integrator OTAs with the clock phases held."""
import cmath
import math
import os
import re
import subprocess
import sys

# block file, OTA instance, instance in the bench, short name
BLOCKS = [
    ("adder", "x_ota", "xadd", "add"),
    ("subtractor", "x_ota", "xsub", "sub"),
    ("integrator", "Xota", "xint", "int"),
]

# CLK level held for each phase
PHASES = {"ph1": 1, "ph2": 0}

# In PH1 the adder and subtractor outputs are shorted and their summing nodes held, so their
# differential loop is open there. Every other loop must cross unity.
MAY_BE_OPEN = {("add", "ph1", "dm"), ("sub", "ph1", "dm")}

# The clocked run ends in PH1 of the last clock. Each phase is taken 20 ns before the CLK edge
# that ends it, where every node has settled within the phase, and the held circuit is pinned
# there. The present integrator needs more than 12 clocks to bring its outputs to VCMO.
CLOCKS = 20
T_PH2 = CLOCKS * 1e-6 - 0.52e-6
T_PH1 = CLOCKS * 1e-6 - 0.02e-6

CM_LIMIT = 0.1
PLATE_CM = 0.6
AC_SWEEP = "dec 10 10 10g"

PROBE_NET = "probe_ota"


# --- netlist copy with the probe ----------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE file with '+' continuations joined and end-of-line comments cut."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """(kind, name, nodes) of one netlist line; kind is mos, cap, res or other."""
    words = [word for word in line.split() if "=" not in word]
    if not words or words[0][0] in "*.":
        return None
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        model = words[-1].lower()
        nodes = words[1:-1]
        if re.match(r"sky130_fd_pr__[np]fet", model):
            return "mos", name, nodes
        if "cap" in model:
            return "cap", name, nodes[:2]
        if "res" in model:
            return "res", name, nodes[:2]
        return "other", name, nodes
    if letter == "c":
        return "cap", name, words[1:3]
    if letter == "r":
        return "res", name, words[1:3]
    if letter == "m":
        return "mos", name, words[1:5]
    return "other", name, words[1:3]


def split_output(body, port, supplies):
    """Indices of the lines that drive one output: the output stage and its compensation.

    Drivers are transistors whose channel joins the output to a supply, directly or through one
    cascode transistor. Compensation is a capacitor from the output to a driver's gate, directly
    or through one resistor. Everything else on the output (common-mode sense, switches, wire)
    stays on the driven side.
    """
    parsed = {index: element(line) for index, line in enumerate(body)}
    parsed = {index: item for index, item in parsed.items() if item}
    same = lambda a, b: a.lower() == b.lower()
    is_supply = lambda node: any(same(node, supply) for supply in supplies)
    transistors = {index: nodes for index, (kind, _, nodes) in parsed.items()
                   if kind == "mos" and len(nodes) >= 4}

    def channel_to(index, node):
        """The other channel end of a transistor with one end on node, else None."""
        drain, source = transistors[index][0], transistors[index][2]
        if same(drain, node):
            return source
        if same(source, node):
            return drain
        return None

    drivers = []
    gates = set()
    for index in transistors:
        other = channel_to(index, port)
        if other is None:
            continue
        if is_supply(other):
            drivers.append(index)
            gates.add(transistors[index][1].lower())
            continue
        lower = [below for below in transistors
                 if below != index and channel_to(below, other) is not None
                 and is_supply(channel_to(below, other))]
        if lower:
            drivers.append(index)
            gates.add(transistors[index][1].lower())
            gates.update(transistors[below][1].lower() for below in lower)
    if not drivers:
        raise ValueError(f"no transistor drives {port}")
    reach = set(gates)
    for kind, _, nodes in parsed.values():
        if kind == "res" and len(nodes) == 2:
            a, b = nodes[0].lower(), nodes[1].lower()
            if a in gates:
                reach.add(b)
            if b in gates:
                reach.add(a)
    compensation = []
    for index, (kind, _, nodes) in parsed.items():
        if kind == "cap" and len(nodes) == 2 and any(same(node, port) for node in nodes):
            other = nodes[1] if same(nodes[0], port) else nodes[0]
            if other.lower() in reach:
                compensation.append(index)
    if not compensation:
        raise ValueError(f"no compensation capacitor found on {port}")
    return drivers + compensation


def insert_probe(text, subckt):
    """The netlist text with zero-valued probe sources between the OTA's output stage and its outputs.

    The probe breaks every loop through the outputs, the common-mode feedback inside the OTA too.
    """
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == subckt.lower()]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named {subckt}")
    first = starts[0]
    last = next((k for k in range(first + 1, len(lines))
                 if lines[k].split() and lines[k].split()[0].lower() == ".ends"), None)
    if last is None:
        raise ValueError(f"{subckt} has no .ends")
    ports = [word for word in lines[first].split()[2:] if "=" not in word]
    if len(ports) < 4:
        raise ValueError(f"{subckt} has too few ports")
    supplies = [port for port in ports if port.upper() in ("VDD", "VSS")]
    if len(supplies) != 2:
        raise ValueError(f"{subckt} has no VDD and VSS ports")
    body = lines[first + 1:last]
    if re.search(rf"\b{PROBE_NET}_[pn]\b", "\n".join(body), re.IGNORECASE):
        raise ValueError(f"{subckt} already has a net named {PROBE_NET}")
    for port, side in ((ports[2], "p"), (ports[3], "n")):
        for index in split_output(body, port, supplies):
            words = body[index].split()
            words = [f"{PROBE_NET}_{side}" if word.lower() == port.lower() else word for word in words]
            body[index] = " ".join(words)
        body += [f"vprobe_{side} {PROBE_NET}_{side} {port} dc 0 ac 0",
                 f"iprobe_{side} 0 {port} dc 0 ac 0"]
    return "\n".join(lines[:first + 1] + body + lines[last:]) + "\n", ports


def ota_instance(text, subckt, instance):
    """(block ports, OTA nets INP INN OUTP OUTN, OTA subcircuit) of one OTA instance in a block."""
    lines = logical_lines(text)
    inside = False
    ports = None
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
        elif key == ".ends":
            inside = False
        elif inside and key == instance.lower():
            found.append([word for word in words if "=" not in word])
    if ports is None:
        raise ValueError(f"no subcircuit {subckt}")
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {instance} in {subckt}")
    words = found[0]
    if len(words) < 6:
        raise ValueError(f"{instance} in {subckt} has too few nodes")
    return ports, words[1:5], words[-1]


# --- loop gain from the probe data ---------------------------------------------------------

def combine(tv, ti):
    """Loop gain from the voltage and current return ratios (Middlebrook's double injection)."""
    return (tv * ti - 1) / (tv + ti + 2)


def return_ratios(voltage_run, current_run, mode):
    """Tv and Ti of one frequency point for mode 'dm' or 'cm'.

    Each run is a dict of complex values: ota_p, ota_n (OTA side of the probe), net_p, net_n (the
    driven side), i_p, i_n (probe currents from the OTA side to the net) and, in the current run,
    the injected currents inj_p, inj_n.
    """
    if mode == "dm":
        pair = lambda run, a, b: run[a] - run[b]
    elif mode == "cm":
        pair = lambda run, a, b: run[a] + run[b]
    else:
        raise ValueError(f"unknown mode {mode}")
    forward_v = pair(voltage_run, "net_p", "net_n")
    if forward_v == 0:
        raise ValueError("no voltage across the net side of the probe")
    tv = -pair(voltage_run, "ota_p", "ota_n") / forward_v
    into_net = pair(current_run, "i_p", "i_n") + pair(current_run, "inj_p", "inj_n")
    if into_net == 0:
        raise ValueError("no injected current reaches the net side")
    ti = -pair(current_run, "i_p", "i_n") / into_net
    return tv, ti


def margins(frequencies, gains):
    """Phase margins in degrees at every unity crossing, with their frequencies.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop above unity
    gain must sit within 90 degrees of zero.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise ValueError("too few points")
    for value in gains:
        if not (cmath.isfinite(value)):
            raise ValueError("a loop gain point is not a number")
    magnitudes = [abs(value) for value in gains]
    phases = [math.degrees(cmath.phase(value)) for value in gains]
    for index in range(1, len(phases)):
        step = phases[index] - phases[index - 1]
        phases[index] -= 360 * round(step / 360)
    if magnitudes[0] > 1 and abs(phases[0]) > 90:
        raise ValueError(f"positive feedback at {frequencies[0]:g} Hz")
    if magnitudes[-1] >= 1:
        raise ValueError(f"loop gain still {magnitudes[-1]:.3g} at {frequencies[-1]:g} Hz")
    crossings = []
    for index in range(1, len(gains)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if (low - 1) * (high - 1) < 0 or (high == 1 and low != 1):
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((180 + phase, frequency))
    return crossings


def least(figures):
    """Least value of a dict of figures, with its name."""
    if not figures:
        raise ValueError("nothing to compare")
    name = min(figures, key=lambda key: figures[key])
    return figures[name], name


# --- ngspice output ------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file by name; complex vectors give two columns (real, imaginary)."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path} has no data")
    names = rows[0]
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), []).append(index)
    data = []
    for row in rows[1:]:
        if len(row) != len(names):
            raise ValueError(f"{path}: a row has {len(row)} fields for {len(names)} names")
        values = [float(field) for field in row]
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ValueError(f"{path}: a value is not a number")
        data.append(values)
    return columns, data


def snapshot(path, time):
    """Every node voltage at the last stored point at or before time."""
    columns, data = read_table(path)
    if "time" not in columns:
        raise ValueError(f"{path} has no time column")
    scale = columns["time"][0]
    rows = [row for row in data if row[scale] <= time * (1 + 1e-9)]
    if not rows or time - rows[-1][scale] > 20e-9:
        raise ValueError(f"{path} has no point near {time:g} s")
    row = rows[-1]
    return {name: row[indices[0]] for name, indices in columns.items() if name != "time"}


def complex_column(columns, data, name):
    indices = columns.get(name.lower())
    if not indices or len(indices) != 2:
        raise ValueError(f"no complex vector {name}")
    return [complex(row[indices[0]], row[indices[1]]) for row in data]


# --- decks ---------------------------------------------------------------------------------

def bench_netlist(header, netlist, blocks, clock):
    """The chain under test: bias, clockgen, plates, adder, subtractor, integrator and comparator."""
    includes = "\n".join(f".include {path}" for path in blocks)
    return f"""* Ranzo stability bench
.include {header}
.include {netlist}
{includes}
.option klu

* supply, bias, clock
vdd vdd_source 0 {{vdd}}
rdd vdd_source vdd 0.1
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias
vclk clk_source 0 {clock}
rclk clk_source clk 50
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen

* chop and sign controls held, through 1 kOhm as from the controller
vhigh high_source 0 {{vdd}}
vlow low_source 0 0
rch high_source ch 1k
rss high_source ss 1k
rsr high_source sr 1k
rd high_source d 1k
rdb low_source db 1k
rich high_source ich 1k
rstben low_source stben 1k
cwch ch 0 20f
cwss ss 0 20f
cwsr sr 0 20f
cwd d 0 20f
cwdb db 0 20f
cwich ich 0 20f
cwstben stben 0 20f

* integrator shorted for the first clocks
virst irst_source 0 pwl(0 {{vdd}} 2.2u {{vdd}} 2.202u 0)
rirst irst_source irst 1k
cwirst irst 0 20f

* plate sense nodes at zero field, 2 kOhm and 0.5 pF per contact
vplate plate_source 0 {PLATE_CM}
r1p plate_source v1p 2k
r1n plate_source v1n 2k
r2p plate_source v2p 2k
r2n plate_source v2n 2k
c1p v1p 0 0.5p
c1n v1n 0 0.5p
c2p v2p 0 0.5p
c2n v2n 0 0.5p

* chain
xadd v1p v1n v2p v2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub v1p v1n v2p v2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor
xint addp addn subp subn intp intn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ss sr d db ich irst
+ vcmi vcmo vbn vbp vdd 0 integrator
xcmp intp intn ph2 stben irst cmp_d cmp_db vdd 0 comparator
cwv1p v1p 0 30f
cwv1n v1n 0 30f
cwv2p v2p 0 30f
cwv2n v2n 0 30f
cwaddp addp 0 20f
cwaddn addn 0 20f
cwsubp subp 0 20f
cwsubn subn 0 20f
cwintp intp 0 10f
cwintn intn 0 10f
"""


# bench instance ports, for naming the block's port nets at the top
INSTANCE_NODES = {
    "xadd": "v1p v1n v2p v2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0",
    "xsub": "v1p v1n v2p v2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0",
    "xint": "addp addn subp subn intp intn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ss sr d db ich irst "
            "vcmi vcmo vbn vbp vdd 0",
}


def flat(instance, ports, net):
    """Top-level name of a net of one block instance."""
    nodes = INSTANCE_NODES[instance].split()
    if len(nodes) != len(ports):
        raise ValueError(f"{instance} has {len(ports)} ports, the bench gives {len(nodes)}")
    mapping = {port.lower(): node for port, node in zip(ports, nodes)}
    return mapping.get(net.lower(), f"{instance}.{net.lower()}")


CLOCK = "pulse(0 {vdd} 0.5u 1n 1n 499n 1u)"


def transient_deck(top):
    return f"""{top}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {T_PH1 + 10e-9:.4g} {T_PH2 - 0.1e-6:.4g} 20n
wrdata snapshot.dat all
.endc
.end
"""


def pins(values, skip):
    """Inductors that hold every node at its value from the clocked run in the operating point.

    They are open above a few hertz, so the loop gains are those of the held circuit.
    """
    lines = []
    for count, (name, value) in enumerate(sorted(values.items())):
        if "#" in name or name in skip or name.endswith("_source"):
            continue
        lines.append(f"vpin{count} pin{count} 0 {value:.9g}")
        lines.append(f"lpin{count} pin{count} {name} 1e12")
    return "\n".join(lines)


def ac_deck(top, pin_lines, probes):
    """Four AC runs per probe: voltage and current injection, differential and common mode."""
    runs = []
    for name, instance, saves in probes:
        for mode, phase_n in (("dm", 180), ("cm", 0)):
            for kind, source in (("v", "v"), ("i", "i")):
                other = "i" if source == "v" else "v"
                runs.append(f"""alter @{source}.{instance}.{source}probe_p[acmag]=0.5
alter @{source}.{instance}.{source}probe_n[acmag]=0.5
alter @{source}.{instance}.{source}probe_n[acphase]={phase_n}
alter @{other}.{instance}.{other}probe_p[acmag]=0
alter @{other}.{instance}.{other}probe_n[acmag]=0
ac {AC_SWEEP}
wrdata {name}_{mode}_{kind}.dat {saves}
alter @{source}.{instance}.{source}probe_p[acmag]=0
alter @{source}.{instance}.{source}probe_n[acmag]=0""")
    body = "\n".join(runs)
    return f"""{top}
* operating point of the held phase
{pin_lines}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def run(path, text, folder):
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path}")
    return log


# --- bench ---------------------------------------------------------------------------------

def probe_runs(folder, name, ota):
    """Loop gains of one probe as {'dm': (freq, T), 'cm': (freq, T)} and the OTA's own gain."""
    loops = {}
    own_gain = None
    for mode in ("dm", "cm"):
        tables = {}
        for kind in ("v", "i"):
            columns, data = read_table(os.path.join(folder, f"{name}_{mode}_{kind}.dat"))
            frequencies = [row[columns["frequency"][0]] for row in data]
            table = {key: complex_column(columns, data, vector) for key, vector in ota.items()}
            tables[kind] = (frequencies, table)
        frequencies, voltage = tables["v"]
        if tables["i"][0] != frequencies:
            raise ValueError(f"{name} {mode}: the two runs have different frequencies")
        current = tables["i"][1]
        sign_n = -1 if mode == "dm" else 1
        gains = []
        for point in range(len(frequencies)):
            v_run = {key: values[point] for key, values in voltage.items()}
            i_run = {key: values[point] for key, values in current.items()}
            i_run["inj_p"] = 0.5
            i_run["inj_n"] = 0.5 * sign_n
            tv, ti = return_ratios(v_run, i_run, mode)
            gains.append(combine(tv, ti))
        loops[mode] = (frequencies, gains)
        if mode == "dm":
            first = {key: values[0] for key, values in voltage.items()}
            inputs = first["in_p"] - first["in_n"]
            if inputs == 0:
                raise ValueError(f"{name}: no differential input at the OTA")
            own_gain = abs((first["ota_p"] - first["ota_n"]) / inputs)
    return loops, own_gain


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()

    with open(netlist) as handle:
        cells = handle.read()
    probes = {}
    for block, ota, instance, name in BLOCKS:
        with open(os.path.join(root, "circuits", f"{block}.spice")) as handle:
            ports, nets, model = ota_instance(handle.read(), block, ota)
        cells, _ = insert_probe(cells, model)
        probes[name] = (instance, f"{instance}.{ota.lower()}", ports, nets)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w") as handle:
        handle.write(cells)
    blocks = [os.path.join(root, "circuits", f"{block}.spice") for block, _, _, _ in BLOCKS]

    clocked = bench_netlist(header, probed, blocks, CLOCK)
    run(os.path.join(folder, "clocked.sp"), transient_deck(clocked), folder)

    figures = {}
    dm_margins = {}
    cm_margins = {}
    for phase, level in PHASES.items():
        values = snapshot(os.path.join(folder, "snapshot.dat"), T_PH2 if phase == "ph2" else T_PH1)
        skip = {"vdd", "0"}
        vector_sets = []
        ota_vectors = {}
        for name, (instance, ota, ports, nets) in probes.items():
            outputs = [flat(instance, ports, net) for net in nets]
            probe_side = [f"{ota}.{PROBE_NET}_p", f"{ota}.{PROBE_NET}_n"]
            skip.update(probe_side)
            common = (values[outputs[2]] + values[outputs[3]]) / 2
            if abs(common - values["vcmo"]) > CM_LIMIT:
                raise ValueError(f"{name} in {phase}: output common mode {common:.3f} V, "
                                 f"VCMO {values['vcmo']:.3f} V")
            figures[f"{name}_{phase}_out_cm_v"] = common
            ota_vectors[name] = {
                "ota_p": f"v({probe_side[0]})", "ota_n": f"v({probe_side[1]})",
                "net_p": f"v({outputs[2]})", "net_n": f"v({outputs[3]})",
                "i_p": f"i(v.{ota}.vprobe_p)", "i_n": f"i(v.{ota}.vprobe_n)",
                "in_p": f"v({outputs[0]})", "in_n": f"v({outputs[1]})",
            }
            vector_sets.append((f"{phase}_{name}", ota, " ".join(ota_vectors[name].values())))
        held = bench_netlist(header, probed, blocks, f"dc {{{level}*vdd}}")
        held = held.replace("virst irst_source 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)", "virst irst_source 0 0")
        run(os.path.join(folder, f"held_{phase}.sp"), ac_deck(held, pins(values, skip), vector_sets), folder)

        for name in probes:
            loops, own_gain = probe_runs(folder, f"{phase}_{name}", ota_vectors[name])
            if name == "int":
                figures[f"int_{phase}_dc_gain_db"] = 20 * math.log10(own_gain)
            for mode, (frequencies, gains) in loops.items():
                label = f"{name}_{phase}_{mode}"
                crossings = margins(frequencies, gains)
                if not crossings:
                    if (name, phase, mode) not in MAY_BE_OPEN:
                        raise ValueError(f"{label}: the loop never reaches unity gain")
                    figures[f"{label}_peak_db"] = 20 * math.log10(max(abs(g) for g in gains))
                    continue
                margin, frequency = min(crossings)
                figures[f"{label}_pm_deg"] = margin
                figures[f"{label}_unity_mhz"] = frequency / 1e6
                (dm_margins if mode == "dm" else cm_margins)[label] = margin

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    dm, dm_name = least(dm_margins)
    cm, cm_name = least(cm_margins)
    print(f"dm_phase_margin_deg = {dm:.4g}")
    print(f"cm_phase_margin_deg = {cm:.4g}")
    print(f"int_dc_gain_db = {min(figures['int_ph1_dc_gain_db'], figures['int_ph2_dc_gain_db']):.4g}")
    print(f"* least margins: {dm_name}, {cm_name}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
