import os
import re
import subprocess
import sys

import numpy as np
import pytest

from ladder_sizer.__main__ import main
from ladder_sizer import kit, sizingfile, spice
from ladder_sizer.bias import LINE_NAMES
from ladder_sizer.benches import BenchError
from ladder_sizer.benches import bias as bench
from ladder_sizer.benches import linearity
from ladder_sizer.limits import load as load_limits

from conftest import ROOT, SIZING, rawfile

NETLIST = ROOT / "cells" / "cdn6_n.spice"
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
CASES = ROOT / "tests" / "cases" / "bias_bench"
CODES = np.array([0.0, 63.0])
# predicted lines at tt_27 in V, bottom up
TT_27_LINES = bench.predicted_lines(sizingfile.load(SIZING), "tt_27")


@pytest.fixture(scope="module")
def sizing():
    return sizingfile.load(SIZING)


@pytest.fixture(scope="module")
def deck(sizing):
    return bench.deck(sizing, "python -m ladder_sizer bench sizing/cdn6_n.toml")


def written(deck):
    return re.search(r"(?m)^write bias\.raw (.*)$", deck).group(1).split()


# the deck

def test_the_deck_begins_with_its_title(deck):
    first = deck.splitlines()[0]
    assert first.startswith("cdn6_n bias bench: operating points at codes 0 and 63") and "do not edit" in first


def test_the_deck_leaves_models_and_cells_to_signoff(deck):
    assert not re.search(r"(?im)^\s*\.(lib|include|temp)\b", deck)


def test_the_deck_takes_the_linearity_benchs_tolerances(deck):
    assert re.search(r"(?m)^option reltol=1e-6 vntol=1e-9 abstol=1e-15 gminfactor=3$", deck)
    assert not re.search(r"(?i)\bgshunt\b", deck)


def test_the_block_its_pins_and_bits_are_the_linearity_benchs(sizing, deck):
    other = linearity.deck(sizing, "python -m ladder_sizer bench sizing/cdn6_n.toml")

    def circuit(text):
        return text.split("\n", 1)[1].split(".control")[0]

    assert circuit(deck) == circuit(other)
    assert re.search(r"(?m)^VVDD vdd vddb 0$", deck)


def test_the_sweep_holds_codes_0_and_63(deck):
    assert re.search(r"(?m)^dc VCODE 0 63 63$", deck)


def test_the_probed_lines_are_the_bias_instances_nets(deck):
    text = NETLIST.read_text()
    top = text.split(".subckt cdn6_n ", 1)[1]
    pins = re.search(r"(?m)^XBIAS (.*) cdn6_n_bias$", top).group(1).split()
    header = re.search(r"(?m)^\.subckt cdn6_n_bias (.*)$", text).group(1).split()
    nets = [net for net, pin in zip(pins, header) if pin.startswith("VB")]
    assert nets == [f"VB{name.upper()}" for name in LINE_NAMES]
    assert written(deck)[2:] == [f"v(xdut.{net.lower()})" for net in nets]
    assert written(deck)[:2] == ["v(code)", "i(vvdd)"]


def test_the_current_deck_saves_the_mirror_devices_of_the_netlist(sizing):
    deck = bench.deck(sizing, "x", currents=True)
    devices = bench.mirror_devices(sizing)
    assert len(devices) == 8
    generator = NETLIST.read_text().split(".subckt cdn6_n_bias", 1)[1].split(".ends", 1)[0]
    for device in devices:
        instance = device.split(".")[3]
        assert re.search(rf"(?im)^{instance} \S+ IREF VDD VDD sg13_lv_pmos ", generator), instance
    saved = re.search(r"(?m)^save all (.*)$", deck).group(1).split()
    assert saved == [f"@{device}[ids]" for device in devices]
    assert written(deck)[-8:] == saved


def test_write_deck_names_the_file_after_the_design(sizing, tmp_path):
    path = bench.write_deck(sizing, tmp_path, "x")
    assert path == tmp_path / "cdn6_n_bias.spice"
    assert path.read_text() == bench.deck(sizing, "x")


# the post script

