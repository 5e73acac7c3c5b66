"""Reading, checking and writing the sizing file that every writer reads."""

import json
import tomllib
from pathlib import Path

from . import LadderError
from .kit import kit_root


class SizingError(LadderError):
    pass


# key: (type, lowest, highest); None leaves a side open
_NUMBER = (int, float)


def _device(prefix=""):
    """Length, finger width and finger count of one device array."""
    return {
        f"{prefix}l_um": (_NUMBER, 0.13, 10.0),
        f"{prefix}finger_um": (_NUMBER, 0.15, 10.0),
        f"{prefix}fingers": (int, 1, 256),
    }


SWITCH = {
    "l_um": (_NUMBER, 0.13, 10.0),
    "nmos_w_um": (_NUMBER, 0.15, 10.0),
    "pmos_w_um": (_NUMBER, 0.15, 10.0),
    "inverter_nmos_w_um": (_NUMBER, 0.15, 10.0),
    "inverter_pmos_w_um": (_NUMBER, 0.15, 10.0),
}


# MA1 and MA2 may reach a tenth past the widest finger, so that a pair of 10 um fingers can
# still be skewed by 10 % in the netlists and the layout. The table model refuses a finger
# past its 10 um axis, so such a file gets no prediction.
SWITCHED_FINGER = (_NUMBER, 0.15, 11.0)


def chain(index):
    """Devices of cell index: the pair, MA4 and MA5 (cascode_), MA6 and MA7 (upper_) in cells 2
    and up, and MA8 and MA9 on VB_C (stack_) in cells 1 and up. MA1 and MA2 share the pair's
    length and finger count, and each has a finger width of its own."""
    keys = {"name": (str, None, None), **_device(), "ma1_finger_um": SWITCHED_FINGER,
            "ma2_finger_um": SWITCHED_FINGER, **_device("cascode_")}
    if index >= 2:
        keys.update(_device("upper_"))
    if index >= 1:
        keys.update(_device("stack_"))
    return keys


SCHEMA = {
    "design": {
        "name": (str, None, None),
        "kit": (str, None, None),
        "polarity": (str, None, None),
        "bits": (int, 1, 12),
        "iin_ua": (_NUMBER, 0.01, 1000.0),
        "vdd": (_NUMBER, 0.5, 1.5),
    },
    **{f"cell{index}": chain(index) for index in range(6)},
    **{f"cell{index}.switch": SWITCH for index in range(6)},
    "terminal": _device(),
    "levels": {
        name: (_NUMBER, 0.0, 40.0) for name in ("s5", "d5", "d4", "d3", "d2", "d1", "d0")
    },
}


def _section(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def check(data, source="sizing file"):
    """Raise SizingError naming the first missing, mistyped or out-of-range key."""
    for dotted, keys in SCHEMA.items():
        section = _section(data, dotted)
        if not isinstance(section, dict):
            raise SizingError(f"{source}: section [{dotted}] is missing")
        for key, (kind, low, high) in keys.items():
            if key not in section:
                raise SizingError(f"{source}: [{dotted}] has no key {key!r}")
            value = section[key]
            if isinstance(value, bool) or not isinstance(value, kind):
                raise SizingError(f"{source}: [{dotted}] {key} = {value!r} has the wrong type")
            if low is not None and value < low:
                raise SizingError(f"{source}: [{dotted}] {key} = {value} is below {low}")
            if high is not None and value > high:
                raise SizingError(f"{source}: [{dotted}] {key} = {value} is above {high}")

    if data["design"]["polarity"] not in ("n", "p"):
        raise SizingError(f"{source}: [design] polarity must be \"n\" or \"p\"")
    # MA1 to MA3 need an even count of two-finger units of each device in each
    # of the four rows, the cascode chain an equal share of fingers per row
    cell5 = data["cell5"]
    for key, step in (("fingers", 16), ("cascode_fingers", 4), ("upper_fingers", 4),
                      ("stack_fingers", 4)):
        if cell5[key] % step:
            raise SizingError(
                f"{source}: [cell5] {key} = {cell5[key]} is no multiple of {step}, "
                "which the common-centroid arrays need")
    kit_root(data["design"]["kit"])
    return data


def load(path):
    path = Path(path)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except OSError as error:
        raise SizingError(f"sizing file {path} cannot be read: {error.strerror}") from None
    try:
        data = tomllib.loads(text.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"sizing file {path} is not valid TOML: {error}") from None
    check(data, str(path))
    # the kit models that the sizing's device tables were built from, which every report names
    tables = _section(data, "source.tables")
    if not isinstance(tables, str) or not tables:
        raise SizingError(f"{path}: [source] has no tables, the kit models that it was sized on")
    return data


# writing

def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def section_text(name, values):
    lines = [f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in values.items() if not isinstance(value, dict)]
    return lines


def prediction_text(name, prediction):
    nodes = ", ".join(f"{value * 1000:.2f}" for value in prediction.nodes.values())
    return [
        "[[prediction]]",
        f'corner = "{name}"',
        f"node_mv = [{nodes}]",
        f"compliance_v = {prediction.compliance_v:.4f}",
        f"saturation_v = {prediction.saturation_v:.4f}",
        f"change_lsb = {prediction.change_lsb:.4f}",
        f"change_code = {prediction.change_code}",
        f"dnl_lsb = {prediction.dnl:.4f}",
        f"dnl_code = {prediction.dnl_code}",
        f"inl_lsb = {prediction.inl:.4f}",
        f"inl_code = {prediction.inl_code}",
        "",
    ]


def candidate_text(candidate):
    pair = candidate.pair
    return [
        "[[candidate]]",
        f"l_um = {number(pair.l_um)}",
        f"finger_um = {number(pair.finger_um)}",
        f"fingers = {pair.fingers}",
        f"gm_id = {candidate.gm_id:.2f}",
        f"sigma_dnl_lsb = {candidate.sigma_dnl:.4f}",
        f"pair_area_um2 = {candidate.pair_area:.0f}",
        f"gate_area_um2 = {candidate.gate_area:.0f}",
        f"saturation_v = {candidate.saturation_v:.4f}",
        f"sag_ut = {candidate.sag_ut:.3f}",
        f'sag_corner = "{candidate.sag_corner}"',
        f"chosen = {'true' if candidate.chosen else 'false'}",
    ] + ([f"network_sigma_dnl_lsb = {candidate.network_sigma:.4f}"] if candidate.network_sigma is not None else []) \
      + ([f"refused = {json.dumps(candidate.refused)}"] if candidate.refused is not None else []) + [""]
