import math
import os
import re
import time
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ladder_sizer import mismatch, sizing, spice
from ladder_sizer.mismatch import KitMismatch, MismatchError
from ladder_sizer.stack import Stack

from conftest import SIZING

NOMINAL_V = sizing.NOMINAL_V
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
MODELS = Path("libs.tech/ngspice/models")
MAJOR_CARRY = 2 ** (sizing.BITS - 1)
FIGURE_SCALE = 16 * math.sqrt(6)

# The kit's models draw from ngspice's gauss, so the spread of N draws is known to about
# 1 / sqrt(2 N), 5 % at 200; the band is four times that and still catches a factor of sqrt(2).
DRAWS = 200
DRAW_BAND = 0.2
# our plan expects the chain's feedback to bring DNL(32) to about 0.75 of the gm/ID-only figure
RATIO_BAND = (0.6, 1.0)
# The network's own response, fed the nonlinear model's current step at held nodes, matches the
# re-solved model to this. The module's gm comes from the tables' gm/ID column, which matches
# ngspice; the nonlinear model steps along its interpolated current, whose slope over the
# 20 mV V_GS step of the tables reads 3 to 5 % lower at the MSB pair, so the module's own
# prediction gets the wider band.
NETWORK_BAND = 0.01
MODULE_BAND = 0.06
SHIFT_V = 1e-4
SHIFTED = ("ma1_5", "ma2_5", "ma3_5", "cascodea_5", "mc")


def committed():
    return tomllib.loads(SIZING.read_text())


# the kit reader

def real_kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A PDK_ROOT holding the kit's two mismatch files, with one text of either replaced."""
    source = real_kit() / MODELS

    def make(old=None, new=None, name="sg13g2_moslv_mismatch.lib"):
        folder = tmp_path / "pdk" / "ihp-sg13g2" / MODELS
        folder.mkdir(parents=True, exist_ok=True)
        for file in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
            text = (source / file).read_text()
            if file == name and old is not None:
                assert old in text
                text = text.replace(old, new) if new is not None else re.sub(rf"^.*{re.escape(old)}.*\n", "",
                                                                               text, flags=re.MULTILINE)
            (folder / file).write_text(text)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        return folder
    return make


def one_line_failure(device=NMOS):
    with pytest.raises(MismatchError) as caught:
        mismatch.kit_mismatch("ihp-sg13g2", device)
    assert "\n" not in str(caught.value)
    return str(caught.value)


@pytest.mark.parametrize("device, expected", [(NMOS, (0.0039, 0.005, 0.004, 0.002)),
                                              (PMOS, (0.0022, 0.0033, 0.004, 0.002))])
def test_kit_parameters_of_both_devices(device, expected):
    parameters = mismatch.kit_mismatch("ihp-sg13g2", device)
    got = (parameters.threshold_v_um, parameters.factor_um, parameters.width_um, parameters.length_um)
    assert got == pytest.approx(expected, rel=1e-12)
    assert mismatch.mismatch("ihp-sg13g2", device) == expected[:2]


def test_sizing_reads_the_kit_through_this_module():
    assert sizing.mismatch is mismatch.mismatch


def test_missing_mismatch_file_fails(pdk_root):
    assert "sg13g2_moslv_mismatch.lib cannot be read" in one_line_failure()


def test_missing_model_file_fails(kit_copy):
    (kit_copy() / "sg13g2_moslv_mod_mismatch.lib").unlink()
    assert "sg13g2_moslv_mod_mismatch.lib cannot be read" in one_line_failure()


def test_unknown_device_fails():
    assert re.search("mismatch file .* gives no delvto for sg13_lv_bjt", one_line_failure("sg13_lv_bjt"))


@pytest.mark.parametrize("key", ["delvto", "factuo", "dw", "dl"])
def test_missing_parameter_fails(kit_copy, key):
    kit_copy(f"sg13g2_lv_nmos_{key}_mm")
    assert f"gives no {key} for {NMOS}" in one_line_failure()
    # the other device still reads
    assert mismatch.kit_mismatch("ihp-sg13g2", PMOS).threshold_v_um == 0.0022