def run_folder(folder, supply=(7.6e-6, 7.6e-6), lines=None, codes=CODES, drop=None):
    """A bias.raw in folder, with the lines as [code, line] in V (the tt_27 predictions when not given)."""
    lines = np.tile(TT_27_LINES, (codes.size, 1)) if lines is None else np.asarray(lines)
    data = {"v(code)": codes, "i(vvdd)": np.asarray(supply, dtype=float)}
    for index, name in enumerate(LINE_NAMES):
        data[f"v(xdut.vb{name})"] = lines[:, index]
    if drop:
        del data[drop]
    rawfile(folder / bench.RAW, data)
    return folder


def moved(changes):
    """The tt_27 predictions with {(code index, line index): change in mV} added."""
    lines = np.tile(TT_27_LINES, (2, 1))
    for (code, line), change in changes.items():
        lines[code, line] += change / 1000
    return lines


def environ(folder, corner="tt_27", vdd="1.2", seed="", **more):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_SEED": seed, **more}


def printed(lines):
    values = {}
    for line in lines:
        name, equals, number = line.partition(" = ")
        assert equals, f"{line!r} is not 'name = number'"
        values[name] = float(number)
    return values


def test_lines_on_their_predictions(tmp_path, sizing):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path))))
    assert set(values) == {"ibias_ua", "vb_error_mv", "vb_error_line", "vb_error_code"}
    assert values["ibias_ua"] == pytest.approx(7.6)
    assert values["vb_error_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("current, past", [(10.001e-6, True), (9.999e-6, False)])
def test_a_current_just_past_or_inside_the_limit(tmp_path, sizing, current, past):
    limit = load_limits(LIMITS).most("bias_current", "uA")
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, supply=(7.6e-6, current)))))
    assert values["ibias_ua"] == pytest.approx(current * 1e6)
    assert (values["ibias_ua"] > limit) == past


@pytest.mark.parametrize("change, past", [(15.01, True), (-15.01, True), (14.99, False), (-14.99, False)])
def test_a_line_just_past_or_inside_the_limit(tmp_path, sizing, change, past):
    limit = load_limits(LIMITS).most("bias_prediction", "mV")
    lines = moved({(1, 3): change})
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, lines=lines))))
    assert values["vb_error_mv"] == pytest.approx(abs(change), abs=1e-6)
    assert (values["vb_error_line"], values["vb_error_code"]) == (3, 63)
    assert (values["vb_error_mv"] > limit) == past


@pytest.mark.parametrize("first, second, line, code", [(2.0, -3.0, 5, 63), (-3.0, 2.0, 1, 0)])
def test_the_worst_line_and_code_in_both_orders(tmp_path, sizing, first, second, line, code):
    lines = moved({(0, 1): first, (1, 5): second})
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, lines=lines))))
    assert values["vb_error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert (values["vb_error_line"], values["vb_error_code"]) == (line, code)


@pytest.mark.parametrize("supply", [(7.1e-6, 7.4e-6), (7.4e-6, 7.1e-6)])
def test_the_current_is_the_larger_of_the_two_codes(tmp_path, sizing, supply):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, supply=supply))))
    assert values["ibias_ua"] == pytest.approx(7.4)


def test_a_sample_prints_the_current_alone(tmp_path, sizing):
    lines = moved({(0, 2): 20.0})
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, lines=lines), seed="7")))
    assert values == {"ibias_ua": pytest.approx(7.6)}


def test_a_sample_needs_no_prediction(tmp_path, sizing):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path), corner="xx_99", seed="12")))
    assert set(values) == {"ibias_ua"}


def test_no_line_error_at_another_supply(tmp_path, sizing):
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path), vdd="1.08")))
    assert set(values) == {"ibias_ua"}


def test_a_corner_without_a_prediction_fails(tmp_path, sizing):
    with pytest.raises(BenchError, match="no \\[\\[bias_corner\\]\\] prediction for xx_99"):
        bench.figures(sizing, environ(run_folder(tmp_path), corner="xx_99"))


