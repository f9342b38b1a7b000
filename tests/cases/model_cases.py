"""Writes the synthetic block logs of the model's tests, each with a known answer."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import characterise as c  # noqa: E402

CASES = HERE + os.sep


# amplifiers: gain 8 (adder) and 7.5 (subtractor), offsets +1 mV and -2 mV, settling 1e-3 and 2e-3
def amplifier_log(add_gain=8.0, sub_gain=7.5, add_offset=1e-3, sub_offset=-2e-3, add_settle=1e-3, sub_settle=2e-3):
    lines = []
    inputs = c.amplifier_inputs()
    state = {"add": 0.0, "sub": 0.0}
    for clock in range(c.AMPLIFIER_CLOCKS):
        chop = c.CHOP[clock % 4]
        values = {}
        for name, gain, offset, settle, combine in (("add", add_gain, add_offset, add_settle, lambda p: p[0] + p[1]),
                                                   ("sub", sub_gain, sub_offset, sub_settle, lambda p: p[0] - p[1])):
            target = chop * combine(inputs[clock])
            state[name] = target - settle * (target - state[name])
            values[name] = gain * state[name] + offset
        if clock >= c.CYCLE_A:
            lines.append(f"edge_{clock} = {clock * 1e-6 + 1.5e-6 + 3e-9:.9g}")
            lines.append(f"add_{clock} = {values['add']:.9g}")
            lines.append(f"sub_{clock} = {values['sub']:.9g}")
    return "\n".join(lines) + "\n"


# integrator: C_is/C_I 0.98, ratio 4.1, leak 1e-4 a clock, loss 2e-3 a change, 0.1 mV a change
def integrator_log(signal_gain=0.98, ratio=4.1, leak=1e-4, loss=2e-3, change=0.1e-3, kicks=None):
    signal, reference, ich, reset = c.integrator_schedule()
    residue = 0.0
    last = ich[0]
    lines = []
    for clock in range(c.INTEGRATOR_CLOCKS):
        if reset[clock]:
            residue = 0.0
        else:
            if ich[clock] != last:
                residue = residue * (1 - loss) + change
            residue = residue * (1 - leak) + signal_gain * signal[clock] - signal_gain * ratio * reference[clock]
            residue += (kicks or {}).get(clock, 0.0)
        last = ich[clock]
        lines.append(f"residue_{clock} = {residue:.12g}")
    return "\n".join(lines) + "\n"


# comparator: D high when the input plus 0.3 mV is positive
def comparator_log(offset, vdd=1.8):
    lines = [f"vhalf = {vdd / 2:g}"]
    for k, level in enumerate(c.COMPARATOR_LEVELS):
        lines.append(f"decision_{k} = {vdd if level + offset > 0 else 1e-7:g}")
    return "\n".join(lines) + "\n"


def write(name, text):
    with open(CASES + name, "w") as handle:
        handle.write(text)


def main():
    write("model_amplifiers.log", amplifier_log())
    write("model_amplifiers_inverted.log", amplifier_log(add_gain=-8.0))
    # 12 mV and -1.4 mV landing in the two idle integrations after the reset, then inside the signal's
    write("model_integrator.log", integrator_log(kicks={2: 12e-3, 3: -1.4e-3}))
    write("model_integrator_unsteady.log", integrator_log(kicks={4: 12e-3, 5: -1.4e-3}))
    write("model_comparator_plus.log", comparator_log(0.3e-3))
    write("model_comparator_minus.log", comparator_log(-0.3e-3))
    write("model_comparator_beyond.log", comparator_log(2e-3))
    write("model_plate.log", "plate_current = 2.4e-04\n")
    write("model_plate_garbled.log", "plate_current = 2.4e-0x4\n")


if __name__ == "__main__":
    main()
