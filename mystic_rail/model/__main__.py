# ------------------------------------------------------------------------------
# __main__.py    model bench: block simulations, parameter file, figures
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from mystic_rail import ExtractionError, psrr, waves
from mystic_rail.model import ModelError, decks, parameters, regulator, trim

MISMATCH_SEEDS = tuple(range(1, 13))
MISMATCH_LOADS = ("0", "5m")
PARAMETER_FILE = "model_parameters.json"
LOOP_FREQUENCY = np.logspace(1, 9.3, 500)
PSRR_POINTS = (10e3, 1e6)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set; the model runs as a signoff command bench")
    return value


# ---------------------------------------------------------------- block simulations
def simulate(folder, header, netlist, root):
    """Run every block deck and collect the parameter file's contents."""
    contents = {"corner": os.environ.get("SIGNOFF_CORNER"), "loads": {}}

    # admittances at each load
    settled_at = {}
    for load in parameters.LOADS:
        place = folder / f"admittance_{load}"
        place.mkdir(exist_ok=True)
        decks.run_settled(place, "settle", lambda step: decks.settle_deck(header, netlist, root, load, step))
        names, table = parameters.raw_ascii(place / "settled.raw")
        settled = settled_at[load] = decks.node_sets(names, table[0])
        log = decks.run(place, "admittance", decks.admittance_deck(header, netlist, root, load, settled))
        where = f"admittance at {load}"
        point = parameters.operating(decks.printed(log, decks.operating_names(), where), where)
        contents["loads"][load] = {"elements": parameters.admittances(place), "operating": point}

    # noise by block, referred to the reference source
    decks.run_settled(folder, "noise", lambda step: decks.noise_deck(header, netlist, root, settled_at["5m"], step))
    frequency, power, gain = parameters.noise_densities(folder / "noise.raw")
    contents["noise"] = {
        "frequency": frequency.tolist(),
        "input_density": {block: (np.sqrt(power[block]) / np.abs(gain)).tolist() for block in parameters.BLOCKS},
    }

    # mismatched dies, the kit's mismatch sections with fixed seeds
    dies = {"seeds": list(MISMATCH_SEEDS), "offset": {load: [] for load in MISMATCH_LOADS},
            "taps": [], "vout": []}
    for seed in MISMATCH_SEEDS:
        place = folder / f"mismatch_{seed}"
        place.mkdir(exist_ok=True)
        (place / "header.spice").write_text(decks.mismatch_header(header, seed))
        for load in MISMATCH_LOADS:
            where = f"mismatch seed {seed} at {load}"
            log = decks.run_settled(place, f"mismatch_{load}", lambda step: decks.mismatch_deck(
                place / "header.spice", netlist, root, load, settled_at[load], step))
            point = parameters.operating(decks.printed(log, decks.operating_names(), where), where)
            dies["offset"][load].append(point["offset"])
            if load == "0":
                dies["taps"].append(point["taps"])
                dies["vout"].append(point["vout"])
    contents["mismatch"] = dies
    return contents


def transistor_psrr(folder, header, netlist, root):
    decks.run_settled(folder, "psrr", lambda step: decks.psrr_deck(header, netlist, root, step))
    try:
        frequency, (response,) = waves.read(folder / "psrr.dat", 1, "complex", minimum=10)
        return psrr.psrr_db(frequency, response, 10e3)
    except ExtractionError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------- model figures
def load_drop(model, circuits):
    """Fall of vout from 0 to 5 mA, output resistance over the current of MP."""
    loads = model["loads"]
    currents = [parameters.LOAD_AMPERE[load] + regulator.divider_current(loads[load]["elements"],
                                                                          loads[load]["vout"])
                for load in parameters.LOADS]
    resistances = [regulator.output_resistance(circuits[load]) for load in parameters.LOADS]
    return regulator.load_regulation(currents, resistances)


def nominal_die(model):
    """(upper, units, lower) of the typical string and vfb at no load."""
    rest = model["loads"]["0"]
    return trim.string_from_taps(rest["vout"], rest["taps"]), rest["vref_f"] + rest["offset"]


