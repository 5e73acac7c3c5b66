"""Sigma of the divider's DNL at its major carries from the kit's device mismatch, on the table model.

The kit gives every instance its own threshold offset and mobility factor, with sigmas over the
square root of its gate area (total width times length), and its own width and length offsets.
Each offset is put across its device as a current, the table model of the whole divider is solved
for the node voltages that follow, and the changes of I(OUT) are summed in quadrature over every
device into the sigma of DNL at codes 1, 2, 4, 8, 16 and 32.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from . import LadderError, bias, kit, stack
from .limits import Corner

BITS = stack.BITS
KIT_MISMATCH_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_MODEL_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"
KEYS = ("delvto", "factuo", "dw", "dl")

# How the kit's models draw each instance, with spaces taken out. The threshold and mobility
# sigmas use the instance's total w (all its fingers) and l in metres, so ng does not enter.
KIT_DRAWS = {
    "delvto": "agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "factuo": "agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "w": "agauss(w,{prefix}_dw_mm,(mm_ok!=1?0:1))",
    "l": "agauss(l,{prefix}_dl_mm,(mm_ok!=1?0:1))",
}

SPREAD_CORNERS = (("tt", 0.0), ("tt", 27.0), ("tt", 85.0))
CARRY_CODES = tuple(2 ** index for index in range(BITS))
CODES = tuple(sorted({0, 2 ** BITS - 1} | set(CARRY_CODES) | {code - 1 for code in CARRY_CODES}))
SPLIT_CODE = 2 ** BITS - 1
MSB_DEVICE = f"ma1_{BITS - 1}"


class MismatchError(LadderError):
    pass


# the kit

@dataclass(frozen=True)
class KitMismatch:
    """The kit's mismatch of one device: threshold (V um) and mobility (um) over the root of the gate
    area, and the width and length offsets (um)."""
    device: str
    threshold_v_um: float
    factor_um: float
    width_um: float
    length_um: float

    def spread(self, width_um, length_um):
        """Sigma of the threshold (V) and of the relative current factor of instances of this total
        width and length; the factor holds the mobility and the width and length offsets."""
        width = np.asarray(width_um, dtype=float)
        length = np.asarray(length_um, dtype=float)
        root_area = np.sqrt(width * length)
        factor = np.sqrt((self.factor_um / root_area) ** 2 + (self.width_um / width) ** 2
                         + (self.length_um / length) ** 2)
        return self.threshold_v_um / root_area, factor


def read_kit_file(kit_name, relative, what):
    path = kit.kit_root(kit_name) / relative
    try:
        return path, path.read_text()
    except (OSError, UnicodeDecodeError):
        raise MismatchError(f"the kit's {what} file {path} cannot be read") from None


def kit_parameter(path, text, prefix, key, device):
    name = f"{prefix}_{key}_mm"
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MismatchError(f"the kit's mismatch file {path} gives no {key} for {device}")
    if len(found) > 1:
        raise MismatchError(f"the kit's mismatch file {path} gives {name} {len(found)} times")
    shown = found[0].strip()
    try:
        value = float(shown)
    except ValueError:
        raise MismatchError(f"the kit's mismatch file {path} gives {name} = {shown!r}, "
                            "which is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MismatchError(f"the kit's mismatch file {path} gives {name} = {shown}, which is not a positive sigma")
    return value


def check_draws(kit_name, device, prefix):
    """Fail unless the kit's models draw every instance of device as KIT_DRAWS has it."""
    path, text = read_kit_file(kit_name, KIT_MODEL_FILE, "mismatch model")
    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise MismatchError(f"the kit's mismatch models {path} hold no subcircuit {device}")
    for key, form in KIT_DRAWS.items():
        expected = form.format(prefix=prefix)
        draws = [re.sub(r"\s+", "", value).lower()
                 for value in re.findall(rf"(?<![\w.]){key}\s*=\s*'([^']*)'", body.group(1), re.IGNORECASE)]
        if not draws:
            raise MismatchError(f"the kit's mismatch models {path} draw no {key} for {device}")
        for draw in draws:
            if draw != expected:
                raise MismatchError(f"the kit's mismatch models {path} draw {key} of {device} as {draw}, "
                                    f"not as {expected}, which the prediction takes")