THRESHOLD_LINE = "sg13g2_lv_nmos_delvto_mm  = 0.0039"
WIDTH_LINE = "sg13g2_lv_nmos_dw_mm      = 4e-9"


@pytest.mark.parametrize("old, new, message", [
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = 0.00x39", "'0.00x39', which is not a number"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = 0.0039 0.1", "'0.0039 0.1', which is not a number"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = 3.9m", "'3.9m', which is not a number"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  =", "'', which is not a number"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = 0", "= 0, which is not a positive sigma"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = -0.0039", "which is not a positive sigma"),
    (THRESHOLD_LINE, "sg13g2_lv_nmos_delvto_mm  = nan", "which is not a positive sigma"),
    (WIDTH_LINE, WIDTH_LINE + "\n.param sg13g2_lv_nmos_dw_mm = 5e-9", "gives sg13g2_lv_nmos_dw_mm 2 times"),
])
def test_garbled_parameter_fails(kit_copy, old, new, message):
    kit_copy(old, new)
    assert message in one_line_failure()


def test_a_small_positive_sigma_reads(kit_copy):
    kit_copy("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 1e-12")
    assert mismatch.kit_mismatch("ihp-sg13g2", NMOS).threshold_v_um == 1e-12


@pytest.mark.parametrize("old, new, key", [
    ("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w/ng*1e12)", "delvto"),
    ("sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_factuo_mm/sqrt(l*w*1e12)", "factuo"),
    ("agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))",
     "agauss(w, sg13g2_lv_nmos_dw_mm*ng, (mm_ok != 1 ? 0 : 1))", "w"),
    ("agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))", "agauss(l, sg13g2_lv_nmos_dl_mm, 3)", "l"),
])
def test_a_changed_draw_fails(kit_copy, old, new, key):
    kit_copy(old, new, "sg13g2_moslv_mod_mismatch.lib")
    failure = one_line_failure()
    assert f"draw {key} of {NMOS} as" in failure
    assert mismatch.kit_mismatch("ihp-sg13g2", PMOS).factor_um == 0.0033


def test_a_draw_taken_out_fails(kit_copy):
    kit_copy("+ delvto='agauss(0, sg13g2_lv_pmos_delvto_mm", None, "sg13g2_moslv_mod_mismatch.lib")
    assert f"draw no delvto for {PMOS}" in one_line_failure(PMOS)


def test_a_missing_subcircuit_fails(kit_copy):
    kit_copy(".subckt sg13_lv_pmos", ".subckt sg13_lv_pmos_old", "sg13g2_moslv_mod_mismatch.lib")
    assert f"hold no subcircuit {PMOS}" in one_line_failure(PMOS)


# each instance

KIT = KitMismatch(NMOS, 0.0039, 0.005, 0.004, 0.002)


def test_instance_spread_by_hand():
    threshold, factor = KIT.spread(160.0, 7.0)
    assert threshold == pytest.approx(0.0039 / math.sqrt(1120.0), rel=1e-12)
    assert factor == pytest.approx(math.sqrt(0.005 ** 2 / 1120.0 + (0.004 / 160) ** 2 + (0.002 / 7) ** 2), rel=1e-12)


def test_instance_spread_follows_the_area():
    threshold, _ = KIT.spread(np.array([160.0, 640.0, 320.0, 160.0]), np.array([7.0, 7.0, 14.0, 3.5]))
    assert threshold[1:3] == pytest.approx([threshold[0] / 2] * 2, rel=1e-12)
    assert threshold[3] == pytest.approx(threshold[0] * math.sqrt(2), rel=1e-12)
    only_mobility = replace(KIT, width_um=0.0, length_um=0.0)
    _, factor = only_mobility.spread(np.array([160.0, 640.0]), 7.0)
    assert factor[1] == pytest.approx(factor[0] / 2, rel=1e-12)


def test_gm_id_figure_by_hand():
    assert mismatch.gm_id_sigma(26.0, 1e-4) == pytest.approx(16 * math.sqrt(6) * 26.0 * 1e-4, rel=1e-12)
    assert mismatch.gm_id_sigma(26.0, 1e-4, bits=4) == pytest.approx(4 * math.sqrt(6) * 26.0 * 1e-4, rel=1e-12)


