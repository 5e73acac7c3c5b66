import math
import re

import numpy as np
import pytest

from ladder_sizer import sizingfile
from ladder_sizer.__main__ import main
from ladder_sizer.benches import BenchError, divider
from ladder_sizer.benches import linearity as bench

from conftest import ROOT, SIZING, rawfile

FULL = 63
CODES = np.arange(FULL + 1, dtype=float)
UNIT = 10e-6 / 64
DECK = ROOT / "benches" / "cdn6_n_linearity.spice"


@pytest.fixture(scope="module")
def sizing():
    return sizingfile.load(SIZING)


@pytest.fixture(scope="module")
def deck(sizing):
    return bench.deck(sizing, "python -m ladder_sizer bench sizing/cdn6_n.toml")


# the deck

def test_the_deck_begins_with_its_title(deck):
    first = deck.splitlines()[0]
    assert first.startswith("cdn6_n linearity bench") and "do not edit" in first


def test_the_deck_leaves_models_and_cells_to_signoff(deck):
    assert not re.search(r"(?im)^\s*\.(lib|include|temp)\b", deck)


def test_the_committed_deck_is_the_rendered_one(deck):
    assert DECK.read_text() == deck


def test_the_block_and_its_pins(deck):
    supply = re.findall(r"(?m)^V\w+ .*$", deck)
    assert "VSUP vdd 0 {vdd}" in supply and "VVDD vdd vddb 0" in supply
    assert "VOUT out 0 {vout}" in supply and "VDUMP dump 0 {vdump}" in supply
    assert re.search(r"(?m)^\.param vout=0\.75 vdump=0\.75$", deck)
    assert re.search(r"(?m)^IREF iref 0 1e-06$", deck)
    dut = re.search(r"(?m)^XDUT (.*) cdn6_n$", deck).group(1).split()
    assert [pin.upper() for pin in dut] == ["IIN", "OUT", "DUMP", "IREF", "D5", "D4", "D3", "D2", "D1", "D0",
                                            "VDDB", "0"]
    assert divider.check_netlist(ROOT / "cells" / "cdn6_n.spice", "cdn6_n")


def test_the_feeding_mirror_is_drawn_at_its_stated_size(deck):
    assert re.search(r"(?m)^IFEED vdd feed 1e-05$", deck)
    for name, drain in (("XMF1", "feed"), ("XMF2", "fed")):
        assert re.search(rf"(?m)^{name} {drain} feed 0 0 sg13_lv_nmos w=400u l=10u ng=40$", deck)
    assert re.search(r"(?m)^VIIN iin fed 0$", deck)


def decoded(expression, code, vdd=1.2):
    """The value of one of the deck's bit sources at a code voltage."""
    text = expression.replace("{vdd}", repr(vdd)).replace("v(code)", repr(float(code)))
    return eval(text, {"floor": math.floor, "__builtins__": {}})


def test_the_bits_decode_every_code(deck):
    sources = dict(re.findall(r"(?m)^BD(\d) d\1 0 V = (.*)$", deck))
    assert sorted(sources) == [str(bit) for bit in range(6)]
    for code in range(FULL + 1):
        for bit, expression in sources.items():
            expected = 1.2 * ((code >> int(bit)) & 1)
            assert decoded(expression, code) == pytest.approx(expected, abs=1e-12)
            # a code voltage that ngspice leaves a hair off its whole value
            assert decoded(expression, code - 1e-9) == pytest.approx(expected, abs=1e-12)
            # the lead-in half a code early already carries the code's bits
            assert decoded(expression, code - bench.LEAD_IN) == pytest.approx(expected, abs=1e-12)


def test_the_sweep_runs_every_code_and_writes_the_terminal_currents(deck):
    assert re.search(rf"(?m)^dc VCODE -0.5 {FULL} 0.5$", deck)
    written = re.search(r"(?m)^write linearity\.raw (.*)$", deck).group(1).split()
    assert set(bench.VECTORS) <= set(written)


# the post script

def ladder(dnl=None):
    steps = np.ones(FULL)
    for code, value in (dnl or {}).items():
        steps[code - 1] += value
    return UNIT * np.concatenate(([1.0], 1.0 + np.cumsum(steps)))


def with_lead_in(values, lead_in_value):
    """values at the whole codes, each after a lead-in point half a code early."""
    values = np.asarray(values, dtype=float)
    return np.column_stack([np.broadcast_to(lead_in_value, values.shape), values]).ravel()


