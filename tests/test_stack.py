import math
import tomllib
from pathlib import Path

import jinja2
import numpy as np
import pytest

from ladder_sizer import kit, sizing, spice, stack
from ladder_sizer.limits import load_corners
from ladder_sizer.stack import Stack, StackError
from ladder_sizer.tables import TableError

from conftest import ROOT, SIZING

IIN = 10e-6
LSB = IIN / 64
NOMINAL_V = 0.75
# the S5 hand check reads the pair's V_GS at the diode's V_DS and corrects it in weak inversion
# only, so it leaves out DIBL from about 0.18 V down to the pair's 52 mV, which puts the hand
# S5 1 to 5 mV high; a factor of 2 in the pair's current moves S5 by n U_T ln 2, about 25 mV
S5_BAND_V = 0.010
# the compliance estimate runs up to 2 % low, mostly since S0 falls by about 9 mV as OUT comes down
COMPLIANCE_BAND = 0.05


def divider_stack(divider_model, name="cdn6_n", corner="tt_27"):
    data, model = divider_model(name, corner)
    return model.stack(data), data, model


def part_index(divider_stack, name):
    return [part.name for part in divider_stack.parts].index(name)


# currents at the terminals

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
@pytest.mark.parametrize("corner", ["tt_27", "ff_85"])
def test_input_current_leaves_by_out_and_dump(divider_model, name, corner):
    model_stack, _, _ = divider_stack(divider_model, name, corner)
    operating = model_stack.solve([0, 63], NOMINAL_V, NOMINAL_V)
    assert operating.out + operating.dump == pytest.approx([IIN, IIN], rel=1e-9)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_full_scale_and_zero_codes(divider_model, name):
    model_stack, _, _ = divider_stack(divider_model, name)
    operating = model_stack.solve([0, 63], NOMINAL_V, NOMINAL_V)
    # I_IN (1 + code) / 64, with the deselected devices' leakage on top
    assert operating.out[1] == pytest.approx(IIN, rel=1e-3)
    assert operating.dump[1] < 1e-3 * IIN
    assert operating.out[0] == pytest.approx(LSB, rel=0.02)


# S5 by hand

def hand_s5(table, cell, line, drain_source, share):
    """S5 with the pair device carrying share of I_IN at drain_source, in weak inversion: the diode
    replica's V_GS at the same density, plus n U_T ln(1 / (1 - exp(-V_DS / U_T)))."""
    ut = table.ut
    density = share * IIN / (cell["finger_um"] * cell["fingers"])
    source = 0.1
    for _ in range(10):
        diode = table.vgs_for(density, cell["finger_um"], cell["l_um"], "gate", source)
        slope = 1.0 / (ut * table.gm_id(cell["finger_um"], cell["l_um"], diode, diode, source))
        gate_source = diode + slope * ut * math.log(1.0 / (1.0 - math.exp(-drain_source / ut)))
        source = line - gate_source
    return source


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_s5_at_full_scale_by_hand(divider_model, name):
    model_stack, data, model = divider_stack(divider_model, name)
    operating = model_stack.solve([63], NOMINAL_V, NOMINAL_V)
    s5, s4 = operating.node("s5")[0], operating.node("s4")[0]

    # MA1 and MA3 of cell 5 share I_IN, MA2 is off
    currents = operating.currents[0]
    for device in ("ma1_5", "ma3_5"):
        assert currents[part_index(model_stack, device)] == pytest.approx(IIN / 2, rel=1e-3)

    line = model.solution.lines["5"]
    hand = hand_s5(model.table, data["cell5"], line, s4 - s5, 0.5)
    assert abs(hand - s5) < S5_BAND_V, f"S5 {s5 * 1000:.2f} mV, by hand {hand * 1000:.2f} mV"
    for share in (1.0, 0.25):
        assert abs(hand_s5(model.table, data["cell5"], line, s4 - s5, share) - s5) > S5_BAND_V


# compliance by hand