def kit_mismatch(kit_name, device):
    """The kit's mismatch of device, from its parameter file, after checking how its models draw it."""
    prefix = device.replace("sg13_", "sg13g2_")
    path, text = read_kit_file(kit_name, KIT_MISMATCH_FILE, "mismatch")
    values = {key: kit_parameter(path, text, prefix, key, device) for key in KEYS}
    check_draws(kit_name, device, prefix)
    return KitMismatch(device, values["delvto"], values["factuo"], values["dw"] * 1e6, values["dl"] * 1e6)


def mismatch(kit_name, device):
    """Threshold (V um) and current-factor (fraction um) mismatch of one device, from the kit."""
    parameters = kit_mismatch(kit_name, device)
    return parameters.threshold_v_um, parameters.factor_um


# the divider's response

def response(divider_stack, linear):
    """Change of every device's current, (codes, devices, devices), when device j's own current
    rises by its whole value with its nodes held and the rest of the divider follows."""
    count, size = linear.currents.shape[0], len(divider_stack.nodes)
    devices = np.arange(len(divider_stack.parts))
    incidence = np.zeros((size + 1, devices.size))
    np.add.at(incidence, (divider_stack.source_index, devices), 1.0)
    np.add.at(incidence, (divider_stack.drain_index, devices), -1.0)
    injected = incidence[None, :size, :] * linear.currents[:, None, :]

    # rows scaled by their diagonal, as in Stack.solve
    scale = 1.0 / np.maximum(np.abs(np.diagonal(linear.jacobian, axis1=1, axis2=2)), 1e-30)
    shift = np.linalg.solve(linear.jacobian * scale[:, :, None], -injected * scale[:, :, None])
    shift = np.concatenate([shift, np.zeros((count, 1, devices.size))], axis=1)
    return (np.eye(devices.size)[None] * linear.currents[:, :, None]
            + linear.by_source[:, :, None] * shift[:, divider_stack.source_index, :]
            + linear.by_drain[:, :, None] * shift[:, divider_stack.drain_index, :])


def out_devices(divider_stack):
    return [position for position, terminal in enumerate(divider_stack.drain_terminal) if terminal == "out"]


def carry_dnl_change(out, change, codes, index):
    """Change of DNL(2^index) for changes of I(OUT) at codes, (codes, ...), the LSB's own included."""
    position = {code: row for row, code in enumerate(codes)}
    zero, full = position[0], position[2 ** BITS - 1]
    below, above = position[2 ** index - 1], position[2 ** index]
    lsb = (out[full] - out[zero]) / (2 ** BITS - 1)
    if not lsb > 0:
        raise MismatchError(f"I(OUT) does not rise from code 0 to code {2 ** BITS - 1}, so there is no LSB")
    lsb_change = (change[full] - change[zero]) / (2 ** BITS - 1)
    return (change[above] - change[below]) / lsb - (out[above] - out[below]) / lsb ** 2 * lsb_change


def gm_id_sigma(gm_id, threshold_v, bits=BITS):
    """sigma of DNL at the major carry from one MSB device's gm/ID and threshold sigma alone,
    2^(bits-2) sqrt(6) times its relative current error, as the pair search takes it."""
    return 2 ** (bits - 2) * math.sqrt(6) * gm_id * threshold_v


@dataclass
class CornerSpread:
    corner: str
    out_v: float
    dump_v: float
    parts: list
    codes: tuple
    # sigma of DNL(2^k) in LSB and of cell k's split at SPLIT_CODE (a fraction), k = 0 to BITS - 1
    dnl_sigma: np.ndarray
    split_sigma: np.ndarray
    # each device's variance of DNL(2^k), (k, device, threshold or factor)
    variance: np.ndarray
    # change of I(OUT) at each code when a device's own current rises by its whole value, its gm/ID
    # there, and its sigmas of threshold (V) and of relative current factor
    out_change: np.ndarray
    gm_id: np.ndarray
    threshold_sigma: np.ndarray
    factor_sigma: np.ndarray
    msb_gm_id: float
    gm_id_sigma: float

    def held_error(self, code, name):
        """Relative current error of one device from its threshold, with its nodes held at code."""
        device = self.parts.index(name)
        return float(self.gm_id[self.codes.index(code), device] * self.threshold_sigma[device])

    @property
    def ratio(self):
        """The network's sigma of DNL at the major carry over the gm/ID-only figure."""
        return float(self.dnl_sigma[-1] / self.gm_id_sigma)


