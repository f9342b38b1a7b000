#!/usr/bin/env python3
"""Short transistor runs of single blocks at one corner, giving the channel model its parameters."""
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain_ratio  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# controls move this long after CLK falls, inside PH2; bench signals take 2 ns edges
CONTROL_DELAY = 30e-9
EDGE = 2e-9
CHOP = [1, -1, -1, 1]

# The decks' clock falls at t = 0, so clock k has PH2 from k us and PH1 from k + 0.5 us.
CLOCK = "pulse({vdd} 0 0 1n 1n 499n 1u)"

RUNS = ("amplifiers", "integrator", "comparator", "plate")
PARALLEL = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CharacterisationError(Exception):
    pass


def parse_figures(text):
    """{name: value} of every 'name = number' line; a line of that form with no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacterisationError(f"{line.strip()!r} has no number") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{line.strip()!r} is not finite")
        figures[match.group(1)] = value
    return figures


def need(figures, name):
    if name not in figures:
        raise CharacterisationError(f"no figure {name} in the run")
    return figures[name]


def clocked_pwl(levels, delay, formatter=str):
    """PWL text of a level that is levels[k] from clock k on, moving delay after the clock starts."""
    points = [f"0 {formatter(levels[0])}"]
    for clock in range(1, len(levels)):
        if levels[clock] != levels[clock - 1]:
            edge = clock * 1e-6 + delay
            points += [f"{edge:.9g} {formatter(levels[clock - 1])}",
                       f"{edge + EDGE:.9g} {formatter(levels[clock])}"]
    return "pwl(" + " ".join(points) + ")"


def logic_pwl(states, delay=CONTROL_DELAY):
    return clocked_pwl([bool(state) for state in states], delay,
                       lambda state: "{vdd}" if state else "0")


def volt_pwl(values, delay):
    return clocked_pwl([float(value) for value in values], delay, lambda value: f"{value:.9g}")


def chop_states(clocks):
    return [CHOP[clock % 4] > 0 for clock in range(clocks)]


TRACK_UNIT = """* integrator tracking load, one 1 pF unit per side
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
"""

SUPPLY = """* supply, bias, clock
vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias
vclk clk_source 0 {clock}
rclk clk_source clk 50
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen
"""


# Adder and subtractor
# Both amplifiers sample the same two plate inputs, each side behind the plate's 2 kOhm and
# 0.5 pF. After eight clocks for the common mode and the bias to settle, which they need at
# 125 C, the inputs hold A for four clocks, B for six and A again for five. Each step lands in
# the PH2 before a sample whose chop state is that of the sample before it. The output offset is
# the mean of a whole spinning cycle, because the chop sign sums to zero over it. The settling
# error is the part of a step that the first sample after it misses against the same chop state
# a cycle later. The same memory makes the two samples of a cycle that follow a chop change short
# by twice that fraction, so the gain over whole cycles is divided by one minus the settling
# error to give the gain of a sample that follows no change. The gain is the mean of the A-to-B
# steps on both sides of the B cycle, which takes out most of a drift in time, and no cycle holds
# the first sample after a step.
AMPLIFIER_CLOCKS = 23
PLATE_CM = 0.6
INPUT_A = (421e-6, 253e-6)
INPUT_B = (-421e-6, -253e-6)
STEP_TO_B = 12
STEP_TO_A = 18
CYCLE_A = 8
CYCLE_B = 13
CYCLE_A2 = 19
INPUT_DELAY = 0.25e-6


def amplifier_inputs():
    return [INPUT_B if STEP_TO_B <= clock < STEP_TO_A else INPUT_A for clock in range(AMPLIFIER_CLOCKS)]


def amplifiers_deck(header, netlist, root=ROOT):
    inputs = amplifier_inputs()
    sources = []
    for plate in (0, 1):
        for side, sign in (("p", 1), ("n", -1)):
            levels = [PLATE_CM + sign * pair[plate] / 2 for pair in inputs]
            sources.append(f"vin{plate + 1}{side} s{plate + 1}{side} 0 {volt_pwl(levels, INPUT_DELAY)}")
            sources.append(f"xk{plate + 1}{side} s{plate + 1}{side} in{plate + 1}{side} contact")
            sources.append(f"cw_in{plate + 1}{side} in{plate + 1}{side} 0 30f")
    measures = []
    for clock in range(CYCLE_A, AMPLIFIER_CLOCKS):
        measures += gain_ratio.sample_lines(clock)
    source_lines = "\n".join(sources)
    body = "\n".join(measures)
    return f"""characterisation: adder and subtractor on stepped plate inputs