def test_a_garbled_prediction_fails(tmp_path, sizing):
    entries = [dict(entry) for entry in sizing["bias_corner"]]
    entries[0]["line_mv"] = entries[0]["line_mv"][:6]
    with pytest.raises(BenchError, match="line_mv holds 6 values, not 7"):
        bench.figures({**sizing, "bias_corner": entries}, environ(run_folder(tmp_path)))


def test_a_pmos_divider_is_refused(tmp_path):
    other = sizingfile.load(ROOT / "sizing" / "cdn6_p.toml")
    with pytest.raises(BenchError, match="NMOS divider only"):
        bench.figures(other, environ(run_folder(tmp_path)))


@pytest.mark.parametrize("change, message", [
    ("no raw", "bias.raw was not written"),
    ("no line", "lacks v\\(xdut\\.vb1\\)"),
    ("no supply", "lacks i\\(vvdd\\)"),
    ("every code", "holds codes 0, 1, 2, .*, not 0 and 63"),
    ("other code", "holds codes 0, 31, not 0 and 63"),
    ("current returned", "draws -0.2 uA from VDD at code 63"),
    ("no current", "draws 0 uA from VDD at code 0"),
    ("no seed", "SIGNOFF_SEED is not set"),
    ("garbled seed", "SIGNOFF_SEED 'x3' is not a sample number"),
    ("seed zero", "SIGNOFF_SEED '0' is not a sample number"),
    ("no corner", "SIGNOFF_CORNER is not set"),
    ("garbled vdd", "SIGNOFF_VDD 'high' is not a number"),
])
def test_a_broken_run_fails(tmp_path, sizing, change, message):
    values = environ(tmp_path)
    if change == "no line":
        run_folder(tmp_path, drop="v(xdut.vb1)")
    elif change == "no supply":
        run_folder(tmp_path, drop="i(vvdd)")
    elif change == "every code":
        every = np.arange(64.0)
        run_folder(tmp_path, supply=np.full(64, 7.6e-6), lines=np.tile(TT_27_LINES, (64, 1)), codes=every)
    elif change == "other code":
        run_folder(tmp_path, codes=np.array([0.0, 31.0]))
    elif change == "current returned":
        run_folder(tmp_path, supply=(7.6e-6, -0.2e-6))
    elif change == "no current":
        run_folder(tmp_path, supply=(0.0, 7.6e-6))
    elif change != "no raw":
        run_folder(tmp_path)
    if change == "no seed":
        del values["SIGNOFF_SEED"]
    elif change == "garbled seed":
        values["SIGNOFF_SEED"] = "x3"
    elif change == "seed zero":
        values["SIGNOFF_SEED"] = "0"
    elif change == "no corner":
        del values["SIGNOFF_CORNER"]
    elif change == "garbled vdd":
        values["SIGNOFF_VDD"] = "high"
    with pytest.raises(BenchError, match=message):
        bench.figures(sizing, values)


def test_a_truncated_raw_fails(tmp_path, sizing):
    run_folder(tmp_path)
    path = tmp_path / bench.RAW
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BenchError, match="bytes of data"):
        bench.figures(sizing, environ(tmp_path))


def test_a_nan_line_fails(tmp_path, sizing):
    lines = np.tile(TT_27_LINES, (2, 1))
    lines[1, 6] = np.nan
    with pytest.raises(BenchError, match="NaN or infinite"):
        bench.figures(sizing, environ(run_folder(tmp_path, lines=lines)))


def test_the_command_line_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name, value in environ(run_folder(tmp_path, lines=moved({(0, 6): -4.0}))).items():
        monkeypatch.setenv(name, value)
    assert main(["post", "bias", str(SIZING)]) == 0
    values = printed(capsys.readouterr().out.splitlines())
    assert values["vb_error_mv"] == pytest.approx(4.0, abs=1e-6) and values["vb_error_line"] == 6


def test_the_command_line_fails_on_a_broken_run(tmp_path):
    command = [sys.executable, "-m", "ladder_sizer", "post", "bias", str(SIZING)]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, **environ(tmp_path)}, capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == ["ladder_sizer: error: run bias: result bias.raw was not written"]
    assert result.stdout == ""


# a run of signoff's, against a hand calculation

