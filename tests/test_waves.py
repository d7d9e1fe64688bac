# ------------------------------------------------------------------------------
# test_waves.py    wrdata reader against good and bad files
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from mystic_rail import ExtractionError, waves

FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6])
FIRST = np.array([1 + 2j, 3 - 4j, -5 + 6j, 7e-3 - 8e-9j])
SECOND = np.array([0.5j, -0.25, 1e-12 + 1j, 2.0])
AC_TEXT = (
    " frequency       v(a)            v(a)            i(vp)           i(vp)          \n"
    " 1.00000000e+03  1.00000000e+00  2.00000000e+00  0.00000000e+00  5.00000000e-01 \n"
    " 1.00000000e+04  3.00000000e+00 -4.00000000e+00 -2.50000000e-01  0.00000000e+00 \n"
)


# ------------------------------------------------------------------ good files

def test_complex_single_scale(write_wrdata):
    path = write_wrdata("ac.dat", FREQUENCY, [FIRST, SECOND])
    scale, (first, second) = waves.read(path, 2, "complex")
    assert np.array_equal(scale, FREQUENCY)
    assert np.allclose(first, FIRST, rtol=1e-8) and np.allclose(second, SECOND, rtol=1e-8)


def test_repeated_scale_layout(tmp_path):
    path = tmp_path / "plain.dat"
    path.write_text(
        " time            v(a)            time            v(b)           \n"
        " 0.00000000e+00  1.00000000e+00  0.00000000e+00  5.00000000e+00 \n"
        " 1.00000000e-06  2.00000000e+00  1.00000000e-06  6.00000000e+00 \n")
    scale, (first, second) = waves.read(path, 2, "real")
    assert list(scale) == [0, 1e-6] and list(first) == [1, 2] and list(second) == [5, 6]


def test_repeated_time_point_is_kept(write_wrdata):
    path = write_wrdata("tran.dat", [0, 1e-6, 1e-6, 2e-6], [np.array([0.0, 1.0, 3.0, 4.0])])
    scale, (vector,) = waves.read(path, 1, "real")
    assert list(vector) == [0, 1, 3, 4]


def test_end_reached(write_wrdata):
    path = write_wrdata("tran.dat", [0, 1e-6, 2e-6], [np.zeros(3)])
    scale, _ = waves.read(path, 1, "real", end=2e-6)
    assert scale[-1] == 2e-6


# ------------------------------------------------------------------ bad files

def test_missing_file(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        waves.read(tmp_path / "none.dat", 1)


def test_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("\n\n")
    with pytest.raises(ExtractionError, match="empty"):
        waves.read(tmp_path / "empty.dat", 1)


def test_header_required(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text("".join(AC_TEXT.splitlines(keepends=True)[1:]))
    with pytest.raises(ExtractionError, match="header"):
        waves.read(path, 2, "complex")


def test_garbled_number(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(AC_TEXT.replace("-4.00000000e+00", "-4.000x0000e+00"))
    with pytest.raises(ExtractionError, match=":3: cannot parse"):
        waves.read(path, 2, "complex")


def test_short_line(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(AC_TEXT.rsplit(" 0.00000000e+00 \n", 1)[0] + "\n")
    with pytest.raises(ExtractionError, match=":3: 4 columns, expected 5"):
        waves.read(path, 2, "complex")


def test_wrong_vector_count(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(AC_TEXT)
    with pytest.raises(ExtractionError, match="expected 9"):
        waves.read(path, 4, "complex")


def test_not_a_number(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(AC_TEXT.replace("5.00000000e-01", "nan"))
    with pytest.raises(ExtractionError, match="non-finite"):
        waves.read(path, 2, "complex")


def test_scale_copies_disagree(tmp_path):
    path = tmp_path / "plain.dat"
    path.write_text(
        " time            v(a)            time            v(b)           \n"
        " 0.00000000e+00  1.00000000e+00  0.00000000e+00  5.00000000e+00 \n"
        " 1.00000000e-06  2.00000000e+00  1.10000000e-06  6.00000000e+00 \n")
    with pytest.raises(ExtractionError, match=":3: scale columns disagree"):
        waves.read(path, 2, "real")


def test_falling_time(write_wrdata):
    path = write_wrdata("tran.dat", [0, 2e-6, 1e-6], [np.zeros(3)])
    with pytest.raises(ExtractionError, match=":4: time not increasing"):
        waves.read(path, 1, "real")


def test_repeated_frequency(write_wrdata):
    path = write_wrdata("ac.dat", [1e3, 1e4, 1e4], [np.ones(3, complex)])
    with pytest.raises(ExtractionError, match="frequency not increasing"):
        waves.read(path, 1, "complex")


def test_too_few_points(write_wrdata):
    path = write_wrdata("ac.dat", FREQUENCY, [FIRST])
    with pytest.raises(ExtractionError, match="4 points, at least 5"):
        waves.read(path, 1, "complex", minimum=5)


def test_truncated(write_wrdata):
    path = write_wrdata("tran.dat", [0, 1e-6, 2e-6], [np.zeros(3)])
    with pytest.raises(ExtractionError, match="truncated"):
        waves.read(path, 1, "real", end=3e-6)
