"""Behavioural model of the indigo-redox channel."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CLOCK = 3.2e6
CONVERSION_RATE = CLOCK / 32
WINDOW = 16 / CLOCK
BAND = (1.0, 100.0)

UNIT_CAPACITANCE = 0.5e-12
CINT_UNITS = 16
CIN_UNITS = 5
CF_UNITS = 4
HOLD_CAPACITANCE = 2e-12
FOLLOWER_GAIN = 0.97

# WE relaxes through Rs into Cdl after RST opens, and S1 comes 2.5 us later
SETTLING_TAU = 1.7e-6
RST_TO_S1 = 2.5e-6

NOISE_DECK = "benches/model_noise.sp"
CHECK_DECK = "benches/model_checks.sp"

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


class ModelError(RuntimeError):
    pass


def cds_transfer(frequency, window=WINDOW):
    """|2 sin(pi f T)|^2, the power transfer of the difference of two samples T apart."""
    return (2 * np.sin(np.pi * np.asarray(frequency, dtype=float) * window)) ** 2


def alias(frequency, rate=CONVERSION_RATE):
    """The frequency in 0 to rate/2 that a tone lands on after sampling at rate."""
    folded = np.mod(np.asarray(frequency, dtype=float), rate)
    return np.minimum(folded, rate - folded)


def interpolate_density(frequency, density, at):
    """Log-log interpolation of a one-sided density, zero outside the swept range."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, floor))))
    values[(at < frequency[0]) | (at > frequency[-1])] = 0.0
    return values


def folded_power(frequency, density, window=WINDOW, rate=CONVERSION_RATE, band=BAND, points=201):
    """In-band power of the sampled CDS difference of a quantity with the given one-sided density.

    Every alias f + k*rate, k over the integers, of each in-band frequency f
    contributes its density times the CDS transfer.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    inband = np.linspace(low, high, points)
    orders = np.arange(-int(np.ceil(frequency[-1] / rate)) - 1, int(np.ceil(frequency[-1] / rate)) + 2)
    aliases = np.abs(inband[None, :] + orders[:, None] * rate)
    integrand = interpolate_density(frequency, density, aliases.ravel()).reshape(aliases.shape)
    integrand *= cds_transfer(aliases, window)
    return float(np.trapezoid(integrand.sum(axis=0), inband))


def window_variance(frequency, density, window=WINDOW):
    """Variance of one CDS difference, the density weighted by the CDS transfer over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    fine = np.geomspace(frequency[0], frequency[-1], 200 * int(np.ceil(np.log10(frequency[-1] / frequency[0]))) + 1)
    # resolve every period of the transfer above 1/T
    fine = np.union1d(fine, np.arange(0.0, frequency[-1], 1 / (40 * window))[1:])
    integrand = interpolate_density(frequency, density, fine) * cds_transfer(fine, window)
    return float(np.trapezoid(integrand, fine))


def white_fraction(rate=CONVERSION_RATE, band=BAND):
    """Share of the power of a sequence that is white from sample to sample that falls in the band."""
    return 2 * (band[1] - band[0]) / rate


def inband_current(charge_power, window=WINDOW):
    """rms input current in the band from the in-band power of the window charge."""
    return np.sqrt(charge_power) / window


def ktc_charge(temperature, capacitance):
    return np.sqrt(BOLTZMANN * temperature * capacitance)


@dataclass
class Capacitors:
    unit: float = UNIT_CAPACITANCE
    hold: float = HOLD_CAPACITANCE

    @property
    def integrating(self):
        return CINT_UNITS * self.unit

    @property
    def input(self):
        return CIN_UNITS * self.unit

    @property
    def feedback(self):
        return CF_UNITS * self.unit


def rst_charge(temperature, capacitors):
    """RST's kT/C charge that still relaxes into the window.

    The charge frozen on Cint when RST opens is common to S1 and S2. Only the
    part of the disturbance of WE that relaxes between S1 and S2 remains.
    """
    inside = np.exp(-RST_TO_S1 / SETTLING_TAU) * (1 - np.exp(-WINDOW / SETTLING_TAU))
    return inside * ktc_charge(temperature, capacitors.integrating)


def az_charge(temperature, capacitors):
    """AZ's kT/C on the summing node of the CDS stage, referred to the integrator charge."""
    frozen = ktc_charge(temperature, capacitors.input + capacitors.feedback)
    return frozen * capacitors.integrating / capacitors.input


