"""Sequencer timing, read from the RTL's timing package so that the model and the
measurement use the same ticks as the logic."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "indigo_seq_timing.sv"
CLOCK = 3.2e6

NAMES = (
    "BiasTick", "LoopTick", "SettleTicks", "WarmFrames", "FrameTicks", "ParkTick",
    "ResetTick", "ResetOpenTick", "UnparkTick", "SampleTick", "TrackTick",
)


class TimingError(RuntimeError):
    pass


def read_ticks(path=PACKAGE):
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from error
    found = dict(re.findall(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text, re.MULTILINE))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise TimingError(f"{path}: no {', '.join(missing)}")
    return {name: int(found[name]) for name in NAMES}


TICKS = read_ticks()

# S1 as AZ opens, S2 as SH opens at the end of the frame
WINDOW_TICKS = TICKS["FrameTicks"] - TICKS["SampleTick"]

# the held output is read two ticks before SH tracks again
HOLD_TICKS = TICKS["TrackTick"] - 2
