# ------------------------------------------------------------------------------
# test_post.py    post script on ngspice cases and damaged copies
# ------------------------------------------------------------------------------

import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP_TIMES = ["--rise", "20u", "--fall", "60u", "--end", "100u"]


def post(*arguments):
    result = subprocess.run([sys.executable, "-m", "mystic_rail.post", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# The waveform files are not kept in the tree: each case deck is run once here.
@functools.cache
def case(name):
    folder = Path(tempfile.mkdtemp(prefix="mystic_rail_cases_")) / name
    shutil.copytree(CASES / name, folder)
    for deck in folder.glob("*.cir"):
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, timeout=120, check=True)
    return folder


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(case(name), folder)
    return folder


def two_pole_margin(gain, first, second):
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


# ------------------------------------------------------------------ good cases

def test_stability_case():
    # loops.cir: g2 r2 = 100, poles at 1/(2 pi r2 c2) and 70 uS/(2 pi 3 pF)
    first, second = 1 / (2 * np.pi * 100e3 * 10e-12), 70e-6 / (2 * np.pi * 3e-12)
    margin, unity = two_pole_margin(100 * 20 / 70, first, second)
    margin_vfb, _ = two_pole_margin(100 * 5 / 70, first, second)
    values = figures(post("stability", case("stability")))
    assert list(values) == ["phase_margin_deg", "unity_gain_hz", "lowest_phase_deg", "phase_margin_vfb_deg"]
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert values["lowest_phase_deg"] == pytest.approx(margin - 180, abs=0.5)
    assert values["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert values["phase_margin_vfb_deg"] == pytest.approx(margin_vfb, abs=0.5)


def test_stability_without_vfb(tmp_path):
    folder = copy_case("stability", tmp_path)
    (folder / "tian_vfb.dat").unlink()
    assert list(figures(post("stability", folder))) == ["phase_margin_deg", "unity_gain_hz", "lowest_phase_deg"]


def test_psrr_case():
    # divider.cir: 40 dB flat, a zero at 100 kHz and a pole at 10 MHz
    def rejection(f):
        return 40 - 10 * np.log10(1 + (f / 1e5) ** 2) + 10 * np.log10(1 + (f / 1e7) ** 2)
    values = figures(post("psrr", case("psrr")))
    assert values["psrr_10k_db"] == pytest.approx(rejection(1e4), abs=0.1)
    assert values["psrr_1m_db"] == pytest.approx(rejection(1e6), abs=0.1)
    assert values["psrr_worst_hf_db"] == pytest.approx(rejection(1e8), abs=0.1)
    assert rejection(1e8) < rejection(3e7) < rejection(1e6)


def test_load_step_case():
    # rc.cir: 10 ohm and 300 nF, 4.9 mA up, 4 mA down, 1 us ramps
    residual = 3 * (np.exp(1 / 3) - 1) * np.exp(-10 / 3)
    values = figures(post("load_step", case("load_step"), *STEP_TIMES))
    assert values["undershoot_mv"] == pytest.approx(49, rel=0.01)
    assert values["overshoot_mv"] == pytest.approx(40, rel=0.01)
    assert values["settle_rise_mv"] == pytest.approx(49 * residual, rel=0.02)
    assert values["settle_fall_mv"] == pytest.approx(40 * residual, rel=0.02)


# ------------------------------------------------------------------ missing files

@pytest.mark.parametrize("bench, options", [
    ("stability", []), ("psrr", []), ("load_step", STEP_TIMES)])
def test_missing_file(bench, options, tmp_path):
    assert_fails(post(bench, tmp_path, *options))


def test_missing_folder(tmp_path):
    assert_fails(post("psrr", tmp_path / "none"))


# ------------------------------------------------------------------ garbled files

@pytest.mark.parametrize("name, file, options", [
    ("stability", "tian.dat", []),
    ("stability", "tian_vfb.dat", []),
    ("psrr", "psrr.dat", []),
    ("load_step", "load_step.dat", STEP_TIMES),
])
def test_garbled_file(name, file, options, tmp_path):
    folder = copy_case(name, tmp_path)
    lines = (folder / file).read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "x-", 1).replace("e+", "x+", 1)
    (folder / file).write_text("".join(lines))
    assert_fails(post(name, folder, *options))


# ------------------------------------------------------------------ truncated files

@pytest.mark.parametrize("name, file, keep, options", [
    ("stability", "tian.dat", 61, []),
    ("psrr", "psrr.dat", 31, []),
    ("psrr", "psrr.dat", 58, []),
    ("load_step", "load_step.dat", 400, STEP_TIMES),
])
def test_truncated_file(name, file, keep, options, tmp_path):
    folder = copy_case(name, tmp_path)
    lines = (folder / file).read_text().splitlines(keepends=True)
    (folder / file).write_text("".join(lines[:keep]))
    assert_fails(post(name, folder, *options))


# ------------------------------------------------------------------ bad options

@pytest.mark.parametrize("arguments", [
    ["load_step", case("load_step"), "--rise", "20q", "--fall", "60u", "--end", "100u"],
    ["load_step", case("load_step"), "--rise", "20u", "--fall", "60u"],
    ["load_step", case("load_step"), "--rise", "60u", "--fall", "20u", "--end", "100u"],
    ["noise", case("psrr")],
])
def test_bad_options(arguments):
    assert_fails(post(*arguments))
