"""Cyclic voltammetry record on the behavioural model.

E follows a triangle over +-0.5 V. The Randles cell carries a surface-bound
redox couple at E0 = 0 V beside Cdl and Rct, and every conversion of the
channel is taken from the model of the corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .model import (
    FULL_SCALE,
    Cell,
    Frame,
    ModelError,
    PARAMETERS,
    conversion_gain,
    load_parameters,
    memory_share,
    noise_currents,
    offset_after_cds,
    overrange_current,
    total_noise,
    white_fraction,
    check_frame,
    worst_ripple_shift,
)

FARADAY = 96485.33212
GAS_CONSTANT = 8.314462618


def triangle(time, amplitude, rate):
    """0 to +amplitude to -amplitude and back to 0 at the given sweep rate."""
    period = 4 * amplitude / rate
    phase = np.mod(time, period) / period
    return amplitude * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))


def surface_current(potential, sweep, coverage, temperature, electrons=1, formal=0.0):
    """Current of a reversible surface-bound couple, coverage being A Gamma in mol."""
    scale = electrons * FARADAY / (GAS_CONSTANT * temperature)
    theta = scale * (potential - formal)
    return electrons * FARADAY * coverage * scale * sweep / (4 * np.cosh(theta / 2) ** 2)


def cell_current(time, potential, cell, coverage, temperature):
    """Current leaving WE into the cell, with the Rs drop taken once."""
    sweep = np.gradient(potential, time)
    current = cell.cdl * sweep + potential / cell.rct + surface_current(potential, sweep, coverage, temperature)
    layer = potential - cell.rs * current
    sweep = np.gradient(layer, time)
    return cell.cdl * sweep + layer / cell.rct + surface_current(layer, sweep, coverage, temperature)


def record(parameters, cell, frame, amplitude, rate, cycles, peak, seed):
    """Ideal and converted current of every conversion."""
    temperature = parameters.temperature
    coverage = peak * 4 * GAS_CONSTANT * temperature / (FARADAY**2 * rate)
    count = int(round(cycles * 4 * amplitude / rate * frame.rate))
    middle = (np.arange(count) + 0.5) / frame.rate
    potential = triangle(middle, amplitude, rate)
    ideal = cell_current(middle, potential, cell, coverage, temperature)

    gain = conversion_gain(parameters, cell, frame)
    previous = np.concatenate(([ideal[0]], ideal[:-1]))
    held = gain * (ideal + memory_share(parameters, cell, frame) * (previous - ideal)) + offset_after_cds(parameters)
    held += gain * worst_ripple_shift(parameters, cell, frame)
    over = np.abs(ideal) > overrange_current(parameters, frame)

    # white from conversion to conversion, scaled to the model's in-band estimate
    inband = total_noise(noise_currents(parameters, cell, frame))
    sigma = inband / np.sqrt(white_fraction(frame.rate))
    noise = np.random.default_rng(seed).normal(0.0, sigma, count)
    return middle, potential, ideal, held / gain, (held / gain + noise), over, sigma, inband


def inband_rms(sequence, rate, band=(1.0, 100.0)):
    spectrum = np.fft.rfft(sequence - np.mean(sequence))
    frequency = np.fft.rfftfreq(len(sequence), 1 / rate)
    spectrum[(frequency < band[0]) | (frequency > band[1])] = 0
    return float(np.std(np.fft.irfft(spectrum, len(sequence))))


def plot(path, potential, ideal, reading, over):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step = max(1, len(potential) // 4000)
    shown = ~over
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(potential[shown][::step], reading[shown][::step] * 1e9, ".", markersize=1, color="tab:blue", label="conversions (model, with noise)")
    axes.plot(potential, ideal * 1e9, color="black", linewidth=0.8, label="cell current")
    axes.set_xlabel("E (V)")
    axes.set_ylabel("current (nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.cv", description="cyclic voltammetry record on the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fs", type=float, default=Frame().rate, help="conversion rate in Hz")
    parser.add_argument("--amplitude", type=float, default=0.5, help="triangle amplitude in V")
    parser.add_argument("--rate", type=float, default=0.1, help="sweep rate in V/s")
    parser.add_argument("--cycles", type=float, default=1.0)
    parser.add_argument("--peak", type=float, default=250e-9, help="peak current of the surface couple in A")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--parameters", default=PARAMETERS)
    parser.add_argument("--plot", type=Path, help="PNG of the record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.cycles < 1 or arguments.rate <= 0 or arguments.amplitude <= 0:
            raise ModelError("the record needs at least one whole cycle, a positive sweep rate and amplitude")
        parameters = load_parameters(arguments.corner, arguments.parameters)
        frame = Frame(arguments.fs)
        check_frame(parameters, frame.rate)
        cell = Cell()
        _, potential, ideal, clean, reading, over, sigma, inband = record(
            parameters, cell, frame, arguments.amplitude, arguments.rate, arguments.cycles, arguments.peak, arguments.seed
        )
    except ModelError as error:
        print(f"cv: {error}", file=sys.stderr)
        return 1

    error = (clean - ideal)[~over]
    noise = (reading - clean)[~over]
    print(f"cv: {arguments.corner}, {len(ideal)} conversions at {frame.rate / 1e3:g} kHz, E over +-{arguments.amplitude:g} V at {arguments.rate * 1e3:g} mV/s, model")
    print(f"peak_current_na = {np.max(np.abs(ideal)) * 1e9:.2f}")
    print(f"beyond_full_scale = {int(np.sum(np.abs(ideal) > FULL_SCALE))}")
    print(f"over_range = {int(np.sum(over))}")
    print(f"largest_error_pct_fs = {100 * np.max(np.abs(error)) / FULL_SCALE:.4f}")
    print(f"noise_per_conversion_na_rms = {np.std(noise) * 1e9:.3f}")
    print(f"noise_inband_pa_rms = {inband_rms(noise, frame.rate) * 1e12:.1f}")
    print(f"largest_error_with_noise_pct_fs = {100 * np.max(np.abs(reading - ideal)[~over]) / FULL_SCALE:.3f}")
    print("cv: the error is against the cell's own current, read with the model's gain; the noise is white")
    print("cv: from conversion to conversion, scaled to the in-band estimate from .noise and kT/C")
    if arguments.plot:
        arguments.plot.parent.mkdir(parents=True, exist_ok=True)
        plot(arguments.plot, potential, ideal, reading, over)
        print(f"cv: plot in {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
