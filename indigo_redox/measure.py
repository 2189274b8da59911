"""Conversion measurements on whole-channel and readout rawfiles.

Each held sample is judged against the charge of the replica cell over its own window
(S1 at the fall of AZ, S2 at the fall of SH), never against the charge at the WE pin.
"""

import argparse
import contextlib
import io
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile, timing

FULL_SCALE = 500e-9
WINDOW = timing.WINDOW_TICKS / timing.CLOCK
HOLD_DELAY = timing.HOLD_TICKS / timing.CLOCK
HOLD_SETTLE = 300e-9
CONVERSION = timing.TICKS["FrameTicks"] / timing.CLOCK


class MeasurementError(ValueError):
    pass


@dataclass
class Conversion:
    s1: float
    s2: float
    vout: float
    charge: float
    pin_charge: float

    @property
    def current(self):
        return self.charge / (self.s2 - self.s1)

    @property
    def pin_current(self):
        return self.pin_charge / (self.s2 - self.s1)


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def integral(time, current, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def find_corners(time, stimulus, minimum_change):
    """Times where the stimulus slope changes by more than minimum_change (V/s)."""
    distinct = np.concatenate(([True], np.diff(time) > 0))
    time = time[distinct]
    stimulus = stimulus[distinct]
    slope = np.diff(stimulus) / np.diff(time)
    change = np.abs(np.diff(slope))
    return time[1:-1][change > minimum_change]


@dataclass
class Drop:
    """A window of the record that gives no judged conversion, and why."""

    s1: float
    kind: str
    reason: str


def windows(time, az, sh, vout, current, pin_current=None, window=WINDOW, hold_delay=HOLD_DELAY):
    """Pair every fall of AZ (S1) with the next fall of SH (S2) and read the held output.

    Returns the conversions and the windows dropped on the way, each with its reason.
    """
    if pin_current is None:
        pin_current = current
    threshold_az = 0.5 * (np.max(az) + np.min(az))
    threshold_sh = 0.5 * (np.max(sh) + np.min(sh))
    starts = crossings(time, az, threshold_az, rising=False)
    stops = crossings(time, sh, threshold_sh, rising=False)
    track = crossings(time, sh, threshold_sh, rising=True)

    conversions, drops = [], []
    for s1 in starts:
        later = stops[stops > s1]
        if later.size == 0:
            drops.append(Drop(float(s1), "record end", "the record ends before S2"))
            continue
        s2 = later[0]
        # an over-range holds SH through the frame, so that window has no S2 and no conversion
        if s2 - s1 > 2 * window:
            drops.append(Drop(float(s1), "over-range", "over-range: SH held through the frame, no S2"))
            continue
        # an over-range inside the window ends it early, and that frame holds no conversion
        if s2 - s1 < 0.95 * window:
            drops.append(Drop(float(s1), "over-range", f"over-range: the window ended early, S2 {(s2 - s1) * 1e6:.3f} us after S1"))
            continue
        if abs((s2 - s1) - window) > 0.05 * window:
            raise MeasurementError(f"window from {s1:.4e} s to {s2:.4e} s is not {window:.3e} s long; phases out of order")
        sample_time = s2 + hold_delay
        if sample_time > time[-1]:
            drops.append(Drop(float(s1), "record end", "the record ends before the held sample"))
            continue
        if np.any((track > s2) & (track < sample_time)):
            raise MeasurementError(f"SH tracks again before the held sample at {sample_time:.4e} s")
        conversions.append(
            Conversion(
                s1=float(s1),
                s2=float(s2),
                vout=float(np.interp(sample_time, time, vout)),
                charge=integral(time, current, s1, s2),
                pin_charge=integral(time, pin_current, s1, s2),
            )
        )
    return conversions, drops


def extract(time, az, sh, vout, current, pin_current=None, window=WINDOW, hold_delay=HOLD_DELAY):
    """The conversions of windows(), which must hold at least one."""
    conversions, _ = windows(time, az, sh, vout, current, pin_current, window, hold_delay)
    if not conversions:
        raise MeasurementError("no complete conversion in the record")
    return conversions


def settling_mask(conversions, corners):
    """True for every conversion whose window holds a stimulus corner, and for the next window after it."""
    mask = np.zeros(len(conversions), dtype=bool)
    starts = np.array([conversion.s1 for conversion in conversions])
    ends = np.array([conversion.s2 for conversion in conversions])
    for corner in corners:
        mask |= (starts < corner) & (ends > corner)
        after = np.flatnonzero(starts > corner)
        if after.size:
            mask[after[0]] = True
    return mask


def fit(currents, vouts):
    """Best-fit line vout = offset + gain * current; returns gain, offset and the residuals in amperes."""
    currents = np.asarray(currents, dtype=float)
    vouts = np.asarray(vouts, dtype=float)
    if currents.size < 3:
        raise MeasurementError("a best-fit line needs three conversions or more")
    if np.ptp(currents) < 0.1 * FULL_SCALE:
        raise MeasurementError("the currents span under 10% of full scale, so no gain can be fitted")
    gain, offset = np.polyfit(currents, vouts, 1)
    residuals = (vouts - offset - gain * currents) / gain
    return gain, offset, residuals


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def percent_fs(current):
    return 100.0 * current / FULL_SCALE


def held_result(data, names=None):
    """The conversion result, VOUT - VOUT_REF."""
    names = names or VECTORS
    return rawfile.column(data, names["vout"]) - rawfile.column(data, names["vout_ref"])


def load(path, az, sh, current, pin_current=None, names=None):
    data = rawfile.read(path)
    time = rawfile.column(data, "time")
    pin = rawfile.column(data, pin_current) if pin_current else None
    return data, time, extract(
        time,
        rawfile.column(data, az),
        rawfile.column(data, sh),
        held_result(data, names),
        rawfile.column(data, current),
        pin,
    )


def report(name, value):
    print(f"{name} = {value:.6g}")


VECTORS = {
    "az": "v(xdut.xreadout.az)",
    "sh": "v(xdut.xreadout.sh)",
    "vout": "v(vout)",
    "vout_ref": "v(vout_ref)",
    "current": "i(v.xreplica.vreplica)",
    "pin_current": "i(vwe_sense)",
    "stimulus": "v(vsrc_source)",
    "valid": "v(valid)",
}


def record_corners(data, time, names):
    """Corners of the command after the first rise of VALID, which is when the record may start."""
    valid = rawfile.column(data, names["valid"])
    rises = crossings(time, valid, 0.5 * np.max(valid), rising=True)
    if rises.size == 0:
        raise MeasurementError("VALID never rises")
    corners = find_corners(time, rawfile.column(data, names["stimulus"]), 1.0)
    corners = corners[corners > rises[0]]
    if corners.size == 0:
        raise MeasurementError("the command has no corner after VALID, so the record has no start")
    return corners


# the plain lines that channel() prints beside its conversion and figure lines
WINDOW_LINES = re.compile(
    r"window at S1 [-+\d.eE]+ us dropped: .+"
    r"|windows: \d+ judged, \d+ dropped.*"
    r"|level \d+ from [-+\d.eE]+ us to [-+\d.eE]+ us, .+"
    r"|judged currents from .+"
)


def levels(corners, end):
    """The stretches of the command between its corners, the last one running to the end of the record."""
    bounds = list(corners) + [end]
    return [(float(bounds[index]), float(bounds[index + 1]), index == len(corners) - 1) for index in range(len(corners))]


def judge_levels(time, current, corners, conversions, settling, drops, span):
    """Print the windows judged and dropped, and fail unless every level is judged over the span.

    Every stretch of the command between two corners is a level of the stimulus when it is
    long enough to hold a settled window: the window a corner falls in and the one after it
    are settling, so 2 conversion periods and a window hold one whatever the phase. The
    stretch after the last corner runs to the end of the record and needs the held sample of
    its window too. A stretch in which an over-range dropped a window is a level whatever
    its length. Each level needs a judged window, and the judged currents must span `span`.
    """
    end = float(time[-1])
    corner_times = np.asarray(corners, dtype=float)
    dropped = list(drops)
    for conversion, flag in zip(conversions, settling):
        if flag:
            corner = corner_times[corner_times < conversion.s2].max()
            dropped.append(Drop(conversion.s1, "settling", f"settling after the command's corner at {corner * 1e6:.3f} us"))
    dropped.sort(key=lambda drop: drop.s1)
    judged = [conversion for conversion, flag in zip(conversions, settling) if not flag]

    for drop in dropped:
        print(f"window at S1 {drop.s1 * 1e6:.3f} us dropped: {drop.reason}")
    kinds = {}
    for drop in dropped:
        kinds[drop.kind] = kinds.get(drop.kind, 0) + 1
    detail = ", ".join(f"{count} {kind}" for kind, count in kinds.items())
    print(f"windows: {len(judged)} judged, {len(dropped)} dropped" + (f" ({detail})" if detail else ""))

    missing = []
    for index, (start, stop, last) in enumerate(levels(corner_times, end)):
        # the median, so that the transition at each corner does not move it
        inside = (time > start) & (time < stop)
        commanded = float(np.median(current[inside])) if inside.any() else float("nan")
        mine = [c for c in judged if start <= 0.5 * (c.s1 + c.s2) < stop]
        lost = [d for d in dropped if start <= d.s1 + 0.5 * WINDOW < stop]
        over = [d for d in lost if d.kind == "over-range"]
        needed = 2 * CONVERSION + WINDOW + (HOLD_DELAY if last else 0)
        where = f"level {index} from {start * 1e6:.3f} us to {stop * 1e6:.3f} us, {commanded * 1e9:+.1f} nA"
        if stop - start < needed and not over and not mine:
            print(f"{where}: {(stop - start) * 1e6:.1f} us, too short to hold a settled window, so none is needed")
            continue
        print(f"{where}: {len(mine)} judged, {len(lost)} dropped")
        if not mine:
            reasons = ", ".join(sorted({drop.kind for drop in lost})) or "no window in it"
            missing.append(f"{where} ({reasons})")
    if missing:
        raise MeasurementError(f"no judged window at {len(missing)} level(s) of the stimulus: " + "; ".join(missing))

    currents = [conversion.current for conversion in judged]
    if not currents:
        raise MeasurementError("no judged window in the record")
    covered = float(np.ptp(currents))
    print(f"judged currents from {min(currents) * 1e9:+.1f} nA to {max(currents) * 1e9:+.1f} nA, a span of {covered * 1e9:.1f} nA against {span * 1e9:.1f} nA needed")
    if covered < span:
        raise MeasurementError(
            f"the judged conversions span {covered * 1e9:.1f} nA, under the {span * 1e9:.1f} nA needed "
            f"({100 * span / (2 * FULL_SCALE):.0f}% of the {2 * FULL_SCALE * 1e9:.0f} nA of full scale)"
        )
    return judged, dropped


# the judged conversions must cover 95% of the +-500 nA span
JUDGED_SPAN = 0.95 * 2 * FULL_SCALE
# the triangle of benches/channel_typ.sp commands +-400 nA, so its judged conversions cover 95% of that
SPANS = {"channel_typ": 0.95 * 800e-9}


def channel(path, supply_current=None, vectors=None, figure="error_pct_fs", span=JUDGED_SPAN):
    """Best-fit error of a record; conversions ending before the first stimulus corner are left out.

    Fails before printing a figure when a level of the stimulus has no judged window, or when
    the judged currents span less than `span`.
    """
    names = dict(VECTORS, **(vectors or {}))
    data = rawfile.read(path)
    time = rawfile.column(data, "time")
    current = rawfile.column(data, names["current"])
    pin = rawfile.column(data, names["pin_current"]) if names["pin_current"] else None
    conversions, drops = windows(
        time, rawfile.column(data, names["az"]), rawfile.column(data, names["sh"]), held_result(data, names), current, pin
    )
    corners = record_corners(data, time, names)
    conversions = [conversion for conversion in conversions if conversion.s2 > corners[0]]
    drops = [drop for drop in drops if drop.s1 + WINDOW > corners[0]]
    if not conversions and not drops:
        raise MeasurementError("no window in the record")
    settling = settling_mask(conversions, corners)
    gated, _ = judge_levels(time, current, corners, conversions, settling, drops, span)
    gain, offset, residuals = fit([c.current for c in gated], [c.vout for c in gated])
    _, _, pin_residuals = fit([c.pin_current for c in gated], [c.vout for c in gated])

    for index, (conversion, flag) in enumerate(zip(conversions, settling)):
        error = (conversion.vout - offset - gain * conversion.current) / gain
        kind = "settling" if flag else "judged"
        print(
            f"conversion {index}: S1 {conversion.s1 * 1e6:.3f} us, {conversion.current * 1e9:+.2f} nA, "
            f"VOUT-VOUT_REF {conversion.vout:.5f} V, error {percent_fs(error):+.3f} %FS, {kind}"
        )
    report("conversions", len(conversions))
    report("gain_mv_per_na", gain * 1e-6)
    report(figure, abs(percent_fs(worst(residuals))))
    report("pin_error_pct_fs", abs(percent_fs(worst(pin_residuals))))
    if settling.any():
        settling_errors = [(c.vout - offset - gain * c.current) / gain for c, flag in zip(conversions, settling) if flag]
        report("settling_error_pct_fs", abs(percent_fs(worst(settling_errors))))
    if supply_current:
        supply = rawfile.column(data, supply_current)
        start, stop = conversions[0].s1, conversions[-1].s2
        inside = (time >= start) & (time <= stop)
        average = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        report("iavdd_ma", abs(average) * 1e3)
    return conversions, settling, residuals


def ripple(path, readout="xdut.xreadout", gates=4, current=VECTORS["current"]):
    """Input-referred shift at 100 nA in each gated ripple segment, against the clean segment before them."""
    data, time, conversions = load(path, f"v({readout}.az)", f"v({readout}.sh)", current)
    corners = record_corners(data, time, VECTORS)
    boundaries = [corners[0]]
    for index in range(gates):
        on = crossings(time, rawfile.column(data, f"v(gate_{index})"), 0.5, rising=True)
        if on.size != 1:
            raise MeasurementError(f"ripple gate {index} must switch on exactly once")
        boundaries.append(float(on[0]))
    if np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("the ripple gates must switch on in order, after the record starts")
    boundaries.append(float(time[-1]))

    settling = settling_mask(conversions, corners)

    def segment(start, stop):
        chosen = [c for c, flag in zip(conversions, settling) if c.s1 > start and c.s2 < stop and not flag]
        # the first conversion after a boundary carries the change itself
        ends = [c.s2 for c in conversions if c.s2 > start]
        if ends:
            chosen = [c for c in chosen if c.s2 != ends[0]]
        if len(chosen) < 1:
            raise MeasurementError(f"no settled conversion between {start:.4e} s and {stop:.4e} s")
        return chosen

    quiet = [c for c in conversions if c.s2 < boundaries[0]][-2:]
    if len(quiet) < 2:
        raise MeasurementError("fewer than two conversions before the 100 nA segment")
    clean = segment(boundaries[0], boundaries[1])

    def mean(selection, attribute):
        return float(np.mean([getattr(c, attribute) for c in selection]))

    gain = (mean(clean, "vout") - mean(quiet, "vout")) / (mean(clean, "current") - mean(quiet, "current"))
    offset = mean(quiet, "vout") - gain * mean(quiet, "current")

    def error(selection):
        return float(np.mean([(c.vout - offset) / gain - c.current for c in selection]))

    shifts = []
    for index in range(gates):
        shift = error(segment(boundaries[index + 1], boundaries[index + 2])) - error(clean)
        report(f"shift_{index}_na", shift * 1e9)
        shifts.append(shift)
    report("current_na", mean(clean, "current") * 1e9)
    report("shift_na", abs(worst(shifts)) * 1e9)
    return shifts


def wake_ups(data, time, starts, readout):
    """VALID rise, first held output and settled output of each wake-up, with conversions paired between PD edges."""
    pd = rawfile.column(data, "v(pd)")
    valid = rawfile.column(data, "v(valid)")
    vout = held_result(data)
    level = 0.5 * np.max(pd)
    releases = crossings(time, pd, level, rising=False)
    asserts = crossings(time, pd, level, rising=True)
    if releases.size != len(starts):
        raise MeasurementError(f"the record needs {len(starts)} PD releases, one at each end of the range")
    az = rawfile.column(data, f"v({readout}.az)")
    sh = rawfile.column(data, f"v({readout}.sh)")
    current = rawfile.column(data, VECTORS["current"])
    threshold = 0.5 * np.max(valid)
    all_rises = crossings(time, valid, threshold, rising=True)
    all_falls = crossings(time, valid, threshold, rising=False)

    wakes = []
    for release, start in zip(releases, starts):
        later = asserts[asserts > release]
        stop = later[0] if later.size else time[-1]
        # PD cuts the last frame short, so conversions are paired within each wake-up alone
        awake = (time >= release) & (time <= stop)
        conversions = extract(time[awake], az[awake], sh[awake], vout[awake], current[awake])
        rises = all_rises[(all_rises > release) & (all_rises < stop)]
        falls = all_falls[(all_falls > release) & (all_falls < stop)]
        if rises.size < 2 or falls.size < 1:
            raise MeasurementError(f"VALID does not rise twice after the release at {release:.4e} s")
        inside = [c for c in conversions if release < c.s1 and c.s2 < stop]
        if not inside:
            raise MeasurementError(f"no conversion after the release at {release:.4e} s")
        # the wait ends at the first VALID high from the start on, the start itself if VALID is high then
        later_rises = rises[rises >= start]
        if np.interp(start, time, valid) > threshold:
            ready = start
        elif later_rises.size:
            ready = later_rises[0]
        else:
            raise MeasurementError(f"VALID never rises after {start:.4e} s")
        wakes.append(
            {
                "release": release,
                "start": start,
                "delay": ready - start,
                "first_rise": rises[0],
                "first": float(np.interp(rises[0] + 100e-9, time, vout)),
                # the settled output is the last one held through a whole VALID interval
                "final": float(np.interp(falls[-1] - 100e-9, time, vout)),
                "current": inside[-1].current,
            }
        )
    if abs(wakes[0]["current"] - wakes[1]["current"]) < FULL_SCALE:
        raise MeasurementError("the two wake-ups must be at opposite ends of the range")
    gain = (wakes[0]["final"] - wakes[1]["final"]) / (wakes[0]["current"] - wakes[1]["current"])
    for wake in wakes:
        wake["error"] = (wake["first"] - wake["final"]) / gain
    return wakes


def wakeup(path, readout="xdut.xreadout"):
    """Time from each PD release to VALID, and the first held output against the settled one."""
    data = rawfile.read(path)
    time = rawfile.column(data, "time")
    pd = rawfile.column(data, "v(pd)")
    releases = crossings(time, pd, 0.5 * np.max(pd), rising=False)
    if releases.size < 2:
        raise MeasurementError("the record needs two PD releases, one at each end of the range")
    wakes = wake_ups(data, time, releases, readout)
    for wake in wakes:
        print(
            f"release at {wake['release'] * 1e6:.3f} us: VALID after {wake['delay'] * 1e6:.3f} us, "
            f"first held output {percent_fs(wake['error']):+.3f} %FS"
        )
    times = [wake["delay"] for wake in wakes]
    errors = [wake["error"] for wake in wakes]
    report("t_valid_us", max(times) * 1e6)
    report("error_pct_fs", abs(percent_fs(worst(errors))))
    return times, errors


def memory(path, readout="xdut.xreadout"):
    """Fit vout = offset + gain * (I + memory * I_previous) over conversions that alternate in sign."""
    data, time, conversions = load(path, f"v({readout}.az)", f"v({readout}.sh)", VECTORS["current"])
    corners = record_corners(data, time, VECTORS)
    for conversion in conversions:
        if np.any((corners > conversion.s1) & (corners < conversion.s2)):
            raise MeasurementError(f"a corner of the command falls inside the window at {conversion.s1:.4e} s")
    pairs = [(previous, present) for previous, present in zip(conversions, conversions[1:]) if present.s2 > corners[0]]
    if len(pairs) < 6:
        raise MeasurementError(f"{len(pairs)} conversions after the record starts, six or more expected")
    present = np.array([pair[1].current for pair in pairs])
    previous = np.array([pair[0].current for pair in pairs])
    vouts = np.array([pair[1].vout for pair in pairs])
    alternations = np.count_nonzero(np.sign(present) * np.sign(previous) < 0)
    if alternations < 4:
        raise MeasurementError(f"the current changes sign {alternations} times from one conversion to the next, four or more expected")
    design = np.column_stack((np.ones_like(present), present, previous))
    (offset, gain, carried), *_ = np.linalg.lstsq(design, vouts, rcond=None)
    residuals = (vouts - design @ np.array([offset, gain, carried])) / gain
    for (_, conversion), error in zip(pairs, residuals):
        print(f"conversion at S1 {conversion.s1 * 1e6:.3f} us: {conversion.current * 1e9:+.2f} nA, VOUT-VOUT_REF {conversion.vout:.5f} V, residual {percent_fs(error):+.3f} %FS")
    report("gain_mv_per_na", gain * 1e-6)
    report("memory_pct", abs(100.0 * carried / gain))
    report("residual_pct_fs", abs(percent_fs(worst(residuals))))
    return carried / gain


def plateaus(time, stimulus, pd):
    """Intervals over which the command holds still with PD low, each opened when it settles.

    A change of the command while PD is asserted reaches the cell at the release, so such a
    plateau opens at the release.
    """
    level = 0.5 * np.max(pd)
    releases = crossings(time, pd, level, rising=False)
    asserts = crossings(time, pd, level, rising=True)
    if releases.size == 0:
        raise MeasurementError("PD is never released")
    distinct = np.concatenate(([True], np.diff(time) > 0))
    time, stimulus, pd = time[distinct], stimulus[distinct], pd[distinct]
    slope = np.diff(stimulus) / np.diff(time)
    moving = np.abs(slope) > 1.0
    settles = time[1:-1][moving[:-1] & ~moving[1:]]
    starts = time[1:-1][~moving[:-1] & moving[1:]]

    def asserted(moment):
        return bool(np.interp(moment, time, pd) > level)

    opens = [t for t in settles if t > releases[0] and not asserted(t)] + list(releases[1:])
    closes = list(starts) + list(asserts) + [time[-1]]
    intervals = []
    for start in sorted(opens):
        stop = min(t for t in closes if t > start)
        intervals.append((float(start), float(stop)))
    return intervals


def step(path, delay=50e-6, readout="xdut.xreadout"):
    """Cell potential and held output from 50 us after each settling of the command.

    The cell potential is averaged over each conversion period, because every reset
    disturbs WE for a few hundred nanoseconds; the largest instantaneous deviation is
    printed beside it. The held output is the one held after the last S2.
    """
    data = rawfile.read(path)
    time = rawfile.column(data, "time")
    pd = rawfile.column(data, "v(pd)")
    vout = held_result(data)
    valid = rawfile.column(data, "v(valid)")
    sh = rawfile.column(data, f"v({readout}.sh)")
    command = rawfile.column(data, "v(vsrc_source)") - rawfile.column(data, "v(vref_source)")
    cell = rawfile.column(data, "v(we)") - rawfile.column(data, "v(re)")
    current = rawfile.column(data, VECTORS["current"])

    intervals = plateaus(time, rawfile.column(data, "v(vsrc_source)"), pd)
    if len(intervals) < 3:
        raise MeasurementError(f"{len(intervals)} settled commands in the record, three or more expected")
    rises = crossings(time, valid, 0.5 * np.max(valid), rising=True)
    samples = crossings(time, sh, 0.5 * (np.max(sh) + np.min(sh)), rising=False)

    def held(moment):
        before = samples[samples < moment - HOLD_SETTLE]
        if before.size == 0:
            raise MeasurementError(f"no S2 before {moment:.4e} s")
        return float(np.interp(before[-1] + HOLD_SETTLE, time, vout))

    def conversion_means(start, stop):
        edges = np.arange(start, stop - CONVERSION + 1e-12, CONVERSION)
        if edges.size == 0:
            raise MeasurementError(f"no whole conversion period between {start:.4e} s and {stop:.4e} s")
        error = cell - command
        return [integral(time, error, edge, edge + CONVERSION) / CONVERSION for edge in edges]

    cell_errors, spikes, finals, judged, currents, valid_delays = [], [], [], [], [], []
    for start, stop in intervals:
        judge = start + delay
        if stop - judge < 2 * CONVERSION:
            raise MeasurementError(f"the command settled at {start:.4e} s holds for under {delay + 2 * CONVERSION:.1e} s")
        cell_errors.append(float(np.max(np.abs(conversion_means(judge, stop)))))
        late = (time >= judge) & (time <= stop)
        spikes.append(float(np.max(np.abs(cell[late] - command[late]))))
        judged.append(held(judge))
        finals.append(held(stop))
        settled = (time >= stop - 10e-6) & (time <= stop)
        currents.append(float(np.mean(current[settled])))
        after = rises[(rises > start) & (rises < stop)]
        valid_delays.append(float(after[0] - start) if after.size else float("nan"))

    currents = np.array(currents)
    finals = np.array(finals)
    if np.ptp(currents) < FULL_SCALE:
        raise MeasurementError("the settled commands must reach both ends of the range")
    gain = (finals[np.argmax(currents)] - finals[np.argmin(currents)]) / np.ptp(currents)
    errors = [(value - final) / gain for value, final in zip(judged, finals)]
    for (start, _), cell_error, spike, error, delay_valid in zip(intervals, cell_errors, spikes, errors, valid_delays):
        print(
            f"settled at {start * 1e6:.3f} us: cell potential within {cell_error * 1e3:.2f} mV "
            f"(instantaneous {spike * 1e3:.1f} mV), held output {percent_fs(error):+.3f} %FS, "
            f"VALID after {delay_valid * 1e6:.2f} us"
        )
    if any(np.isnan(valid_delays)):
        raise MeasurementError("VALID does not rise after every settled command")
    report("cell_error_mv", max(cell_errors) * 1e3)
    report("cell_spike_mv", max(spikes) * 1e3)
    report("output_error_pct_fs", abs(percent_fs(worst(errors))))
    report("t_valid_us", max(valid_delays) * 1e6)
    return cell_errors, errors


def valid_without_supplies(valid, flags, level):
    """Rises of VALID that come while any of the flags (BIAS_OK, AVDD_OK) is low, counting VALID already high at the start."""
    valid_high = valid > level
    ready = np.all([flag > level for flag in flags], axis=0)
    rises = np.flatnonzero(valid_high[1:] & ~valid_high[:-1]) + 1
    count = int(np.count_nonzero(~ready[rises]))
    if valid_high[0] and not ready[0]:
        count += 1
    return count


def wakeup_ramp(path, readout="xdut.xreadout"):
    """Wake-up as AVDD ramps with PD low, timed from AVDD within 1% of its final level, then a PD release."""
    data = rawfile.read(path)
    time = rawfile.column(data, "time")
    avdd = rawfile.column(data, "v(avdd)")
    valid = rawfile.column(data, "v(valid)")
    flags = [rawfile.column(data, name) for name in ("v(xdut.xcontrol.bias_ok)", "v(xdut.xcontrol.avdd_ok)")]
    pd = rawfile.column(data, "v(pd)")
    releases = crossings(time, pd, 0.5 * np.max(pd), rising=False)
    if releases.size != 2:
        raise MeasurementError("the record needs a release before the ramp and one after it")
    reached = crossings(time, avdd, 0.99 * float(avdd[-1]), rising=True)
    reached = reached[reached < releases[1]]
    if reached.size == 0:
        raise MeasurementError("AVDD never reaches its final level before the second release")
    wakes = wake_ups(data, time, [reached[0], releases[1]], readout)
    for name, wake in zip(["AVDD ramp", "PD release"], wakes):
        print(
            f"{name}, start at {wake['start'] * 1e6:.3f} us: VALID first at {wake['first_rise'] * 1e6:.3f} us, "
            f"waited {wake['delay'] * 1e6:.3f} us, first held output {percent_fs(wake['error']):+.3f} %FS"
        )
    first_rise = wakes[0]["first_rise"]
    report("t_valid_us", wakes[0]["delay"] * 1e6)
    report("error_pct_fs", abs(percent_fs(wakes[0]["error"])))
    report("valid_avdd_v", float(np.interp(first_rise, time, avdd)))
    report("valid_without_supplies", valid_without_supplies(valid, flags, 0.5 * np.max(pd)))
    return wakes


def measure(bench, path, readout, supply=None, current=VECTORS["current"]):
    if bench == "wakeup":
        wakeup(path, readout=readout)
    elif bench == "wakeup_ramp":
        wakeup_ramp(path, readout=readout)
    elif bench == "step":
        step(path)
    elif bench == "memory":
        memory(path, readout=readout)
    elif bench == "ripple":
        ripple(path, readout=readout, current=current)
    else:
        vectors = {"az": f"v({readout}.az)", "sh": f"v({readout}.sh)", "current": current}
        figure = "inl_pct_fs" if bench == "linearity" else "error_pct_fs"
        channel(path, supply_current=supply, vectors=vectors, figure=figure, span=SPANS.get(bench, JUDGED_SPAN))


MAIN_FIGURES = {"channel_typ": "error_pct_fs", "channel": "error_pct_fs", "linearity": "inl_pct_fs", "ripple": "shift_na"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.measure")
    parser.add_argument("bench", choices=["channel_typ", "channel", "linearity", "ripple", "wakeup", "wakeup_ramp", "step", "memory"])
    parser.add_argument("rawfiles", nargs="*", help="default: the bench's rawfiles in $SIGNOFF_DIR")
    parser.add_argument("--supply", help="vector of the AVDD source current, for iavdd_ma")
    parser.add_argument("--readout", default="xdut.xreadout", help="instance path of the readout wrapper")
    parser.add_argument(
        "--pins-replica",
        help="current of a second replica driven from the VSRC and VREF pins; its figure is printed with the prefix pins_replica_",
    )
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = arguments.rawfiles or [folder / f"{arguments.bench}.raw"]
    try:
        measure(arguments.bench, paths[0], arguments.readout, supply=arguments.supply)
        if arguments.pins_replica:
            if arguments.bench not in MAIN_FIGURES:
                raise MeasurementError(f"the bench {arguments.bench} has no replica figure to compare")
            figure = MAIN_FIGURES[arguments.bench]
            buffer = io.StringIO()
            with contextlib.redirect_stdout(buffer):
                measure(arguments.bench, paths[0], arguments.readout, current=arguments.pins_replica)
            lines = [line for line in buffer.getvalue().splitlines() if line.startswith(f"{figure} = ")]
            if len(lines) != 1:
                raise MeasurementError(f"the replica on the pins gave no {figure}")
            print(f"pins_replica_{lines[0]}")
    except (MeasurementError, rawfile.RawfileError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