def compliance_estimate(reference, code, ut, move_lsb=0.5):
    """OUT at which code loses move_lsb of I(OUT), with every chain in weak inversion.

    Written from the rail, a device carries A (exp(-V_S / U_T) - exp(-V_D / U_T)), so a series of
    them carries a current whose fraction exp(-(OUT - S_k) / U_T) is lost as OUT comes down to
    the chain's pair source S_k. MC stands on MA3 of cell 0, so it loses from S0. A lost current
    flows on through MA3 into the cells below, which send part of it to OUT again: the fraction
    (1 + code mod 2^k) / 2^k for cell k, and all of MC's when bit 0 is set.
    """
    terms = []
    for index in range(sizing.BITS):
        if code >> index & 1:
            caught = (code % 2 ** index + 1) / 2 ** index
            terms.append((IIN / 2 ** (sizing.BITS - index) * (1.0 - caught), reference.node(f"s{index}")[code]))
    if not code & 1:
        terms.append((LSB, reference.node("s0")[code]))
    total = sum(current * math.exp(source / ut) for current, source in terms)
    return ut * math.log(total / (move_lsb * LSB))


@pytest.mark.ngspice
@pytest.mark.parametrize("name, corner", [("cdn6_n", "tt_27"), ("cdn6_n", "ss_85"), ("cdn6_p", "tt_27")])
def test_compliance_by_hand(divider_prediction, name, corner):
    prediction, model_stack = divider_prediction(name, corner)
    codes = np.arange(64)
    reference = model_stack.solve(codes, 1.0, NOMINAL_V)
    squeezed = model_stack.solve(codes, prediction.compliance_v, NOMINAL_V, reference.voltages)
    worst = int(np.argmax(np.abs(squeezed.out - reference.out)))

    # the top devices on VB_C of the worst code's chains are the ones out of V_DS
    source, drain = model_stack.node_voltages(squeezed.voltages, model_stack.terminals(64, prediction.compliance_v,
                                                                                         NOMINAL_V))
    across = drain[worst] - source[worst]
    ut = model_stack.table.ut
    tops = [position for position, part in enumerate(model_stack.parts) if part.drain == "out" and part.gate == "c"]
    carrying = [position for position in tops if squeezed.currents[worst, position] > 0.01 * LSB]
    assert carrying and all(across[position] < 1.5 * ut for position in carrying)

    hand = compliance_estimate(reference, worst, ut)
    assert abs(hand / prediction.compliance_v - 1) < COMPLIANCE_BAND, \
        f"compliance {prediction.compliance_v:.4f} V at code {worst}, by hand {hand:.4f} V"
    for wrong in (2 * ut, ut / 2):
        assert abs(compliance_estimate(reference, worst, wrong) / prediction.compliance_v - 1) > COMPLIANCE_BAND


# device currents off the tables' axes

def currents_at(model_stack, gate_source, drain_source, source=0.1):
    """Current of every device at each (V_GS, V_DS), rows of (points, parts)."""
    gate_source, drain_source = np.broadcast_arrays(np.asarray(gate_source, dtype=float),
                                                    np.asarray(drain_source, dtype=float))
    shape = (gate_source.size, len(model_stack.parts))
    sources = np.full(shape, source)
    return model_stack.device_currents(sources + gate_source[:, None], sources, sources + drain_source[:, None])


@pytest.mark.ngspice
def test_current_below_the_smallest_vds(divider_model):
    model_stack, _, _ = divider_stack(divider_model)
    ut, low = model_stack.table.ut, model_stack.vds_low
    drain_source = np.array([low, 0.5 * low, 0.1 * low, 1e-4, -1e-3])
    currents = currents_at(model_stack, 0.2, drain_source)
    expected = (1 - np.exp(-drain_source / ut)) / (1 - math.exp(-low / ut))
    assert currents / currents[0] == pytest.approx(np.broadcast_to(expected[:, None], currents.shape), rel=1e-9)
    assert np.all(currents[-1] < 0)

    # continuous at the axis
    edge = currents_at(model_stack, 0.2, [low - 1e-9, low + 1e-9])
    assert edge[0] == pytest.approx(edge[1], rel=1e-6)