def draws_deck(instances):
    lines = ["* kit mismatch draws", f".lib {real_kit() / MODELS / 'cornerMOSlv.lib'} mos_tt_mismatch",
             ".options seed=7", "VG g 0 0.3", "VD d 0 0.3"]
    for name, device, w, l, ng in instances:
        lines += [f"X{name}{index} d g 0 0 {device} w={w}u l={l}u ng={ng}" for index in range(DRAWS)]
    lines += [".control", "set num_threads=1", "op"]
    for name, device, *_ in instances:
        for index in range(DRAWS):
            lines.append(" ".join(f"@n.x{name}{index}.n{device}[{key}]" for key in ("delvto", "factuo", "w", "l"))
                         .join(["print ", ""]))
    lines += [f"echo {spice.MARKER}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_the_kit_draws_what_the_module_takes(tmp_path):
    """Sample spreads of the draws that ngspice makes for mos_tt_mismatch, against the module's
    sigmas; the two MSB-sized NMOS differ only in fingers, which must not enter."""
    instances = [("a", NMOS, 160, 7, 16), ("b", NMOS, 160, 7, 1), ("c", PMOS, 5, 7, 1)]
    run = spice.Run("draws", tmp_path / "draws", draws_deck(instances), ())
    spice.execute(run, "ihp-sg13g2")
    log = (run.folder / "ngspice.log").read_text()
    for name, device, w, l, _ in instances:
        parameters = mismatch.kit_mismatch("ihp-sg13g2", device)
        expected = {"delvto": float(parameters.spread(w, l)[0]), "factuo": parameters.factor_um / math.sqrt(w * l),
                    "w": parameters.width_um * 1e-6, "l": parameters.length_um * 1e-6}
        for key, sigma in expected.items():
            values = [float(value) for value in
                      re.findall(rf"@n\.x{name}\d+\.n{device}\[{key}\] = (\S+)", log, re.IGNORECASE)]
            assert len(values) == DRAWS, f"{name} {key}: {len(values)} draws read"
            spread = float(np.std(values))
            assert abs(spread / sigma - 1) < DRAW_BAND, f"{device} {w}/{l} um {key}: {spread:.4g} against {sigma:.4g}"


# the divider at its corners

@pytest.fixture(scope="module")
def stacks(device_tables):
    return mismatch.corner_stacks(committed(), device_tables)


@pytest.fixture(scope="module")
def spreads(stacks):
    return mismatch.predict(committed(), stacks, NOMINAL_V)


def msb_bias(divider_stack, code=MAJOR_CARRY):
    operating = divider_stack.solve([code], NOMINAL_V, NOMINAL_V)
    source = float(operating.node("s5")[0])
    return (divider_stack.lines["5"] - source, float(operating.node("a5_0")[0]) - source, source)


@pytest.mark.ngspice
def test_msb_device_by_hand(stacks, spreads):
    cell = committed()["cell5"]
    divider_stack, spread = stacks["tt_0"], spreads["tt_0"]
    gm_id = divider_stack.table.gm_id(cell["finger_um"], cell["l_um"], *msb_bias(divider_stack))
    area = cell["finger_um"] * cell["fingers"] * cell["l_um"]
    hand = gm_id * 0.0039 / math.sqrt(area)
    module = spread.held_error(MAJOR_CARRY, "ma1_5")
    assert module == pytest.approx(hand, rel=0.01)
    assert spread.msb_gm_id == pytest.approx(gm_id, rel=0.01)

    ratio = spread.dnl_sigma[-1] / (FIGURE_SCALE * hand)
    print(f"tt 0 C: sigma DNL({MAJOR_CARRY}) {spread.dnl_sigma[-1]:.4f} LSB, gm/ID {gm_id:.2f} /V, "
          f"16 sqrt(6) gm/ID sigma_VT {FIGURE_SCALE * hand:.4f} LSB, ratio {ratio:.3f}")
    assert RATIO_BAND[0] < ratio < RATIO_BAND[1]
    assert spread.ratio == pytest.approx(ratio, rel=0.01)


@pytest.mark.ngspice
def test_msb_gm_id_against_ngspice(tmp_path, stacks, spreads):
    """The module's gm/ID of the MSB device at its own bias, against ngspice at that bias."""
    cell = committed()["cell5"]
    gate, drain, source = msb_bias(stacks["tt_0"])
    deck = "\n".join([
        "* MSB device at its own bias",
        f".lib {real_kit() / MODELS / 'cornerMOSlv.lib'} mos_tt", ".temp 0",
        f"VG g 0 {gate + source:.9f}", f"VD d 0 {drain + source:.9f}", f"VS s 0 {source:.9f}",
        f"X1 d g s 0 {NMOS} w={cell['finger_um'] * cell['fingers']:g}u l={cell['l_um']:g}u ng={cell['fingers']}",
        ".control", "set num_threads=1", "op",
        f"print @n.x1.n{NMOS}[ids] @n.x1.n{NMOS}[gm]", f"echo {spice.MARKER}", "quit", ".endc", ".end", ""])
    run = spice.Run("msb_gm", tmp_path / "msb_gm", deck, ())
    spice.execute(run, "ihp-sg13g2")
    log = (run.folder / "ngspice.log").read_text()
    values = {key: float(re.search(rf"\[{key}\] = (\S+)", log).group(1)) for key in ("ids", "gm")}
    simulated = values["gm"] / values["ids"]
    assert spreads["tt_0"].msb_gm_id == pytest.approx(simulated, rel=0.01)


class Shifted(Stack):
    """The divider with one device's threshold raised by shift_v."""

    def __init__(self, base, name, shift_v):
        super().__init__(committed(), base.table, base.lines)
        self.position = [part.name for part in self.parts].index(name)
        self.shift_v = shift_v

    def gates(self, codes):
        result = super().gates(codes)
        result[:, self.position] -= self.shift_v
        return result


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt_0", "tt_85"])
@pytest.mark.parametrize("name", SHIFTED)
def test_small_signal_against_a_shifted_threshold(stacks, spreads, corner, name):
    divider_stack, spread = stacks[corner], spreads[corner]
    codes = np.array([MAJOR_CARRY - 1, MAJOR_CARRY])
    base = divider_stack.solve(codes, NOMINAL_V, NOMINAL_V)
    shifted = Shifted(divider_stack, name, SHIFT_V)
    moved = shifted.solve(codes, NOMINAL_V, NOMINAL_V, base.voltages).out - base.out

    device = spread.parts.index(name)
    rows = [spread.codes.index(code) for code in codes]
    source, drain = divider_stack.node_voltages(base.voltages, divider_stack.terminals(codes.size, NOMINAL_V,
                                                                                       NOMINAL_V))
    held = (shifted.device_currents(shifted.gates(codes), source, drain)[:, device] / base.currents[:, device] - 1)
    network = spread.out_change[rows, device] * held
    module = -spread.out_change[rows, device] * spread.gm_id[rows, device] * SHIFT_V
    floor = 1e-6 * divider_stack.iin / 64
    for code, got, by_network, by_module in zip(codes, moved, network, module):
        shown = f"{name} at code {code}: {got:.4e} A re-solved, {by_network:.4e} by the network, {by_module:.4e}"
        assert abs(got - by_network) <= NETWORK_BAND * abs(got) + floor, shown
        assert abs(got - by_module) <= MODULE_BAND * abs(got) + floor, shown


@pytest.mark.ngspice
def test_sigma_follows_the_area_of_every_device(stacks):
    """Every device four times wider at four times I_IN keeps every node where it was, so the
    threshold and mobility parts halve; the length offset does not shrink and the width offset
    falls by four."""
    data = committed()
    larger = committed()
    larger["design"]["iin_ua"] = 4 * data["design"]["iin_ua"]
    for section in [f"cell{index}" for index in range(sizing.BITS)] + ["terminal"]:
        for key in larger[section]:
            if key.endswith("fingers"):
                larger[section][key] *= 4
    divider_stack = stacks["tt_27"]
    bigger = Stack(larger, divider_stack.table, divider_stack.lines)
    area_only = replace(mismatch.kit_mismatch("ihp-sg13g2", NMOS), width_um=0.0, length_um=0.0)
    small = mismatch.corner_spread(divider_stack, area_only, NOMINAL_V, NOMINAL_V)
    large = mismatch.corner_spread(bigger, area_only, NOMINAL_V, NOMINAL_V)
    assert large.dnl_sigma == pytest.approx(small.dnl_sigma / 2, rel=1e-4)
    assert large.split_sigma == pytest.approx(small.split_sigma / 2, rel=1e-4)
    assert not large.dnl_sigma == pytest.approx(small.dnl_sigma / 2 * 1.01, rel=1e-4)


@pytest.mark.ngspice
def test_predictions_at_the_three_corners(device_tables, spreads):
    data = committed()
    start = time.perf_counter()
    stacks = mismatch.corner_stacks(data, device_tables)
    mismatch.predict(data, stacks, NOMINAL_V)
    elapsed = time.perf_counter() - start
    for name, spread in spreads.items():
        print(f"{name}: sigma DNL(2^k) {', '.join(f'{value:.4f}' for value in spread.dnl_sigma)} LSB, "
              f"split {', '.join(f'{value * 100:.3f}' for value in spread.split_sigma)} %, gm/ID-only "
              f"{spread.gm_id_sigma:.4f} LSB, ratio {spread.ratio:.3f}")
    print(f"three corners with their bias generators in {elapsed:.2f} s")
    assert list(spreads) == ["tt_0", "tt_27", "tt_85"]
    for spread in spreads.values():
        assert np.all(np.diff(spread.dnl_sigma) > 0)
        assert np.all(np.diff(spread.split_sigma) < 0)
        assert RATIO_BAND[0] < spread.ratio < RATIO_BAND[1]
    # gm/ID falls as the corner warms
    assert spreads["tt_0"].dnl_sigma[-1] > spreads["tt_27"].dnl_sigma[-1] > spreads["tt_85"].dnl_sigma[-1]


@pytest.mark.ngspice
def test_spread_text_is_toml(spreads):
    entries = tomllib.loads("\n".join(mismatch.spread_text(spreads)))["mismatch"]
    assert [entry["corner"] for entry in entries] == list(spreads)
    for entry, spread in zip(entries, spreads.values()):
        assert entry["carry_codes"] == [1, 2, 4, 8, 16, 32]
        assert entry["dnl_sigma_lsb"] == pytest.approx(spread.dnl_sigma, abs=5e-5)
        assert entry["split_sigma_pct"] == pytest.approx(spread.split_sigma * 100, abs=5e-5)
        assert entry["gm_id_sigma_lsb"] == pytest.approx(spread.gm_id_sigma, abs=5e-5)
    assert mismatch.spread_text({}) == []


# failures

def test_no_lsb_fails():
    codes = mismatch.CODES
    flat = np.full(len(codes), 1e-6)
    with pytest.raises(MismatchError, match="no LSB"):
        mismatch.carry_dnl_change(flat, np.zeros(len(codes)), codes, 5)


def test_carry_dnl_change_by_hand():
    codes = mismatch.CODES
    out = np.array([code + 1.0 for code in codes])
    change = np.zeros(len(codes))
    change[codes.index(32)] = 0.5
    assert mismatch.carry_dnl_change(out, change, codes, 5) == pytest.approx(0.5)
    # the LSB's own change: code 63 up by 63 x 0.01 raises the LSB by 1 %
    change = np.zeros(len(codes))
    change[codes.index(63)] = 0.63
    assert mismatch.carry_dnl_change(out, change, codes, 5) == pytest.approx(-0.01)


class NoNumber(Stack):
    def small_signal(self, operating, out, dump):
        linear = super().small_signal(operating, out, dump)
        linear.gm_id[:, 0] = np.nan
        return linear


@pytest.mark.ngspice
def test_a_sigma_of_no_number_fails(stacks):
    divider_stack = stacks["tt_27"]
    broken = NoNumber(committed(), divider_stack.table, divider_stack.lines)
    with pytest.raises(MismatchError, match="no number"):
        mismatch.corner_spread(broken, KIT, NOMINAL_V, NOMINAL_V)
