#!/usr/bin/env python3
"""Plots of the datasheet, drawn from a sign-off run folder."""
import argparse
import glob
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conversion  # noqa: E402
import model  # noqa: E402

BITS = 16
FULL_SCALE_MT = conversion.FULL_SCALE_MT
FIELD_FOLDER = re.compile(r"^tt_bfield_mt_(-?\d+(?:\.\d+)?)$")
MODEL_FIELDS = np.arange(-20.0, 20.001, 0.5)
TEST_FIELDS = np.arange(-20.0, 20.001, 2.0)
QUARTER_SCALE = 0.25
ERROR_SPAN_PCT = 0.5

# the field in the data must match the folder's name
FIELD_TOLERANCE_MT = 1e-3

NOISE_COLUMNS = ("frequency", "onoise_spectrum")
SETTLING_COLUMNS = ("addp", "addn")
LAYOUT_PICTURE = "adder_layout.png"

FIGURE_INCHES = (6.0, 3.4)
SMALL_INCHES = (4.0, 3.0)
DPI = 90


class PlotError(Exception):
    pass


def channel_points(run_folders):
    """(field, code) of every finished channel run at tt in the run folders, by field."""
    points = []
    for folder in run_folders:
        if not os.path.isdir(folder):
            raise PlotError(f"{folder}: no such run folder")
        runs = sorted(glob.glob(os.path.join(folder, "spec", "channel", "tt_bfield_mt_*")))
        for run in runs:
            match = FIELD_FOLDER.match(os.path.basename(run))
            if not match:
                continue
            field = float(match.group(1))
            data = os.path.join(run, "conversion.dat")
            if not os.path.isfile(data):
                print(f"plots: {run} has no conversion.dat, so the run at {field:g} mT is left out")
                continue
            try:
                result = conversion.conversion(conversion.read_table(data), BITS)
            except conversion.MeasurementError as error:
                raise PlotError(f"{data}: {error}") from None
            if abs(result["field_mt"] - field) > FIELD_TOLERANCE_MT:
                raise PlotError(f"{data}: the field is {result['field_mt']:g} mT, "
                                f"the folder says {field:g} mT")
            points.append((field, result["code"]))
    if not points:
        raise PlotError("no finished channel run at tt in " + ", ".join(run_folders))
    return sorted(points)


def saturated(vvp, field, parameters):
    strobes, _ = model.parse(model.run(vvp, field, model.channel_parameters(parameters)), model.CLOCKS)
    _, decisions = model.live_bits(strobes, model.BITS)
    return np.all(decisions == decisions[0])


def model_transfer(vvp, parameters):
    """Model code over MODEL_FIELDS; a window whose bits are all equal gives no code and is left out."""
    points = []
    for field in MODEL_FIELDS:
        try:
            points.append((field, model.conversion_code(vvp, field, parameters)))
        except model.ModelError:
            if not saturated(vvp, field, parameters):
                raise
    return np.array(points)


def model_test_mode(vvp, parameters):
    """Model code in test mode over TEST_FIELDS."""
    points = []
    for field in TEST_FIELDS:
        output = model.run(vvp, field, model.channel_parameters(parameters), test=True)
        strobes, _ = model.parse(output, model.CLOCKS)
        points.append((field, model.code(strobes)["code"]))
    return np.array(points)


def wrdata_with(folder, columns):
    """The first wrdata file in folder whose header names every column, or None."""
    for path in sorted(glob.glob(os.path.join(folder, "*.dat"))):
        with open(path) as handle:
            header = handle.readline().split()
        if all(name in header for name in columns):
            return path
    return None


def find_input(folder, columns, what, given):
    """Table of the first matching file, or None with the reason printed.

    A folder named on the command line must exist; a default one may be absent.
    """
    if not os.path.isdir(folder):
        if given:
            raise PlotError(f"{folder}: no such {what} run folder")
        print(f"plots: {what} plot skipped, no run folder at {folder}")
        return None
    path = wrdata_with(folder, columns)
    if path is None:
        print(f"plots: {what} plot skipped, {folder} holds no wrdata file with "
              + " and ".join(columns))
        return None
    try:
        return conversion.read_table(path)
    except conversion.MeasurementError as error:
        raise PlotError(str(error)) from None


def parameter_text(parameters):
    if not parameters:
        return "design block parameters and the whole-channel deck's plates"
    return ("the whole-channel deck's plates and "
            + ", ".join(f"{name} {value:g}" for name, value in sorted(parameters.items())))


