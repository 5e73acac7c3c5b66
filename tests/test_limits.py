import tomllib
from pathlib import Path

import pytest

from ladder_sizer.limits import LimitsError, load, load_corners

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"

CORNER = 'name = "tt_27"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
ROW = 'name = "dnl"\nfigure = "linearity.dnl_lsb"\nmax = 0.5\nunit = "LSB"\n'


def write(path, text):
    path.write_text(text)
    return path


def test_corners_come_from_limits_file():
    _, corners = load_corners(LIMITS)
    names = tomllib.loads(LIMITS.read_text())["corner"]
    assert [corner.name for corner in corners] == [entry["name"] for entry in names]
    assert len(corners) == 11


def test_rows_of_the_locked_file():
    limits = load(LIMITS)
    assert limits.kit == "ihp-sg13g2"
    assert limits.most("dnl", "LSB") == 0.5
    assert limits.most("settling", "us") == 2.0
    assert limits.most("compliance_prediction", "%") == 15.0
    gain = limits.row("gain_error")
    assert (gain.low, gain.high, gain.unit) == (-2.0, 2.0, "%")


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\ncorner = []\n', "has no \\[\\[corner\\]\\] entries"),
    ('kit = "nokit"\ncorner = "tt_27"\n', "has no \\[\\[corner\\]\\] entries"),
    ("[[corner]]\n" + CORNER + "[[corner]]\n" + CORNER.replace('"tt_27"', '"tt 0"'), "corner 2 has no usable name"),
    ("[[corner]]\n" + CORNER + "[[corner]]\n" + CORNER.replace("vdd = 1.2", "vdd = true"),
     "corner 2 \\(tt_27\\) has no numeric vdd"),
    ("[[corner]]\n" + CORNER.replace("temp = 27", 'temp = "27"'), "corner 1 \\(tt_27\\) has no numeric temp"),
    ("[[corner]]\n" + CORNER + "[[corner]]\n" + CORNER, "names a corner twice"),
    ("[[corner]]\n" + CORNER.replace('process = "tt"', 'process = "xx"'), "process 'xx'"),
    ("[[corner]\n" + CORNER, "cannot be read"),
])
def test_bad_corner_fails(tmp_path, text, message):
    with pytest.raises(LimitsError, match=message):
        load_corners(write(tmp_path / "limits.toml", text))


@pytest.mark.parametrize("row, message", [
    (ROW.replace("max = 0.5\n", ""), "row dnl has neither min nor max"),
    (ROW.replace("max = 0.5", 'max = "0.5"'), "row dnl has max = '0.5', not a number"),
    (ROW.replace("max = 0.5", "max = nan"), "row dnl has max = nan, not a number"),
    (ROW.replace("max = 0.5", "max = true"), "row dnl has max = True, not a number"),
    (ROW.replace('name = "dnl"\n', ""), "spec 1 has no name"),
    (ROW + "[[spec]]\n" + ROW, "defines row dnl twice"),
])
def test_bad_row_fails(tmp_path, row, message):
    with pytest.raises(LimitsError, match=message):
        load(write(tmp_path / "limits.toml", "[[corner]]\n" + CORNER + "[[spec]]\n" + row))


def test_missing_row_and_bound_fail(tmp_path):
    limits = load(write(tmp_path / "limits.toml", "[[corner]]\n" + CORNER + "[[spec]]\n"
                        + ROW.replace("max = 0.5", "min = -0.5")))
    assert limits.row("dnl").low == -0.5
    with pytest.raises(LimitsError, match="row dnl has no max"):
        limits.most("dnl", "LSB")
    with pytest.raises(LimitsError, match="has no row settling"):
        limits.most("settling", "us")


def test_row_in_another_unit_fails(tmp_path):
    limits = load(write(tmp_path / "limits.toml", "[[corner]]\n" + CORNER + "[[spec]]\n"
                        + ROW.replace('"LSB"', '"%"')))
    with pytest.raises(LimitsError, match="row dnl is in '%', not 'LSB'"):
        limits.most("dnl", "LSB")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(LimitsError, match="does not exist"):
        load(tmp_path / "none.toml")
