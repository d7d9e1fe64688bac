# ------------------------------------------------------------------------------
# __main__.py    model bench: block simulations, parameter file, figures
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from mystic_rail import ExtractionError, loop, psrr, waves
from mystic_rail.model import ModelError, decks, mismatch, network, parameters, regulator, trim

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

    # noise by block at vout, and the transistors' transfer from each entry
    decks.run_settled(folder, "noise", lambda step: decks.noise_deck(header, netlist, root, settled_at["5m"], step))
    frequency, power, gain = parameters.noise_densities(folder / "noise.raw")
    transfer = {"vref": np.abs(gain)}
    for entry in sorted(set(decks.NOISE_ENTRIES.values()) - {"vref"}):
        scale, _, entry_gain = parameters.noise_densities(folder / f"noise_{entry}.raw")
        if not np.allclose(scale, frequency):
            raise ModelError(f"noise runs at {entry} and at the reference differ in frequency")
        transfer[entry] = np.abs(entry_gain)
    contents["noise"] = {
        "frequency": frequency.tolist(),
        "output_density": {block: np.sqrt(power[block]).tolist() for block in parameters.BLOCKS},
        "transfer": {entry: values.tolist() for entry, values in transfer.items()},
    }

    # device sensitivities for the dies, at the corner's two loads and at the
    # tester's condition; a corner that is the tester's condition is not run twice
    devices = mismatch.flatten(Path(netlist).read_text(errors="replace"), decks.blocks_instances())
    loop_devices = mismatch.mos_in_loop(devices)
    pairs, placed = mismatch.branches(loop_devices)
    tester = at_search_condition(header)
    settled_at["search"] = settled_at["0"]
    if not tester:
        place = folder / "settle_search"
        place.mkdir(exist_ok=True)
        decks.run_settled(place, "settle", lambda step: decks.settle_deck(header, netlist, root, "0", step, True))
        names, table = parameters.raw_ascii(place / "settled.raw")
        settled_at["search"] = decks.node_sets(names, table[0])
    conditions = {}
    for condition in ("0", "5m", "search"):
        if condition == "search" and tester:
            conditions["search"] = conditions["0"]
            continue
        load = "0" if condition == "search" else condition
        search = condition == "search"
        place = folder / f"sensitivity_{condition}"
        place.mkdir(exist_ok=True)
        where = f"sensitivities at {condition}"
        log = decks.run(place, "sensitivity", decks.sensitivity_deck(
            header, netlist, root, load, settled_at[condition], loop_devices, pairs, search))
        point = parameters.operating(decks.printed(log, decks.operating_names(), where), where)
        values = decks.printed(log, decks.sensitivity_names(loop_devices, pairs), where)
        count = len(loop_devices)
        branch = values[2 * count:]
        conditions[condition] = {
            "vout": point["vout"], "vfb": point["vfb"], "taps": point["taps"],
            "gm": values[:count], "id": values[count:2 * count],
            "sensitivity": [sign * branch[k] for k, sign in placed],
        }
    law = mismatch.kit_law(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models")
    segments = mismatch.ladder_segments(devices)
    contents["dies"] = {
        "law": {kind: list(values) for kind, values in law.items()},
        "devices": [{"path": device.path, "kind": device.kind, "w": device.w, "l": device.l, "m": device.m}
                    for device in loop_devices],
        "segments": {"upper": [[part.w, part.l] for part in segments["upper"]],
                     "lower": [[part.w, part.l] for part in segments["lower"]],
                     "units": [[segments["units"][k].w, segments["units"][k].l] for k in range(trim.CODES - 1)]},
        "conditions": conditions,
    }
    return contents


def at_search_condition(header):
    """Whether the corner's header is already at the tester's 27 C and 3.3 V."""
    text = Path(header).read_text(errors="replace")
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temperature or not supply:
        raise ModelError(f"{header}: no .temp or vdd line")
    return (math.isclose(float(temperature.group(1)), decks.SEARCH_TEMPERATURE)
            and math.isclose(float(supply.group(1)), decks.SEARCH_SUPPLY))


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


def die_outcome(model):
    """500 dies drawn from the kit's law, searched at the tester's condition and held."""
    table = model["dies"]
    devices = [mismatch.Device(item["path"], item["kind"], [], item["w"], item["l"], 1, item["m"])
               for item in table["devices"]]
    segments = {name: [mismatch.Device(name, "rhigh", [], w, l, 1, 1) for w, l in table["segments"][name]]
                for name in ("upper", "lower")}
    segments["units"] = {k: mismatch.Device("unit", "rhigh", [], w, l, 1, 1)
                         for k, (w, l) in enumerate(table["segments"]["units"])}
    draws = mismatch.draw(table["law"], devices, segments)
    return mismatch.population(table["conditions"], draws), draws


def dies(model):
    """Yield with its interval, spreads and codes of the 500 dies."""
    table = model["dies"]
    outcome, draws = die_outcome(model)
    passed = int(np.sum(outcome["worst"] <= trim.LIMIT))
    low, high = mismatch.binomial_interval(passed, len(outcome["worst"]))
    search = table["conditions"]["search"]
    result = {
        "model_dies": len(outcome["worst"]),
        "model_trim_yield_pct": 100.0 * passed / len(outcome["worst"]),
        "model_trim_yield_low_pct": 100.0 * low,
        "model_trim_yield_high_pct": 100.0 * high,
        "model_untrimmed_sigma_mv": 1e3 * float(np.std(outcome["untrimmed"], ddof=1)),
        "model_untrimmed_worst_mv": 1e3 * float(np.max(np.abs(outcome["untrimmed"]))),
        "model_offset_sigma_mv": 1e3 * float(np.std(mismatch.offsets(draws, search), ddof=1)),
        "model_code_spread": float(np.std(outcome["codes"], ddof=1)),
        "model_code_min": int(outcome["codes"].min()),
        "model_code_max": int(outcome["codes"].max()),
        "model_codes_at_end": int(np.sum((outcome["codes"] == 0) | (outcome["codes"] == trim.CODES - 1))),
        "model_worst_trimmed_error_mv": 1e3 * float(outcome["worst"].max()),
        # the transistor trim bench prints the larger error of the two loads
        "model_trimmed_worst_rms_mv": 1e3 * float(np.sqrt(np.mean(outcome["worst"] ** 2))),
    }
    result["model_drift_sigma_mv"] = 1e3 * float(np.std(outcome["drift"], ddof=1))
    result["model_drift_worst_mv"] = 1e3 * float(np.max(np.abs(outcome["drift"])))

    # the tester's bin, both loads read at 27 C and 3.3 V, where the corner is that condition
    if table["conditions"]["search"] == table["conditions"]["0"]:
        binned = outcome["worst"] <= trim.LIMIT - GUARD_BAND
        low, high = mismatch.binomial_interval(int(np.sum(binned)), len(binned))
        result["model_test_yield_pct"] = 100.0 * float(np.mean(binned))
        result["model_test_yield_low_pct"] = 100.0 * low
        result["model_test_yield_high_pct"] = 100.0 * high
    for load in ("0", "5m"):
        error = outcome["errors"][load]
        result[f"model_trimmed_sigma_{load}_mv"] = 1e3 * float(np.std(error, ddof=1))
        result[f"model_trimmed_rms_{load}_mv"] = 1e3 * float(np.sqrt(np.mean(error ** 2)))
    return result


ROOTS_BELOW_HZ = 500e6
# the trim procedure's guard band: tester accuracy and the drift from 27 C and
# 3.3 V to the corners
GUARD_BAND = 2e-3
QUANTITY_UNITS = {"gm1": ("us", 1e6), "gm2": ("us", 1e6), "gm_mp": ("ms", 1e3), "g_out": ("us", 1e6),
                  "g2": ("us", 1e6), "cc1": ("pf", 1e12), "cc2": ("pf", 1e12), "c1": ("pf", 1e12),
                  "cl": ("pf", 1e12), "c2": ("pf", 1e12), "beta": ("", 1.0)}


def hand_placement(named):
    """Poles, zeros and crossover of the loop analysis' formula, in Hz."""
    two_pi = 2 * math.pi
    return {
        "p2": named["g_out"] / (two_pi * named["cl"]),
        "p3": named["g2"] / (two_pi * named["c2"]),
        "zb": named["beta"] * abs(named["gm1"]) / (two_pi * named["cc1"]),
        "wc": named["cc2"] * named["gm_mp"] / (two_pi * named["c2"] * named["cl"]),
    }


def equations(elements, circuit, load):
    """Named quantities, hand placement and the roots of both breaks at one load."""
    result = {}
    named = regulator.quantities(elements, circuit)
    for name, value in named.items():
        unit, scale = QUANTITY_UNITS[name]
        result[f"model_{name}_{load}" + (f"_{unit}" if unit else "")] = value * scale
    for name, value in hand_placement(named).items():
        result[f"model_hand_{name}_{load}_hz"] = value
    # the closed loop must have no pole in the right half plane, whatever a break reads
    result[f"model_closed_{load}_rhp_poles"] = int(np.sum(regulator.closed_loop_poles(circuit).real > 0))
    for name in regulator.BREAKS:
        poles, zeros = regulator.break_roots(circuit, name)
        poles, zeros, doublets = network.cancel_doublets(network.hertz(poles), network.hertz(zeros))
        result[f"model_{name}_{load}_doublets"] = doublets
        for kind, roots in (("pole", poles), ("zero", zeros)):
            listed = [(f, q) for f, q in roots if f < ROOTS_BELOW_HZ]
            result[f"model_{name}_{load}_{kind}s"] = len(listed)
            for k, (f, q) in enumerate(listed, 1):
                result[f"model_{name}_{load}_{kind}{k}_hz"] = f
                result[f"model_{name}_{load}_{kind}{k}_q"] = q
        try:
            margin, unity = loop.phase_margin(LOOP_FREQUENCY, regulator.break_return_ratio(circuit, name, LOOP_FREQUENCY))
        except ExtractionError as error:
            raise ModelError(f"return ratio at the {name} break, {load}: {error}") from None
        result[f"model_{name}_{load}_margin_deg"] = margin
        result[f"model_{name}_{load}_unity_hz"] = unity
    return result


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

    # the designer's quantities, the hand placement and the roots at both breaks
    for load in ("0", "5m"):
        result.update(equations(loads[load]["elements"], circuits[load], load))

    # load regulation from the output resistance over the current of MP
    drop = load_drop(model, circuits)
    result["model_load_regulation_mv"] = 1e3 * drop

    # noise, 10 Hz to 100 kHz at 5 mA: each block's density at vout from the
    # transistors' .noise, referred to its entry and carried back by the model
    noise = model["noise"]
    modelled, transistor = regulator.output_noise(heavy, noise)
    result["model_noise_uv"] = 1e6 * modelled["rms"]
    result["transistor_noise_uv"] = 1e6 * transistor["rms"]
    result["noise_error_db"] = abs(20 * math.log10(modelled["rms"] / transistor["rms"]))
    result["noise_density_error_db"] = float(np.max(np.abs(10 * np.log10(modelled["power"] / transistor["power"]))))
    for block, value in modelled["blocks"].items():
        result[f"model_noise_{block}_uv"] = 1e6 * value

    # output against code, nominal die at no load
    string, feedback = nominal_die(model)
    for code in (0, 16, 31):
        result[f"model_vout_code{code}"] = float(trim.output(feedback, *string, code))

    # 500 dies from the kit's law
    result.update(dies(model))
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