def sh_charge(temperature, capacitors):
    """SH's kT/C on the hold capacitor, referred to the integrator charge."""
    held = np.sqrt(BOLTZMANN * temperature / capacitors.hold) / FOLLOWER_GAIN
    return held * capacitors.integrating * capacitors.feedback / capacitors.input


def sampled_current(charge):
    """rms in-band current of a charge error drawn afresh for every conversion."""
    return np.sqrt(white_fraction()) * charge / WINDOW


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


def noise_terms(frequency, names, densities, capacitance):
    """In-band current of each group of generators, from output densities in V^2/Hz at int_out."""
    generators = split_generators(names)
    if not generators:
        raise ModelError("the .noise plot holds no generators")
    groups = {"re_side": 0, "we_side": 0, "flicker": 0, "source": 0}
    sums = {group: np.zeros(len(frequency)) for group in groups}
    for index in generators:
        group = "flicker" if is_flicker(names[index]) else side(names[index])
        sums[group] += densities[:, index]
    charge = capacitance**2
    terms = {group: inband_current(folded_power(frequency, charge * total)) for group, total in sums.items()}
    total = sum(sums.values())
    spectrum = densities[:, names.index("onoise_spectrum")]
    mismatch = np.max(np.abs(total - spectrum) / np.maximum(spectrum, 1e-300))
    if mismatch > 1e-3:
        raise ModelError(f"the generators add up to the output noise only within {mismatch:.2%}")
    return terms, charge * total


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
    body = Path(deck).read_text().splitlines()
    text = [body[0], f'.include "{header}"', f'.include "{netlist}"', *body[1:]]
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


def noise(folder, header, netlist, temperature):
    """Print the noise terms and their total, an estimate from .noise and kT/C.

    The .noise of the integrating state is taken as the noise of the charge
    that the CDS pair reads between S1 and S2, sampled once a conversion.
    """
    checks = parse_values(run_deck(CHECK_DECK, folder, header, netlist))
    for name in ("rppd_ohm", "rppd_noise_v", "cmim_unit_f"):
        if name not in checks:
            raise ModelError(f"the check deck printed no {name}")
    expected = np.sqrt(4 * BOLTZMANN * temperature * checks["rppd_ohm"])
    report("rppd_noise_ratio", checks["rppd_noise_v"] / expected)
    capacitors = Capacitors(unit=checks["cmim_unit_f"], hold=checks["cmim_unit_f"] * HOLD_CAPACITANCE / UNIT_CAPACITANCE)
    report("cint_pf", capacitors.integrating * 1e12)

    run_deck(NOISE_DECK, folder, header, netlist)
    frequency, names, densities = read_noise(Path(folder) / "model_noise.raw")
    negative = negative_generators(names, densities)
    report("negative_generators", len(negative))
    if negative:
        raise ModelError(f"negative noise from {', '.join(negative[:5])}")

    switches = {path.split(".")[-1]: [path] for path in POTENTIOSTAT_SWITCHES}
    switches.update({f"core_{label}": paths for label, paths in core_switches(netlist).items()})
    for label, (current, lowest) in switch_terms(frequency, names, densities, capacitors.integrating, switches).items():
        report(f"switch_{label}_pa_rms", current * 1e12)

    terms, charge_density = noise_terms(frequency, names, densities, capacitors.integrating)
    terms["rst_ktc"] = sampled_current(rst_charge(temperature, capacitors))
    terms["az_ktc"] = sampled_current(az_charge(temperature, capacitors))
    terms["sh_ktc"] = sampled_current(sh_charge(temperature, capacitors))
    for name, current in terms.items():
        report(f"{name}_pa_rms", current * 1e12)

    one_window = np.sqrt(window_variance(frequency, charge_density))
    report("window_charge_fc_rms", one_window * 1e15)
    total = np.sqrt(sum(current**2 for current in terms.values()))
    report("noise_pa_rms", total * 1e12)
    print("model: noise_pa_rms is an estimate from .noise and kT/C, not a transient measurement")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.model")
    parser.add_argument("--noise", action="store_true", required=True, help="run the .noise decks at the signoff corner")
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run the model through signoff", file=sys.stderr)
        return 2
    try:
        noise(folder, header, netlist, temperature)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