@pytest.mark.ngspice
def test_current_below_the_smallest_vgs(divider_model):
    model_stack, _, _ = divider_stack(divider_model)
    low = model_stack.vgs_low
    gate_source = np.array([low, low - 0.01, low - 0.1])
    currents = currents_at(model_stack, gate_source, 0.3)
    slope = model_stack.table.lookup("gm_id", model_stack.finger, model_stack.length, low, 0.3, 0.1)
    expected = np.exp(slope[None, :] * (gate_source[:, None] - low))
    assert currents / currents[0] == pytest.approx(expected, rel=1e-9)

    edge = currents_at(model_stack, [low - 1e-9, low + 1e-9], 0.3)
    assert edge[0] == pytest.approx(edge[1], rel=1e-6)


# solution inside the tables

@pytest.mark.ngspice
def test_deselected_chain_is_left_out_of_the_check(divider_model):
    model_stack, _, _ = divider_stack(divider_model)
    operating = model_stack.solve([63], NOMINAL_V, NOMINAL_V)
    # the DUMP side floats past the V_SB axis at code 63 and the solve still passes
    assert np.max(operating.node("b0_0")) > model_stack.vsb_high


def checked_case(divider_model):
    model_stack, _, _ = divider_stack(divider_model)
    operating = model_stack.solve([63], NOMINAL_V, NOMINAL_V)
    source, drain = model_stack.node_voltages(operating.voltages, model_stack.terminals(1, NOMINAL_V, NOMINAL_V))
    return model_stack, source, drain


@pytest.mark.ngspice
def test_selected_source_past_the_vsb_axis_fails(divider_model):
    model_stack, source, drain = checked_case(divider_model)
    source[0, part_index(model_stack, "stacka_3")] = model_stack.vsb_high + 0.01
    with pytest.raises(StackError, match=r"mos_tt and 27 C: a source leaves the tables' V_SB axis \(.* to 0.610 V\)"):
        model_stack.check_inside(np.array([63]), source, drain)


@pytest.mark.ngspice
def test_deselected_source_past_the_vsb_axis_passes(divider_model):
    model_stack, source, drain = checked_case(divider_model)
    source[0, part_index(model_stack, "stackb_3")] = model_stack.vsb_high + 0.01
    model_stack.check_inside(np.array([63]), source, drain)


@pytest.mark.ngspice
def test_selected_device_past_the_vds_axis_fails(divider_model):
    model_stack, source, drain = checked_case(divider_model)
    drain[0, part_index(model_stack, "ma3_2")] = source[0, part_index(model_stack, "ma3_2")] + model_stack.vds_high + 0.01
    with pytest.raises(StackError, match=r"a device has 1.210 V across it, past the tables' V_DS axis"):
        model_stack.check_inside(np.array([63]), source, drain)


@pytest.mark.ngspice
def test_lines_past_the_tables_fail_the_solve(divider_model):
    data, model = divider_model("cdn6_n", "tt_27")
    raised = {name: value + 0.3 for name, value in model.solution.lines.items()}
    with pytest.raises(StackError, match="a source leaves the tables' V_SB axis"):
        Stack(data, model.table, raised).solve([63], 1.0, 1.0)


# solver and inputs

