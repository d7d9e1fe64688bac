# ------------------------------------------------------------------------------
# ratings.py    device voltages against the kit's limits
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from mystic_rail.model import ModelError, decks, mismatch, parameters

# the kit's limits are written on the sg13_hv model cards
MODEL_CARDS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
LIMITS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")
MACRO = "netlist/mystic_rail.spice"
TOP = "xdut vin 0 vout vref ibias trim4 trim3 trim2 trim1 trim0 vddd mystic_rail"
# the largest input sets every largest device voltage
INPUTS = (3.6,)
LOADS = ("0", "5m")


def kit_limits(root):
    """{name: volts} of the sg13_hv cards; every card must give the same."""
    text = (Path(root) / MODEL_CARDS).read_text(errors="replace")
    found = {}
    for name in LIMITS:
        values = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([-+\d.eE]+)", text)}
        if len(values) != 1:
            raise ModelError(f"{MODEL_CARDS}: {name} is given {len(values)} ways")
        found[name] = values.pop()
    return found


def deck(header, netlist, root, vin, load):
    return f"""* mystic_rail ratings: node voltages at {vin} V and {load} A
{decks._includes(header, netlist, root)}.include {root}/{MACRO}
.param iload={load}
{TOP}
bload vout 0 i = {{iload}} * tanh(max(v(vout), 0) / 0.1)
.control
optran 0 0 0 10n 60u 0
alter vvin dc = {vin}
op
set filetype=ascii
write ratings.raw
.endc
.end
"""


def device_voltages(devices, voltages):
    """Largest |Vgs| ... |Vsb| over the MOS of the macro, and which device holds each."""
    worst = {name: (0.0, "") for name in LIMITS}
    level = lambda net: 0.0 if net == "0" else voltages[net]
    for device in devices:
        if device.kind not in mismatch.KIT_MOS:
            continue
        drain, gate, source, body = (level(net) for net in device.nets)
        pairs = {"VGS_MAX": gate - source, "VGD_MAX": gate - drain, "VGB_MAX": gate - body,
                 "VDS_MAX": drain - source, "VDB_MAX": drain - body, "VSB_MAX": source - body}
        for name, value in pairs.items():
            if abs(value) > worst[name][0]:
                worst[name] = (abs(value), device.path)
    return worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        root = Path.cwd().resolve()
        limits = kit_limits(os.environ["PDK_ROOT"])
        text = Path(netlist).read_text(errors="replace") + (root / MACRO).read_text(errors="replace")
        devices = mismatch.flatten(text, [TOP])
        worst = {name: (0.0, "", "") for name in LIMITS}
        for vin in INPUTS:
            for load in LOADS:
                place = folder / f"vin{vin}_{load}"
                place.mkdir(exist_ok=True)
                decks.run(place, "ratings", deck(header, netlist, root, vin, load))
                names, table = parameters.raw_ascii(place / "ratings.raw")
                voltages = {re.sub(r"^v\((.*)\)$", r"\1", name).lower(): value for name, value in zip(names, table[0])}
                for name, (value, path) in device_voltages(devices, voltages).items():
                    if value > worst[name][0]:
                        worst[name] = (value, path, f"{vin} V, {load} A")
    except (ModelError, KeyError, OSError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        return 1
    for name in LIMITS:
        value, path, where = worst[name]
        print(f"{name.lower().replace('_max', '')}_v = {value:.6g}")
        print(f"{name.lower().replace('_max', '')}_limit_v = {limits[name]:.6g}")
        print(f"ratings: {name} {value:.3f} V at {path}, {where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
