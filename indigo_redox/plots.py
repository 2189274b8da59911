"""Datasheet plots from a finished sign-off run and the fitted model parameters."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import measure, model, rawfile

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
RIPPLE_PHASES = (0, 0.25, 0.5, 0.75)
RIPPLE_GATES = 4
RIPPLE_LIMIT = 2.5e-9
NOISE_RANGE = (1.0, 10e6)

CONVERSION = re.compile(
    r"conversion (\d+): S1 ([-+\d.eE]+) us, ([-+\d.eE]+) nA, VOUT-VOUT_REF ([-+\d.eE]+) V, "
    r"error ([-+\d.eE]+) %FS, (judged|settling)"
)
FIGURE = re.compile(r"(\w+) = ([-+\d.eE]+|nan|inf)")


class PlotError(RuntimeError):
    pass


# run folders

def run_folder(build, *parts):
    folder = Path(build, "spec", *parts)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def read_log(folder):
    """Conversion lines and figures of a post.log; measure's window and level lines are passed over, any other line is refused."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: no post.log")
    conversions, figures = [], {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        found = CONVERSION.fullmatch(text)
        if found:
            index, s1, current, vout, error, kind = found.groups()
            try:
                conversions.append((int(index), float(s1), float(current), float(vout), float(error), kind))
            except ValueError:
                raise PlotError(f"{path}:{number}: unparsed line {line!r}") from None
            continue
        # the windows judged and dropped, and the levels of the command, as measure prints them
        if measure.WINDOW_LINES.fullmatch(text):
            continue
        found = FIGURE.fullmatch(text)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PlotError(f"{path}:{number}: unparsed line {line!r}") from None
            continue
        raise PlotError(f"{path}:{number}: unparsed line {line!r}")
    return conversions, figures


def figure_of(figures, name, folder):
    value = figures.get(name)
    if value is None or not np.isfinite(value):
        raise PlotError(f"{folder / 'post.log'}: no finite {name}")
    return value


def extracted_cells(folder):
    """Cells that the run took from extracted layout, as its cells.spice names them."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no cells.spice, so the netlist source is unknown")
    cells = set()
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\*\s+(\S+), extracted by .*", line.strip())
        if found:
            cells.add(found.group(1))
    return frozenset(cells)


def netlist_source(folders):
    """One phrase for the netlists of a set of runs, which must all agree."""
    sources = {extracted_cells(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs in {', '.join(str(folder) for folder in folders)} differ in their extracted cells")
    cells = sorted(sources.pop())
    if not cells:
        return "every block its schematic"
    names = ", ".join(cell.removeprefix("indigo_").replace("_", " ") for cell in cells)
    return f"{names} from extracted layout, every other block its schematic"


# inputs

def linearity_runs(build):
    runs = {}
    for corner in CORNERS:
        folder = run_folder(build, "linearity", corner)
        conversions, figures = read_log(folder)
        judged = [conversion for conversion in conversions if conversion[5] == "judged"]
        if len(judged) < 3:
            raise PlotError(f"{folder / 'post.log'}: {len(judged)} judged conversions, three or more expected")
        runs[corner] = {
            "current": np.array([conversion[2] for conversion in judged]),
            "vout": np.array([conversion[3] for conversion in judged]),
            "error": np.array([conversion[4] for conversion in judged]),
            "gain": figure_of(figures, "gain_mv_per_na", folder),
            "folder": folder,
        }
    return runs


def ripple_runs(build):
    runs = {}
    for corner in CORNERS:
        phases, shifts, folders = [], [], []
        for phase in RIPPLE_PHASES:
            folder = run_folder(build, "ripple", f"{corner}_ripple_phase_{phase:g}")
            _, figures = read_log(folder)
            for gate in range(RIPPLE_GATES):
                # each gated segment starts a sixteenth of a ripple period after the one before
                phases.append(phase + gate / 16)
                shifts.append(figure_of(figures, f"shift_{gate}_na", folder))
            folders.append(folder)
        order = np.argsort(phases)
        runs[corner] = {"phase": np.array(phases)[order], "shift": np.array(shifts)[order], "folders": folders}
    return runs


def wakeup_run(build, corner="tt"):
    """The record from 0 to the first PD assertion after the first release."""
    folder = run_folder(build, "wakeup", corner)
    data = rawfile.read(folder / "wakeup.raw")
    names = {
        "time": "time",
        "pd": "v(pd)",
        "valid": "v(valid)",
        "vout": "v(vout)",
        "vout_ref": "v(vout_ref)",
        "az": "v(xdut.xreadout.az)",
        "sh": "v(xdut.xreadout.sh)",
    }
    vectors = {key: rawfile.column(data, name) for key, name in names.items()}
    vectors["result"] = vectors.pop("vout") - vectors.pop("vout_ref")
    time, pd = vectors["time"], vectors["pd"]
    level = 0.5 * np.max(pd)
    releases = measure.crossings(time, pd, level, rising=False)
    if releases.size == 0:
        raise PlotError(f"{folder / 'wakeup.raw'}: PD is never released")
    release = releases[0]
    asserts = measure.crossings(time, pd, level, rising=True)
    later = asserts[asserts > release]
    stop = later[0] if later.size else time[-1]
    rises = measure.crossings(time, vectors["valid"], 0.5 * np.max(vectors["valid"]), rising=True)
    rises = rises[(rises > release) & (rises < stop)]
    if rises.size == 0:
        raise PlotError(f"{folder / 'wakeup.raw'}: VALID does not rise after the release at {release * 1e6:.3f} us")
    shown = time <= stop
    return {
        "vectors": {key: vector[shown] for key, vector in vectors.items()},
        "release": release,
        "valid": rises[0],
        "folder": folder,
    }


def fitted_parameters(path):
    """Every fitted corner of tt, ss and ff; tt must be there."""
    fitted = {"tt": model.load_parameters("tt", path)}
    corners = json.loads(Path(path).read_text())["corners"]
    for corner in CORNERS[1:]:
        if corner in corners:
            fitted[corner] = model.load_parameters(corner, path)
    return fitted


# drawing

def new_figure(rows=1, **options):
    figure = Figure(figsize=(6, 4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False, **options)[:, 0]
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    return path


def plot_transfer(runs, source, path):
    figure, (upper, lower) = new_figure(2, gridspec_kw={"height_ratios": [3, 2]})
    for corner, run in runs.items():
        colour = COLOURS[corner]
        upper.plot(run["current"], run["vout"], "o-", color=colour, markersize=3, linewidth=0.8,
                   label=f"{corner}, {run['gain']:.3f} mV/nA")
        lower.plot(run["current"], run["error"], "o-", color=colour, markersize=3, linewidth=0.8)
    upper.set_ylabel("VOUT - VOUT_REF (V)")
    upper.legend(fontsize=8)
    upper.set_title(f"Readout transfer, judged conversions of the linearity runs\n{source}", fontsize=9)
    lower.axhline(0.0, color="black", linewidth=0.5)
    lower.set_ylabel("error (%FS)")
    lower.set_xlabel("cell current (nA)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    return save(figure, path)


def plot_noise(fitted, path):
    figure, (axes,) = new_figure()
    for corner, parameters in fitted.items():
        frequency = np.asarray(parameters.noise_frequency, dtype=float)
        if frequency[0] > NOISE_RANGE[0] or frequency[-1] < NOISE_RANGE[1]:
            raise PlotError(f"the noise sweep of {corner} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"short of {NOISE_RANGE[0]:g} to {NOISE_RANGE[1]:g} Hz")
        shown = (frequency >= NOISE_RANGE[0]) & (frequency <= NOISE_RANGE[1])
        omega = 2 * np.pi * frequency[shown]
        total = np.zeros_like(omega)
        for group, density in parameters.noise_density.items():
            current = np.asarray(density, dtype=float)[shown] * omega**2
            total += current
            if corner == "tt":
                axes.loglog(frequency[shown], np.sqrt(current), linewidth=0.9, label=f"{group.replace('_', ' ')} (tt)")
        style = {"color": "black"} if corner == "tt" else {"color": COLOURS[corner], "linestyle": "--"}
        axes.loglog(frequency[shown], np.sqrt(total), linewidth=1.4, label=f"total ({corner})", **style)
    axes.axvspan(*model.BAND, color="grey", alpha=0.15, label="1 to 100 Hz band")
    axes.set_xlim(*NOISE_RANGE)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (A/$\\sqrt{Hz}$)")
    axes.set_title("Input-referred current noise density, model estimate from .noise\n"
                   "groups of generators before CDS, switch kT/C not included", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    return save(figure, path)


def plot_wakeup(run, source, path):
    vectors = run["vectors"]
    time = vectors["time"] * 1e6
    figure, (logic, phases, output) = new_figure(3, gridspec_kw={"height_ratios": [1, 1, 2]})
    logic.plot(time, vectors["pd"], color="tab:red", linewidth=0.9, label="PD")
    logic.plot(time, vectors["valid"], color="tab:green", linewidth=0.9, label="VALID")
    logic.set_ylabel("PD, VALID (V)", fontsize=8)
    phases.plot(time, vectors["az"], color="tab:purple", linewidth=0.7, label="AZ")
    phases.plot(time, vectors["sh"], color="tab:brown", linewidth=0.7, label="SH")
    phases.set_ylabel("AZ, SH (V)", fontsize=8)
    output.plot(time, vectors["result"], color="tab:blue", linewidth=0.9, label="VOUT - VOUT_REF")
    output.set_ylabel("VOUT - VOUT_REF (V)")
    output.set_xlabel("time (us)")
    release, valid = run["release"] * 1e6, run["valid"] * 1e6
    for axes in (logic, phases, output):
        axes.axvline(release, color="grey", linewidth=0.6, linestyle=":")
        axes.axvline(valid, color="tab:green", linewidth=0.6, linestyle="--")
        axes.grid(True, linewidth=0.3)
    logic.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.1, 0.5))
    phases.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.1, 0.5))
    output.legend(fontsize=7, loc="lower right")
    output.annotate(f"VALID {valid - release:.1f} us after PD release", xy=(valid, 0.2), xycoords=("data", "axes fraction"),
                    xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=8)
    logic.set_title(f"Wake-up at tt, first PD release\n{source}", fontsize=9)
    output.set_xlim(time[0], time[-1])
    return save(figure, path)


def plot_ripple(runs, fitted, source, path):
    figure, (axes,) = new_figure()
    phase = np.linspace(0.0, 1.0, 201)
    for corner, parameters in fitted.items():
        worst = model.worst_ripple_shift(parameters) * 1e9
        axes.fill_between(phase, -worst, worst, color=COLOURS[corner], alpha=0.12, linewidth=0,
                          label=f"model worst phase, \u00b1{worst:.2f} nA ({corner})")
    for corner, run in runs.items():
        axes.plot(run["phase"], run["shift"], "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    for limit in (-RIPPLE_LIMIT, RIPPLE_LIMIT):
        axes.axhline(limit * 1e9, color="tab:red", linewidth=1.0)
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlim(0.0, 1.0)
    axes.set_ylim(-1.25 * RIPPLE_LIMIT * 1e9, 1.25 * RIPPLE_LIMIT * 1e9)
    axes.set_xlabel("ripple phase (periods)")
    axes.set_ylabel("shift at 100 nA (nA)")
    axes.set_title(f"Supply ripple, 30 mVpp 3.3 MHz square on AVDD, limit \u00b12.5 nA\n{source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    return save(figure, path)


# captions

def captions(parameters, fitted, transfer_source, ripple_source, wakeup_source):
    corners = ", ".join(fitted)
    phases = ", ".join(f"{phase:g}" for phase in RIPPLE_PHASES)
    return {
        "transfer.png": "Held VOUT - VOUT_REF, and its error against each corner's best-fit line, over the judged conversions of "
                        f"spec/linearity/tt, ss and ff; control and readout on transistors, {transfer_source}.",
        "noise.png": "Input-referred current noise density of each group of .noise generators and their total, "
                     f"a model estimate from {parameters.name} at {corners}; the sampled kT/C of the switches is not in it.",
        "wakeup.png": "PD, VALID, AZ, SH and VOUT - VOUT_REF over the first PD release of spec/wakeup/tt; "
                      f"whole channel on transistors, {wakeup_source}.",
        "ripple.png": f"Shift at 100 nA against ripple phase from spec/ripple/<corner>_ripple_phase_{{{phases}}} at tt, ss and ff; "
                      f"whole channel on transistors, {ripple_source}. The band is the model's shift at its worst phase "
                      f"at {corners}, as the model does not place the phase.",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m indigo_redox.plots", description="datasheet plots of a sign-off run")
    parser.add_argument("build", type=Path, help="the signoff folder of the channel, build/signoff/indigo_redox")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--parameters", type=Path, default=model.PARAMETERS, help="fitted parameter file")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.build.is_dir():
            raise PlotError(f"{arguments.build}: no such sign-off folder")
        linearity = linearity_runs(arguments.build)
        ripple = ripple_runs(arguments.build)
        wakeup = wakeup_run(arguments.build)
        fitted = fitted_parameters(arguments.parameters)
        transfer_source = netlist_source([run["folder"] for run in linearity.values()])
        ripple_source = netlist_source([folder for run in ripple.values() for folder in run["folders"]])
        wakeup_source = netlist_source([wakeup["folder"]])

        arguments.output.mkdir(parents=True, exist_ok=True)
        plot_transfer(linearity, transfer_source, arguments.output / "transfer.png")
        plot_noise(fitted, arguments.output / "noise.png")
        plot_wakeup(wakeup, wakeup_source, arguments.output / "wakeup.png")
        plot_ripple(ripple, fitted, ripple_source, arguments.output / "ripple.png")
    except (PlotError, model.ModelError, rawfile.RawfileError, measure.MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, caption in captions(arguments.parameters, fitted, transfer_source, ripple_source, wakeup_source).items():
        print(f"{name}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