@pytest.mark.ngspice
def test_unsettled_solve_fails(divider_model, monkeypatch):
    model_stack, _, _ = divider_stack(divider_model)
    monkeypatch.setattr(stack, "MAX_ITERATIONS", 1)
    with pytest.raises(StackError, match=r"operating point did not settle in 1 Newton steps \(largest step"):
        model_stack.solve([0, 63], NOMINAL_V, NOMINAL_V)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_every_node_settles(divider_model, monkeypatch, name):
    # The floating nodes over a deselected device carry picoamperes, so a solve that stopped on
    # the current balance alone could leave them up to 0.1 mV off.
    model_stack, _, _ = divider_stack(divider_model, name)
    codes = np.arange(64)
    operating = model_stack.solve(codes, NOMINAL_V, NOMINAL_V)
    settled = stack.VOLTAGE_TOLERANCE
    monkeypatch.setattr(stack, "VOLTAGE_TOLERANCE", 1e-13)
    monkeypatch.setattr(stack, "CURRENT_TOLERANCE", 1e-13)
    tighter = model_stack.solve(codes, NOMINAL_V, NOMINAL_V, operating.voltages)
    assert np.max(np.abs(tighter.voltages - operating.voltages)) < settled


@pytest.mark.parametrize("code", [-1, 64])
def test_code_off_the_range_fails(code):
    with pytest.raises(StackError, match="a code of the 6-bit divider lies from 0 to 63"):
        stack.code_bits([code])


def test_codes_at_the_ends_pass():
    assert stack.code_bits([0, 63]).tolist() == [[0] * 6, [1] * 6]
    assert stack.code_bits([42]).tolist() == [[0, 1, 0, 1, 0, 1]]


@pytest.mark.ngspice
def test_solve_refuses_a_code_off_the_range(divider_model):
    model_stack, _, _ = divider_stack(divider_model)
    with pytest.raises(StackError, match="lies from 0 to 63"):
        model_stack.solve(64, NOMINAL_V, NOMINAL_V)


@pytest.mark.ngspice
@pytest.mark.parametrize("dropped, message", [(["c"], "no voltage for line c"), (["5", "0"], "no voltage for line 5, 0")])
def test_stack_without_a_line_fails(divider_model, dropped, message):
    data, model = divider_model("cdn6_n", "tt_27")
    lines = {name: value for name, value in model.solution.lines.items() if name not in dropped}
    with pytest.raises(StackError, match=message):
        Stack(data, model.table, lines)


# nets of the parts

def test_parts_of_the_committed_sizing():
    parts = {part.name: part for part in stack.parts(tomllib.loads(SIZING.read_text()))}
    # cell 5: MA4 on VB4, MA6 on VB3, MA8 on VB_C up to OUT
    assert [(parts[name].gate, parts[name].source, parts[name].drain)
            for name in ("ma1_5", "cascodea_5", "uppera_5", "stacka_5")] == [
        ("a5", "s5", "a5_0"), ("4", "a5_0", "a5_1"), ("3", "a5_1", "a5_2"), ("c", "a5_2", "out")]
    # cell 1 has no MA6, cell 0 ends on VB_C, and MC stands on MA3 of cell 0
    assert (parts["stacka_1"].gate, parts["stacka_1"].source) == ("c", "a1_1")
    assert (parts["cascodeb_0"].gate, parts["cascodeb_0"].drain) == ("c", "dump")
    assert (parts["ma3_0"].drain, parts["mc"].source, parts["mc"].drain) == ("sc", "sc", "out")
    assert len(parts) == 49


@pytest.mark.parametrize("key, value", [("ma1_finger_um", 9.0), ("ma1_finger_um", 11.0),
                                        ("ma2_finger_um", 9.0), ("ma2_finger_um", 11.0)])
def test_parts_read_each_switched_width(key, value):
    data = tomllib.loads(SIZING.read_text())
    data["cell5"][key] = value
    parts = {part.name: part.device for part in stack.parts(data)}
    cell = data["cell5"]
    assert parts["ma1_5"].finger_um == cell["ma1_finger_um"]
    assert parts["ma2_5"].finger_um == cell["ma2_finger_um"]
    assert parts["ma3_5"].finger_um == cell["finger_um"] == 10.0
    for name in ("ma1_5", "ma2_5", "ma3_5"):
        assert (parts[name].fingers, parts[name].l_um) == (cell["fingers"], cell["l_um"])
    # the other cells keep their pairs
    assert all(parts[f"ma1_{index}"] == parts[f"ma2_{index}"] == parts[f"ma3_{index}"] for index in range(5))


