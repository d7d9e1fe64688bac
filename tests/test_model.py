# ------------------------------------------------------------------------------
# test_model.py    model equations on circuits with known answers
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from mystic_rail import loop
from mystic_rail.model import ModelError, decks, parameters, regulator, trim
from mystic_rail.model.network import Network


# ------------------------------------------------------------------ single pole
def test_single_pole():
    # gm into R || C: gain gm R, pole 1/(2 pi R C)
    gm, r, c = 1e-3, 100e3, 10e-12
    circuit = Network(["out"], ["in"])
    circuit.transconductance("out", "in", "0", gm)
    circuit.admittance("out", "0", g=1 / r, c=c)
    pole = 1 / (2 * np.pi * r * c)

    low, corner = circuit.voltage([pole / 1e3, pole], "out", voltages={"in": 1.0})
    assert abs(low) == pytest.approx(gm * r, rel=1e-3)
    assert np.angle(low, deg=True) == pytest.approx(0.0, abs=0.1)
    assert abs(corner) == pytest.approx(gm * r / np.sqrt(2), rel=1e-6)
    assert np.angle(corner, deg=True) == pytest.approx(-45.0, abs=1e-6)


# ------------------------------------------------------------------ two-stage Miller amplifier
GM1, R1, C1 = 100e-6, 1e6, 0.5e-12
GM2, R2, C2 = 1e-3, 100e3, 5e-12
CC = 2e-12


def miller():
    circuit = Network(["a", "out"], ["in"])
    circuit.transconductance("a", "in", "0", GM1)
    circuit.admittance("a", "0", g=1 / R1, c=C1)
    circuit.transconductance("out", "0", "a", GM2)
    circuit.admittance("out", "0", g=1 / R2, c=C2)
    circuit.admittance("a", "out", c=CC)
    return circuit


def test_miller_dc_gain_and_sign():
    gain = miller().voltage([1e-2], "out", voltages={"in": 1.0})[0]
    assert gain.real == pytest.approx(-GM1 * R1 * GM2 * R2, rel=1e-4)


def test_miller_pole_splitting():
    # dominant pole 1/(2 pi R1 gm2 R2 Cc), second near gm2 Cc/(2 pi (C1 C2 + Cc (C1 + C2)))
    dominant = 1 / (2 * np.pi * R1 * GM2 * R2 * CC)
    second = GM2 * CC / (2 * np.pi * (C1 * C2 + CC * (C1 + C2)))
    circuit = miller()
    dc = abs(circuit.voltage([1e-2], "out", voltages={"in": 1.0})[0])
    at_dominant = abs(circuit.voltage([dominant], "out", voltages={"in": 1.0})[0])
    assert at_dominant / dc == pytest.approx(1 / np.sqrt(2), rel=0.02)

    # the unity-gain frequency is gm1/(2 pi Cc), and the second pole costs about
    # arctan(fu/second) of phase there
    unity = GM1 / (2 * np.pi * CC)
    frequency = np.logspace(5, 9, 4001)
    response = circuit.voltage(frequency, "out", voltages={"in": 1.0})
    crossing = frequency[np.argmin(np.abs(np.abs(response) - 1))]
    assert crossing == pytest.approx(unity, rel=0.1)


def test_miller_right_half_plane_zero():
    # The numerator is gm1 (s Cc - gm2), a zero at +gm2/Cc. From the inverting
    # DC gain the two poles and the right-half-plane zero turn the phase by
    # -270 degrees; a left-half-plane zero would leave -90.
    zero = GM2 / (2 * np.pi * CC)
    frequency = np.logspace(-2, np.log10(zero) + 4, 3001)
    response = miller().voltage(frequency, "out", voltages={"in": 1.0})
    phase = np.degrees(np.unwrap(np.angle(response)))
    assert phase[-1] - phase[0] == pytest.approx(-270.0, abs=5.0)

    # at the zero the numerator has grown by sqrt(2) over its DC value
    poles = miller().voltage([zero], "out", voltages={"in": 1.0})[0]
    s_zero = 2j * np.pi * zero
    numerator = GM1 * (s_zero * CC - GM2)
    assert abs(numerator) / (GM1 * GM2) == pytest.approx(np.sqrt(2), rel=1e-9)
    denominator = ((1 / R1 + s_zero * (C1 + CC)) * (1 / R2 + s_zero * (C2 + CC)) + s_zero * CC * (GM2 - s_zero * CC))
    assert poles == pytest.approx(numerator / denominator, rel=1e-9)


