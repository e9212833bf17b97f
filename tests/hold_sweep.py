import math

from anpitch.benches import hold


def sweep_text(sweep, current):
    """A sweep as ngspice's wrdata writes it, current(A) in ngspice's sign (negative when the cell sinks)."""
    direction = math.copysign(1, sweep.stop - sweep.start)
    text = "".join(f" {name:<19}" for name in hold.COLUMNS) + "\n"
    for index in range(sweep.points):
        volts = round(sweep.start + direction * index * hold.STEP, 6)
        text += "".join(f"{value: .12e} " for value in (volts, volts, current(volts))) + "\n"
    return text
