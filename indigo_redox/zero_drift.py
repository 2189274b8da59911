"""Move of the output zero between 0 and 85 C, on the transistors of the readout.

Run by signoff as the command bench zero_drift, in $SIGNOFF_DIR with the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each temperature gets its own run of
benches/zero_drift.sp, which holds zero current and then 400 nA, so that the zero is
referred to the input by the gain of the same run.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, rawfile
from .fit import ROOT, run_deck
from .model import ModelError

DECK = "benches/zero_drift.sp"
TEMPERATURES = (0, 85)
NAMES = {
    "az": "v(xreadout.az)",
    "sh": "v(xreadout.sh)",
    "vout": "v(vout)",
    "vout_ref": "v(vout_ref)",
    "current": "i(v.xreplica.vreplica)",
    "stimulus": "v(vsrc_source)",
    "valid": "v(valid)",
}


class DriftError(RuntimeError):
    pass


def zero_and_gain(raw):
    """VOUT - VOUT_REF at zero current and the gain in V/A, from the judged conversions of one run."""
    data = rawfile.read(raw)
    time = rawfile.column(data, "time")
    result = rawfile.column(data, NAMES["vout"]) - rawfile.column(data, NAMES["vout_ref"])
    conversions = measure.extract(
        time,
        rawfile.column(data, NAMES["az"]),
        rawfile.column(data, NAMES["sh"]),
        result,
        rawfile.column(data, NAMES["current"]),
    )
    valid = rawfile.column(data, NAMES["valid"])
    rises = measure.crossings(time, valid, 0.5 * np.max(valid), rising=True)
    if rises.size == 0:
        raise DriftError(f"{raw}: VALID never rises")
    corners = measure.record_corners(data, time, NAMES)
    settling = measure.settling_mask(conversions, corners)
    judged = [c for c, flag in zip(conversions, settling) if not flag and c.s1 > rises[0]]
    zero = [c for c in judged if c.s2 < corners[0]]
    level = [c for c in judged if c.s1 > corners[0]]
    if not zero or not level:
        raise DriftError(f"{raw}: {len(zero)} judged conversions at zero and {len(level)} at 400 nA, one of each needed")
    zero_v = float(np.mean([c.vout for c in zero]))
    zero_a = float(np.mean([c.current for c in zero]))
    level_v = float(np.mean([c.vout for c in level]))
    level_a = float(np.mean([c.current for c in level]))
    if abs(level_a - zero_a) < 0.5 * measure.FULL_SCALE:
        raise DriftError(f"{raw}: the levels are {abs(level_a - zero_a) * 1e9:.0f} nA apart, under half of full scale")
    gain = (level_v - zero_v) / (level_a - zero_a)
    return zero_v - gain * zero_a, gain


def run(folder, header, netlist, temperature):
    deck = ROOT / DECK
    text = deck.read_text().replace("$TEMPERATURE", f"{temperature:g}")
    target = Path(folder) / f"{temperature:g}c"
    target.mkdir(parents=True, exist_ok=True)
    source = target / deck.name
    source.write_text(text)
    run_deck(source, target, header, netlist)
    return zero_and_gain(target / "zero_drift.raw")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"zero_drift: {error.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
            started = {t: pool.submit(run, folder, header, netlist, t) for t in TEMPERATURES}
            found = {t: future.result() for t, future in started.items()}
    except (DriftError, ModelError, measure.MeasurementError, rawfile.RawfileError) as error:
        print(f"zero_drift: {error}", file=sys.stderr)
        return 1
    gain = np.mean([g for _, g in found.values()])
    for t, (zero, g) in found.items():
        measure.report(f"zero_{t}c_mv", zero * 1e3)
        measure.report(f"gain_{t}c_mv_per_na", -g * 1e-6)
    measure.report("zero_drift_na", abs(found[85][0] - found[0][0]) / abs(gain) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
