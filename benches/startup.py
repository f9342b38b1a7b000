#!/usr/bin/env python3
"""Bias start-up figures from the supply ramps of benches/startup.sp."""
import argparse
import os
import sys

import numpy as np

from conversion import MeasurementError, column, read_table

# window after each ramp, and the part of it that gives the final value
WINDOW = 10e-6
FINAL = 1e-6
BAND = 0.01

# a started bias gives about 250 uA per plate
STARTED_A = 125e-6
COIL_REACHED_V = 0.05
COIL_DELAY = 2e-6


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points from {start:g} to {stop:g} s")
    span = time[inside][-1] - time[inside][0]
    return np.trapezoid(values[inside], time[inside]) / span


def settling(time, current, ramp_end):
    """Final plate current, the settling time after ramp_end in seconds, and whether the current
    settled inside the window at all."""
    stop = time[-1]
    if stop < ramp_end + WINDOW * 0.999:
        raise MeasurementError(f"the run ends {stop - ramp_end:g} s after the ramp, {WINDOW:g} s needed")
    final = mean_over(time, current, stop - FINAL, stop)
    if final < STARTED_A:
        raise MeasurementError(f"plate current is {final:g} A at the end, the bias did not start")

    # The current starts at zero, so a run with no sample outside the band measured nothing.
    outside = np.abs(current - final) > BAND * final
    if not np.any(outside):
        raise MeasurementError("no sample outside the 1% band, settling not measured")
    last = time[outside][-1]

    # Outside the band inside the final window means the current never settled, so the figure is
    # the whole window, a lower bound.
    if last >= stop - FINAL:
        return final, stop - ramp_end, False
    return final, max(last - ramp_end, 0.0), True


def coil_margin(time, vdd, icoil, ramp_end):
    """Least VDD - V(ICOIL) from the end of the ramp, once the coil current has reached the
    bridges."""
    after = time >= ramp_end
    if np.max(icoil[time >= ramp_end + COIL_DELAY], initial=-np.inf) < COIL_REACHED_V:
        raise MeasurementError("the coil current did not reach the bridges")
    return float(np.min(vdd[after] - icoil[after]))


def report(folder, ramps, out=None):
    out = out or sys.stdout
    margins = []
    for ramp in ramps:
        table = read_table(os.path.join(folder, f"startup_ramp_{ramp}"))
        time = table["time"]
        ramp_end = float(ramp) * 1e-6
        final, settle, settled = settling(time, column(table, "i(VPLATE1)"), ramp_end)
        margins.append(coil_margin(time, column(table, "v(VDD)"), column(table, "v(ICOIL)"), ramp_end))
        state = "settled" if settled else "not settled in the window"
        print(f"startup: {ramp} us ramp, plate current {final * 1e6:.1f} uA, {state}", file=out)
        print(f"settle_us = {settle * 1e6:.4g}", file=out)
    print(f"icoil_margin_v = {min(margins):.4g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramps", required=True,
                        help="supply ramps in us, comma-separated, as in the deck's foreach")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    ramps = [ramp.strip() for ramp in args.ramps.split(",") if ramp.strip()]
    try:
        if not ramps:
            raise MeasurementError("no ramps given")
        for ramp in ramps:
            float(ramp)
        report(args.dir, ramps)
    except (MeasurementError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