.include {header}
.include {netlist}
.include {root}/circuits/adder.spice
.include {root}/circuits/subtractor.spice
.options vntol=1e-9 abstol=1e-14

{TRACK_UNIT}
* plate sense contact, 2 kOhm and 0.5 pF
.subckt contact SOURCE OUT
r SOURCE OUT 2k
c OUT 0 0.5p
.ends contact

{SUPPLY.format(clock=CLOCK)}
* chop state through 1 kOhm, as from the controller
vch ch_source 0 {logic_pwl(chop_states(AMPLIFIER_CLOCKS))}
rch ch_source ch 1k
cwch ch 0 20f

* plate inputs
{source_lines}

* amplifiers and their integrator loads
xadd in1p in1n in2p in2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub in1p in1n in2p in2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor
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
tran 0.5n {AMPLIFIER_CLOCKS + 0.6:.4g}u {CYCLE_A:.4g}u 5n
let vhalf = v(vdd)[0]/2
let add_out = v(addp)-v(addn)
let sub_out = v(subp)-v(subn)
{body}
.endc
.end
"""


def cycle_values(figures, name, first):
    values = []
    for clock in range(first, first + 4):
        edge = need(figures, f"edge_{clock}")
        if abs(edge - (clock * 1e-6 + 1.5e-6)) > 50e-9:
            raise CharacterisationError(f"PH2E edge of clock {clock} at {edge:g} s")
        values.append(need(figures, f"{name}_{clock}"))
    return values


def amplifier_parameters(figures):
    """Gain, output offset in mV and settling error of the adder (add) and subtractor (sub)."""
    result = {}
    for name, prefix, combine in (("add", "adder", lambda pair: pair[0] + pair[1]),
                                  ("sub", "sub", lambda pair: pair[0] - pair[1])):
        step = combine(INPUT_A) - combine(INPUT_B)
        cycles = {first: cycle_values(figures, name, first) for first in (CYCLE_A, CYCLE_B, CYCLE_A2)}
        demodulated = {first: sum(CHOP[(first + k) % 4] * value for k, value in enumerate(values)) / 4
                       for first, values in cycles.items()}
        before = (demodulated[CYCLE_A] - demodulated[CYCLE_B]) / step
        after = (demodulated[CYCLE_A2] - demodulated[CYCLE_B]) / step
        if before <= 0 or after <= 0:
            raise CharacterisationError(f"{prefix} gain {before:.4g}, {after:.4g} is not positive")
        if abs(after / before - 1) > 1e-3:
            raise CharacterisationError(f"{prefix} gain moves {100 * (after / before - 1):.3f}% between cycles")
        offset = sum(sum(values) / 4 for values in cycles.values()) / 3

        # first sample after each step against the same chop state one cycle on
        to_b = need(figures, f"{name}_{STEP_TO_B}")
        settled_b = need(figures, f"{name}_{STEP_TO_B + 4}")
        last_a = need(figures, f"{name}_{STEP_TO_B - 4}")
        to_a = need(figures, f"{name}_{STEP_TO_A}")
        settled_a = need(figures, f"{name}_{STEP_TO_A + 4}")
        last_b = need(figures, f"{name}_{STEP_TO_A - 4}")
        settle = ((settled_b - to_b) / (settled_b - last_a) + (settled_a - to_a) / (settled_a - last_b)) / 2
        if not -0.1 < settle < 0.5:
            raise CharacterisationError(f"{prefix} settling error {settle:.4g} is not a fraction of a step")
        result[f"{prefix}_gain"] = (before + after) / 2 / (1 - settle)
        result[f"{prefix}_offset_mv"] = 1e3 * offset
        result[f"{prefix}_settle"] = settle
    return result


# Integrator
# The integrator is driven as by the amplifiers, through 100 Ohm from sources that change in PH1,
# and loaded by the comparator. Two clocks of reset are followed by two with zero inputs, because
# at ss_cold an input integrated in the clock in which IRST falls came out 30% large (51.8 mV for
# 40 mV, then 38.6 mV in the next clock). Then three clocks integrate the signal branch alone and
# take the residue to about +120 mV. Two clocks with zero inputs toggle ICH twice and two more
# hold it, then three clocks of the reference branch, crossed, take the residue to about -120 mV,
# where ICH toggles twice and holds twice again. Residues are read in the middle of the PH2 after
# each integration, before the next toggle.
INTEGRATOR_CLOCKS = 18
SIGNAL_V = 40e-3
REFERENCE_V = 20e-3
RESET_CLOCKS = (0, 1)
IDLE_CLOCKS = (2, 3)
SIGNAL_CLOCKS = (4, 5, 6)
TOGGLES = ((7, 8), (14, 15))
HOLDS = ((9, 10), (16, 17))
REFERENCE_CLOCKS = (11, 12, 13)
SOURCE_OHMS = 100
INTEGRATOR_INPUT_DELAY = -0.25e-6
RESIDUE_AT = 1.25e-6

# each integration of a branch must give the same step within this share
STEP_SPREAD = 2e-3


def integrator_schedule():
    signal = [SIGNAL_V if clock in SIGNAL_CLOCKS else 0.0 for clock in range(INTEGRATOR_CLOCKS)]
    reference = [REFERENCE_V if clock in REFERENCE_CLOCKS else 0.0 for clock in range(INTEGRATOR_CLOCKS)]
    toggled = {clock for pair in TOGGLES for clock in pair}
    ich = []
    state = True
    for clock in range(INTEGRATOR_CLOCKS):
        if clock in toggled:
            state = not state
        ich.append(state)
    reset = [clock in RESET_CLOCKS for clock in range(INTEGRATOR_CLOCKS)]
    return signal, reference, ich, reset


def integrator_deck(header, netlist, root=ROOT):
    signal, reference, ich, reset = integrator_schedule()
    high = [True] * INTEGRATOR_CLOCKS
    sources = []
    for name, values in (("sig", signal), ("ref", reference)):
        for side, sign in (("p", 1), ("n", -1)):
            sources.append(f"v{name}{side} {name}{side}_source cm {volt_pwl([sign * v / 2 for v in values], INTEGRATOR_INPUT_DELAY)}")
            sources.append(f"r{name}{side} {name}{side}_source {name}{side} {SOURCE_OHMS}")
            sources.append(f"cw{name}{side} {name}{side} 0 20f")
    controls = []
    for name, states in (("ss", high), ("sr", high), ("d", high), ("db", [not s for s in high]),
                         ("ich", ich), ("irst", reset)):
        controls.append(f"v{name} {name}_source 0 {logic_pwl(states)}")
        controls.append(f"r{name} {name}_source {name} 1k")
        controls.append(f"cw{name} {name} 0 20f")
    measures = []
    for clock in range(INTEGRATOR_CLOCKS):
        at = clock * 1e-6 + RESIDUE_AT
        measures += [f"meas tran residue_{clock} find residue at={at:.9g}",
                     f"echo \"residue_{clock} = $&residue_{clock}\""]
    source_lines = "\n".join(sources)
    control_lines = "\n".join(controls)
    body = "\n".join(measures)
    return f"""characterisation: integrator with a known residue
