"""Seeded transient cross-check of the noise estimate at tt.

Run `make model` first. The decks run through the header, netlist and
ngspice start-up file of the model bench's tt run.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from indigo_redox import fit, model, rawfile  # noqa: E402

HOLD = 50e-9
STOP = 1.05e-3
SEED = 20261223
SETTLE = 40e-6
WINDOWS = 100
SIZING_BAND = (10e3, 300e3)


def group_density(names, densities, wanted):
    generators = fit.split_generators(names)
    chosen = [index for index in generators if wanted(names[index])]
    return densities[:, chosen].sum(axis=1)


def thermal(group):
    return lambda name: not fit.is_flicker(name) and fit.side(name) == group


def referred(path, group):
    """White density at the injection point that gives the group's output noise, and its flatness."""
    frequency, names, densities = fit.read_noise(path)
    gain = densities[:, names.index("onoise_spectrum")] / densities[:, names.index("inoise_spectrum")]
    density = group_density(names, densities, thermal(group)) / gain
    inside = (frequency >= SIZING_BAND[0]) & (frequency <= SIZING_BAND[1])
    return float(np.median(density[inside])), float(density[inside].max() / density[inside].min())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/noise_check.py")
    parser.add_argument("--model-run", default="build/model")
    parser.add_argument("--folder", default="build/noise_check")
    arguments = parser.parse_args(argv)

    run = Path(arguments.model_run).resolve()
    header = run / "spec/model/tt/header.spice"
    netlist = run / "spec/model/tt/cells.spice"
    for path in (header, netlist, run / "spice/.spiceinit"):
        if not path.is_file():
            print(f"noise_check: {path} is missing; run make model first", file=sys.stderr)
            return 1
    os.environ["SPICE_USERINIT_DIR"] = str(run / "spice")
    os.environ["PDK"] = "ihp-sg13g2"
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temperature = 27 + model.ZERO_CELSIUS

    capacitors = fit.parse_values(fit.run_deck(fit.DECKS["capacitors"], folder, header, netlist))
    cint = capacitors["cint_f"]

    # sizing from the .noise of the same circuit
    fit.run_deck("benches/noise_check_sizing.sp", folder, header, netlist)
    re_density, re_flatness = referred(folder / "sizing_re.raw", "re_side")
    we_density, we_flatness = referred(folder / "sizing_we.raw", "we_side")
    resistor_density = 4 * model.BOLTZMANN * temperature * 1e3
    fit.report("re_side_nv_rthz", np.sqrt(re_density) * 1e9)
    fit.report("re_side_spread", re_flatness)
    fit.report("we_side_nv_rthz", np.sqrt(we_density) * 1e9)
    fit.report("we_side_spread", we_flatness)

    # white samples joined by straight lines have the density 2 sigma^2 T sinc^4(f T)
    sources = [
        ("vn_vref", "vref_source vref_noisy", resistor_density),
        ("vn_vsrc", "vsrc_source vsrc_noisy", resistor_density),
        ("vn_re", "vref vref_control", re_density),
        ("vn_we", "vref vref_integrator", we_density),
        ("vn_rs", "rs_noisy double_layer", resistor_density),
    ]
    generator = np.random.default_rng(SEED)
    times = np.arange(0.0, STOP + 2 * HOLD, HOLD)
    lines = []
    for name, nodes, density in sources:
        values = np.sqrt(density / (2 * HOLD)) * generator.standard_normal(len(times))
        pairs = [f"{time:.6e} {value:.6e}" for time, value in zip(times, values)]
        lines.append(f"{name} {nodes} pwl(")
        lines += ["+ " + " ".join(pairs[start : start + 8]) for start in range(0, len(pairs), 8)]
        lines.append("+ )")
    (folder / "noise_check_sources.sp").write_text("\n".join(lines) + "\n")

    # estimates for one window, from the .noise
    frequency, names, densities = fit.read_noise(folder / "sizing_re.raw")
    everything = group_density(names, densities, lambda name: True)
    injected = group_density(names, densities, lambda name: not fit.is_flicker(name) and not name.startswith("onoise_rsupply") and "rct" not in name and "rjoin" not in name)
    estimate = np.sqrt(model.window_variance(frequency, cint**2 * everything))
    injected_estimate = np.sqrt(model.window_variance(frequency, cint**2 * injected))
    fit.report("estimate_fc_rms", estimate * 1e15)
    fit.report("injected_estimate_fc_rms", injected_estimate * 1e15)

    # seeded transient
    fit.run_deck("benches/noise_check.sp", folder, header, netlist)
    data = rawfile.read(folder / "noise_check.raw")
    time = rawfile.column(data, "time")
    output = rawfile.column(data, "v(int_out)")
    starts = SETTLE + np.arange(WINDOWS) / model.CONVERSION_RATE
    if starts[-1] + model.WINDOW > time[-1]:
        print("noise_check: the transient ends before the last window", file=sys.stderr)
        return 1
    charge = cint * (np.interp(starts + model.WINDOW, time, output) - np.interp(starts, time, output))
    # the inductor's slow swing is taken out as a straight line
    trend = np.polyval(np.polyfit(starts, charge, 1), starts)
    spread = float(np.std(charge - trend, ddof=2))
    fit.report("windows", WINDOWS)
    fit.report("transient_fc_rms", spread * 1e15)
    fit.report("transient_over_estimate", spread / estimate)
    fit.report("transient_over_injected", spread / injected_estimate)
    return 0 if abs(spread / estimate - 1) <= 0.3 else 1


if __name__ == "__main__":
    sys.exit(main())