def run_folder(tmp_path, out_current, in_current=None, drop=None, codes=CODES, in_volts=None):
    in_current = np.full(codes.size, 10e-6) if in_current is None else in_current
    in_volts = np.full(codes.size, 0.1) if in_volts is None else in_volts
    # the lead-in points carry currents far off, which the post must not read
    data = {"v(code)": with_lead_in(codes, codes - bench.LEAD_IN), "v(iin)": with_lead_in(in_volts, 0.5),
            "i(vout)": with_lead_in(-out_current, -3e-6), "i(viin)": with_lead_in(in_current, 20e-6),
            "i(vvdd)": with_lead_in(np.full(codes.size, 8e-6), 8e-6)}
    if drop:
        del data[drop]
    rawfile(tmp_path / bench.RAW, data)
    return tmp_path


def environ(folder, corner="tt_27", vdd="1.2", **more):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, **more}


def printed(lines):
    values = {}
    for line in lines:
        name, equals, number = line.partition(" = ")
        assert equals, f"{line!r} is not 'name = number'"
        values[name] = float(number)
    return values


def test_an_exact_ladder(tmp_path, sizing):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder()))))
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["msb_ratio_z"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("step, past", [(0.501, True), (0.499, False)])
def test_a_step_just_past_or_inside_half_an_lsb(tmp_path, sizing, step, past):
    currents = ladder({32: step, 33: -step})
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, currents))))
    assert values["dnl_lsb"] == pytest.approx(step, abs=1e-6) and values["dnl_code"] == 32
    assert (values["dnl_lsb"] > 0.5) == past


def test_msb_ratio_z_is_the_major_carry_over_its_sigma(tmp_path, sizing):
    sigma = bench.msb_sigma(sizing, "tt_27")
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder({32: 0.1, 40: -0.1})))))
    assert values["msb_ratio_z"] == pytest.approx(0.1 / sigma, rel=1e-5)
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder({32: -0.1, 40: 0.1})))))
    assert values["msb_ratio_z"] == pytest.approx(-0.1 / sigma, rel=1e-5)


def test_the_predicted_sigmas_are_in_the_sizing_file(sizing):
    for corner in ("tt_27", "tt_0", "tt_85"):
        assert 0.01 < bench.msb_sigma(sizing, corner) < 0.13
    assert bench.msb_sigma(sizing, "ff_85") is None


@pytest.mark.parametrize("more", [{"SIGNOFF_VOUT": "0.5"}, {"SIGNOFF_VDUMP": "1.2"}, {"vdd": "1.08"}])
def test_msb_ratio_z_only_where_the_prediction_holds(tmp_path, sizing, more):
    vdd = more.pop("vdd", "1.2")
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder()), vdd=vdd, **more)))
    assert "msb_ratio_z" not in values and "dnl_lsb" in values


def test_no_msb_ratio_z_without_a_prediction(tmp_path, sizing):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder()), corner="ss_0")))
    assert "msb_ratio_z" not in values


def test_the_gain_error_counts_leakage_at_the_pin(tmp_path, sizing):
    currents = ladder()
    in_current = np.full(CODES.size, currents[-1] + 2e-9)
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, currents, in_current))))
    assert values["gain_error_pct"] == pytest.approx(100 * (currents[-1] / (currents[-1] + 2e-9) - 1), rel=1e-6)
    assert values["gain_error_pct"] < 0


@pytest.mark.parametrize("low, high", [(3, 40), (40, 3)])
def test_the_input_node_and_its_current_over_the_codes(tmp_path, sizing, low, high):
    in_volts = np.full(CODES.size, 0.11)
    in_volts[low], in_volts[high] = 0.0965, 0.1202
    in_current = np.full(CODES.size, 10e-6)
    in_current[low], in_current[high] = 10e-6 - 0.01 * UNIT, 10e-6 + 0.02 * UNIT
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, ladder(), in_current, in_volts=in_volts))))
    assert values["vin_min_mv"] == pytest.approx(96.5)
    assert values["iin_move_lsb"] == pytest.approx(0.03, rel=1e-4)


def test_a_bad_prediction_fails(sizing):
    broken = {**sizing, "mismatch": [{"corner": "tt_27", "dnl_sigma_lsb": [0.0]}]}
    with pytest.raises(BenchError, match="predicts a sigma of 0.0 LSB"):
        bench.msb_sigma(broken, "tt_27")
    broken = {**sizing, "mismatch": [{"corner": "tt_27"}]}
    with pytest.raises(BenchError, match="has no dnl_sigma_lsb"):
        bench.msb_sigma(broken, "tt_27")


