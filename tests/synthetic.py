"""Synthetic channel records with a known answer, written as ngspice ascii rawfiles."""

import numpy as np
from scipy.integrate import quad

PERIOD = 1 / 3.2e6
FRAME = 32 * PERIOD


def phases(time, start):
    """AZ high over frame ticks 1 to 16 and SH high over ticks 26 to 32, as the sequencer drives them."""
    tick = np.floor(np.round((time - start) / PERIOD, 6)) % 32
    running = time >= start
    az = np.where(running & (tick >= 1) & (tick < 16), 3.3, 0.0)
    sh = np.where(running & (tick >= 26), 3.3, 0.0)
    return az, sh


def record(
    current_of_time,
    frames=12,
    start=8 * PERIOD,
    gain=-0.76e6,
    offset=2.1,
    extra_pin_charge=None,
    output_shift=None,
    points_per_tick=8,
):
    """Time, phases, replica and pin currents, and a held output that is exact for the pin charge."""
    time = np.arange(0, start + frames * FRAME + 40 * PERIOD, PERIOD / points_per_tick)
    # edges a picosecond wide, so that every crossing is sharp
    time = np.unique(np.concatenate((time, time[1:] - 1e-12)))
    az, sh = phases(time, start)
    current = current_of_time(time)
    pin_current = current.copy()
    vout = np.full_like(time, offset)

    window_charges = []
    for frame in range(frames):
        s1 = start + frame * FRAME + 16 * PERIOD
        s2 = start + (frame + 1) * FRAME
        inside = (time >= s1) & (time <= s2)
        charge = quad(current_of_time, s1, s2, epsabs=1e-22)[0]
        if extra_pin_charge and frame in extra_pin_charge:
            charge += extra_pin_charge[frame]
            # the extra charge arrives at the WE pin in the middle of the window
            middle = inside & (time > s1 + 2e-6) & (time < s1 + 3e-6)
            pin_current[middle] += extra_pin_charge[frame] / 1e-6
        window_charges.append(charge)
        held = offset + gain * charge / (s2 - s1)
        if output_shift and frame in output_shift:
            held += gain * output_shift[frame]
        hold = (time >= s2) & (time < s2 + 26 * PERIOD)
        vout[hold] = held
    # the replica follower's level wanders with temperature, and VOUT moves with it
    vout_ref = 1.9 + 0.05 * np.sin(2 * np.pi * time / (7 * FRAME))
    return {
        "time": time,
        "v(xdut.xreadout.az)": az,
        "v(xdut.xreadout.sh)": sh,
        "v(vout)": vout + vout_ref,
        "v(vout_ref)": vout_ref,
        "i(v.xreplica.vreplica)": current,
        "i(vwe_sense)": pin_current,
        "v(valid)": np.where(time > start - PERIOD, 1.2, 0.0),
    }


def levels(currents, frames_each=4, start=8 * PERIOD, corner_tick=4):
    """A cell current held at each of the given levels for frames_each frames, as a staircase command gives.

    Each change comes corner_tick ticks into a frame, in the gap between S2 and the next S1,
    and the current is zero before the first level and after the last. Returns the current
    as a function of time and the times of the changes.
    """
    corners = [start + (index * frames_each) * FRAME + corner_tick * PERIOD for index in range(len(currents) + 1)]
    values = [0.0, *currents, 0.0]

    def current_of_time(time):
        return np.asarray(values, dtype=float)[np.searchsorted(corners, time, side="right")]

    return current_of_time, corners


def command(time, current_of_time, corners, cdl=1e-9, level=1.25):
    """The command voltage whose slope drives the given current into cdl: its corners are the level changes."""
    points = np.concatenate(([0.0], corners, [time[-1]]))
    slopes = current_of_time(0.5 * (points[:-1] + points[1:])) / cdl
    values = level + np.concatenate(([0.0], np.cumsum(slopes * np.diff(points))))
    return np.interp(time, points, values)


def write(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = [
        "Title: synthetic record",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([vectors[name] for name in names])
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path
