# ------------------------------------------------------------------------------
# test_model.py    model equations on circuits with known answers
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from mystic_rail import loop
from mystic_rail.model import ModelError, decks, mismatch, network, parameters, regulator, trim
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


# ------------------------------------------------------------------ poles and zeros
# two poles a decade apart: 318 kHz at a and 31.8 kHz at out (R1 C1 and
# R2 C2 of the Miller case are equal, a double pole)
CA, CO = 0.5e-12, 50e-12


def two_pole(order):
    # gm1 into R1 || CA at a, gm2 from a into R2 || CO at out: poles at
    # 1/(2 pi R1 CA) and 1/(2 pi R2 CO), no finite zero
    circuit = Network(order, ["in"])
    circuit.transconductance("a", "in", "0", GM1)
    circuit.admittance("a", "0", g=1 / R1, c=CA)
    circuit.transconductance("out", "0", "a", GM2)
    circuit.admittance("out", "0", g=1 / R2, c=CO)
    return circuit


@pytest.mark.parametrize("order", [["a", "out"], ["out", "a"]])
def test_poles_of_a_two_pole_circuit(order):
    found = network.hertz(network.poles(two_pole(order)))
    expected = sorted([1 / (2 * np.pi * R1 * CA), 1 / (2 * np.pi * R2 * CO)])
    assert [f for f, _ in found] == pytest.approx(expected, rel=1e-9)
    assert [q for _, q in found] == pytest.approx([0.5, 0.5])
    # the lowest is listed first whatever the node order: the dominant pole
    assert found[0][0] == pytest.approx(min(expected), rel=1e-9)
    # an injection at a reaches out through gm2 alone: no zero
    assert len(network.zeros(two_pole(order), "a", "out")) == 0


# lead network: a current into a, R1 from a to ground, R2 || C2 from a to b,
# R3 || C3 from b to ground. v(b)/i(a) has a left-half-plane zero at
# -1/(R2 C2), where R2 || C2 opens.
RA, RB, CB, RC, CC3 = 10e3, 100e3, 2e-12, 50e3, 20e-12


def lead(order):
    circuit = Network(order)
    circuit.admittance("a", "0", g=1 / RA)
    circuit.admittance("a", "b", g=1 / RB, c=CB)
    circuit.admittance("b", "0", g=1 / RC, c=CC3)
    return circuit


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_left_half_plane_zero(order):
    zeros = network.zeros(lead(order), "a", "b")
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(-1 / (RB * CB), rel=1e-9)
    assert network.hertz(zeros)[0][1] == pytest.approx(0.5)
    # the poles: (G1 + Y2)(Y2 + Y3) - Y2^2 = G1 Y2 + G1 Y3 + Y2 Y3 = 0
    poles = network.poles(lead(order))
    g1, g2, g3 = 1 / RA, 1 / RB, 1 / RC
    expected = np.roots([CB * CC3, g1 * CB + g1 * CC3 + g2 * CC3 + g3 * CB, g1 * g2 + g1 * g3 + g2 * g3])
    assert sorted(poles.real) == pytest.approx(sorted(expected.real), rel=1e-9)


def test_right_half_plane_zero_keeps_its_sign():
    # the Miller amplifier's zero at +gm2/Cc: Q is negative in the right half plane
    zeros = network.hertz(network.zeros(miller(), "a", "out"))
    assert zeros == [(pytest.approx(GM2 / (2 * np.pi * CC), rel=1e-9), pytest.approx(-0.5))]