# ------------------------------------------------------------------ return ratio at the gate lead
def lead_loop():
    # gate_ea drives gate through the lead; gate drives out, out returns to gate_ea
    circuit = Network(["gate_ea", "gate", "out"])
    circuit.transconductance("out", "0", "gate", GM2)
    circuit.admittance("out", "0", g=1 / R2, c=C2)
    circuit.transconductance("gate_ea", "out", "0", GM1)
    circuit.admittance("gate_ea", "0", g=1 / R1, c=C1)
    return circuit


def test_tian_probe_two_poles():
    # T = gm1 R1 gm2 R2 / ((1 + s R1 C1)(1 + s R2 C2)), the loading of the
    # break held by the probe
    frequency = np.logspace(0, 10, 4001)
    ratio = regulator.return_ratio(lead_loop(), frequency)
    s = 2j * np.pi * frequency
    expected = GM1 * R1 * GM2 * R2 / ((1 + s * R1 * C1) * (1 + s * R2 * C2))
    assert ratio == pytest.approx(expected, rel=1e-6)

    margin, unity = regulator.phase_margin(lead_loop(), frequency)
    analytic, analytic_unity = loop.phase_margin(frequency, expected)
    assert margin == pytest.approx(analytic, abs=0.05)
    assert unity == pytest.approx(analytic_unity, rel=1e-3)


# ------------------------------------------------------------------ element table
def test_element_table_covers_every_node():
    known = set(regulator.NODES) | set(regulator.DRIVEN)
    assert set(regulator.ELEMENTS) == set(regulator.NODES)
    for row, columns in regulator.ELEMENTS.items():
        assert row in columns
        assert set(columns) <= known
        assert len(set(columns.values())) == len(columns), f"{row} repeats a label"
    assert set(decks.NETS) == set(regulator.NODES)
    for path, (column, rows) in regulator.PATHS.items():
        assert column in regulator.SUPPLIES and set(rows) <= set(regulator.NODES)


def test_stage2_nodes_held():
    # the crossover at 5 mA is set inside stage 2 and by the cascode bias
    for node in ("da", "nd", "yd", "sense", "vcasn"):
        assert node in regulator.NODES
    assert regulator.element_position("vout.cc2") == ("vout", "yd")
    assert regulator.element_position("yd.cc2") == ("yd", "vout")


def test_lag_only_for_unheld_transconductance():
    # a transconductance whose C has the opposite sign gets a lag, a coupling keeps its C
    elements = {name: (0.0, 0.0) for name in regulator.element_names()}
    for node in regulator.NODES:
        for label in regulator.ELEMENTS[node].values():
            if regulator.element_position(f"{node}.{label}") == (node, node):
                elements[f"{node}.{label}"] = (1e-4, 1e-12)
    elements["gate_ea.pullup"] = (1.5e-3, -3e-14)
    elements["ncb.mpd_cgd"] = (0.0, -1.7e-14)
    circuit = regulator.network(elements)
    row, column = circuit.index["gate_ea"], circuit.index["da"]
    assert circuit.tau[row, column] == pytest.approx(2e-11)
    assert circuit.c[row, column] == 0.0
    row, column = circuit.index["ncb"], circuit.index["nd"]
    assert circuit.tau[row, column] == 0.0
    assert circuit.c[row, column] == pytest.approx(-1.7e-14)