@pytest.mark.parametrize("change, message", [
    ("no raw", "linearity.raw was not written"),
    ("no i(viin)", "lacks i\\(viin\\)"),
    ("short", "holds 64 points from -0.5 to 31, not the 128 from -0.5 to 63 in steps of 0.5"),
    ("backwards", "holds 128 points from 62.5 to 0, not the 128"),
    ("no lead-in", "holds 64 points from 0 to 63, not the 128"),
    ("falling", "does not rise"),
    ("no environment", "SIGNOFF_CORNER is not set"),
    ("garbled vdd", "SIGNOFF_VDD 'high' is not a number"),
])
def test_a_broken_run_fails(tmp_path, sizing, change, message):
    values = environ(tmp_path)
    if change == "no i(viin)":
        run_folder(tmp_path, ladder(), drop="i(viin)")
    elif change == "short":
        run_folder(tmp_path, ladder()[:32], codes=CODES[:32])
    elif change == "backwards":
        run_folder(tmp_path, ladder()[::-1], codes=CODES[::-1])
    elif change == "no lead-in":
        data = {"v(code)": CODES, "v(iin)": np.full(CODES.size, 0.1), "i(vout)": -ladder(),
                "i(viin)": np.full(CODES.size, 1e-5), "i(vvdd)": np.zeros(CODES.size)}
        rawfile(tmp_path / bench.RAW, data)
    elif change == "falling":
        run_folder(tmp_path, ladder()[::-1])
    elif change == "no environment":
        run_folder(tmp_path, ladder())
        del values["SIGNOFF_CORNER"]
    elif change == "garbled vdd":
        run_folder(tmp_path, ladder())
        values["SIGNOFF_VDD"] = "high"
    with pytest.raises(BenchError, match=message):
        bench.figures(sizing, values)


def test_a_truncated_raw_fails(tmp_path, sizing):
    run_folder(tmp_path, ladder())
    (tmp_path / bench.RAW).write_bytes((tmp_path / bench.RAW).read_bytes()[:-16])
    with pytest.raises(BenchError, match="bytes of data"):
        bench.figures(sizing, environ(tmp_path))


def test_the_command_line_fails_on_a_broken_run(tmp_path, monkeypatch, capsys):
    for name, value in environ(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert main(["post", "linearity", str(SIZING)]) == 2
    assert "linearity.raw was not written" in capsys.readouterr().err


def test_the_command_line_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name, value in environ(run_folder(tmp_path, ladder({32: 0.2, 33: -0.2}))).items():
        monkeypatch.setenv(name, value)
    assert main(["post", "linearity", str(SIZING)]) == 0
    values = printed(capsys.readouterr().out.splitlines())
    assert set(values) == {"dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "gain_error_pct", "msb_ratio_z",
                           "vin_min_mv", "iin_move_lsb"}
    assert values["dnl_lsb"] == pytest.approx(0.2, abs=1e-6)


# the feeding mirror at the input node

# least V(IIN) of the linearity bench at ff 85 C, the fewest U_T of any corner (signoff run of 2026-12-24)
WORST_INPUT_NODE_V = 0.114314


def mirror_vdss(tmp_path, process, temp, volts):
    """The model's V_DSS of the bench's mirror output device with its drain held at volts."""
    from ladder_sizer import kit, spice
    library = kit.kit_root("ihp-sg13g2") / "libs.tech/ngspice/models/cornerMOSlv.lib"
    device = "@n.xmf2.nsg13_lv_nmos"
    deck = "\n".join([
        f"* feeding mirror alone at {process} {temp} C", f".lib {library} mos_{process}", f".temp {temp}",
        "VSUP vdd 0 1.2", "IFEED vdd feed 10u",
        "XMF1 feed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40", "XMF2 fed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40",
        f"VFED fed 0 {volts}", ".control", "set num_threads=1", "op",
        f"print {device}[vdss]", f"echo {spice.MARKER}", "quit", ".endc", ".end", ""])
    run = spice.Run("mirror", tmp_path / "mirror", deck, ())
    spice.execute(run, "ihp-sg13g2")
    log = (run.folder / "ngspice.log").read_text()
    found = re.search(rf"{re.escape(device)}\[vdss\] = (\S+)", log)
    assert found, f"the mirror's run printed no vdss; see {run.folder / 'ngspice.log'}"
    return float(found.group(1))


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="at ff 85 C the input node sits at 114.3 mV, 3.70 U_T, and the 40 x 10/10 um "
                   "mirror's vdss there is 135.2 mV, so by the model's own measure it is not saturated; no "
                   "sg13_lv_nmos mirror saturates at 4 U_T, so the bench reads I_IN at the pin instead")
def test_the_feeding_mirror_is_saturated_at_the_worst_input_node(tmp_path):
    vdss = mirror_vdss(tmp_path, "ff", 85, WORST_INPUT_NODE_V)
    assert WORST_INPUT_NODE_V >= vdss

