"""Fit of the behavioural model from block simulations at one corner.

Run by signoff as the command bench model, in $SIGNOFF_DIR with the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. It writes parameters.json there and
compares the model's conversion gain with one short transistor conversion.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import measure, rawfile
from .model import (
    BOLTZMANN,
    Cell,
    ZERO_CELSIUS,
    ModelError,
    PARAMETERS,
    Parameters,
    cds_loss,
    conversion_gain,
    folded_power,
    inband_current,
    ktc_currents,
    parameters_from,
    total_noise,
    window_variance,
)

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build" / "rtl" / "indigo_seq.vvp"

# the transistor conversion is the longest run, so it starts first
DECKS = {
    "conversion": "benches/model_conversion.sp",
    "noise": "benches/model_noise.sp",
    "ripple": "benches/potentiostat_ripple.sp",
    "checks": "benches/model_checks.sp",
    "capacitors": "benches/model_capacitors.sp",
    "gain": "benches/model_gain.sp",
    "transfer": "benches/model_transfer.sp",
    "we": "benches/model_we.sp",
    "follower": "benches/sample_hold_dc.sp",
    "trip": "benches/overflow_dc.sp",
    "injection": "benches/model_injection.sp",
}
DECK_WORKERS = 4

# instance paths of the potentiostat's switches in the integrating state, on or off
POTENTIOSTAT_SWITCHES = [
    "xpotentiostat.xcontrol.xs1",
    "xpotentiostat.xcontrol.xs2",
    "xpotentiostat.xcontrol.xs3",
    "xpotentiostat.xcontrol.xscen",
    "xpotentiostat.xcontrol.xscep",
]

# the core's switches are found by their gates, because the extracted core renames its devices
CORE_INSTANCE = "xcore"
CORE_SWITCH_GATES = ("rst", "rstb", "park", "parkb", "az", "azb")

FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small")

CONVERSION_VECTORS = {
    "az": "v(xreadout.az)",
    "sh": "v(xreadout.sh)",
    "current": "i(v.xreplica.vreplica)",
}


def split_generators(names):
    """Indices of the noise generators among the .noise vectors.

    ngspice lists each device's total and then each of its generators under the
    total's name with a suffix. Totals are left out so nothing counts twice.
    """
    names = list(names)
    parents = {name[:position] for name in names for position, letter in enumerate(name) if letter == "_"}
    totals = parents.intersection(names)
    return [index for index, name in enumerate(names) if name.startswith("onoise_") and name != "onoise_spectrum" and name not in totals]


def is_flicker(name):
    lower = name.lower()
    return any(word in lower for word in ("flicker", "1overf", "1/f"))


def side(name):
    """The group of a generator by its instance path."""
    path = name[len("onoise_"):]
    if path.startswith(("n.", "r.")):
        path = path[2:]
    if path.startswith("xpotentiostat."):
        return "re_side"
    if path.startswith(("xcore.", "xcds.", "xrst_shifter.", "xpark_shifter.", "xaz_shifter.")):
        return "we_side"
    return "source"


def read_noise(path):
    """Frequency and every vector of an ascii .noise rawfile, with whole names and in order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ModelError(f"{path}: unreadable header ({error})") from None
    names = []
    for line in lines[start : start + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ModelError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    tokens = " ".join(lines[values:]).split()
    if len(tokens) != points * (count + 1):
        raise ModelError(f"{path}: {len(tokens)} values where {points} points of {count} vectors were declared")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.all(np.isfinite(table[:, 1:])):
        raise ModelError(f"{path}: non-finite values")
    if names[0] != "frequency":
        raise ModelError(f"{path}: not a .noise plot")
    return table[:, 1], names[1:], table[:, 2:]


def group_densities(frequency, names, densities, capacitance):
    """Charge density of each group of generators, from output densities in V^2/Hz at int_out."""
    generators = split_generators(names)
    if not generators:
        raise ModelError("the .noise plot holds no generators")
    groups = {"re_side": 0, "we_side": 0, "flicker": 0, "source": 0}
    sums = {group: np.zeros(len(frequency)) for group in groups}
    for index in generators:
        group = "flicker" if is_flicker(names[index]) else side(names[index])
        sums[group] += densities[:, index]
    total = sum(sums.values())
    spectrum = densities[:, names.index("onoise_spectrum")]
    mismatch = np.max(np.abs(total - spectrum) / np.maximum(spectrum, 1e-300))
    if mismatch > 1e-3:
        raise ModelError(f"the generators add up to the output noise only within {mismatch:.2%}")
    return {group: capacitance**2 * total for group, total in sums.items()}


def noise_terms(frequency, names, densities, capacitance):
    """In-band current of each group of generators, and the charge density of them all."""
    groups = group_densities(frequency, names, densities, capacitance)
    terms = {group: inband_current(folded_power(frequency, density)) for group, density in groups.items()}
    return terms, sum(groups.values())


def core_switches(netlist):
    """Devices of the integrator core whose gate is a switch control and whose channel is not shorted.

    Returns {label: [instance paths]}, the label being the gate net and the device type.
    """
    text = Path(netlist).read_text(errors="replace")
    found = re.search(r"(?ims)^\.subckt\s+indigo_integrator_core\b(.*?)^\.ends", text)
    if not found:
        raise ModelError(f"{netlist}: no subcircuit indigo_integrator_core")
    switches = {}
    for line in found.group(1).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        name, drain, gate, source, _, model = (field.lower() for field in fields[:6])
        if gate in CORE_SWITCH_GATES and drain != source and model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            label = f"{gate}_{model[-4]}"
            switches.setdefault(label, []).append(f"{CORE_INSTANCE}.{name}")
    if not switches:
        raise ModelError(f"{netlist}: the integrator core has no switch devices")
    return switches


def switch_terms(frequency, names, densities, capacitance, switches):
    """In-band current of each switch, and the most negative density among its generators.

    switches maps a label to the instance paths of its devices.
    """
    generators = split_generators(names)
    result = {}
    for label, paths in switches.items():
        mine = [index for index in generators if any(f".{path}." in "." + names[index][len("onoise_"):] for path in paths)]
        if not mine:
            raise ModelError(f"the .noise plot has no generator of the switch {label}")
        density = densities[:, mine].sum(axis=1)
        result[label] = (inband_current(folded_power(frequency, capacitance**2 * np.maximum(density, 0))), float(densities[:, mine].min()))
    return result


def negative_generators(names, densities):
    generators = split_generators(names)
    return [names[index] for index in generators if densities[:, index].min() < 0]


def report(name, value):
    print(f"{name} = {value:.6g}")




def run_deck(deck, folder, header, netlist):
    """Run a deck of the project through the header and netlist of the corner, in its own folder."""
    body = (ROOT / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = [body[0], f'.include "{header}"', f'.include "{netlist}"', *body[1:]]
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
    log = target.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        raise ModelError(f"ngspice failed on {target}; see {log}")
    return done.stdout


def parse_values(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                found[name.strip().lower()] = float(value.split()[0])
            except (IndexError, ValueError):
                pass
    return found


def run_decks(folder, header, netlist, workers=DECK_WORKERS):
    """Every deck of the fit, each in a folder of its own, the longest first; their outputs by name.

    A deck that fails stops the fit, after the decks already started have ended.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        started = {name: pool.submit(run_deck, DECKS[name], Path(folder) / name, header, netlist) for name in DECKS}
        return {name: future.result() for name, future in started.items()}


def values_of(outputs, deck, names):
    """The named figures that a deck printed, each one required and finite."""
    found = parse_values(outputs[deck])
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise ModelError(f"{DECKS[deck]} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def noise_fit(folder, netlist, cint):
    """Charge density of each group of generators at int_out, with the switch checks printed."""
    frequency, names, densities = read_noise(Path(folder) / "noise" / "model_noise.raw")
    negative = negative_generators(names, densities)
    report("negative_generators", len(negative))
    if negative:
        raise ModelError(f"negative noise from {', '.join(negative[:5])}")

    switches = {path.split(".")[-1]: [path] for path in POTENTIOSTAT_SWITCHES}
    switches.update({f"core_{label}": paths for label, paths in core_switches(netlist).items()})
    for label, (current, lowest) in switch_terms(frequency, names, densities, cint, switches).items():
        report(f"switch_{label}_pa_rms", current * 1e12)

    groups = group_densities(frequency, names, densities, cint)
    one_window = np.sqrt(window_variance(frequency, sum(groups.values())))
    report("window_charge_fc_rms", one_window * 1e15)
    return frequency, groups


def transistor_gain(folder):
    """Conversion gain of the readout on transistors, from the judged conversion of each level, in V/A."""
    folder = Path(folder) / "conversion"
    names = dict(measure.VECTORS, **CONVERSION_VECTORS)
    try:
        data, time, conversions = measure.load(
            folder / "model_conversion.raw", names["az"], names["sh"], names["current"], names=names
        )
        corners = measure.record_corners(data, time, names)
    except (measure.MeasurementError, rawfile.RawfileError) as error:
        raise ModelError(f"transistor conversion: {error}") from None
    conversions = [conversion for conversion in conversions if conversion.s2 > corners[0]]
    settling = measure.settling_mask(conversions, corners)
    lines = []
    for index, (conversion, flag) in enumerate(zip(conversions, settling)):
        kind = "settling" if flag else "judged"
        lines.append(f"conversion {index}: S1 {conversion.s1 * 1e6:.3f} us, {conversion.current * 1e9:+.2f} nA, VOUT-VOUT_REF {conversion.vout:.5f} V, {kind}")
    (folder / "model_conversion.txt").write_text("\n".join(lines) + "\n")

    judged = [conversion for conversion, flag in zip(conversions, settling) if not flag]
    currents = np.array([conversion.current for conversion in judged])
    if len(judged) < 2 or np.ptp(currents) < measure.FULL_SCALE:
        raise ModelError("the transistor conversion needs judged conversions at two levels a full scale apart")
    gain, _ = np.polyfit(currents, [conversion.vout for conversion in judged], 1)
    return -gain


def fit(folder, header, netlist, temperature, corner):
    if not SEQUENCER.is_file():
        raise ModelError(f"{SEQUENCER}: no sequencer; run make build")
    outputs = run_decks(folder, header, netlist)

    checks = values_of(outputs, "checks", ["rppd_ohm", "rppd_noise_v", "cmim_unit_f"])
    expected = np.sqrt(4 * BOLTZMANN * temperature * checks["rppd_ohm"])
    report("rppd_noise_ratio", checks["rppd_noise_v"] / expected)

    capacitances = values_of(outputs, "capacitors", ["cint_f", "cin_f", "cf_f", "x_total_f", "we_total_f"])
    gains = values_of(outputs, "gain", [f"{ota}_a0_{k}" for ota in ("integrator", "cds") for k in range(1, 6)])
    report("integrator_swing_a0_db", values_of(outputs, "gain", ["integrator_swing_a0_db"])["integrator_swing_a0_db"])
    transfer = values_of(outputs, "transfer", ["transfer", "delay_s"])
    we = values_of(outputs, "we", ["we_ohm_integrating", "we_ohm_reset"])
    follower = values_of(outputs, "follower", ["sh_gain"])
    trip = values_of(outputs, "trip", ["trip_high_v", "trip_low_v"])
    ripple = values_of(outputs, "ripple", ["ce_ripple_uv", "re_ripple_uv", "we_ripple_uv", "int_out_offset_mv"])
    steps = ["rst_step_v", "park_step_v", "az_step_v", "sh_step_v", "vout_reset_v", "vout_held_v"]
    injection = values_of(outputs, "injection", steps)
    frequency, groups = noise_fit(folder, netlist, capacitances["cint_f"])

    parameters = Parameters(
        corner=corner,
        temperature=temperature,
        cint=capacitances["cint_f"],
        cin=capacitances["cin_f"],
        cf=capacitances["cf_f"],
        summing_node=capacitances["x_total_f"],
        # the whole WE node, Cint included: the bench drives WE with INT at ac ground
        we_node=capacitances["we_total_f"],
        integrator_a0=[gains[f"integrator_a0_{k}"] for k in range(1, 6)],
        cds_a0=[gains[f"cds_a0_{k}"] for k in range(1, 6)],
        follower_gain=follower["sh_gain"],
        follower_delay=transfer["delay_s"],
        downstream_transfer=transfer["transfer"],
        we_ohm_integrating=we["we_ohm_integrating"],
        we_ohm_reset=we["we_ohm_reset"],
        offset_before_v=ripple["int_out_offset_mv"] * 1e-3,
        ce_ripple_v=ripple["ce_ripple_uv"] * 1e-6,
        re_ripple_v=ripple["re_ripple_uv"] * 1e-6,
        we_ripple_v=ripple["we_ripple_uv"] * 1e-6,
        trip_high_v=trip["trip_high_v"],
        trip_low_v=trip["trip_low_v"],
        noise_frequency=[float(value) for value in frequency],
        noise_density={group: [float(value) for value in density] for group, density in groups.items()},
        **{name: injection[name] for name in steps},
    )

    # the CDS stage and follower as composed in the model, against their own ac transfer
    composed = parameters.cin / parameters.cf * parameters.follower_gain / (1 + cds_loss(parameters))
    report("cint_pf", parameters.cint * 1e12)
    report("cin_cf_ratio", parameters.cin / parameters.cf)
    report("downstream_transfer_error_pct", 100 * (composed / parameters.downstream_transfer - 1))

    currents = {group: inband_current(folded_power(frequency, density)) for group, density in groups.items()}
    # the kT/C of RST relaxes through the benches' own cell, Cdl 1 nF
    currents.update(ktc_currents(parameters, Cell()))
    for name, current in currents.items():
        report(f"{name}_pa_rms", current * 1e12)
    report("noise_pa_rms", total_noise(currents) * 1e12)
    print("model: noise_pa_rms is an estimate from .noise and kT/C, not a transient measurement")

    modelled = conversion_gain(parameters)
    report("model_gain_mv_per_na", modelled * 1e-9 * 1e3)
    measured = transistor_gain(folder)
    report("transistor_gain_mv_per_na", measured * 1e-9 * 1e3)
    error = 100 * abs(modelled / measured - 1)
    report("gain_error_pct", error)
    fitted = dict(asdict(parameters), transistor_gain=measured, gain_error_pct=error)
    (Path(folder) / "parameters.json").write_text(json.dumps(fitted) + "\n")
    return parameters


def collect(folders, target=PARAMETERS):
    """Gather the parameters fitted at each corner into the committed file."""
    corners = {}
    for folder in folders:
        path = Path(folder) / "parameters.json"
        if not path.is_file():
            raise ModelError(f"{path}: no fitted parameters")
        values = json.loads(path.read_text())
        parameters_from(values, str(path))
        corners[values["corner"]] = values
    text = {
        "generated_by": "make model, which runs python -m indigo_redox.fit at each corner through signoff and then python -m indigo_redox.fit --collect; do not edit",
        "corners": dict(sorted(corners.items())),
    }
    Path(target).write_text(json.dumps(text, indent=1) + "\n")
    print(f"fit: wrote {target} for {', '.join(sorted(corners))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.fit")
    parser.add_argument("--collect", nargs="+", metavar="FOLDER", help="write the parameter file from these fitted run folders")
    arguments = parser.parse_args(argv)
    try:
        if arguments.collect:
            collect(arguments.collect)
            return 0
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            corner = os.environ["SIGNOFF_CORNER"]
            temperature = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set; run the fit through signoff (make model)") from None
        fit(folder, header, netlist, temperature, corner)
    except ModelError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
