"""Behavioural model of the indigo-redox channel.

The parameters of each corner are fitted from block simulations by
``python -m indigo_redox.fit`` and kept in model_parameters.json beside this file.
"""

import argparse
import json
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import timing
from .timing import TICKS, WINDOW_TICKS

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CLOCK = timing.CLOCK
CONVERSION_RATE = CLOCK / TICKS["FrameTicks"]
WINDOW = WINDOW_TICKS / CLOCK
BAND = (1.0, 100.0)
FULL_SCALE = 500e-9

UNIT_CAPACITANCE = 0.5e-12
CINT_UNITS = 16
CIN_UNITS = 5
CF_UNITS = 4
HOLD_CAPACITANCE = 2e-12

# WE relaxes through Rs into Cdl after RST opens, and S1 comes 2.5 us later
SETTLING_TAU = 1.7e-6
RST_TO_S1 = 2.5e-6

RIPPLE_FREQUENCY = 3.3e6

# the flow times the sequencer for a 4 MHz clock, 32 ticks a conversion
FASTEST_CLOCK = 4e6

PARAMETERS = Path(__file__).with_name("model_parameters.json")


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


def rst_charge(temperature, capacitors, rst_to_s1=RST_TO_S1, window=WINDOW, tau=SETTLING_TAU):
    """RST's kT/C charge that still relaxes into the window.

    The charge frozen on Cint when RST opens is common to S1 and S2. Only the
    part of the disturbance of WE that relaxes between S1 and S2 remains.
    """
    inside = np.exp(-rst_to_s1 / tau) * (1 - np.exp(-window / tau))
    return inside * ktc_charge(temperature, capacitors.integrating)


def az_charge(temperature, capacitors):
    """AZ's kT/C on the summing node of the CDS stage, referred to the integrator charge."""
    frozen = ktc_charge(temperature, capacitors.input + capacitors.feedback)
    return frozen * capacitors.integrating / capacitors.input


def sh_charge(temperature, capacitors):
    """SH's kT/C on the hold capacitor, referred to the integrator charge.

    The hold capacitor samples the CDS output at the follower's input, so its kT/C
    voltage goes back through Cf/Cin and Cint alone; the follower's gain is after it.
    """
    held = np.sqrt(BOLTZMANN * temperature / capacitors.hold)
    return held * capacitors.integrating * capacitors.feedback / capacitors.input


def sampled_current(charge, window=WINDOW, rate=CONVERSION_RATE):
    """rms in-band current of a charge error drawn afresh for every conversion."""
    return np.sqrt(white_fraction(rate)) * charge / window




@dataclass(frozen=True)
class Frame:
    """Conversion timing, every event on a tick of the frame, as the timing package sets them."""

    rate: float = CONVERSION_RATE

    @property
    def tick(self):
        return 1 / (TICKS["FrameTicks"] * self.rate)

    @property
    def window(self):
        return WINDOW_TICKS * self.tick

    @property
    def rst_open_to_s1(self):
        return (TICKS["SampleTick"] - TICKS["ResetOpenTick"]) * self.tick

    @property
    def rst_close_to_s1(self):
        return (TICKS["SampleTick"] - TICKS["ResetTick"]) * self.tick

    @property
    def ramp(self):
        """RST opening to S2."""
        return (TICKS["FrameTicks"] - TICKS["ResetOpenTick"]) * self.tick


@dataclass(frozen=True)
class Cell:
    rs: float = 1e3
    cdl: float = 1e-9
    rct: float = 1e6


@dataclass
class Parameters:
    corner: str
    temperature: float
    cint: float
    cin: float
    cf: float
    summing_node: float
    # the whole WE node with INT at ac ground, Cint included
    we_node: float
    integrator_a0: list
    cds_a0: list
    follower_gain: float
    follower_delay: float
    downstream_transfer: float
    we_ohm_integrating: float
    we_ohm_reset: float
    offset_before_v: float
    rst_step_v: float
    park_step_v: float
    az_step_v: float
    sh_step_v: float
    vout_reset_v: float
    vout_held_v: float
    ce_ripple_v: float
    re_ripple_v: float
    we_ripple_v: float
    trip_high_v: float
    trip_low_v: float
    noise_frequency: list
    noise_density: dict

    @property
    def capacitors(self):
        return Capacitors(unit=self.cint / CINT_UNITS, hold=HOLD_CAPACITANCE * self.cint / (CINT_UNITS * UNIT_CAPACITANCE))


