#!/usr/bin/env python3
"""Count plus integrator residue of a whole-channel run, read from the deck's wrdata file."""

import argparse
import os
import sys

import numpy as np

FULL_SCALE_MT = 20.0

# vector names as wrdata writes them
COLUMNS = {
    "vdd": "vdd",
    "supply_current": "vsupply#branch",
    "ph2": "xdut.ph2",
    "stben": "xdut.stben",
    "irst": "xdut.irst",
    "decision": "xdut.d",
    "intp": "xdut.intp",
    "intn": "xdut.intn",
    "field": "bext",
    "done": "done",
    "rst_n": "rst_n",
    "ph1": "xdut.ph1",
    "ph2_early": "xdut.ph2e",
    "armed": "xdut.xcmp.armed",
    "window_closed": "xdut.xcmp.closed",
    "bitstream": "bs",
}
COUNT_COLUMNS = [f"count{bit}" for bit in range(13, -1, -1)]

# controls at the blocks' pins, by the phase that uses them; each must change only while that
# phase and its early copy are both low
PHASE_COLUMNS = {"ph1": ("xdut.ph1", "xdut.ph1e"), "ph2": ("xdut.ph2", "xdut.ph2e")}
CONTROLS = {
    "ph1": ["xdut.s0", "xdut.s90", "xdut.s180", "xdut.s270", "xdut.ch", "xdut.ss", "xdut.sr",
            "xdut.ich", "xdut.pol", "xdut.byp", "xdut.d"],
    "ph2": ["xdut.stben", "xdut.irst"],
}
EDGE_MARGIN_MIN_NS = 5.0

# The integrator latches these in the last few ns of phase 2 (phase 2 high, its early copy low),
# so they must also keep clear of that window.
LATCH_CONTROLS = ["xdut.ss", "xdut.sr", "xdut.d", "xdut.ich"]

# The comparator's SR latch listens only at the start of phase 2. A decision edge must follow the
# rise of a phase 2 that strobed or reset the comparator by at most this much, and a decision
# against a residue larger than the limit is wrong whatever the comparator's offset.
DECISION_DEADLINE_S = 50e-9
WRONG_DECISION_RESIDUE_V = 50e-3

# the controller's copy of d is read this long after the rise of phase 1 that captures it
CAPTURE_AFTER_S = 50e-9

# sampling instants around a strobe: the residue just before it, and the decision in the first
# integration of the bit it feeds, after the controller has captured it at the rising edge of phase 1
RESIDUE_BEFORE_S = 1e-9
DECISION_AFTER_S = 700e-9


class MeasurementError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time goes back")
    # At a breakpoint ngspice can take two points closer together than wrdata's digits, which
    # then print the same time. The later one is the state after the event, so it is kept.
    data = data[np.append(steps > 0, True)]
    # wrdata repeats the time scale where it writes it as a vector too
    table = {}
    for index, name in enumerate(header):
        if name in table:
            if name != "time":
                raise MeasurementError(f"{path}: column {name} twice")
            continue
        table[name] = data[:, index]
    return table


def column(table, name):
    if name not in table:
        raise MeasurementError(f"column {name} missing")
    return table[name]


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upward, interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def crossings(time, signal, threshold):
    return np.sort(np.concatenate([rising_edges(time, signal, threshold),
                                   falling_edges(time, signal, threshold)]))


def phase_intervals(time, signals, threshold):
    """(start, end) of every interval in which any of the phase signals is high."""
    high = np.zeros(time.size, dtype=float)
    for signal in signals:
        high = np.maximum(high, (signal > threshold).astype(float))
    starts = rising_edges(time, high, 0.5)
    ends = falling_edges(time, high, 0.5)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError("a phase never pulses")
    if ends[0] < starts[0]:
        starts = np.concatenate([[time[0]], starts])
    if starts[-1] > ends[-1]:
        ends = np.concatenate([ends, [time[-1]]])
    return starts, ends


