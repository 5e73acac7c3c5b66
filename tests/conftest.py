import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "cdn6_n.toml"


def edit_sizing(text, section, key, value):
    """Set key in [section] to the TOML text value, or drop the key when value is None."""
    lines = text.splitlines(keepends=True)
    current = None
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[([^\]]+)\]\s*$", line)
        if header:
            current = header.group(1).strip()
        elif current == section and re.match(rf"\s*{re.escape(key)}\s*=", line):
            lines[index] = "" if value is None else f"{key} = {value}\n"
            return "".join(lines)
    raise KeyError(f"[{section}] {key} is not in the sizing file")


@pytest.fixture
def pdk_root(tmp_path, monkeypatch):
    """A PDK_ROOT that holds an empty ihp-sg13g2 folder, which is all the sizing check looks for."""
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


@pytest.fixture
def sizing_copy(tmp_path):
    """Write a copy of the committed sizing file with one key changed, and return its path."""
    def make(section=None, key=None, value=None, name="sizing.toml"):
        text = SIZING.read_text()
        if section is not None:
            text = edit_sizing(text, section, key, value)
        path = tmp_path / name
        path.write_text(text)
        return path
    return make


TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def device_tables():
    """The tables that `make tables` builds; a missing one fails the test that reads it."""
    from ladder_sizer.tables import Tables
    return Tables(TABLES, "ihp-sg13g2")
