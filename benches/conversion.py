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
}
COUNT_COLUMNS = [f"count{bit}" for bit in range(13, -1, -1)]

# controls at the blocks' pins, by the phase that uses them; each must change only while that
# phase and its early copy are both low
PHASE_COLUMNS = {"ph1": ("xdut.ph1", "xdut.ph1e"), "ph2": ("xdut.ph2", "xdut.ph2e")}
CONTROLS = {
    "ph1": ["xdut.s0", "xdut.s90", "xdut.s180", "xdut.s270", "xdut.ch", "xdut.ss", "xdut.sr",
            "xdut.ich", "xdut.irst", "xdut.pol", "xdut.byp", "xdut.d"],
    "ph2": ["xdut.stben"],
}
EDGE_MARGIN_MIN_NS = 5.0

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


def control_margins(table):
    """Least margin in ns of each control's edges after reset release, by control name."""
    time = table["time"]
    half = 0.5 * float(np.median(column(table, COLUMNS["vdd"])))
    released = rising_edges(time, column(table, COLUMNS["rst_n"]), half)
    if released.size == 0:
        raise MeasurementError("reset is never released")
    result = {}
    for phase, controls in CONTROLS.items():
        starts, ends = phase_intervals(time, [column(table, name) for name in PHASE_COLUMNS[phase]], half)
        for name in controls:
            edges = crossings(time, column(table, name), half)
            edges = edges[edges > released[0]]
            if edges.size == 0:
                continue
            result[name] = float(edge_margins(edges, starts, ends).min() * 1e9)
    if not result:
        raise MeasurementError("no control moves after reset release")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["channel", "selftest", "offset"])
    parser.add_argument("--bits", type=int, default=16)
    parser.add_argument("--check-count", action="store_true",
                        help="require the controller's COUNT to equal the count of the same bits")
    parser.add_argument("--data", default=None, help="wrdata file (default: conversion.dat in SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conversion.dat")
    try:
        table = read_table(path)
        result = conversion(table, args.bits)
        values = figures(args.mode, result)
        margins = control_margins(table)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print(f"* code {result['code']:.5f}, count {result['count']} of {args.bits}, "
          f"DAC step {result['dac_step_mv']:.3f} mV, field {result['field_mt']:.2f} mT")
    if args.check_count and result["controller_count"] != result["count"]:
        print(f"conversion: COUNT reads {result['controller_count']}, the strobes give {result['count']}",
              file=sys.stderr)
        return 1
    worst = min(margins, key=margins.get)
    print("* least edge margin by control (ns): "
          + ", ".join(f"{name.split('.')[-1]} {value:.1f}" for name, value in margins.items()))
    values["edge_margin_ns"] = margins[worst]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if margins[worst] < EDGE_MARGIN_MIN_NS:
        print(f"conversion: {worst} changes {margins[worst]:.2f} ns from the phase that uses it, "
              f"under {EDGE_MARGIN_MIN_NS:g} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