def latch_window_intervals(table, threshold):
    """Intervals in which the integrator latches its controls, from the fall of phase 2's early
    copy to the fall of phase 2. Taken from the two falling edges, so that the two phases rising
    a few ps apart make no window at the start of phase 2."""
    time = table["time"]
    starts = falling_edges(time, column(table, COLUMNS["ph2_early"]), threshold)
    ends = falling_edges(time, column(table, COLUMNS["ph2"]), threshold)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError("phase 2 or its early copy never falls")
    windows = []
    for start in starts:
        after = ends[ends >= start]
        if after.size:
            windows.append((start, after[0]))
    if not windows:
        raise MeasurementError("phase 2 never falls after its early copy")
    return np.array([w[0] for w in windows]), np.array([w[1] for w in windows])


def edge_margins(edges, starts, ends):
    """Distance of each edge to the nearest phase boundary, negative inside a high interval."""
    margins = []
    for edge in edges:
        inside = (starts <= edge) & (edge <= ends)
        if np.any(inside):
            index = np.nonzero(inside)[0][0]
            margins.append(-min(edge - starts[index], ends[index] - edge))
            continue
        before = ends[ends < edge]
        after = starts[starts > edge]
        distances = []
        if before.size:
            distances.append(edge - before[-1])
        if after.size:
            distances.append(after[0] - edge)
        margins.append(min(distances))
    return np.array(margins)


def reset_release(table):
    """Half the supply and the time of the first reset release."""
    half = 0.5 * float(np.median(column(table, COLUMNS["vdd"])))
    released = rising_edges(table["time"], column(table, COLUMNS["rst_n"]), half)
    if released.size == 0:
        raise MeasurementError("reset is never released")
    return half, released[0]


def control_margins(table):
    """Least margin in ns of each control's edges after reset release, by control name.

    Controls are measured against the phase that uses them, and the integrator's controls also
    against its latch window, under the name NAME/latch.
    """
    time = table["time"]
    half, release = reset_release(table)
    windows = {phase: phase_intervals(time, [column(table, name) for name in PHASE_COLUMNS[phase]], half)
               for phase in CONTROLS}
    windows["latch"] = latch_window_intervals(table, half)
    checks = [(name, phase, name) for phase, controls in CONTROLS.items() for name in controls]
    checks += [(name, "latch", f"{name}/latch") for name in LATCH_CONTROLS]
    result = {}
    for name, window, key in checks:
        edges = crossings(time, column(table, name), half)
        edges = edges[edges > release]
        if edges.size == 0:
            continue
        result[key] = float(edge_margins(edges, *windows[window]).min() * 1e9)
    if not result:
        raise MeasurementError("no control moves after reset release")
    return result