def test_parts_need_each_switched_width():
    data = tomllib.loads(SIZING.read_text())
    del data["cell3"]["ma2_finger_um"]
    with pytest.raises(KeyError, match="ma2_finger_um"):
        stack.parts(data)


def major_carry_dnl(model_stack):
    out = model_stack.solve(np.arange(64), NOMINAL_V, NOMINAL_V).out
    lsb = (out[-1] - out[0]) / 63
    dnl = np.diff(out) / lsb - 1.0
    return dnl[31], int(np.argmax(np.abs(dnl))) + 1


# With equal density a 9 um MA1 or MA2 next to a 10 um MA3 puts DNL(32) at -1.63 LSB. The
# tables give the narrower finger less current per um, so the model lies beyond that.
NARROW_DNL_LSB = -1.63


@pytest.mark.ngspice
@pytest.mark.parametrize("key", ["ma1_finger_um", "ma2_finger_um"])
def test_narrower_switched_device_moves_the_major_carry(divider_model, key):
    data, model = divider_model("cdn6_n", "tt_27")
    even, _ = major_carry_dnl(model.stack(data))
    data["cell5"][key] = 9.0
    skewed, worst = major_carry_dnl(model.stack(data))
    assert abs(even) < 0.1
    assert NARROW_DNL_LSB - 1.0 < skewed < NARROW_DNL_LSB
    assert worst == 32


@pytest.mark.ngspice
def test_switched_finger_past_the_tables_is_refused(divider_model):
    data, model = divider_model("cdn6_n", "tt_27")
    data["cell5"]["ma1_finger_um"] = 11.0
    with pytest.raises(TableError, match=r"finger_um = 11 um is outside the table's axis \(0.15 to 10 um\)"):
        model.stack(data).solve([32], NOMINAL_V, NOMINAL_V)


# change over OUT at 85 C against the schematic

CASES = Path(__file__).parent / "cases"
NETLIST_P = ROOT / "cells" / "cdn6_p.spice"
CHANGE_CORNERS = ("ff_85", "tt_85", "ss_85")
CHANGE_CODES = (0, 10, 63)
# magnitudes from VDD, so OUT runs from 0.2 to 0.7 V, and DUMP sits at 0.45 V
OUT_HIGH_V, OUT_LOW_V = 1.0, 0.5
# the model comes within 3 % of the schematic's channel part at these corners
CHANGE_BAND = 0.05
LEAKAGE_MISS = ("the tables hold the channel current alone, and the junction generation and gate tunnelling "
                "currents into OUT and the deselected chains add 0.014 to 0.022 LSB at 85 C (at ff code 10, 0.041 "
                "simulated against 0.019 predicted, and at code 63, 0.016 against 0.000)")


class SchematicError(Exception):
    pass


def subckt_lines(text, name):
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    except StopIteration:
        raise SchematicError(f"the netlist has no subcircuit {name}") from None
    body = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            return body
        body.append(line)
    raise SchematicError(f"subcircuit {name} has no .ends")


def devices_on_out(text, block="cdn6_p"):
    """Instance path of the device with its drain on OUT in each cell, bottom bit first, then MC."""
    paths = []
    for owner, prefix in [(f"{block}_cell{index}", f"xcell{index}.") for index in range(sizing.BITS)] + [(block, "")]:
        tops = [line.split()[0].lower() for line in subckt_lines(text, owner)
                if line.startswith("XM") and line.split()[1] == "OUT"]
        if len(tops) != 1:
            raise SchematicError(f"{owner} has {len(tops)} devices with the drain on OUT, not one")
        paths.append(prefix + tops[0])
    return paths


def change_deck(corner, design, tops):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("cdn6_p_change.spice.j2").render(
        corner=corner, library=kit.mos_library(design["kit"]), netlist=NETLIST_P, iin=design["iin_ua"] * 1e-6,
        iref=design["iref_ua"] * 1e-6, dump=corner.vdd - NOMINAL_V,
        out_volts=[corner.vdd - OUT_HIGH_V, corner.vdd - OUT_LOW_V], codes=CHANGE_CODES,
        bits=list(range(sizing.BITS)), tops=tops, marker=spice.MARKER)