.include {header}
.include {netlist}
.include {root}/circuits/integrator.spice
.options vntol=1e-9 abstol=1e-14

{SUPPLY.format(clock=CLOCK)}
* amplifier outputs around VCMO, copied by a bench buffer so that the inputs draw nothing from bias
ecm cm 0 vcmo 0 1
{source_lines}

* integrator controls through 1 kOhm, as from the controller; the reference branch is crossed
{control_lines}

* integrator and the comparator that it drives, never strobed
xint sigp sign refp refn intp intn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ss sr d db ich irst
+ vcmi vcmo vbn vbp vdd 0 integrator
vstben stben 0 0
xcmp intp intn ph2 stben irst dcmp dbcmp vdd 0 comparator
cwintp intp 0 20f
cwintn intn 0 20f

.control
set num_threads=1
save intp intn
tran 0.5n {INTEGRATOR_CLOCKS + 0.3:.4g}u 0 5n
let residue = v(intp)-v(intn)
{body}
.endc
.end
"""


def branch_gain(residue, clocks, volts, leak, name):
    """Residue step per volt of input beyond the leak, the same from every clock of the branch."""
    steps = [(residue[clock] - residue[clock - 1] * (1 - leak)) / volts for clock in clocks]
    mean = sum(steps) / len(steps)
    if any(abs(step - mean) > STEP_SPREAD * abs(mean) for step in steps):
        raise CharacterisationError(f"{name} branch steps " + ", ".join(f"{step:.5g}" for step in steps)
                                    + " are not steady")
    return mean


def release_mv(figures):
    """What the idle integrations right after the reset add to the residue, in mV."""
    return 1e3 * need(figures, f"residue_{IDLE_CLOCKS[-1]}")


def integrator_parameters(figures):
    """Effective C_is/C_I, reference-to-signal ratio, leak per clock, loss and charge per ICH change."""
    residue = [need(figures, f"residue_{clock}") for clock in range(INTEGRATOR_CLOCKS)]
    for clock in RESET_CLOCKS:
        if abs(residue[clock]) > 5e-3:
            raise CharacterisationError(f"residue {residue[clock]:.4g} V under reset")
    holds = [residue[b] / residue[a - 1] for a, b in HOLDS]
    hold = sum(holds) / len(holds)
    leak = 1 - math.sqrt(hold)
    signal_gain = branch_gain(residue, SIGNAL_CLOCKS, SIGNAL_V, leak, "signal")
    reference_gain = branch_gain(residue, REFERENCE_CLOCKS, REFERENCE_V, leak, "reference")
    if not 0.5 < signal_gain < 2:
        raise CharacterisationError(f"signal branch gain {signal_gain:.4g}, not near 1")
    ratio = -reference_gain / signal_gain
    if not 2 < ratio < 8:
        raise CharacterisationError(f"reference to signal ratio {ratio:.4g}, not near 4")

    # Over two changes a residue r becomes r (1 - loss)^2 h + K, where h is the two-clock hold
    # factor, so the two residue levels give (1 - loss)^2 h and K, and h comes from the holds.
    starts = [residue[a - 1] for a, _ in TOGGLES]
    ends = [residue[b] for _, b in TOGGLES]
    if starts[0] * starts[1] >= 0:
        raise CharacterisationError("the toggles did not see residues of both signs")
    kept = (ends[0] - ends[1]) / (starts[0] - starts[1])
    if not 0 < kept / hold <= 1.1:
        raise CharacterisationError(f"two changes keep {kept / hold:.4g} of the residue")
    loss = 1 - math.sqrt(kept / hold)
    added = ends[0] - starts[0] * kept
    charge = added / ((1 - leak) * (1 + (1 - loss) * (1 - leak)))
    if not -0.05 < loss < 0.05:
        raise CharacterisationError(f"loss per change {loss:.4g} is not small")
    return {
        "cis_pf": signal_gain,
        "cint_pf": 1.0,
        "int_ratio": ratio,
        "int_leak": leak,
        "int_loss": loss,
        "int_change_mv": 1e3 * charge,
    }


# Comparator
# One strobe a clock sees +-1, +-0.5, +-0.25 and +-0.125 mV in turn, each step made in PH1 through
# 1 kOhm around VCMO. Each decision bounds the offset from one side, and the bounds must agree.
# The sign alternates, so a decision that leans toward the previous one shows up as a conflict.
COMPARATOR_LEVELS = [1e-3, -1e-3, 0.5e-3, -0.5e-3, 0.25e-3, -0.25e-3, 0.125e-3, -0.125e-3]
COMPARATOR_FIRST = 1
INPUT_LEAD = -0.4e-6
DECISION_AT = 0.3e-6


def comparator_deck(header, netlist):
    values = [COMPARATOR_LEVELS[0]] * COMPARATOR_FIRST + COMPARATOR_LEVELS
    clocks = len(values)
    measures = []
    for index in range(len(COMPARATOR_LEVELS)):
        clock = COMPARATOR_FIRST + index
        at = clock * 1e-6 + DECISION_AT
        measures += [f"meas tran decision_{index} find v(d) at={at:.9g}",
                     f"echo \"decision_{index} = $&decision_{index}\""]
    body = "\n".join(measures)
    plus = volt_pwl([v / 2 for v in values], INPUT_LEAD)
    minus = volt_pwl([-v / 2 for v in values], INPUT_LEAD)
    return f"""characterisation: comparator offset from decisions on known inputs
