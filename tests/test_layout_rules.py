# ------------------------------------------------------------------------------
# test_layout_rules.py    tie distance and wide-metal checks on small GDS
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def write_gds(path, shapes):
    """shapes: ((layer, datatype), x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    rules = {line.split()[0] + (" " + line.split()[1] if line.split()[1] == "wide" else "")
             for line in result.stdout.splitlines() if not line.startswith("rules:")}
    return result.returncode, rules, result.stdout + result.stderr


ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

# substrate tie at the origin
TIE = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (CONT, 0.42, 0.42, 0.58, 0.58)]

# rule-abiding neighbours: wide lines with their spaces, a short run at close range,
# and a short line on each metal so that every layer the checks read is drawn
CLEAN = TIE + [
    (ACTIV, 10, 0, 12, 2), (NWELL, 30, 30, 34, 34),
    (M1, 0, 10, 0.5, 15), (M1, 0.75, 10, 0.91, 15),
    (M1, 5, 10, 5.5, 15), (M1, 5.7, 10, 5.86, 10.8),
    (M3, 20, 0, 32, 20), (M3, 32.7, 0, 33, 20),
    (M2, 40, 30, 40.2, 31), (M4, 42, 30, 42.2, 31), (M5, 44, 30, 44.2, 31),
    (TM2, 80, 0, 82, 2),
]


def test_clean_layout_passes(tmp_path):
    code, rules, text = run(write_gds(tmp_path / "clean.gds", CLEAN))
    assert code == 0, text
    assert rules == set()
    assert "0 violations" in text
    assert "not drawn" not in text


def test_layer_named_not_drawn_is_reported(tmp_path):
    without_top = [s for s in CLEAN if s[0] != TM2]
    code, rules, text = run(write_gds(tmp_path / "no_tm2.gds", without_top), "--not-drawn", "TopMetal2")
    assert code == 0, text
    assert "TopMetal2 wide not drawn" in text
    assert "0 violations" in text


@pytest.mark.parametrize("name, layer, missing", [
    ("no_activ", ACTIV, "Activ"),
    ("no_contacts", CONT, "Cont"),
    ("no_metal2", M2, "Metal2"),
    ("no_topmetal2", TM2, "TopMetal2"),
])
def test_absent_layer_fails(tmp_path, name, layer, missing):
    code, _, text = run(write_gds(tmp_path / f"{name}.gds", [s for s in CLEAN if s[0] != layer]))
    assert code == 2, text
    assert f"{missing} is absent" in text


def test_metal1_alone_fails(tmp_path):
    code, _, text = run(write_gds(tmp_path / "metal1.gds", [s for s in CLEAN if s[0] == M1]))
    assert code == 2, text
    assert "is absent" in text


def test_drawn_layer_named_not_drawn_fails(tmp_path):
    code, _, text = run(write_gds(tmp_path / "clean.gds", CLEAN), "--not-drawn", "TopMetal2")
    assert code == 2, text
    assert "named as not drawn" in text


@pytest.mark.parametrize("name, extra, rule", [
    ("far_nplus", [(ACTIV, 15, 0, 25, 2)], "LU.b"),
    ("metal1_wide", [(M1, 10, 10, 10.5, 15), (M1, 10.7, 10, 10.86, 15)], "Metal1 wide"),
    ("metal3_very_wide", [(M3, 40, 0, 52, 20), (M3, 52.4, 0, 52.7, 20)], "Metal3 wide"),
    ("topmetal2_wide", [(TM2, 60, 0, 66, 60), (TM2, 70, 0, 72, 60)], "TopMetal2 wide"),
])
def test_each_violation_is_found_alone(tmp_path, name, extra, rule):
    code, rules, text = run(write_gds(tmp_path / f"{name}.gds", CLEAN + extra))
    assert code == 1, text
    assert rules == {rule}, text


def test_tie_without_contact_does_not_count(tmp_path):
    # a contact elsewhere, off the tie, keeps the layer drawn
    uncontacted = [s for s in CLEAN if s[0] != CONT] + [(CONT, 50, 50, 50.16, 50.16)]
    code, rules, text = run(write_gds(tmp_path / "no_contact.gds", uncontacted))
    assert code == 1, text
    assert rules == {"LU.b"}


def test_missing_file_fails(tmp_path):
    code, _, text = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in text


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n")
    code, _, text = run(path)
    assert code == 2
    assert "unreadable" in text