def corner_spread(divider_stack, parameters, out, dump, name=""):
    """sigma of DNL at every major carry of the divider at one corner, OUT and DUMP held at out and dump."""
    codes = np.array(CODES)
    operating = divider_stack.solve(codes, out, dump)
    linear = divider_stack.small_signal(operating, out, dump)
    threshold, factor = parameters.spread(divider_stack.width, divider_stack.length)
    changes = response(divider_stack, linear)
    out_change = changes[:, out_devices(divider_stack), :].sum(axis=1)
    by_threshold = -linear.gm_id * out_change

    variance = np.empty((BITS, len(divider_stack.parts), 2))
    for index in range(BITS):
        variance[index, :, 0] = (carry_dnl_change(operating.out, by_threshold, CODES, index) * threshold) ** 2
        variance[index, :, 1] = (carry_dnl_change(operating.out, out_change, CODES, index) * factor) ** 2

    # each cell's split with every pair on OUT
    names = [part.name for part in divider_stack.parts]
    row = CODES.index(SPLIT_CODE)
    split = np.empty(BITS)
    for index in range(BITS):
        members = [position for position, part in enumerate(divider_stack.parts)
                   if part.source == stack.source_node(index)]
        selected = names.index(f"ma1_{index}")
        currents = linear.currents[row]
        relative = (changes[row, selected] / currents[selected]
                    - changes[row, members].sum(axis=0) / currents[members].sum())
        split[index] = math.sqrt(math.fsum((relative * linear.gm_id[row] * threshold) ** 2)
                                 + math.fsum((relative * factor) ** 2))

    msb = names.index(MSB_DEVICE)
    msb_gm_id = float(linear.gm_id[CODES.index(2 ** (BITS - 1)), msb])
    result = CornerSpread(name, out, dump, names, CODES, np.sqrt(variance.sum(axis=(1, 2))), split, variance,
                          out_change, linear.gm_id, threshold, factor, msb_gm_id,
                          gm_id_sigma(msb_gm_id, float(threshold[msb])))
    figures = np.concatenate([result.dnl_sigma, result.split_sigma, [result.gm_id_sigma]])
    if not np.all(np.isfinite(figures)):
        raise MismatchError(f"{divider_stack.table.name}: the sigma of DNL came out as no number")
    return result


# corners

def corner_stacks(sizing, tables, corners=SPREAD_CORNERS):
    """The divider's table model at each corner, {name: Stack}, with the lines of its own bias generator."""
    gen = bias.sized_generator(sizing)
    vdd = float(sizing["design"]["vdd"])
    chosen = [Corner(f"{process}_{temp:g}", process, vdd, temp) for process, temp in corners]
    solutions = bias.solve_all(gen, tables, chosen)
    return {corner.name: stack.Stack(sizing, tables.get(gen.cell_device, corner.process, corner.temp),
                                     solutions[corner.name].lines)
            for corner in chosen}


def predict(sizing, stacks, voltage):
    """CornerSpread at every corner of stacks, {name: Stack}, with OUT and DUMP at voltage."""
    parameters = kit_mismatch(sizing["design"]["kit"], bias.devices(sizing["design"]["polarity"])[0])
    return {name: corner_spread(divider_stack, parameters, voltage, voltage, name)
            for name, divider_stack in stacks.items()}


def spread_text(spreads):
    """The sizing file's [[mismatch]] entries, as lines."""
    if not spreads:
        return []
    first = next(iter(spreads.values()))
    lines = ["# sigma of DNL at each major carry in LSB, and of each cell's split at code "
             f"{SPLIT_CODE} in %, from the kit's mismatch",
             f"# on the table model with OUT at {first.out_v:g} V and DUMP at {first.dump_v:g} V from the rail; "
             f"gm_id_sigma_lsb is DNL({2 ** (BITS - 1)}) from the MSB device's gm/ID alone"]
    for name, spread in spreads.items():
        lines += [
            "[[mismatch]]",
            f'corner = "{name}"',
            f"carry_codes = [{', '.join(str(code) for code in CARRY_CODES)}]",
            f"dnl_sigma_lsb = [{', '.join(f'{value:.4f}' for value in spread.dnl_sigma)}]",
            f"split_sigma_pct = [{', '.join(f'{value * 100:.4f}' for value in spread.split_sigma)}]",
            f"msb_gm_id = {spread.msb_gm_id:.2f}",
            f"gm_id_sigma_lsb = {spread.gm_id_sigma:.4f}",
            "",
        ]
    return lines
