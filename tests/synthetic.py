"""Ideal commutated integrator, for tests of the frame measurement."""

import numpy as np

from piglux.raw import Plot

TICK = 1.25e-6
VDD = 1.8
CF = 10e-12


def frame_run(frames, cycles=32, swapped=False, step=0.05e-6, vcm=0.9):
    """A transient of ideal frames, each (iled_na, iamb_ua), with the sequencer's timing.

    swapped puts the LED in the other half of each commutation cycle, so the
    LED charge is read in the swap state it was integrated in.
    """
    period = (40 + 8 * cycles) * TICK
    time = np.arange(0, period * len(frames) + 2 * TICK, step)
    rst = np.full_like(time, VDD)
    sample = np.zeros_like(time)
    iled = np.zeros_like(time)
    iamb = np.zeros_like(time)
    differential = np.zeros_like(time)
    held = np.zeros_like(time)
    charge_a = charge_b = 0.0
    hold = 0.0
    for index, now in enumerate(time):
        number = min(int(now // period), len(frames) - 1)
        led_na, amb_ua = frames[number]
        local = now - number * period
        tick = int(local // TICK)
        iled[index], iamb[index] = led_na, amb_ua
        # wake 24 ticks, then cycle 0 starts; reset opens at tick 2 of cycle 0
        cycle, phase = divmod(tick - 24, 8)
        running = tick >= 26 and cycle <= cycles
        in_frame = tick >= 26 and (cycle < cycles or (cycle == cycles and phase <= 7))
        if tick < 26 or not in_frame:
            rst[index] = VDD
            if tick < 26:
                charge_a = charge_b = 0.0
        else:
            rst[index] = 0.0
        led_on = tick >= 24 and (phase < 4) != swapped and cycle <= cycles
        state_s = phase < 4
        current = (led_na * 1e-9 * led_on + amb_ua * 1e-6) if in_frame and running else 0.0
        if state_s:
            charge_a += current * step
            charge_b -= current * step
        else:
            charge_b += current * step
            charge_a -= current * step
        vdiff = (charge_a - charge_b) / CF * (-1 if state_s else 1)
        differential[index] = vdiff
        tracking = tick >= 24 and phase in (5, 6) and cycle in (0, cycles)
        sample[index] = VDD if tracking else 0.0
        if tracking:
            hold = vdiff
        held[index] = hold
    return Plot("Transient Analysis", False, {
        "time": time, "rst": rst, "sample": sample, "sp": vcm + held / 2, "sn": vcm - held / 2,
        "iled_set": iled, "iamb_set": iamb, "isup": np.full_like(time, 14e-6), "vdiff": differential})


def write_raw(plot, path):
    """An ASCII raw file of a real plot, time first."""
    names = ["time"] + [name for name in plot.vectors if name != "time"]
    columns = [plot.vectors[name] for name in names]
    lines = ["Title: synthetic", "Date: test", f"Plotname: {plot.name}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