# conversion gain

def ideal_gain(parameters, frame):
    """(T_meas/Cint)(Cin/Cf)G_sf in V/A."""
    return frame.window / parameters.cint * parameters.cin / parameters.cf * parameters.follower_gain


def integrator_loss(parameters, cell):
    """(1 + C_WE/Cint)/A0 of the integrator OTA, C_WE being all that WE holds besides Cint.

    we_node is the whole capacitance of the WE node with INT at ac ground, as
    benches/model_capacitors.sp reads it: Cint and the node's own parasitics. With
    Cdl beside them, 1 + C_WE/Cint = (we_node + Cdl)/Cint, so Cint counts once.
    """
    if parameters.we_node < parameters.cint:
        raise ModelError(
            f"{parameters.corner}: we_node {parameters.we_node:.4g} F is under Cint {parameters.cint:.4g} F; "
            "it is the whole WE node, Cint included"
        )
    inverse_gain = np.mean(1 / np.asarray(parameters.integrator_a0, dtype=float))
    return (parameters.we_node + cell.cdl) / parameters.cint * inverse_gain


def cds_loss(parameters):
    """(1 + (Cin + Cp)/Cf)/A0 of the CDS OTA, the summing node holding Cin, Cf and Cp."""
    inverse_gain = np.mean(1 / np.asarray(parameters.cds_a0, dtype=float))
    return parameters.summing_node / parameters.cf * inverse_gain


def delay_loss(parameters, frame):
    """S2 reaches VOUT late by the group delay of the CDS stage and the follower; S1 is taken on Cin at once."""
    return parameters.follower_delay / frame.window


def we_tau(parameters, cell):
    return cell.cdl * (cell.rs + parameters.we_ohm_integrating)


def relaxed_inside(step_to_s1, frame, tau):
    """Share of a step at WE, step_to_s1 before S1, that relaxes through Cdl between S1 and S2."""
    return np.exp(-step_to_s1 / tau) - np.exp(-(step_to_s1 + frame.window) / tau)


def relaxation_loss(parameters, cell, frame):
    """WE steps by I(Z_int - Z_reset) as RST opens and back as it closes, and Cdl takes back that charge."""
    tau = we_tau(parameters, cell)
    step = cell.cdl * (parameters.we_ohm_integrating - parameters.we_ohm_reset) / frame.window
    return step * (relaxed_inside(frame.rst_open_to_s1, frame, tau) - relaxed_inside(frame.rst_close_to_s1, frame, tau))


def conversion_gain(parameters, cell=Cell(), frame=Frame()):
    """Held output per ampere of cell current, in V/A."""
    losses = (1 - delay_loss(parameters, frame)) * (1 - relaxation_loss(parameters, cell, frame))
    return ideal_gain(parameters, frame) * losses / ((1 + integrator_loss(parameters, cell)) * (1 + cds_loss(parameters)))


def memory_share(parameters, cell=Cell(), frame=Frame()):
    """Part of the previous conversion carried into this one.

    As RST closes, WE steps from the previous ramp's error I_prev Z_int to the
    reset error, and that step relaxes into the next window.
    """
    tau = we_tau(parameters, cell)
    return cell.cdl * parameters.we_ohm_integrating / frame.window * relaxed_inside(frame.rst_close_to_s1, frame, tau)


# offset and injection

def offset_after_cds(parameters):
    """VOUT at zero current against the follower's copy of the auto-zero level."""
    return parameters.vout_held_v - parameters.vout_reset_v


def injected_charges(parameters):
    """Charge that each switch puts on its node as it opens, in coulombs."""
    hold = parameters.capacitors.hold
    return {
        "rst": parameters.rst_step_v * parameters.cint,
        "park": parameters.park_step_v * parameters.cint,
        "az": parameters.az_step_v * parameters.cf,
        "sh": parameters.sh_step_v * hold / parameters.follower_gain,
    }


