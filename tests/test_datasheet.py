# ------------------------------------------------------------------------------
# test_datasheet.py    device ratings and the trim point of one die
# ------------------------------------------------------------------------------

import pytest

from mystic_rail import ratings, trim_point
from mystic_rail.model import mismatch, trim

NETLIST = """
.subckt pair vin vss a b
XMP a g vin vin sg13_hv_pmos w=2u l=1u
XMN b g vss vss sg13_hv_nmos w=2u l=1u
.ends
"""


def test_device_voltages_pick_the_worst_device():
    devices = mismatch.flatten(NETLIST, ["xdut vin 0 out low pair"])
    voltages = {"vin": 3.6, "out": 1.2, "low": 0.4, "xdut.g": 0.5}
    worst = ratings.device_voltages(devices, voltages)
    # MP: vgs = 0.5 - 3.6, vds = 1.2 - 3.6; MN: vgs 0.5, vds 0.4, vdb 0.4
    assert worst["VGS_MAX"] == (pytest.approx(3.1), "xdut.xmp")
    assert worst["VDS_MAX"] == (pytest.approx(2.4), "xdut.xmp")
    assert worst["VGB_MAX"] == (pytest.approx(3.1), "xdut.xmp")
    assert worst["VSB_MAX"] == (0.0, "")


def test_kit_limits_read_once(tmp_path):
    cards = tmp_path / ratings.MODEL_CARDS
    cards.parent.mkdir(parents=True)
    line = "+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0\n+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6\n"
    cards.write_text(line * 2)
    assert ratings.kit_limits(tmp_path)["VDB_MAX"] == 1.6
    cards.write_text(line + line.replace("VDS_MAX = 3.0", "VDS_MAX = 3.3"))
    with pytest.raises(Exception, match="VDS_MAX is given 2 ways"):
        ratings.kit_limits(tmp_path)


def die_log(vfb_rest, vfb_load, vout=1.2):
    taps = [vout * (0.5167 - k * (0.0334 / 31)) for k in range(32)]
    lines = [f"rest_vout = {vout}", f"rest_vfb = {vfb_rest}", f"load_vout = {vout}", f"load_vfb = {vfb_load}"]
    lines += [f"v(xdut.xdivider.tap{k}) = {tap!r}" for k, tap in enumerate(taps)]
    return "\n".join(lines) + "\n", taps


def test_trim_point_finds_the_searched_code(tmp_path, monkeypatch, capsys):
    # a die 6 mV high at code 16 ends a few codes down, and its error there
    # is the string's step less what the search leaves
    log, taps = die_log(0.6025, 0.6026)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_point.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    string = trim.string_from_taps(1.2, taps)
    expected = trim.search(lambda code: trim.output(0.6025, *string, code) > trim_point.THRESHOLD)
    assert int(printed["point_code"]) == expected < 16
    assert abs(float(printed["point_error_0_mv"])) < 1.5
    assert float(printed["point_error_5m_mv"]) > float(printed["point_error_0_mv"])


def test_trim_point_fails_on_a_missing_tap(tmp_path, monkeypatch):
    log, _ = die_log(0.6, 0.6)
    (tmp_path / "run.log").write_text(log.replace("tap7)", "tap7_lost)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_point.main() == 1
