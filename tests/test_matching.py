# ------------------------------------------------------------------------------
# test_matching.py    matched-group figures on small GDS files
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT = pathlib.Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import matching  # noqa: E402

ACTIV, MIM, M1 = (1, 0), (36, 0), (8, 0)
GROUP = [(("MA", "da", "g1", "s"), ("MB", "db", "g2", "s"))]


def write_gds(path, units, shapes=()):
    """units: (device, x, y, mirrored); each unit is a 2 x 4 um active."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_ea")
    for index, (device, x, y, mirrored) in enumerate(units):
        cell = layout.create_cell(f"{device}_0_{index}")
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 4))
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def write_netlist(path, area_a=16.0, area_b=16.0):
    path.write_text(f"X0 da g1 s vss sg13_hv_nmos w={area_a / 2}u l=2u\n"
                    f"X1 s g2 db vss sg13_hv_nmos w={area_b / 2}u l=2u\n")
    return path


def figures(gds, netlist):
    layout, top = matching.read(str(gds), "ldo_ea")
    return matching.compare(layout, top, matching.netlist_areas(str(netlist)), GROUP)[0]


COMMON = [("MA", 0, 0, False), ("MB", 3, 0, False), ("MB", 6, 0, False), ("MA", 9, 0, False)]


def test_common_centroid(tmp_path):
    row = figures(write_gds(tmp_path / "abba.gds", COMMON), write_netlist(tmp_path / "n.spice"))
    assert row["centroid_um"] == pytest.approx(0, abs=1e-9)
    assert row["orientation"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order, offset", [("MA MB MA MB", 3.0), ("MB MA MB MA", 3.0), ("MA MA MB MB", 6.0)])
def test_slipped_row(tmp_path, order, offset):
    units = [(name, 3 * k, 0, False) for k, name in enumerate(order.split())]
    row = figures(write_gds(tmp_path / "slip.gds", units), write_netlist(tmp_path / "n.spice"))
    assert row["centroid_um"] == pytest.approx(offset, rel=1e-6)


def test_orientation_imbalance(tmp_path):
    units = [("MA", 0, 0, True), ("MB", 3, 0, False), ("MB", 6, 0, False), ("MA", 9, 0, False)]
    row = figures(write_gds(tmp_path / "flip.gds", units), write_netlist(tmp_path / "n.spice"))
    assert row["orientation"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("plate, expected", [((0, 0, 2, 4), 0.5), ((3, 0, 5, 2), 0.25)])
def test_plate_over_one_device(tmp_path, plate, expected):
    # a plate over a whole unit of MA, or half a unit of MB, out of two units each
    gds = write_gds(tmp_path / "mim.gds", COMMON, [(MIM, *plate)])
    row = figures(gds, write_netlist(tmp_path / "n.spice"))
    assert row["mim"] == pytest.approx(expected, rel=1e-6)
    assert row["metal"] == pytest.approx(0, abs=1e-9)


def test_metal_over_one_device(tmp_path):
    gds = write_gds(tmp_path / "metal.gds", COMMON, [(M1, 9, 0, 11, 1)])
    row = figures(gds, write_netlist(tmp_path / "n.spice"))
    assert row["metal"] == pytest.approx(0.125, rel=1e-6)


def test_missing_unit_fails(tmp_path):
    gds = write_gds(tmp_path / "lone.gds", [("MA", 0, 0, False)])
    with pytest.raises(matching.MatchingError, match="no unit of MB"):
        figures(gds, write_netlist(tmp_path / "n.spice"))


def test_netlist_that_disagrees_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="area ratio"):
        figures(write_gds(tmp_path / "abba.gds", COMMON), write_netlist(tmp_path / "n.spice", area_b=32.0))


def test_netlist_without_the_device_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("X0 da g1 s vss sg13_hv_nmos w=8u l=2u\n")
    with pytest.raises(matching.MatchingError, match="no device MB"):
        figures(write_gds(tmp_path / "abba.gds", COMMON), netlist)


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("X0 da g1 s vss sg13_hv_nmos w=wide l=2u\n")
    with pytest.raises(matching.MatchingError, match="cannot read the size"):
        figures(write_gds(tmp_path / "abba.gds", COMMON), netlist)


def test_command_exits_nonzero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(LAYOUT / "matching.py"), str(tmp_path / "absent.gds"),
                             str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "unreadable" in result.stderr