def ktc_currents(parameters, cell, frame=Frame()):
    """In-band current of each switch's kT/C, drawn afresh every conversion, with this cell on WE."""
    capacitors = parameters.capacitors
    temperature = parameters.temperature
    tau = we_tau(parameters, cell)
    charges = {
        "rst_ktc": rst_charge(temperature, capacitors, frame.rst_open_to_s1, frame.window, tau),
        "az_ktc": az_charge(temperature, capacitors),
        "sh_ktc": sh_charge(temperature, capacitors),
    }
    return {name: sampled_current(charge, frame.window, frame.rate) for name, charge in charges.items()}


# ripple

def ripple_current(parameters, cell=Cell(), frequency=RIPPLE_FREQUENCY):
    """Peak cell current of the ripple on RE and WE, the cell being Rs and Cdl at the ripple frequency."""
    impedance = abs(cell.rs + 1 / (2j * np.pi * frequency * cell.cdl))
    return (parameters.re_ripple_v + parameters.we_ripple_v) / impedance


def ripple_shift(parameters, phase, cell=Cell(), frame=Frame(), frequency=RIPPLE_FREQUENCY):
    """Input-referred shift of a sine of the ripple's peak current, phase in periods at S1."""
    omega = 2 * np.pi * frequency
    angle = 2 * np.pi * np.asarray(phase, dtype=float)
    charge = ripple_current(parameters, cell, frequency) / omega * (np.cos(angle) - np.cos(angle + omega * frame.window))
    return charge / frame.window


def worst_ripple_shift(parameters, cell=Cell(), frame=Frame(), frequency=RIPPLE_FREQUENCY):
    omega = 2 * np.pi * frequency
    return 2 * ripple_current(parameters, cell, frequency) * abs(np.sin(omega * frame.window / 2)) / (omega * frame.window)


# over-range and the frame

def overrange_current(parameters, frame=Frame()):
    """Cell current at which the integrator crosses the nearer trip by S2."""
    return min(parameters.trip_high_v, parameters.trip_low_v) * parameters.cint / frame.ramp


def slowest_rate(parameters):
    """Full scale must stay inside the over-range trip until RST closes, and a longer frame ramps further."""
    ramp_share = (TICKS["FrameTicks"] - TICKS["ResetOpenTick"] + TICKS["ResetTick"]) / TICKS["FrameTicks"]
    return ramp_share * FULL_SCALE / (min(parameters.trip_high_v, parameters.trip_low_v) * parameters.cint)


def check_frame(parameters, rate):
    fastest = FASTEST_CLOCK / TICKS["FrameTicks"]
    slowest = slowest_rate(parameters)
    if not np.isfinite(rate) or rate <= 0:
        raise ModelError(f"conversion rate {rate:g} Hz is not a rate")
    if rate > fastest:
        raise ModelError(f"{rate:g} Hz needs a {TICKS['FrameTicks'] * rate / 1e6:g} MHz clock; the sequencer is timed up to {FASTEST_CLOCK / 1e6:g} MHz, so at most {fastest / 1e3:g} kHz")
    if rate < slowest:
        raise ModelError(f"at {rate:g} Hz full scale ramps the integrator past its over-range trip; the frame holds full scale from {slowest / 1e3:.1f} kHz at {parameters.corner}")


# noise

def noise_currents(parameters, cell, frame=Frame()):
    """In-band current of each group of generators and of each kT/C, an estimate from .noise.

    The groups are those of the .noise run, on its own cell; the kT/C of RST relaxes through this cell.
    """
    frequency = np.asarray(parameters.noise_frequency, dtype=float)
    currents = {
        group: inband_current(folded_power(frequency, np.asarray(density, dtype=float), frame.window, frame.rate), frame.window)
        for group, density in parameters.noise_density.items()
    }
    currents.update(ktc_currents(parameters, cell, frame))
    return currents


def total_noise(currents):
    return float(np.sqrt(sum(current**2 for current in currents.values())))


# parameters

