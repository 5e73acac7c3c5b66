import subprocess
import tomllib
from pathlib import Path

import pytest

from ladder_sizer import LadderError, kit, sizingfile
from ladder_sizer.sizingfile import SizingError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "cdn6_n.toml"


def load_error(path):
    with pytest.raises(SizingError) as caught:
        sizingfile.load(path)
    return str(caught.value)


# committed file

def test_committed_file_loads(pdk_root):
    data = sizingfile.load(SIZING)
    assert data["cell5"]["name"] == "cdn6_n_cell5"
    assert data["cell5"]["fingers"] % 16 == 0


# file and syntax

def test_missing_file(tmp_path):
    message = load_error(tmp_path / "absent.toml")
    assert "absent.toml" in message and "does not exist" in message


def test_garbled_toml(pdk_root):
    message = load_error(ROOT / "tests" / "cases" / "garbled.toml")
    assert "garbled.toml" in message and "not valid TOML" in message


def test_not_utf8(tmp_path, pdk_root):
    path = tmp_path / "latin1.toml"
    path.write_bytes(SIZING.read_bytes() + b"# \xb5m\n")
    assert "not valid TOML" in load_error(path)


# keys and types

def test_missing_key(sizing_copy, pdk_root):
    message = load_error(sizing_copy("cell5", "l_um", None))
    assert "[cell5] has no key 'l_um'" in message


def test_missing_section(tmp_path, pdk_root):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[levels]", "[level]"))
    assert "section [levels] is missing" in load_error(path)


def test_missing_nested_section(tmp_path, pdk_root):
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text().replace("[cell5.switch]", "[cell5.switches]"))
    assert "section [cell5.switch] is missing" in load_error(path)


@pytest.mark.parametrize("value", [None, '""', "1.0"])
def test_sizing_without_its_tables_fails(sizing_copy, pdk_root, value):
    message = load_error(sizing_copy("source", "tables", value))
    assert "[source] has no tables" in message


def test_committed_file_names_its_tables(pdk_root):
    assert sizingfile.load(SIZING)["source"]["tables"].startswith("ihp-sg13g2 MOS models sha256:")


@pytest.mark.parametrize("section, key, value", [
    ("cell5", "l_um", '"7.0"'),
    ("cell5", "fingers", "16.0"),
    ("design", "bits", "true"),
    ("design", "name", "6"),
])
def test_wrong_type(sizing_copy, pdk_root, section, key, value):
    message = load_error(sizing_copy(section, key, value))
    assert f"[{section}] {key} = " in message and "wrong type" in message


def test_integer_accepted_for_length(sizing_copy, pdk_root):
    data = sizingfile.load(sizing_copy("cell5", "l_um", "7"))
    assert data["cell5"]["l_um"] == 7


# limits of one numeric key, L of cell 5 from 0.13 to 10 um

@pytest.mark.parametrize("value", ["0.13", "10.0"])
def test_length_at_limit(sizing_copy, pdk_root, value):
    assert sizingfile.load(sizing_copy("cell5", "l_um", value))["cell5"]["l_um"] == float(value)


@pytest.mark.parametrize("value, side", [("0.1299", "below 0.13"), ("10.001", "above 10.0")])
def test_length_past_limit(sizing_copy, pdk_root, value, side):
    message = load_error(sizing_copy("cell5", "l_um", value))
    assert f"[cell5] l_um = {value} is {side}" in message


# common-centroid fingers

@pytest.mark.parametrize("key, value, step", [
    ("fingers", "24", 16), ("fingers", "8", 16), ("cascode_fingers", "18", 4), ("upper_fingers", "22", 4), ("stack_fingers", "6", 4)])
def test_fingers_off_the_array_step(sizing_copy, pdk_root, key, value, step):
    message = load_error(sizing_copy("cell5", key, value))
    assert f"{key} = {value} is no multiple of {step}" in message


@pytest.mark.parametrize("key, value", [("fingers", "32"), ("cascode_fingers", "20"),
                                        ("upper_fingers", "24"), ("stack_fingers", "8")])
def test_fingers_on_the_array_step(sizing_copy, pdk_root, key, value):
    assert sizingfile.load(sizing_copy("cell5", key, value))["cell5"][key] == int(value)


def test_bad_polarity(sizing_copy, pdk_root):
    assert "polarity" in load_error(sizing_copy("design", "polarity", '"x"'))


