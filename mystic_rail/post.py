# ------------------------------------------------------------------------------
# post.py    bench post script, prints figures from wrdata files
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

from mystic_rail import ExtractionError, loop, psrr, step, waves

AC_POINTS = 10
TRANSIENT_POINTS = 20
HIGH_BAND = (1e6, 100e6)
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?s?", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractionError(f"cannot read '{text}' as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# ------------------------------------------------------------------ benches

def stability(folder, options):
    figures = {}
    for name, figure in (("tian.dat", "phase_margin_deg"), ("tian_vfb.dat", "phase_margin_vfb_deg")):
        path = folder / name
        if name == "tian_vfb.dat" and not path.exists():
            continue
        frequency, (v1, i1, v2, i2) = waves.read(path, 4, "complex", minimum=AC_POINTS)
        ratio = loop.return_ratio(v1, i1, v2, i2)
        margin, unity = loop.phase_margin(frequency, ratio)
        figures[figure] = margin
        if figure == "phase_margin_deg":
            figures["unity_gain_hz"] = unity
            figures["lowest_phase_deg"], _ = loop.lowest_phase(frequency, ratio)
    return figures


def supply_rejection(folder, options):
    frequency, (response,) = waves.read(folder / "psrr.dat", 1, "complex", minimum=AC_POINTS)
    worst, _ = psrr.worst_psrr_db(frequency, response, *HIGH_BAND)
    return {
        "psrr_10k_db": psrr.psrr_db(frequency, response, 10e3),
        "psrr_1m_db": psrr.psrr_db(frequency, response, 1e6),
        "psrr_worst_hf_db": worst,
    }


def load_step(folder, options):
    if options.rise is None or options.fall is None or options.end is None:
        raise ExtractionError("load_step needs --rise, --fall and --end")
    rise, fall, end = (spice_number(text) for text in (options.rise, options.fall, options.end))
    settle = spice_number(options.settle)
    time, (vout,) = waves.read(folder / "load_step.dat", 1, "real", minimum=TRANSIENT_POINTS, end=end)
    return step.load_step(time, vout, rise, fall, end, settle=settle)


BENCHES = {"stability": stability, "psrr": supply_rejection, "load_step": load_step}


# ------------------------------------------------------------------ command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ExtractionError(message)


def main(arguments=None):
    parser = Parser(prog="python3 -m mystic_rail.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder")
    parser.add_argument("--rise")
    parser.add_argument("--fall")
    parser.add_argument("--end")
    parser.add_argument("--settle", default="10u")
    try:
        options = parser.parse_args(arguments)
        folder = Path(options.folder)
        if not folder.is_dir():
            raise ExtractionError(f"{folder}: no such run folder")
        figures = BENCHES[options.bench](folder, options)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ExtractionError(f"{name} is not finite")
    except ExtractionError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"post: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # Figures are printed only once every one of them is measured, so a failed
    # run leaves stdout empty and signoff sees no partial set.
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
