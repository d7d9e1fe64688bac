# ------------------------------------------------------------------------------
# plots.py    datasheet plots from the typical runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mystic_rail import ExtractionError, loop, waves
from mystic_rail.model import ModelError, parameters, regulator, trim
from mystic_rail.model.__main__ import PARAMETER_FILE, die_outcome, nominal_die
from mystic_rail.psrr import rejection_db

FIGURE_SIZE = (5.0, 3.2)
DPI = 110


def run_folder(root, bench, run):
    """Folder of one run of `signoff sim --out root/bench`."""
    folder = Path(root) / bench / "spec" / bench / run
    if not folder.is_dir():
        raise ExtractionError(f"{folder}: missing")
    return folder


def save(figure, path, source):
    figure.text(0.99, 0.01, f"mystic_rail.plots, {source}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------ transistor runs

def loop_gain(root, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for run, label in (("tt_iload_0", "no load"), ("tt_iload_5m", "5 mA")):
        data = run_folder(root, "stability", run) / "tian.dat"
        frequency, (v1, i1, v2, i2) = waves.read(data, 4, "complex")
        ratio = loop.return_ratio(v1, i1, v2, i2)
        margin, unity = loop.phase_margin(frequency, ratio)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=f"{label}, PM {margin:.0f} deg")
        phase.semilogx(frequency, loop.unwrapped_phase(ratio), label=label)
    magnitude.axhline(0, color="0.6", linewidth=0.6)
    phase.axhline(-180, color="0.6", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7)
    magnitude.set_ylim(-60, 100)
    phase.set_ylim(-270, 0)
    save(figure, output / "loop_gain.png", "stability bench, tt, ldo_ea extracted")


def supply_rejection(root, output, model_curve=None):
    data = run_folder(root, "psrr", "tt") / "psrr.dat"
    frequency, (response,) = waves.read(data, 1, "complex")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency, rejection_db(response), label="transistors, ldo_ea extracted")
    if model_curve is not None:
        model_frequency, model_db = model_curve
        axes.semilogx(model_frequency, model_db, "--", label="model")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7)
    save(figure, output / "psrr.png", "psrr bench and model, tt, 5 mA")


def load_step(root, output):
    data = run_folder(root, "load_step", "tt") / "load_step.dat"
    time, (vout,) = waves.read(data, 1, "real")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(time * 1e6, vout * 1e3 - 1200)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout - 1.2 V (mV)")
    save(figure, output / "load_step.png", "load_step bench, 0.1 to 5 mA in 1 us, tt, ldo_ea extracted")


def startup(root, output):
    data = run_folder(root, "startup", "tt") / "startup.dat"
    time, (vout, vin) = waves.read(data, 2, "real")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(time * 1e6, vin, label="vin")
    axes.plot(time * 1e6, vout, label="vout")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7)
    save(figure, output / "startup.png", "startup bench, tt, ldo_ea extracted")


# ------------------------------------------------------------------ model
def model_parameters(root):
    return parameters.read(run_folder(root, "model", "tt") / PARAMETER_FILE)


def model_supply_rejection(model, frequency):
    circuit = regulator.network(model["loads"]["5m"]["elements"])
    return rejection_db(regulator.supply_response(circuit, frequency))


def output_against_code(model, output):
    string, feedback = nominal_die(model)
    codes = np.arange(32)
    error = [1e3 * (trim.output(feedback, *string, code) - trim.TARGET) for code in codes]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(codes, error, "o-", markersize=3)
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("vout - 1.2 V (mV)")
    save(figure, output / "output_against_code.png", "model bench, tt, nominal die, no load")


def trim_yield(model, output):
    outcome, _ = die_outcome(model)
    errors = 1e3 * outcome["worst"]
    share = 100 * np.mean(outcome["worst"] <= trim.LIMIT)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.hist(errors, bins=40)
    axes.axvline(trim.LIMIT * 1e3, color="0.3", linewidth=0.8)
    axes.set_xlabel("worst output error after trim, 0 and 5 mA (mV)")
    axes.set_ylabel("dies")
    axes.set_title(f"{share:.1f} % of {len(errors)} dies within {trim.LIMIT * 1e3:.0f} mV", fontsize=9)
    save(figure, output / "trim_yield.png", "model bench, tt, 500 dies from the kit's mismatch law")


def output_noise(model, output):
    noise = model["noise"]
    circuit = regulator.network(model["loads"]["5m"]["elements"])
    modelled, transistor = regulator.output_noise(circuit, noise)
    frequency = noise["frequency"]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.loglog(frequency, 1e9 * np.sqrt(transistor["power"]), label="transistors (.noise)")
    axes.loglog(frequency, 1e9 * np.sqrt(modelled["power"]), "--", label="model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.legend(fontsize=7)
    save(figure, output / "noise.png", "model bench, tt, 5 mA")


def dropout(root, output):
    data = run_folder(root, "dropout", "tt") / "dropout.dat"
    _, (vin, vout) = waves.read(data, 2, "real")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(vin, vout)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("vout (V)")
    axes.set_xlim(1.3, 2.5)
    save(figure, output / "dropout.png", "dropout bench, 5 mA, tt, ldo_ea extracted")


# ------------------------------------------------------------------ command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("runs", help="folder of the typical runs")
    parser.add_argument("output", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        model = model_parameters(options.runs)
        loop_gain(options.runs, output)
        frequency = np.logspace(2, 8, 241)
        supply_rejection(options.runs, output, (frequency, model_supply_rejection(model, frequency)))
        output_against_code(model, output)
        trim_yield(model, output)
        output_noise(model, output)
        load_step(options.runs, output)
        startup(options.runs, output)
        dropout(options.runs, output)
    except (ExtractionError, ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
