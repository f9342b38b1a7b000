#!/usr/bin/env python3
"""Controller logic bench and reset test, built with Icarus and run with vvp."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, sources, figure that the run must print
RUNS = [
    ("logic", ["tests/logic/logic_bench.sv", "model/ranzo_model.sv", "rtl/ranzo_ctrl.sv"], "failures"),
    ("reset", ["tests/logic/reset_bench.sv", "rtl/ranzo_ctrl.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the one line 'name = N' in a run's output."""
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the output, one needed")
    return int(values[0])


def build(name, sources, folder):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    image = os.path.join(folder, f"{name}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr.strip()}")
    return image


def run(name, image, folder, wanted):
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"vvp ended with status {result.returncode} on {name}:\n{tail}")
    for line in result.stdout.splitlines():
        if line.startswith("failed:") or line.startswith("FAIL ") or "unknown at" in line:
            print(f"{name}: {line}", file=sys.stderr)
    return figure(result.stdout, wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name, sources, _ in RUNS:
        parser.add_argument(f"--{name}-sources", nargs="+", default=[os.path.join(ROOT, path) for path in sources],
                            help=f"sources of the {name} run (default: the project's)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    os.makedirs(folder, exist_ok=True)

    status = 0
    for name, _, wanted in RUNS:
        try:
            image = build(name, getattr(args, f"{name}_sources"), folder)
            value = run(name, image, folder, wanted)
        except (BenchError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{wanted} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
