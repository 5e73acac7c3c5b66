"""Reading and checking the hand-written design file of one divider."""

import difflib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import LadderError
from .kit import KitError, kit_root


class DesignError(LadderError):
    pass


@dataclass(frozen=True)
class Design:
    """The [design] section after checking, with every current and voltage as a float and
    out_v and dump_v as (low, high) tuples in volts."""
    name: str
    kit: str
    polarity: str
    bits: int
    iin_ua: float
    iref_ua: float
    vdd: float
    out_v: tuple
    dump_v: tuple
    cells: str


# kinds of value
TEXT = "text"
INTEGER = "integer"
NUMBER = "number"
RANGE = "range"

# keys of [design] and their kinds
KEYS = {
    "name": TEXT,
    "kit": TEXT,
    "polarity": TEXT,
    "bits": INTEGER,
    "iin_ua": NUMBER,
    "iref_ua": NUMBER,
    "vdd": NUMBER,
    "out_v": RANGE,
    "dump_v": RANGE,
    "cells": TEXT,
}

CHOICES = {"polarity": ("n", "p"), "cells": ("scaled", "uniform")}
# the sizing builds six cells on a bias generator of seven lines
BITS = 6
VDD = (0.5, 1.5)
NAME = re.compile(r"[a-z][a-z0-9_]*")

NEEDS = {
    TEXT: "a string",
    INTEGER: "an integer",
    NUMBER: "a number",
    RANGE: "a list of two numbers",
}


def _show(value):
    """A value as it would be written in TOML, for messages."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        # escaped as in a TOML string, so a newline in the value cannot break the message
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(_show(item) for item in value) + "]"
    if isinstance(value, dict):
        return "a table"
    return str(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _typed(value, kind):
    if kind == TEXT:
        return isinstance(value, str)
    if kind == INTEGER:
        return isinstance(value, int) and not isinstance(value, bool)
    if kind == NUMBER:
        return _is_number(value)
    return (isinstance(value, list) and len(value) == 2
            and all(_is_number(item) for item in value))


def bits_problem(bits):
    """Why a bit count cannot be sized, or None; the design check and the sizing share this rule."""
    if bits != BITS:
        return f"is not {BITS}; ladder_sizer sizes {BITS}-bit dividers, whose bias generator has seven lines"
    return None


def check(data, source="design file"):
    """Check the parsed TOML of a design file and return it as a Design.

    Raise DesignError naming source, the section, the key and the value at the first fault.
    The kit is checked last, with kit_root, so a kit that is not installed fails here too.
    """
    def fail(key, value, problem):
        raise DesignError(f"{source}: [design] {key} = {_show(value)} {problem}")

    # sections
    if "design" not in data:
        raise DesignError(f"{source}: section [design] is missing")
    section = data["design"]
    if not isinstance(section, dict):
        raise DesignError(f"{source}: design = {_show(section)} must be the section [design]")
    for other, value in data.items():
        if other == "design":
            continue
        if isinstance(value, dict):
            raise DesignError(f"{source}: section [{other}] is unknown, the file holds [design] alone")
        raise DesignError(f"{source}: key {other!r} stands outside [design], where every key belongs")

    # unknown and missing keys
    for key in section:
        if key not in KEYS:
            close = difflib.get_close_matches(key, KEYS, n=1)
            hint = f", perhaps {close[0]!r} was meant" if close else ""
            raise DesignError(f"{source}: [design] has unknown key {key!r}{hint}")
    for key in KEYS:
        if key not in section:
            raise DesignError(f"{source}: [design] has no key {key!r}")

    # types
    for key, kind in KEYS.items():
        value = section[key]
        if not _typed(value, kind):
            fail(key, value, f"has the wrong type, {NEEDS[kind]} is needed")
        # TOML allows inf and nan, which would slip past every comparison below
        numbers = value if kind == RANGE else [value] if kind == NUMBER else []
        if not all(math.isfinite(number) for number in numbers):
            fail(key, value, "is not a finite number")

    # names and choices
    if not NAME.fullmatch(section["name"]):
        fail("name", section["name"],
             "must start with a lower-case letter and hold only lower-case letters, digits and _")
    for key, allowed in CHOICES.items():
        if section[key] not in allowed:
            fail(key, section[key], "must be " + " or ".join(_show(item) for item in allowed))

    # numbers
    bits = section["bits"]
    problem = bits_problem(bits)
    if problem:
        fail("bits", bits, problem)
    for key in ("iin_ua", "iref_ua"):
        if section[key] <= 0:
            fail(key, section[key], "must be above 0 uA")
    vdd = section["vdd"]
    if not VDD[0] <= vdd <= VDD[1]:
        fail("vdd", vdd, f"is outside {VDD[0]} to {VDD[1]} V")

    # voltage ranges
    for key in ("out_v", "dump_v"):
        low, high = section[key]
        if low < 0:
            fail(key, section[key], "starts below 0 V")
        if high > vdd:
            fail(key, section[key], f"ends above vdd = {_show(vdd)} V")
        if not low < high:
            fail(key, section[key], "must have its low end below its high end")

    try:
        kit_root(section["kit"])
    except KitError as error:
        fail("kit", section["kit"], f"cannot be used: {error}")

    return Design(
        name=section["name"],
        kit=section["kit"],
        polarity=section["polarity"],
        bits=bits,
        iin_ua=float(section["iin_ua"]),
        iref_ua=float(section["iref_ua"]),
        vdd=float(vdd),
        out_v=tuple(float(end) for end in section["out_v"]),
        dump_v=tuple(float(end) for end in section["dump_v"]),
        cells=section["cells"],
    )


def load(path):
    """Read, check and return the design file at path as a Design; it is never written.

    Every fault raises DesignError with a one-line message that names the file.
    """
    path = Path(path)
    source = f"design file {path}"
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise DesignError(f"{source} does not exist") from None
    except OSError as error:
        raise DesignError(f"{source} cannot be read: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DesignError(f"{source} is not UTF-8 text (byte 0x{raw[error.start]:02x} "
                          f"at offset {error.start})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source} is not valid TOML: {error}") from None
    return check(data, source)