def trimmed_dies(model, drop):
    """Spread of the mismatch runs and the outcome of trimming 500 dies."""
    string, feedback = nominal_die(model)
    dies = model["mismatch"]
    spread = trim.spread_from_dies(dies["vout"], dies["taps"], dies["offset"]["0"], dies["offset"]["5m"])
    return spread, trim.population(string, spread, feedback, drop)


def figures(model):
    loads = model["loads"]
    circuits = {load: regulator.network(loads[load]["elements"]) for load in parameters.LOADS}
    heavy = circuits["5m"]
    result = {}

    # supply rejection at 5 mA, in all and by path
    for at in PSRR_POINTS:
        name = f"{at / 1e3:g}k" if at < 1e6 else f"{at / 1e6:g}m"
        result[f"model_psrr_{name}_db"] = regulator.psrr_db(heavy, at)
    for path in regulator.PATHS:
        response = regulator.supply_response(heavy, [10e3], path)
        result[f"model_psrr_10k_{path}_db"] = float(psrr.rejection_db(response)[0])

    # loop at each load, the gate lead broken
    margins, unities = {}, {}
    for load, circuit in circuits.items():
        try:
            margins[load], unities[load] = regulator.phase_margin(circuit, LOOP_FREQUENCY)
        except ExtractionError as error:
            raise ModelError(f"loop at {load}: {error}") from None
    result["model_phase_margin_deg"] = min(margins.values())
    for load in ("0", "5m"):
        result[f"model_phase_margin_{load}_deg"] = margins[load]
        result[f"model_unity_gain_{load}_hz"] = unities[load]

    # load regulation from the output resistance over the current of MP
    drop = load_drop(model, circuits)
    result["model_load_regulation_mv"] = 1e3 * drop

    # noise, 10 Hz to 100 kHz at 5 mA
    noise = model["noise"]
    density = np.sqrt(sum(noise["input_density"][block] ** 2 for block in parameters.BLOCKS))
    result["model_noise_uv"] = 1e6 * regulator.output_noise(heavy, noise["frequency"], density)

    # output against code, nominal die at no load
    string, feedback = nominal_die(model)
    for code in (0, 16, 31):
        result[f"model_vout_code{code}"] = float(trim.output(feedback, *string, code))

    # 500 dies
    spread, outcome = trimmed_dies(model, drop)
    result["model_offset_sigma_mv"] = 1e3 * math.sqrt(spread["offset"][0, 0])
    result["model_offset_5m_sigma_mv"] = 1e3 * math.sqrt(spread["offset"][1, 1])
    result["model_unit_sigma_pct"] = 100 * spread["unit"]
    result["model_trim_yield_pct"] = outcome["yield_pct"]
    result["model_code_spread"] = outcome["code_spread"]
    result["model_code_min"] = outcome["code_min"]
    result["model_code_max"] = outcome["code_max"]
    result["model_worst_trimmed_error_mv"] = outcome["worst_error_mv"]
    return result


# ---------------------------------------------------------------- command line
def main(arguments=None):
    options = argparse.ArgumentParser(prog="python3 -m mystic_rail.model")
    options.add_argument("--parameters", help="skip the simulations and read this parameter file")
    options = options.parse_args(arguments)
    start = time.monotonic()
    try:
        if options.parameters:
            model = parameters.read(options.parameters)
            transistor = None
        else:
            folder = Path(environment("SIGNOFF_DIR"))
            header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
            root = Path.cwd().resolve()
            if not (root / "benches" / "environment.spice").is_file():
                raise ModelError(f"{root} is not the project's root")
            transistor = transistor_psrr(folder, header, netlist, root)
            parameters.write(folder / PARAMETER_FILE, simulate(folder, header, netlist, root))
            model = parameters.read(folder / PARAMETER_FILE)
        result = figures(model)
        for name, value in result.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # Figures are printed only once all are known, so a failure prints none.
    if transistor is not None:
        print(f"transistor_psrr_10k_db = {transistor:.6g}")
        print(f"psrr_10k_error_db = {abs(result['model_psrr_10k_db'] - transistor):.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"model: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