def currents_at_out(raw, tops, out_volts):
    """{code: (I(OUT), channel current of the selected devices on OUT)}, each at OUT_HIGH_V and OUT_LOW_V."""
    def vector(name):
        if name not in raw:
            raise SchematicError(f"the run holds no {name}")
        values = np.asarray(raw[name], dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)):
            raise SchematicError(f"{name} holds {values.size} values, not two finite ones")
        return values

    if not np.allclose(vector("v(out)"), out_volts, atol=1e-9):
        raise SchematicError(f"OUT ran over {vector('v(out)')} V, not {out_volts} V")
    result = {}
    for code in CHANGE_CODES:
        selected = [top for index, top in enumerate(tops) if index == sizing.BITS or code >> index & 1]
        channel = sum(vector(f"@n.xcode{code}.{top}.nsg13_lv_pmos[ids]") for top in selected)
        result[code] = (vector(f"i(vout{code})"), channel)
    return result


@pytest.fixture(scope="module")
def schematic_change(tmp_path_factory):
    """cdn6_p on its schematic at each of CHANGE_CORNERS, one ngspice run a corner."""
    data = tomllib.loads((ROOT / "sizing" / "cdn6_p.toml").read_text())
    _, corners = load_corners(ROOT / "signoff" / "cdn6_p.limits.toml")
    corners = [corner for corner in corners if corner.name in CHANGE_CORNERS]
    tops = devices_on_out(NETLIST_P.read_text())
    folder = tmp_path_factory.mktemp("change")
    runs = [spice.Run(corner.name, folder / corner.name, change_deck(corner, data["design"], tops),
                      (("change.raw", ()),)) for corner in corners]
    results = spice.execute_all(runs, data["design"]["kit"], 2)
    return {corner.name: currents_at_out(results[corner.name]["change.raw"], tops,
                                         [corner.vdd - OUT_HIGH_V, corner.vdd - OUT_LOW_V]) for corner in corners}


def schematic_change_lsb(currents, code, channel_only):
    """I(OUT) of code at OUT_HIGH_V less that at OUT_LOW_V, in LSB at OUT_HIGH_V. I(OUT) moves one
    way over the range at these corners, so its ends give the spread."""
    lsb = (currents[63][0][0] - currents[0][0][0]) / 63
    pin, channel = currents[code]
    values = channel if channel_only else pin
    return float((values[0] - values[1]) / lsb)


def change_over_out(model_stack, code, channel_only):
    """The same figure on the model, at DUMP = NOMINAL_V."""
    sides = model_stack.chain_sides()
    selected = [position for position, part in enumerate(model_stack.parts) if part.drain == "out"
                and (sides[position] is None or code >> sides[position][0] & 1)]
    currents = []
    for out in (OUT_HIGH_V, OUT_LOW_V):
        operating = model_stack.solve([0, code, 63], out, NOMINAL_V)
        output = operating.currents[1, selected].sum() if channel_only else operating.out[1]
        currents.append((output, (operating.out[2] - operating.out[0]) / 63))
    (high, lsb), (low, _) = currents
    return float((high - low) / lsb)