def decision_checks(table):
    """Counts of the comparator's decision faults after reset release.

    A strobe fires at a rise of phase 2 with the strobe enabled and the integrator not shorted.
    For each, the decision held when the integrator's latch window closes must equal the
    controller's capture, must have resolved before the comparator's own window closed, and must
    agree in sign with a residue of more than WRONG_DECISION_RESIDUE_V. Every decision edge must
    follow a phase 2 that strobed or reset the comparator by at most DECISION_DEADLINE_S.
    """
    time = table["time"]
    half, release = reset_release(table)
    decision = column(table, COLUMNS["decision"])
    stben = column(table, COLUMNS["stben"])
    irst = column(table, COLUMNS["irst"])
    ph2 = column(table, COLUMNS["ph2"])
    rises = rising_edges(time, ph2, half)
    falls = falling_edges(time, ph2, half)
    closes = rising_edges(time, column(table, COLUMNS["window_closed"]), half)
    captures = rising_edges(time, column(table, COLUMNS["ph1"]), half)
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasurementError("phase 2 never rises after reset release")

    enabled = sample(time, stben, rises - RESIDUE_BEFORE_S) > half
    resetting = sample(time, irst, rises + 0.5 * DECISION_DEADLINE_S) > half
    result = {"strobes": 0, "unresolved": 0, "late_edges": 0, "capture_mismatches": 0,
              "wrong_decisions": 0}
    differential = column(table, COLUMNS["intp"]) - column(table, COLUMNS["intn"])
    bitstream = column(table, COLUMNS["bitstream"])
    armed = column(table, COLUMNS["armed"])
    for rise, strobe in zip(rises, enabled):
        close = closes[closes > rise]
        fall = falls[falls > rise]
        capture = captures[captures > rise]
        if close.size == 0 or fall.size == 0 or capture.size == 0:
            break
        if not strobe or sample(time, irst, close[0]) > half:
            continue
        result["strobes"] += 1
        if sample(time, armed, close[0] - 0.5e-9) > half:
            result["unresolved"] += 1
        held = sample(time, decision, fall[0] - 0.5e-9) > half
        if (sample(time, bitstream, capture[0] + CAPTURE_AFTER_S) > half) != held:
            result["capture_mismatches"] += 1
        residue = sample(time, differential, rise - RESIDUE_BEFORE_S)
        if abs(residue) > WRONG_DECISION_RESIDUE_V and held != (residue > 0):
            result["wrong_decisions"] += 1
    if result["strobes"] == 0:
        raise MeasurementError("the comparator is never strobed")

    allowed = rises[enabled | resetting]
    for edge in crossings(time, decision, half):
        if edge <= release:
            continue
        before = allowed[allowed <= edge]
        if before.size == 0 or edge - before[-1] > DECISION_DEADLINE_S:
            result["late_edges"] += 1
    return result


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def strobes(table):
    """Rising edges of phase 2 at which the comparator was strobed."""
    time = table["time"]
    half = 0.5 * float(np.median(column(table, COLUMNS["vdd"])))
    edges = rising_edges(time, column(table, COLUMNS["ph2"]), half)
    if edges.size == 0:
        raise MeasurementError("phase 2 never rises")
    enabled = sample(time, column(table, COLUMNS["stben"]), edges - RESIDUE_BEFORE_S) > half
    return edges[enabled], half