def load_parameters(corner, path=PARAMETERS):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no fitted parameters; run make model")
    try:
        fitted = json.loads(path.read_text())["corners"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: unreadable parameter file ({error})") from None
    if corner not in fitted:
        raise ModelError(f"unknown corner {corner!r}; the fitted corners are {', '.join(sorted(fitted))}")
    return parameters_from(fitted[corner], f"{path} corner {corner}")


def parameters_from(values, source):
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return Parameters(**{name: values[name] for name in names})


def predict(parameters, current, cell=Cell(), frame=Frame()):
    """Held output and error terms for a steady cell current, in volts and amperes at the input."""
    if not np.isfinite(current) or abs(current) > FULL_SCALE:
        raise ModelError(f"{current:g} A is beyond the full scale of +-{FULL_SCALE * 1e9:g} nA")
    check_frame(parameters, frame.rate)
    gain = conversion_gain(parameters, cell, frame)
    ideal = ideal_gain(parameters, frame)
    offset = offset_after_cds(parameters)
    terms = {
        "delay_error": -delay_loss(parameters, frame) * current,
        "integrator_gain_error": -integrator_loss(parameters, cell) * current,
        "cds_gain_error": -cds_loss(parameters) * current,
        "relaxation_error": -relaxation_loss(parameters, cell, frame) * current,
        "offset_after_cds": offset / gain,
        "ripple_worst": worst_ripple_shift(parameters, cell, frame),
    }
    return {
        "held_output": parameters.vout_held_v - gain * current,
        "gain": gain,
        "ideal_gain": ideal,
        "terms": terms,
        "memory_share": memory_share(parameters, cell, frame),
        "overrange_current": overrange_current(parameters, frame),
        "noise": noise_currents(parameters, cell, frame),
    }


def print_prediction(parameters, current, cell, frame):
    result = predict(parameters, current, cell, frame)
    print(f"model: {parameters.corner}, {frame.rate / 1e3:g} kHz conversions, {32 * frame.rate / 1e6:g} MHz clock, "
          f"{frame.window * 1e6:g} us window, Cdl {cell.cdl * 1e9:g} nF")
    print(f"held_output_v = {result['held_output']:.6f}")
    print(f"gain_mv_per_na = {-result['gain'] * 1e-6:.6f}")
    print(f"ideal_gain_mv_per_na = {-result['ideal_gain'] * 1e-6:.6f}")
    for name, value in result["terms"].items():
        print(f"{name}_na = {value * 1e9:+.4f}")
    print(f"memory_pct = {result['memory_share'] * 100:.3f}")
    print(f"overrange_na = {result['overrange_current'] * 1e9:.1f}")
    print(f"offset_before_cds_mv = {parameters.offset_before_v * 1e3:.3f}")
    for name, charge in injected_charges(parameters).items():
        print(f"{name}_injection_fc = {charge * 1e15:+.3f}")
    for name, value in result["noise"].items():
        print(f"{name}_pa_rms = {value * 1e12:.2f}")
    print(f"noise_pa_rms = {total_noise(result['noise']) * 1e12:.2f}")
    print("model: VOUT falls as the cell current rises; offset_before_cds is removed by CDS, and the rst and park")
    print("model: injections fall before S1, so CDS removes them; the noise is an estimate from .noise and kT/C")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.model", description="held output, error terms and noise of one conversion")
    parser.add_argument("--corner", required=True, help="a fitted corner: tt, ss or ff")
    parser.add_argument("--fs", type=float, default=CONVERSION_RATE, help="conversion rate in Hz, the clock being 32 times it")
    parser.add_argument("--iin", type=float, required=True, help="cell current in A, within +-500 nA")
    parser.add_argument("--cdl", type=float, default=Cell().cdl, help="double-layer capacitance in F")
    parser.add_argument("--parameters", default=PARAMETERS, help="fitted parameter file")
    arguments = parser.parse_args(argv)
    try:
        if not 0 < arguments.cdl < 1:
            raise ModelError(f"Cdl of {arguments.cdl:g} F is not a capacitance")
        parameters = load_parameters(arguments.corner, arguments.parameters)
        print_prediction(parameters, arguments.iin, Cell(cdl=arguments.cdl), Frame(arguments.fs))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
