import re
from pathlib import Path

import pytest

from ladder_sizer import LadderError, design
from ladder_sizer.design import Design, DesignError

ROOT = Path(__file__).resolve().parent.parent
CDN6_N = ROOT / "designs" / "cdn6_n.toml"
CDN6_P = ROOT / "designs" / "cdn6_p.toml"
CASES = ROOT / "tests" / "cases"


def load_error(path):
    with pytest.raises(DesignError) as caught:
        design.load(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


@pytest.fixture
def design_copy(tmp_path):
    """Write cdn6_n's design file with some keys set to new TOML text, or dropped for None."""
    def make(**edits):
        lines = CDN6_N.read_text().splitlines(keepends=True)
        for key, value in edits.items():
            pattern = re.compile(rf"{re.escape(key)}\s*=")
            index = next(number for number, line in enumerate(lines) if pattern.match(line))
            lines[index] = "" if value is None else f"{key} = {value}\n"
        path = tmp_path / "design.toml"
        path.write_text("".join(lines), encoding="utf-8")
        return path
    return make


def edited_error(design_copy, **edits):
    message = load_error(design_copy(**edits))
    assert message.startswith("design file ") and "design.toml" in message
    return message


# committed files

def test_cdn6_n_loads(pdk_root):
    loaded = design.load(CDN6_N)
    assert loaded == Design(name="cdn6_n", kit="ihp-sg13g2", polarity="n", bits=6,
                            iin_ua=10.0, iref_ua=1.0, vdd=1.2, out_v=(0.5, 1.0),
                            dump_v=(0.5, 1.2), cells="scaled")


def test_cdn6_p_loads(pdk_root):
    loaded = design.load(CDN6_P)
    assert (loaded.name, loaded.polarity) == ("cdn6_p", "p")
    assert loaded.out_v == (0.2, 0.7) and loaded.dump_v == (0.0, 0.7)


def test_twins_mirror_about_the_supply(pdk_root):
    n, p = design.load(CDN6_N), design.load(CDN6_P)
    for key in ("out_v", "dump_v"):
        low, high = getattr(n, key)
        assert getattr(p, key) == pytest.approx((n.vdd - high, n.vdd - low))


def test_result_is_frozen(pdk_root):
    loaded = design.load(CDN6_N)
    with pytest.raises(AttributeError):
        loaded.bits = 7


def test_load_writes_nothing(design_copy, pdk_root):
    path = design_copy()
    before = (sorted(path.parent.iterdir()), path.read_bytes(), path.stat().st_mtime_ns)
    design.load(path)
    assert (sorted(path.parent.iterdir()), path.read_bytes(), path.stat().st_mtime_ns) == before


# file and syntax

def test_missing_file(tmp_path):
    message = load_error(tmp_path / "absent.toml")
    assert "absent.toml" in message and "does not exist" in message


def test_unreadable_file(tmp_path):
    assert "cannot be read" in load_error(tmp_path)


def test_not_utf8(pdk_root):
    message = load_error(CASES / "design_latin1.toml")
    assert "design_latin1.toml is not UTF-8 text (byte 0xb5" in message


def test_garbled_toml(pdk_root):
    message = load_error(CASES / "design_garbled.toml")
    assert "design_garbled.toml is not valid TOML" in message


# sections and keys

def test_missing_section(pdk_root):
    message = load_error(CASES / "design_no_section.toml")
    assert "design_no_section.toml: section [design] is missing" in message


@pytest.mark.parametrize("key", list(design.KEYS))
def test_missing_key(design_copy, pdk_root, key):
    assert f"[design] has no key {key!r}" in edited_error(design_copy, **{key: None})


def test_unknown_key(design_copy, pdk_root):
    path = design_copy()
    path.write_text(path.read_text().replace("vdd =", "vdd_v ="))
    assert "[design] has unknown key 'vdd_v', perhaps 'vdd' was meant" in load_error(path)


def test_unknown_section(design_copy, pdk_root):
    path = design_copy()
    path.write_text(path.read_text() + "\n[cell5]\nl_um = 7.0\n")
    assert "section [cell5] is unknown" in load_error(path)


def test_key_outside_section(design_copy, pdk_root):
    path = design_copy()
    path.write_text("bits = 6\n" + path.read_text())
    assert "key 'bits' stands outside [design]" in load_error(path)


# types

@pytest.mark.parametrize("key, value", [
    ("name", "6"),
    ("kit", "true"),
    ("polarity", "1"),
    ("cells", '["scaled"]'),
    ("bits", "6.0"),
    ("bits", '"6"'),
    ("bits", "true"),
    ("iin_ua", "true"),
    ("iin_ua", '"10.0"'),
    ("iref_ua", "false"),
    ("vdd", '"1.2"'),
    ("out_v", "0.5"),
    ("out_v", "[0.5]"),
    ("out_v", "[0.5, 0.75, 1.0]"),
    ("out_v", '[0.5, "1.0"]'),
    ("dump_v", "[true, 1.2]"),
    ("dump_v", "{ low = 0.5, high = 1.2 }"),
])
def test_wrong_type(design_copy, pdk_root, key, value):
    message = edited_error(design_copy, **{key: value})
    assert f"[design] {key} = " in message and "has the wrong type" in message


def test_integers_accepted_for_numbers(design_copy, pdk_root):
    loaded = design.load(design_copy(iin_ua="10", iref_ua="1", vdd="1", out_v="[0, 1]",
                                     dump_v="[0, 1]"))
    assert loaded.iin_ua == 10.0 and isinstance(loaded.iin_ua, float)
    assert loaded.vdd == 1.0 and isinstance(loaded.vdd, float)
    assert loaded.out_v == (0.0, 1.0) and all(isinstance(end, float) for end in loaded.out_v)


@pytest.mark.parametrize("key, value", [
    ("iin_ua", "inf"), ("iref_ua", "nan"), ("vdd", "nan"), ("out_v", "[0.5, nan]"),
    ("dump_v", "[-inf, 1.2]"),
])
def test_not_finite(design_copy, pdk_root, key, value):
    assert f"[design] {key} = {value} is not a finite number" in edited_error(
        design_copy, **{key: value})


# bits, exactly what the sizing builds

def test_six_bits_pass(design_copy, pdk_root):
    assert design.load(design_copy(bits=6)).bits == 6


@pytest.mark.parametrize("value", [0, -1, 5, 7, 12])
def test_other_bit_counts_are_refused(design_copy, pdk_root, value):
    message = edited_error(design_copy, bits=value)
    assert message.endswith(f"[design] bits = {value} is not 6; ladder_sizer sizes 6-bit dividers, whose bias "
                            "generator has seven lines")


# currents, above 0 uA

@pytest.mark.parametrize("key", ["iin_ua", "iref_ua"])
@pytest.mark.parametrize("value", ["0", "0.0", "-1", "-0.001"])
def test_current_not_positive(design_copy, pdk_root, key, value):
    message = edited_error(design_copy, **{key: value})
    assert f"[design] {key} = {value} must be above 0 uA" in message


@pytest.mark.parametrize("key", ["iin_ua", "iref_ua"])
def test_small_current_passes(design_copy, pdk_root, key):
    assert getattr(design.load(design_copy(**{key: "0.001"})), key) == 0.001


# supply, 0.5 to 1.5 V; the ranges are narrowed to fit under the lowest supply

@pytest.mark.parametrize("value", ["0.5", "1.5"])
def test_vdd_inside(design_copy, pdk_root, value):
    path = design_copy(vdd=value, out_v="[0.1, 0.4]", dump_v="[0.1, 0.5]")
    assert design.load(path).vdd == float(value)


@pytest.mark.parametrize("value", ["0.4999", "1.5001", "0", "-1.2"])
def test_vdd_outside(design_copy, pdk_root, value):
    message = edited_error(design_copy, vdd=value, out_v="[0.1, 0.4]", dump_v="[0.1, 0.4]")
    assert f"[design] vdd = {value} is outside 0.5 to 1.5 V" in message


# voltage ranges, from 0 V to vdd with the low end first

@pytest.mark.parametrize("key", ["out_v", "dump_v"])
@pytest.mark.parametrize("value", ["[0.5, 1.2]", "[0.0, 1.2]", "[0, 0.001]", "[0.5, 0.501]"])
def test_range_inside(design_copy, pdk_root, key, value):
    loaded = design.load(design_copy(**{key: value}))
    assert getattr(loaded, key) == tuple(float(end) for end in value.strip("[]").split(","))


@pytest.mark.parametrize("key", ["out_v", "dump_v"])
@pytest.mark.parametrize("value, problem", [
    ("[0.5, 1.201]", "ends above vdd = 1.2 V"),
    ("[0.5, 1.3]", "ends above vdd = 1.2 V"),
    ("[-0.001, 1.0]", "starts below 0 V"),
    ("[0.5, 0.5]", "must have its low end below its high end"),
    ("[1.0, 0.5]", "must have its low end below its high end"),
])
def test_range_outside(design_copy, pdk_root, key, value, problem):
    assert f"[design] {key} = {value} {problem}" in edited_error(design_copy, **{key: value})


def test_range_follows_vdd(design_copy, pdk_root):
    assert design.load(design_copy(vdd="1.5", out_v="[0.5, 1.5]")).out_v == (0.5, 1.5)
    message = edited_error(design_copy, vdd="1.0")
    assert "[design] dump_v = [0.5, 1.2] ends above vdd = 1.0 V" in message


# names and choices

@pytest.mark.parametrize("value", ["cdn6_n", "a", "cdn6_n_v2", "x_"])
def test_name_accepted(design_copy, pdk_root, value):
    assert design.load(design_copy(name=f'"{value}"')).name == value


@pytest.mark.parametrize("value", ["Cdn6_n", "cdn6-n", "cdn6 n", "6cdn", "_cdn6", "", "cdn6_n\\n",
                                   "cdn6.n", "cdn6_\u00b5"])
def test_name_refused(design_copy, pdk_root, value):
    message = edited_error(design_copy, name=f'"{value}"')
    assert "[design] name = " in message and "must start with a lower-case letter" in message


@pytest.mark.parametrize("key, value", [("polarity", "x"), ("polarity", "N"), ("polarity", ""),
                                        ("cells", "binary"), ("cells", "Scaled")])
def test_choice_refused(design_copy, pdk_root, key, value):
    message = edited_error(design_copy, **{key: f'"{value}"'})
    assert f'[design] {key} = "{value}" must be ' in message


def test_uniform_cells(design_copy, pdk_root):
    assert design.load(design_copy(cells='"uniform"')).cells == "uniform"


# kit

def test_nokit(design_copy, pdk_root):
    message = edited_error(design_copy, kit='"nokit"')
    assert '[design] kit = "nokit" cannot be used' in message and "not supported" in message


def test_kit_not_installed(design_copy, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    message = edited_error(design_copy)
    assert '[design] kit = "ihp-sg13g2" cannot be used' in message
    assert "not installed under PDK_ROOT" in message


def test_pdk_root_unset(design_copy, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in edited_error(design_copy)


def test_error_is_a_ladder_error():
    assert issubclass(DesignError, LadderError)