def bit_estimate(residues, decisions):
    """Code from decisions (0 or 1) and the integrator at the strobes that bound them.

    Over a bit the integrator moves by S - (2 d - 1) R, so the DAC step R and the signal S come
    from the mean moves of the bits with each decision, and the code S / R from count plus residue.
    """
    residues = np.asarray(residues, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if residues.size != decisions.size + 1:
        raise MeasurementError("need one more residue than decisions")
    moves = np.diff(residues)
    ones = moves[decisions == 1]
    zeros = moves[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("the DAC step needs bits of both decisions")
    step = 0.5 * (zeros.mean() - ones.mean())
    if step <= 0:
        raise MeasurementError(f"DAC step {step:.3e} V is not positive: the loop polarity is wrong")
    signs = 2 * decisions - 1
    code = (signs.sum() + (residues[-1] - residues[0]) / step) / decisions.size
    return code, step


def conversion(table, bits):
    """Code of the first window of live bits, with its count, DAC step, power and field."""
    time = table["time"]
    edges, half = strobes(table)
    irst = sample(time, column(table, COLUMNS["irst"]), edges + DECISION_AFTER_S) > half
    live = np.nonzero(~irst)[0]
    if live.size == 0:
        raise MeasurementError("the integrator is never released")
    first = live[0]
    if edges.size < first + bits + 1:
        raise MeasurementError(f"{edges.size - first - 1} live bits run, {bits} needed")
    window = edges[first:first + bits + 1]
    if np.any(irst[first:first + bits]):
        raise MeasurementError("the integrator was shorted inside the window")

    differential = column(table, COLUMNS["intp"]) - column(table, COLUMNS["intn"])
    residues = sample(time, differential, window - RESIDUE_BEFORE_S)
    decisions = (sample(time, column(table, COLUMNS["decision"]), window[:-1] + DECISION_AFTER_S) > half).astype(int)
    code, step = bit_estimate(residues, decisions)

    power = supply_power_mw(table, window[0], window[-1])
    field = float(np.mean(column(table, COLUMNS["field"])))
    return {
        "code": code,
        "count": int(decisions.sum()),
        "dac_step_mv": step * 1e3,
        "power_mw": power,
        "field_mt": field,
        "controller_count": controller_count(table, half),
    }


def supply_power_mw(table, start, stop):
    """Mean power drawn from the supply source between two instants."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few points to average the supply power")
    power = -column(table, COLUMNS["vdd"])[inside] * column(table, COLUMNS["supply_current"])[inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3)


def controller_count(table, half):
    """COUNT held at the end of the run, or None where the window never closed."""
    if not np.any(column(table, COLUMNS["done"]) > half):
        return None
    value = 0
    for name in COUNT_COLUMNS:
        value = 2 * value + int(column(table, name)[-1] > half)
    return value


def figures(mode, result):
    if mode == "channel":
        expected = result["field_mt"] / FULL_SCALE_MT
        return {
            "error_pct": 100.0 * (result["code"] - expected),
            "power_mw": result["power_mw"],
        }
    if mode == "selftest":
        return {"error_pct": 100.0 * (result["code"] / 0.25 - 1.0)}
    if mode == "offset":
        return {"offset_ut": result["code"] * FULL_SCALE_MT * 1e3}
    raise MeasurementError(f"unknown mode {mode}")


DECISION_FAULTS = {
    "unresolved": "decisions unresolved when the comparator's window closed",
    "late_edges": f"decision edges later than {DECISION_DEADLINE_S * 1e9:g} ns after a strobe",
    "capture_mismatches": "decisions held by the integrator that differ from the controller's capture",
    "wrong_decisions": f"decisions against a residue of more than {WRONG_DECISION_RESIDUE_V * 1e3:g} mV",
}


def report(path, mode, bits, check_count=False, out=None, err=None):
    """Prints the figures of one run and every fault found; returns (figures, result, passed).

    figures and result are None where the data could not be measured at all.
    """
    out = out or sys.stdout
    err = err or sys.stderr
    try:
        table = read_table(path)
        result = conversion(table, bits)
        values = figures(mode, result)
        margins = control_margins(table)
        decisions = decision_checks(table)
    except MeasurementError as error:
        print(f"conversion: {error}", file=err)
        return None, None, False
    print(f"* code {result['code']:.5f}, count {result['count']} of {bits}, "
          f"DAC step {result['dac_step_mv']:.3f} mV, field {result['field_mt']:.2f} mT", file=out)
    if check_count and result["controller_count"] != result["count"]:
        print(f"conversion: COUNT reads {result['controller_count']}, the strobes give {result['count']}",
              file=err)
        return None, result, False
    worst = min(margins, key=margins.get)
    print("* least edge margin by control (ns): "
          + ", ".join(f"{name.split('.')[-1]} {value:.1f}" for name, value in margins.items()), file=out)
    print(f"* {decisions['strobes']} strobes checked after reset release", file=out)
    values["edge_margin_ns"] = margins[worst]
    values["unresolved_decisions"] = decisions["unresolved"]
    values["late_decision_edges"] = decisions["late_edges"]
    values["capture_mismatches"] = decisions["capture_mismatches"]
    values["wrong_decisions"] = decisions["wrong_decisions"]
    for name, value in values.items():
        print(f"{name} = {value:.6g}", file=out)
    passed = True
    if margins[worst] < EDGE_MARGIN_MIN_NS:
        print(f"conversion: {worst} changes {margins[worst]:.2f} ns from the phase that uses it, "
              f"under {EDGE_MARGIN_MIN_NS:g} ns", file=err)
        passed = False
    for key, text in DECISION_FAULTS.items():
        if decisions[key]:
            print(f"conversion: {decisions[key]} {text}", file=err)
            passed = False
    return values, result, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["channel", "selftest", "offset"])
    parser.add_argument("--bits", type=int, default=16)
    parser.add_argument("--check-count", action="store_true",
                        help="require the controller's COUNT to equal the count of the same bits")
    parser.add_argument("--data", default=None, help="wrdata file (default: conversion.dat in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversion.dat")
    _, _, passed = report(path, args.mode, args.bits, args.check_count)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