def test_lagged_entry_is_a_pole():
    # gm/(1 + s tau) from a into out gives out the lag's pole beside its own
    circuit = Network(["a", "out"])
    circuit.admittance("a", "0", g=1e-3)
    circuit.entry("out", "a", -1e-3, tau=1e-9)
    circuit.admittance("out", "0", g=1e-4, c=1e-12)
    found = sorted(f for f, _ in network.hertz(network.poles(circuit)))
    assert found == pytest.approx(sorted([1e-4 / (2 * np.pi * 1e-12), 1 / (2 * np.pi * 1e-9)]), rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_doublets_cancel_nearest_first(reverse):
    poles = [(100.0, 0.5), (1e4, 0.5), (1.02e6, 0.5)]
    zeros = [(1.01e4, 0.5), (1.0e6, 0.5), (3e5, -0.5)]
    if reverse:
        poles, zeros = poles[::-1], zeros[::-1]
    left_poles, left_zeros, dropped = network.cancel_doublets(poles, zeros)
    assert dropped == 2
    assert left_poles == [(100.0, 0.5)]
    assert left_zeros == [(3e5, -0.5)]


def test_bode_return_ratio_of_a_lead_break():
    # T = y Z0 through one entry: two stages, the loop closed by g_f from out to a
    circuit = Network(["a", "out"])
    circuit.admittance("a", "0", g=1 / R1, c=C1)
    circuit.transconductance("out", "0", "a", GM2)
    circuit.admittance("out", "0", g=1 / R2, c=C2)
    circuit.entry("a", "out", 1e-4)        # feedback conductance into a
    frequency = np.logspace(1, 9, 50)
    opened = Network(["a", "out"])
    opened.g, opened.c, opened.tau = circuit.g.copy(), circuit.c.copy(), circuit.tau.copy()
    opened.g[0, 1] = 0.0
    ratio = 1e-4 * opened.voltage(frequency, "out", currents={"a": 1.0})
    s = 2j * np.pi * frequency
    expected = 1e-4 * -GM2 * R1 * R2 / ((1 + s * R1 * C1) * (1 + s * R2 * C2))
    assert ratio == pytest.approx(expected, rel=1e-9)
    # 1 + T is det(Y)/det(Y0): the closed loop's poles are the roots of D + N,
    # here one in the right half plane, since T is negative (positive feedback)
    closed = network.poles(circuit)
    numerator = 1e-4 * -GM2 * R1 * R2
    assert len(closed) == 2
    for pole in closed:
        assert abs((1 + pole * R1 * C1) * (1 + pole * R2 * C2) + numerator) < 1e-6 * abs(numerator)
    assert sum(pole.real > 0 for pole in closed) == 1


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
    # an entry given a tau lags; one without keeps its C
    elements = {name: (0.0, 0.0, 0.0) for name in regulator.element_names()}
    for node in regulator.NODES:
        for label in regulator.ELEMENTS[node].values():
            if regulator.element_position(f"{node}.{label}") == (node, node):
                elements[f"{node}.{label}"] = (1e-4, 1e-12, 0.0)
    elements["gate_ea.pullup"] = (1.5e-3, -3e-14, 2e-11)
    elements["ncb.mpd_cgd"] = (0.0, -1.7e-14, 0.0)
    circuit = regulator.network(elements)
    row, column = circuit.index["gate_ea"], circuit.index["da"]
    assert circuit.tau[row, column] == pytest.approx(2e-11)
    assert circuit.c[row, column] == 0.0
    row, column = circuit.index["ncb"], circuit.index["nd"]
    assert circuit.tau[row, column] == 0.0
    assert circuit.c[row, column] == pytest.approx(-1.7e-14)


@pytest.mark.parametrize("lagging", [True, False])
def test_lag_chosen_by_the_check_frequency(lagging):
    # gm through an unheld node, gm/(1 + s tau), and gm beside a capacitor,
    # gm - sC, read alike at the fitting frequencies; the check frequency parts them
    gm, capacitor = 1.2e-4, 8e-12
    tau = capacitor / gm
    omega = 2 * np.pi * parameters.CHECK_HZ
    measured = gm / (1 + 1j * omega * tau) if lagging else gm - 1j * omega * capacitor
    found = parameters.lag(gm, -capacitor, measured, diagonal=False)
    assert found == (pytest.approx(tau) if lagging else 0.0)
    assert parameters.lag(gm, -capacitor, measured, diagonal=True) == 0.0
    assert parameters.lag(gm, capacitor, measured, diagonal=False) == 0.0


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


# ------------------------------------------------------------------ dies from the kit's law
def test_binomial_interval():
    # Clopper-Pearson: all of 500 pass gives (1 - 0.025^(1/500), 1); the
    # interval of 0 of n is the mirror image
    low, high = mismatch.binomial_interval(500, 500)
    assert high == 1.0 and low == pytest.approx(0.025 ** (1 / 500), rel=1e-6)
    low, high = mismatch.binomial_interval(0, 200)
    assert low == 0.0 and high == pytest.approx(1 - 0.025 ** (1 / 200), rel=1e-6)
    low, high = mismatch.binomial_interval(250, 500)
    assert low < 0.5 < high and 0.5 - low == pytest.approx(high - 0.5, rel=1e-3)
    with pytest.raises(ModelError):
        mismatch.binomial_interval(3, 2)


def test_mos_sigma_scales_with_area():
    law = {"sg13_hv_nmos": (7e-3, 5e-3)}
    assert mismatch.mos_sigma(law, "sg13_hv_nmos", 1e-6, 1e-6) == pytest.approx((7e-3, 5e-3))
    # four times the area halves both; a device of m = 4 is one draw of four times the area
    assert mismatch.mos_sigma(law, "sg13_hv_nmos", 4e-6, 1e-6) == pytest.approx((3.5e-3, 2.5e-3))
    assert mismatch.mos_sigma(law, "sg13_hv_nmos", 1e-6, 1e-6, 4) == pytest.approx((3.5e-3, 2.5e-3))


def test_rhigh_sigma_terms():
    # the sheet term alone, for a segment wide and long enough that w and l do not count
    law = {"rhigh": (0.05, 0.0, 0.0)}
    w = 100e-6 + mismatch.RHIGH_NARROWING
    assert mismatch.rhigh_sigma(law, w, 100e-6) == pytest.approx(0.05 / 100)
    law = {"rhigh": (0.0, 0.01e-6, 0.0)}
    assert mismatch.rhigh_sigma(law, 2e-6 + mismatch.RHIGH_NARROWING, 4e-6) == pytest.approx(0.01 / (2 * 2))


NETLIST = """
.subckt cell vin vss out
XM1 out g vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1
XM2 vss g out vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM3 vss vss vss vss sg13_hv_nmos w=1u l=1u
XR_upper0 vin g vss rhigh w=2u l=20u m=1 b=0
xinner g out inner
.ends
.subckt inner a b
XM4 b a vdd_inner vdd_inner sg13_hv_pmos w=4u
+ l=2u
.ends
"""


def test_flatten_names_nets_as_ngspice_does():
    devices = mismatch.flatten(NETLIST, ["xtop supply 0 vout cell"])
    paths = [device.path for device in devices]
    assert paths == ["xtop.xm1", "xtop.xm2", "xtop.xm3", "xtop.xr_upper0", "xtop.xinner.xm4"]
    assert devices[0].nets == ["vout", "xtop.g", "0", "0"]
    assert devices[4].nets == ["vout", "xtop.g", "xtop.xinner.vdd_inner", "xtop.xinner.vdd_inner"]
    assert devices[4].l == pytest.approx(2e-6)
    assert devices[0].operating("gm") == "@n.xtop.xm1.nsg13_hv_nmos[gm]"
    # the dummy has one net at both ends and carries no current
    assert [device.path for device in mismatch.mos_in_loop(devices)] == ["xtop.xm1", "xtop.xm2", "xtop.xinner.xm4"]


def test_branches_share_a_simulation():
    devices = mismatch.mos_in_loop(mismatch.flatten(NETLIST, ["xtop supply 0 vout cell"]))
    pairs, placed = mismatch.branches(devices)
    # XM1 and XM2 lie across the same two nets, named in the other order
    assert pairs == [("vout", "0"), ("vout", "xtop.xinner.vdd_inner")]
    assert placed == [(0, 1.0), (0, -1.0), (1, 1.0)]


def test_trimmed_dies_cancel_a_common_offset():
    # dies with an offset that is the same at the search and at the corner
    # trim to within half a step; an offset that appears only at the corner stays
    vout, vfb = 1.2, 0.6
    taps = vout * (np.linspace(0.5167, 0.4833, 32))
    condition = {"vout": vout, "vfb": vfb, "taps": list(taps), "gm": [1e-5], "id": [1e-6], "sensitivity": [1e3]}
    draws = {"vt": np.array([[0.8], [-0.5], [0.0]]), "beta": np.zeros((3, 1)),
             "strings": {"upper": np.zeros(3), "lower": np.zeros(3), "units": np.zeros((3, 31))}}
    outcome = mismatch.population({"search": condition, "0": condition, "5m": condition}, draws)
    step = vout * (taps[0] - taps[1]) / taps[16]
    assert np.all(np.abs(outcome["errors"]["0"]) <= step)
    assert outcome["untrimmed"] == pytest.approx(1e-5 * 1e3 * np.array([0.8, -0.5, 0.0]), abs=step)
    shifted = dict(condition, sensitivity=[2e3])
    moved = mismatch.population({"search": condition, "0": condition, "5m": shifted}, draws)
    assert abs(moved["errors"]["5m"][0] - moved["errors"]["0"][0]) == pytest.approx(8e-3 * vfb / vout * vout / vfb,
                                                                                     rel=0.1)