.include {header}
.include {netlist}
* At reltol 1e-4 the voltage tolerance near 1.8 V is as large as the input, and decisions on a
* fraction of a millivolt come out random.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

{SUPPLY.format(clock=CLOCK)}
* inputs around VCMO through 1 kOhm, the integrator's output impedance and more
ecm cm 0 vcmo 0 1
vinp inp_source cm {plus}
vinn inn_source cm {minus}
rinp inp_source inp 1k
rinn inn_source inn 1k
cwinp inp 0 20f
cwinn inn 0 20f

* strobed every PH2
vstben stben_source 0 {{vdd}}
rstben stben_source stben 1k
vrst rst 0 0
xcmp inp inn ph2 stben rst d db vdd 0 comparator
cwd d 0 20f
cwdb db 0 20f

.control
set num_threads=1
save d vdd
tran 0.5n {clocks + 0.5:.4g}u 0 5n
let vhalf = v(vdd)[0]/2
echo "vhalf = $&vhalf"
{body}
.endc
.end
"""


def offset_bounds(levels, decisions):
    """Lowest and highest offset that the decisions allow, where D = 1 means level + offset > 0."""
    lower = -math.inf
    upper = math.inf
    for level, decision in zip(levels, decisions):
        if decision:
            lower = max(lower, -level)
        else:
            upper = min(upper, -level)
    if lower >= upper:
        raise CharacterisationError("the decisions contradict each other")
    if math.isinf(lower) or math.isinf(upper):
        raise CharacterisationError("the offset lies beyond the largest input")
    return lower, upper


def comparator_parameters(figures):
    half = need(figures, "vhalf")
    decisions = [need(figures, f"decision_{k}") > half for k in range(len(COMPARATOR_LEVELS))]
    lower, upper = offset_bounds(COMPARATOR_LEVELS, decisions)
    return {"comp_offset_mv": 1e3 * (lower + upper) / 2}


# Plate current
# One plate source drives a bench plate through a spin matrix that steps through its four phases,
# with 0 V in series as the meter, and the current is averaged over the last spinning cycle.
PLATE_CLOCKS = 6
SPIN_ORDER = ["s0", "s90", "s270", "s180"]


def plate_deck(header, netlist, root=ROOT):
    controls = []
    for index, name in enumerate(SPIN_ORDER):
        states = [clock % 4 == index for clock in range(PLATE_CLOCKS)]
        controls.append(f"v{name} {name}_source 0 {logic_pwl(states)}")
        controls.append(f"r{name} {name}_source {name} 1k")
        controls.append(f"cw{name} {name} 0 20f")
    control_lines = "\n".join(controls)
    start = (PLATE_CLOCKS - 4) * 1e-6
    stop = PLATE_CLOCKS * 1e-6
    return f"""characterisation: plate current from one plate source through its spin matrix