# kit

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root("ihp-sg13g2")


def test_unknown_kit(pdk_root):
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.kit_root("nokit")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed under PDK_ROOT"):
        kit.kit_root("ihp-sg13g2")


def test_sizing_with_pdk_root_unset(sizing_copy, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LadderError, match="PDK_ROOT is not set"):
        sizingfile.load(sizing_copy())


def test_sizing_with_nokit(sizing_copy, pdk_root):
    with pytest.raises(LadderError, match="kit 'nokit' is not supported"):
        sizingfile.load(sizing_copy("design", "kit", '"nokit"'))


# finger widths of MA1 and MA2

SWITCHED = ["ma1_finger_um", "ma2_finger_um"]


def test_committed_pairs_share_one_width(pdk_root):
    for name in ("cdn6_n", "cdn6_p"):
        data = sizingfile.load(ROOT / "sizing" / f"{name}.toml")
        for index in range(6):
            cell = data[f"cell{index}"]
            assert cell["ma1_finger_um"] == cell["ma2_finger_um"] == cell["finger_um"], (name, index)


@pytest.mark.parametrize("section", ["cell5", "cell0"])
@pytest.mark.parametrize("key", SWITCHED)
def test_switched_width_missing(sizing_copy, pdk_root, section, key):
    assert f"[{section}] has no key '{key}'" in load_error(sizing_copy(section, key, None))


@pytest.mark.parametrize("key", SWITCHED)
def test_switched_width_wrong_type(sizing_copy, pdk_root, key):
    message = load_error(sizing_copy("cell5", key, '"10.0"'))
    assert f"[cell5] {key} = " in message and "wrong type" in message


@pytest.mark.parametrize("key", SWITCHED)
@pytest.mark.parametrize("value", ["0.15", "11.0"])
def test_switched_width_at_limit(sizing_copy, pdk_root, key, value):
    assert sizingfile.load(sizing_copy("cell5", key, value))["cell5"][key] == float(value)


@pytest.mark.parametrize("key", SWITCHED)
@pytest.mark.parametrize("value, side", [("0.1499", "below 0.15"), ("11.001", "above 11.0")])
def test_switched_width_past_limit(sizing_copy, pdk_root, key, value, side):
    assert f"[cell5] {key} = {value} is {side}" in load_error(sizing_copy("cell5", key, value))


def test_shared_width_keeps_its_limit(sizing_copy, pdk_root):
    # only MA1 and MA2 may pass the tables' widest finger
    assert "[cell5] finger_um = 10.001 is above 10.0" in load_error(sizing_copy("cell5", "finger_um", "10.001"))


# the planted fault of the MSB pair

FAULT = ROOT / "tests" / "faults" / "ma1_wider.patch"


def changed_lines(before, after):
    pairs = zip(before.splitlines(), after.splitlines(), strict=True)
    return [(old, new) for old, new in pairs if old != new]


def patched(tmp_path):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "cdn6_n.toml").write_bytes(SIZING.read_bytes())
    result = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(FAULT)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout, result.stdout
    assert sorted(path.name for path in (tmp_path / "sizing").iterdir()) == ["cdn6_n.toml"]
    return tmp_path / "sizing" / "cdn6_n.toml"


def test_fault_says_what_it_is():
    first = FAULT.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug: MA1 of the MSB cell is made 10 % wider than MA2")


def test_fault_widens_ma1_of_cell5_alone(tmp_path, pdk_root):
    path = patched(tmp_path)
    lines = changed_lines(SIZING.read_text(), path.read_text())
    assert lines == [("ma1_finger_um = 10.0", "ma1_finger_um = 11.0")]
    before, after = tomllib.loads(SIZING.read_text()), tomllib.loads(path.read_text())
    cell = before["cell5"]
    assert cell["ma1_finger_um"] == cell["ma2_finger_um"] == cell["finger_um"]
    before["cell5"]["ma1_finger_um"] = after["cell5"]["ma1_finger_um"]
    assert after == before
    assert after["cell5"]["ma1_finger_um"] == pytest.approx(1.1 * cell["finger_um"])
    assert sizingfile.load(path)["cell5"]["ma1_finger_um"] == 11.0


def test_fault_applies_only_once(tmp_path):
    path = patched(tmp_path)
    again = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(FAULT)],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert again.returncode != 0
    assert path.read_text() != SIZING.read_text()