def stored_case(file_name):
    lines = (CASES / file_name).read_text().splitlines()
    assert lines[0].startswith("# Generated by `python tests/cases/bias_bench/from_raw.py ")
    assert lines[1] == "code,i_vdd_a," + ",".join(f"vb{name}_v" for name in LINE_NAMES)
    table = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    return table[:, 0], table[:, 1], table[:, 2:]


def test_a_stored_run_against_the_hand_figures(tmp_path, sizing):
    codes, supply, lines = stored_case("cdn6_n_tt_27.csv")
    values = printed(bench.figures(sizing, environ(run_folder(tmp_path, supply, lines, codes))))
    # 7.635439 uA at code 0 and 7.635330 uA at code 63
    assert values["ibias_ua"] == pytest.approx(7.635439, abs=5e-6)
    # VB1 at code 63: 484.31 mV predicted, 483.577 mV simulated
    assert values["vb_error_mv"] == pytest.approx(484.31 - 483.5767844, abs=1e-6)
    assert (values["vb_error_line"], values["vb_error_code"]) == (4, 63)


# two second simulations at tt 27 C

HEADER = """.lib {library} mos_tt
.temp 27
.param vdd=1.2
.include {netlist}
"""

ALONE = """cdn6_n_bias alone at tt 27 C
{header}
VSUP vdd 0 {{vdd}}
IREF iref 0 1e-06
XBIAS iref {lines} vdd 0 cdn6_n_bias
.control
op
set filetype=binary
write alone.raw {vectors} i(vsup)
echo {marker}
.endc
.end
"""


def header():
    return HEADER.format(library=kit.mos_library("ihp-sg13g2"), netlist=NETLIST)


@pytest.fixture(scope="module")
def block_run(tmp_path_factory, sizing):
    """The bench at tt 27 C with the mirror's drain currents, as signoff runs it, and its folder."""
    text = bench.deck(sizing, "x", currents=True)
    title, body = text.split("\n", 1)
    body = body.replace("\n.endc\n", f"\necho {spice.MARKER}\n.endc\n")
    folder = tmp_path_factory.mktemp("bias_block")
    run = spice.Run("block", folder / "block", f"{title}\n{header()}{body}", ((bench.RAW, ()),))
    return spice.execute(run, "ihp-sg13g2")[bench.RAW], run.folder


@pytest.mark.ngspice
def test_the_current_is_the_sum_of_the_generators_branches(sizing, block_run):
    data, folder = block_run
    values = printed(bench.figures(sizing, environ(folder)))
    branches = np.array([data[f"@{device}[ids]"] for device in bench.mirror_devices(sizing)])
    # the reference carries IREF, and each of the seven branches 15/16 of it
    assert branches[0] == pytest.approx(1e-6, rel=1e-3)
    assert branches[1:] == pytest.approx(np.full((7, 2), 15 / 16 * 1e-6), rel=0.03)
    code = int(np.argmax(data["i(vvdd)"]))
    assert values["ibias_ua"] == pytest.approx(np.sum(branches[:, code]) * 1e6, rel=1e-3)


@pytest.mark.ngspice
def test_the_line_error_against_the_generator_alone(tmp_path, sizing, block_run):
    data, folder = block_run
    vectors = [f"v({name})" for name in (f"vb{line}" for line in LINE_NAMES)]
    deck = ALONE.format(header=header(), lines=" ".join(f"vb{line}" for line in LINE_NAMES),
                        vectors=" ".join(vectors), marker=spice.MARKER)
    alone = spice.execute(spice.Run("alone", tmp_path / "alone", deck, (("alone.raw", ()),)), "ihp-sg13g2")
    alone_lines = np.array([alone["alone.raw"][vector][0] for vector in vectors])
    block_lines = np.column_stack([data[vector] for vector in bench.line_vectors()])
    assert np.max(np.abs(block_lines - alone_lines[None, :])) < 2e-5

    errors = alone_lines - TT_27_LINES
    line = int(np.argmax(np.abs(errors)))
    values = printed(bench.figures(sizing, environ(folder)))
    assert values["vb_error_line"] == line
    assert values["vb_error_mv"] == pytest.approx(abs(errors[line]) * 1e3, abs=0.02)