.include {header}
.include {netlist}
.include {root}/benches/hall_plate.spice

vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias

* spin controls through 1 kOhm, as from the controller
{control_lines}

xsource vdd vbp vbpc source_out plate_source
vmeter source_out isrc 0
vfield bfield 0 0
xplate pa pb pc pd bfield hall_plate sens=1 offset_mt=10
xspin pa pb pc pd isrc vp vn s0 s90 s180 s270 vdd 0 spin_matrix
* the adder and subtractor inputs on each sense node
cvp vp 0 48p
cvn vn 0 48p

.control
set num_threads=1
save i(vmeter)
tran 2n {stop:.4g} 0 10n
meas tran plate_current avg i(vmeter) from={start:.4g} to={stop:.4g}
echo "plate_current = $&plate_current"
.endc
.end
"""


def plate_parameters(figures):
    current = need(figures, "plate_current")
    microamps = 1e6 * current
    if not 150 < microamps < 350:
        raise CharacterisationError(f"plate current {microamps:.4g} uA, not near 250")
    return {"plate1_ua": microamps, "plate2_ua": microamps}


DECKS = {
    "amplifiers": (amplifiers_deck, amplifier_parameters),
    "integrator": (integrator_deck, integrator_parameters),
    "comparator": (lambda header, netlist, root=ROOT: comparator_deck(header, netlist), comparator_parameters),
    "plate": (plate_deck, plate_parameters),
}


def header_at_temperature(text, temperature):
    """The corner header with its one .temp line set to temperature."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if re.match(r"^\.temp\s+\S+\s*$", line, re.IGNORECASE)]
    if len(hits) != 1:
        raise CharacterisationError(f"{len(hits)} .temp lines in the header")
    lines[hits[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def start(path, text, folder):
    """Starts ngspice on a deck, writing its log beside it."""
    with open(path, "w") as handle:
        handle.write(text)
    with open(path[:-3] + ".log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, path):
    process.wait()
    with open(path[:-3] + ".log") as handle:
        log = handle.read()
    if process.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise CharacterisationError(f"ngspice failed on {path}")
    if re.search(r"meas\w*.*failed|failed.*meas", log, re.IGNORECASE):
        raise CharacterisationError(f"a measurement of {path} found no event")
    return log


def characterise(header, netlist, folder, runs=RUNS, root=ROOT, log=print):
    """Runs the block decks, at most PARALLEL at once, and returns the model's parameters."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    pending = list(runs)
    running = []
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < PARALLEL:
                name = pending.pop(0)
                path = os.path.join(folder, f"{name}.sp")
                running.append((name, path, start(path, DECKS[name][0](header, netlist, root), folder)))
            ended = [entry for entry in running if entry[2].poll() is not None]
            if not ended:
                time.sleep(0.2)
                continue
            for entry in ended:
                running.remove(entry)
                logs[entry[0]] = finish(entry[2], entry[1])
    finally:
        for _, _, process in running:
            if process.poll() is None:
                process.kill()
                process.wait()
    parameters = {}
    for name in runs:
        figures = parse_figures(logs[name])
        found = DECKS[name][1](figures)
        log(f"* {name}: " + ", ".join(f"{key} {value:.6g}" for key, value in found.items()))
        if name == "integrator":
            log(f"* integrator: the two idle integrations after the reset add {release_mv(figures):.4g} mV")
        parameters.update(found)
    return parameters


def characterise_at(header, netlist, folder, temperature, runs=RUNS, root=ROOT, log=print):
    """The same runs with the corner's header moved to another temperature."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(header) as handle:
        text = header_at_temperature(handle.read(), temperature)
    moved = os.path.join(folder, "header.spice")
    with open(moved, "w") as handle:
        handle.write(text)
    return characterise(moved, netlist, folder, runs, root, log)


def main(argv=None):
    """Runs named decks (all by default) on HEADER NETLIST FOLDER, or on the SIGNOFF_ variables."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 3:
        header, netlist, folder = argv[:3]
        runs = argv[3:] or list(RUNS)
    else:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as error:
            print(f"characterise: no HEADER NETLIST FOLDER and no {error.args[0]}", file=sys.stderr)
            return 2
        runs = list(RUNS)
    unknown = [name for name in runs if name not in DECKS]
    if unknown:
        print(f"characterise: no run {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        parameters = characterise(header, netlist, folder, runs)
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
