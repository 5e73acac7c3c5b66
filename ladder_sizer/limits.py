"""The specification's limits file: its kit, its corners and the limits of its rows."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import LadderError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class LimitsError(LadderError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str


@dataclass(frozen=True)
class Limits:
    path: Path
    kit: str | None
    corners: tuple
    rows: dict

    def row(self, name):
        if name not in self.rows:
            raise LimitsError(f"limits file {self.path} has no row {name}")
        return self.rows[name]

    def most(self, name, unit):
        """The row's upper limit, which it must have, in unit."""
        row = self.row(name)
        if row.high is None:
            raise LimitsError(f"limits file {self.path}: row {name} has no max")
        if row.unit != unit:
            raise LimitsError(f"limits file {self.path}: row {name} is in {row.unit!r}, not {unit!r}")
        return row.high


def default_path(design_name):
    return Path("signoff") / f"{design_name}.limits.toml"


def read(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LimitsError(f"limits file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"limits file {path} cannot be read: {error}") from None


def corners_of(data, path):
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LimitsError(f"limits file {path} has no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries, 1):
        where = f"limits file {path}, corner {index}"
        if not isinstance(entry, dict):
            raise LimitsError(f"{where} is not a table")
        name, process = entry.get("name"), entry.get("process")
        vdd, temp = entry.get("vdd"), entry.get("temp")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise LimitsError(f"{where} has no usable name ({name!r})")
        if process not in PROCESSES:
            raise LimitsError(f"{where} ({name}) has process {process!r}, not one of {', '.join(PROCESSES)}")
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LimitsError(f"{where} ({name}) has no numeric {key}")
        corners.append(Corner(name, process, float(vdd), float(temp)))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise LimitsError(f"limits file {path} names a corner twice")
    return tuple(corners)


def rows_of(data, path):
    entries = data.get("spec", [])
    if not isinstance(entries, list):
        raise LimitsError(f"limits file {path}: spec must be an array of tables ([[spec]])")
    rows = {}
    for index, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise LimitsError(f"limits file {path}, spec {index} has no name")
        if name in rows:
            raise LimitsError(f"limits file {path} defines row {name} twice")
        bounds = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise LimitsError(f"limits file {path}: row {name} has {key} = {value!r}, not a number")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise LimitsError(f"limits file {path}: row {name} has neither min nor max")
        rows[name] = Row(name, str(entry.get("figure", "")), *bounds, str(entry.get("unit", "")))
    return rows


def load(path):
    data = read(path)
    return Limits(Path(path), data.get("kit"), corners_of(data, path), rows_of(data, path))


def load_corners(path):
    """(kit, corners) of a limits file."""
    data = read(path)
    return data.get("kit"), list(corners_of(data, path))