def test_nets_schematic_and_extracted(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt ldo_stage2 vin vss\n.ends\n.subckt ldo_ea vin vss\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt ldo_ea vin vss\nX1 gate xstage2_da vin vin sg13_hv_pmos\n.ends\n")
    assert decks.nets(schematic)["da"] == "xea.xstage2.da"
    assert decks.nets(extracted)["da"] == "xea.xstage2_da"
    assert decks.nets(extracted)["nd"] == "xea.xstage2_nd"
    assert decks.nets(extracted)["yd"] == "xea.yd"


# ------------------------------------------------------------------ resistive divider
def test_divider_ratio():
    upper, lower = 120e3, 120e3
    circuit = Network(["fb"], ["vout"])
    circuit.admittance("vout", "fb", g=1 / upper)
    circuit.admittance("fb", "0", g=1 / lower)
    assert circuit.voltage([1.0], "fb", voltages={"vout": 1.2})[0] == pytest.approx(0.6, rel=1e-12)
    assert circuit.voltage([1.0], "fb", voltages={"vout": 1.0})[0].real == pytest.approx(
        lower / (upper + lower), rel=1e-12)


def test_ladder_law():
    # 8 upper units, 31 ladder units of u, 8 lower units: vfb/vout at a code
    unit, string = 258.0, 15e3
    taps = np.array([(8 * string + (31 - k) * unit) for k in range(32)])
    total = 16 * string + 31 * unit
    vout = 1.2
    upper, units, lower = trim.string_from_taps(vout, vout * taps / total)
    assert trim.ratio(upper, units, lower, 16) == pytest.approx((8 * string + 15 * unit) / total)
    low, high = (trim.output(0.6, upper, units, lower, code) for code in (0, 31))
    assert low < trim.output(0.6, upper, units, lower, 16) < high
    assert low == pytest.approx(0.6 * total / (8 * string + 31 * unit), rel=1e-12)


def test_search_matches_logic():
    # vout rises with the code; the search ends on the last code at or below the threshold
    outputs = 1.16 + 0.0026 * np.arange(32)
    for threshold in (1.1601, 1.2013, 1.23, 1.3):
        expected = max([code for code in range(32) if outputs[code] <= threshold], default=0)
        assert trim.search(lambda code: outputs[code] > threshold) == expected


def test_load_regulation_power_law():
    # R = 1/I (a gm that follows the current) integrates to ln(I1/I0) exactly,
    # and a constant R to R (I1 - I0)
    currents = [1e-6, 1e-4, 1e-2]
    assert regulator.load_regulation(currents, [1 / i for i in currents]) == pytest.approx(np.log(1e4), rel=1e-9)
    assert regulator.load_regulation(currents, [2.0, 2.0, 2.0]) == pytest.approx(2.0 * (1e-2 - 1e-6), rel=1e-9)


# ------------------------------------------------------------------ parameter file
def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        parameters.read(tmp_path / "model_parameters.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"format": "mystic_rail model parameters 2", "corner": "tt", "loads": {"0": ')
    with pytest.raises(ModelError, match="not a parameter file"):
        parameters.read(path)


def test_parameter_file_missing_entry(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"format": parameters.FORMAT, "corner": "tt", "loads": {}}))
    with pytest.raises(ModelError, match="no loads.0"):
        parameters.read(path)


# ------------------------------------------------------------------ settling retries
def test_settled_run_tries_the_next_step(monkeypatch):
    tried = []

    def fake_run(folder, name, text):
        tried.append(text)
        if text != "deck 20n":
            raise ModelError(f"{text} failed")
        return "log"

    monkeypatch.setattr(decks, "run", fake_run)
    assert decks.run_settled("folder", "settle", lambda step: f"deck {step}") == "log"
    assert tried == ["deck 50n", "deck 20n"]


def test_settled_run_raises_the_last_failure(monkeypatch):
    def fake_run(folder, name, text):
        raise ModelError(f"{text} failed")

    monkeypatch.setattr(decks, "run", fake_run)
    with pytest.raises(ModelError, match="deck 10n failed"):
        decks.run_settled("folder", "settle", lambda step: f"deck {step}")
