#!/usr/bin/env python3
"""Whole-channel conversion on transistors, with the model of the channel run beside it."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conversion  # noqa: E402
import model  # noqa: E402

DECK = "benches/channel.sp"
HARNESS = "benches/channel_harness.spice"
BITS = 16

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class ChannelError(Exception):
    pass


def listed_cells(netlist_text):
    return {name.lower() for name in SUBCIRCUIT.findall(netlist_text)}


def harness(root, cells):
    """The harness with the listed cells left to the netlist and every other path made absolute."""
    with open(os.path.join(root, HARNESS)) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if os.path.splitext(os.path.basename(path))[0].lower() in cells:
                continue
            line = f".include {os.path.join(root, path)}"
        result.append(line.replace("$ROOT", root))
    return "\n".join(result)


def deck(root, header, netlist, field_mt):
    """benches/channel.sp with the corner's header and cells, the harness inlined and the field set."""
    with open(netlist) as handle:
        cells = listed_cells(handle.read())
    with open(os.path.join(root, DECK)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ChannelError(f"{DECK} is empty")
    body = []
    inlined = False
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1) == HARNESS:
            body.append(harness(root, cells))
            inlined = True
        else:
            body.append(line)
    if not inlined:
        raise ChannelError(f"{DECK} does not include {HARNESS}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".param bfield_mt={field_mt:g}"] + body) + "\n"


def simulate(folder, text):
    path = os.path.join(folder, "channel.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "channel.log"), "w") as log:
        process = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "channel.log")) as log:
        text = log.read()
    if process.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise ChannelError("ngspice failed on channel.sp, see channel.log")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    field_mt = float(os.environ["SIGNOFF_BFIELD_MT"])
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    root = os.getcwd()

    simulate(folder, deck(root, header, netlist, field_mt))
    values, result, passed = conversion.report(os.path.join(folder, "conversion.dat"), "channel", BITS,
                                               check_count=True)
    if values is None:
        return 1

    # The gain drift needs the blocks characterised again at -40 C and 125 C, which the typical
    # corner alone pays for; at the other corners only the plates move with temperature, and
    # the log says so.
    drift_blocks = os.environ.get("SIGNOFF_CORNER") == "tt"
    figures = model.channel_figures(header, netlist, os.path.join(folder, "model"), field_mt,
                                    result["code"], temp_c=temp_c, drift_blocks=drift_blocks)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, OSError, ChannelError, model.ModelError) as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