def title(text, width):
    return "\n".join(textwrap.wrap(text, width))


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_transfer(plt, path, transistors, model_points, label, parameters):
    fields = np.array([point[0] for point in transistors])
    codes = np.array([point[1] for point in transistors])
    figure, (curve, error) = plt.subplots(1, 2, figsize=FIGURE_INCHES)
    line = np.linspace(-20, 20, 3)
    curve.plot(line, line / FULL_SCALE_MT, color="0.7", linewidth=0.8, label="B / 20 mT")
    curve.plot(model_points[:, 0], model_points[:, 1], color="C0", linewidth=1.0, label="model")
    curve.plot(fields, codes, "o", color="C3", markersize=4, label="transistors")
    curve.set_xlabel("B (mT)")
    curve.set_ylabel("code, count plus residue over 16 bits")
    curve.legend(loc="upper left")
    curve.grid(linewidth=0.3)

    model_error = 100 * (model_points[:, 1] - model_points[:, 0] / FULL_SCALE_MT)
    transistor_error = 100 * (codes - fields / FULL_SCALE_MT)
    error.axhline(0, color="0.7", linewidth=0.8)
    error.plot(model_points[:, 0], model_error, color="C0", linewidth=1.0)
    error.plot(fields, transistor_error, "o", color="C3", markersize=4)
    error.set_xlabel("B (mT)")
    error.set_ylabel("error (% of full scale)")
    error.set_xlim(-20.5, 20.5)
    largest = np.max(np.abs(np.concatenate([model_error, transistor_error])))
    largest = max(ERROR_SPAN_PCT, 1.1 * largest)
    error.set_ylim(-largest, largest)
    error.grid(linewidth=0.3)
    figure.suptitle(title(f"Transfer at tt. Transistors: schematic, {label}. "
                          f"Model with {parameter_text(parameters)}.", 100), fontsize=7)
    save(plt, figure, path)


def draw_test_mode(plt, path, points, parameters):
    figure, axes = plt.subplots(figsize=SMALL_INCHES)
    axes.axhline(0, color="0.7", linewidth=0.8)
    axes.plot(points[:, 0], 100 * (points[:, 1] / QUARTER_SCALE - 1), "o-", color="C0",
              markersize=3, linewidth=1.0)
    axes.set_xlabel("outside field B (mT)")
    axes.set_ylabel("test-mode code error\n(% of the quarter-scale code)")
    axes.set_ylim(-3.5, 3.5)
    axes.grid(linewidth=0.3)
    axes.set_title(title(f"Test mode, model, 16 bits, with {parameter_text(parameters)}", 55), fontsize=7)
    save(plt, figure, path)


def draw_noise(plt, path, table, label):
    frequency = table[NOISE_COLUMNS[0]]
    density = np.abs(table[NOISE_COLUMNS[1]])
    figure, axes = plt.subplots(figsize=SMALL_INCHES)
    axes.loglog(frequency, 1e9 * density, color="C0", linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.grid(which="both", linewidth=0.3)
    axes.set_title(title(f"Amplify-phase .noise, schematic, {label} (an estimate, not a periodic "
                         "noise analysis)", 55), fontsize=7)
    save(plt, figure, path)


def draw_settling(plt, path, table, label):
    time = table["time"]
    output = table[SETTLING_COLUMNS[0]] - table[SETTLING_COLUMNS[1]]
    figure, axes = plt.subplots(figsize=SMALL_INCHES)
    axes.plot(1e6 * time, 1e3 * output, color="C0", linewidth=1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("adder output (mV)")
    axes.grid(linewidth=0.3)
    axes.set_title(title(f"Adder settling, {label}", 55), fontsize=7)
    save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders holding spec/channel/tt_bfield_mt_*")
    parser.add_argument("--noise", default=None, help="the noise bench's run folder "
                        "(default: spec/noise/tt of the first run folder)")
    parser.add_argument("--settling", default=None, help="the settling bench's run folder "
                        "(default: spec/settling/tt of the first run folder)")
    parser.add_argument("--label", default=None, help="the run's name in the titles")
    parser.add_argument("--set", type=model.parameter_pair, action="append", default=[],
                        help="model parameter, NAME=VALUE (default: design values)")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "plots"))
    args = parser.parse_args(argv)
    label = args.label or ", ".join(os.path.basename(os.path.normpath(run)) for run in args.runs)
    parameters = dict(args.set)
    noise_folder = args.noise or os.path.join(args.runs[0], "spec", "noise", "tt")
    settling_folder = args.settling or os.path.join(args.runs[0], "spec", "settling", "tt")

    try:
        # inputs first, so that a missing one fails before anything is drawn
        if not os.path.isdir(args.out):
            raise PlotError(f"{args.out}: no such output folder")
        picture = os.path.join(os.path.dirname(os.path.abspath(__file__)), LAYOUT_PICTURE)
        if not os.path.isfile(picture):
            raise PlotError(f"{picture} is missing (make picture)")
        transistors = channel_points(args.runs)
        noise_table = find_input(noise_folder, NOISE_COLUMNS, "noise", args.noise is not None)
        settling_table = find_input(settling_folder, ("time",) + SETTLING_COLUMNS, "settling",
                                    args.settling is not None)

        # model
        vvp = model.compile_model(args.build)
        model_points = model_transfer(vvp, parameters)
        test_points = model_test_mode(vvp, parameters)

        plt = pyplot()
        draw_transfer(plt, os.path.join(args.out, "transfer_curve.png"), transistors, model_points,
                      label, parameters)
        draw_test_mode(plt, os.path.join(args.out, "test_mode.png"), test_points, parameters)
        if noise_table is not None:
            draw_noise(plt, os.path.join(args.out, "noise_spectrum.png"), noise_table, label)
        if settling_table is not None:
            draw_settling(plt, os.path.join(args.out, "adder_settling.png"), settling_table, label)
    except (PlotError, model.ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: the adder's layout is {picture}, unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