def within_band(predicted, simulated):
    return abs(float(predicted) / float(simulated) - 1) < CHANGE_BAND


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CHANGE_CORNERS)
def test_channel_change_against_the_schematic(divider_model, schematic_change, corner):
    model_stack, _, _ = divider_stack(divider_model, "cdn6_p", corner)
    simulated = schematic_change_lsb(schematic_change[corner], 10, channel_only=True)
    predicted = change_over_out(model_stack, 10, channel_only=True)
    assert within_band(predicted, simulated), \
        f"{corner} code 10: {predicted:+.4f} LSB, the schematic's channel {simulated:+.4f} LSB"


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, code", [("ff_85", 10), ("tt_85", 10), ("ss_85", 10), ("ff_85", 63)])
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=LEAKAGE_MISS)
def test_pin_change_against_the_schematic(divider_model, schematic_change, corner, code):
    model_stack, _, _ = divider_stack(divider_model, "cdn6_p", corner)
    simulated = schematic_change_lsb(schematic_change[corner], code, channel_only=False)
    predicted = change_over_out(model_stack, code, channel_only=False)
    assert within_band(predicted, simulated), \
        f"{corner} code {code}: {predicted:+.4f} LSB, the schematic's pin {simulated:+.4f} LSB"


def test_band_edges():
    assert within_band(0.0189 * (1 + CHANGE_BAND - 1e-4), 0.0189)
    assert not within_band(0.0189 * (1 + CHANGE_BAND + 1e-4), 0.0189)
    assert within_band(0.0189 * (1 - CHANGE_BAND + 1e-4), 0.0189)
    assert not within_band(0.0189 * (1 - CHANGE_BAND - 1e-4), 0.0189)
    assert not within_band(math.nan, 0.0189)
    with pytest.raises(ZeroDivisionError):
        within_band(0.0189, 0.0)


def test_devices_on_out_of_the_committed_netlist():
    tops = devices_on_out(NETLIST_P.read_text())
    assert tops == ["xcell0.xma4"] + [f"xcell{index}.xma8" for index in range(1, 6)] + ["xmc"]


@pytest.mark.parametrize("old, new, message", [
    ("XMA8 OUT VBC DA1D VDD sg13_lv_pmos w=80u", "XMA8 OUTX VBC DA1D VDD sg13_lv_pmos w=80u",
     "cdn6_p_cell3 has 0 devices with the drain on OUT"),
    ("XMA5 DUMP VBC DA2 VDD", "XMA5 OUT VBC DA2 VDD", "cdn6_p_cell0 has 2 devices"),
    (".subckt cdn6_p_cell2 ", ".subckt cdn6_p_cellx ", "no subcircuit cdn6_p_cell2"),
])
def test_garbled_netlist_fails(old, new, message):
    text = NETLIST_P.read_text()
    assert text.count(old) == 1
    with pytest.raises(SchematicError, match=message):
        devices_on_out(text.replace(old, new))


def fake_run(tops):
    raw = {"v(out)": np.array([0.2, 0.7])}
    for code in CHANGE_CODES:
        raw[f"i(vout{code})"] = np.array([1.0, 1.0]) * (code + 1) * LSB
        for top in tops:
            raw[f"@n.xcode{code}.{top}.nsg13_lv_pmos[ids]"] = np.array([1e-9, 1e-9])
    return raw


def test_reading_the_run():
    tops = devices_on_out(NETLIST_P.read_text())
    currents = currents_at_out(fake_run(tops), tops, [0.2, 0.7])
    assert currents[10][1] == pytest.approx([3e-9, 3e-9])
    assert schematic_change_lsb(currents, 10, channel_only=False) == 0


@pytest.mark.parametrize("edit, message", [
    (lambda raw: raw.pop("i(vout10)"), "no i\\(vout10\\)"),
    (lambda raw: raw.pop("@n.xcode63.xmc.nsg13_lv_pmos[ids]"), "no @n.xcode63.xmc"),
    (lambda raw: raw.update({"i(vout0)": np.array([LSB, math.nan])}), "not two finite ones"),
    (lambda raw: raw.update({"v(out)": np.array([0.2])}), "holds 1 values"),
    (lambda raw: raw.update({"v(out)": np.array([0.2, 0.45])}), "OUT ran over"),
])
def test_garbled_run_fails(edit, message):
    tops = devices_on_out(NETLIST_P.read_text())
    raw = fake_run(tops)
    edit(raw)
    with pytest.raises(SchematicError, match=message):
        currents_at_out(raw, tops, [0.2, 0.7])
