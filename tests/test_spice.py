import threading
import time
from pathlib import Path

import numpy as np
import pytest

from ladder_sizer import spice
from ladder_sizer.spice import SpiceError

from conftest import RUNNING_MODULES

HEADER = " v(out)              v(dump)             i(vout)             i(vdump)            i(vs4)\n"
COLUMNS = ("v(out)", "v(dump)", "i(vout)", "i(vdump)", "i(vs4)")


def write(path, text):
    path.write_text(text)
    return path


# ngspice results

def test_result_parses(tmp_path):
    path = write(tmp_path / "a5_high.dat", HEADER
                 + " 5.0e-01 5.0e-01 -5.02e-06 -1.25e-09 -4.97e-06\n"
                 + " 5.5e-01 5.0e-01 -5.03e-06 -1.24e-09 -4.96e-06\n")
    table = spice.read_table("tt_27", path, COLUMNS)
    assert table["v(out)"].tolist() == [0.5, 0.55]
    assert table["i(vs4)"][1] == -4.96e-06


def test_missing_result_fails(tmp_path):
    with pytest.raises(SpiceError, match="run tt_27: result a5_high.dat was not written"):
        spice.read_table("tt_27", tmp_path / "a5_high.dat", COLUMNS)


@pytest.mark.parametrize("body, message", [
    (" 5.0e-01 5.0e-01 -5.02e-06 -1.25e-09\n", "line 2 has 4 fields"),
    (" 5.0e-01 5.0e-01 -5.02e-06 -1.25e-09 -4.9x7e-06\n", "line 2 is not numeric"),
    (" 5.0e-01 5.0e-01 -5.02e-06 nan -4.97e-06\n", "NaN or infinite"),
    ("", "holds no data"),
])
def test_garbled_result_fails(tmp_path, body, message):
    path = write(tmp_path / "a5_high.dat", HEADER + body)
    with pytest.raises(SpiceError, match=message):
        spice.read_table("tt_27", path, COLUMNS)


def test_result_without_column_fails(tmp_path):
    path = write(tmp_path / "a5_high.dat", " v(out) v(dump) i(vout)\n 0.5 0.5 -5e-06\n")
    with pytest.raises(SpiceError, match=r"lacks i\(vdump\), i\(vs4\)"):
        spice.read_table("tt_27", path, COLUMNS)


@pytest.mark.parametrize("log, message", [
    ("Error: unknown subckt: xdut\n" + spice.MARKER, "ngspice reported 'Error: unknown subckt"),
    ("run simulation(s) aborted\n" + spice.MARKER, "aborted"),
    ("No. of Data Rows : 11\n", "stopped before the end"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(SpiceError, match=message):
        spice.check_log("tt_27", log)


# runs

@pytest.fixture
def fake_runs(monkeypatch):
    """Runs that only record how many are under way at once, and fail where their name says so."""
    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def execute(run, kit_name):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.2)
        with lock:
            state["now"] -= 1
        if "bad" in run.name:
            raise SpiceError(f"run {run.name}: failed")
        return run.name

    monkeypatch.setattr(spice, "execute", execute)
    return state


def runs_named(*names):
    return [spice.Run(name, Path("unused"), "", ()) for name in names]


@pytest.mark.parametrize("jobs, cores, count, most", [(2, {0, 1, 2, 3, 4, 5, 6, 7}, 6, 2), (None, {1, 2, 3}, 6, 3),
                                                     (10, set(range(8)), 4, 4), (None, {6, 7}, 6, 2)])
def test_runs_share_the_cores_this_process_may_use(fake_runs, monkeypatch, jobs, cores, count, most):
    # eight cores in the machine, fewer under taskset
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: cores)
    results = spice.execute_all(runs_named(*(f"run{index}" for index in range(count))), "ihp-sg13g2", jobs)
    assert len(results) == count
    assert fake_runs["most"] == most


@pytest.mark.parametrize("cores, usable", [(None, 1), (3, 3)])
def test_without_an_affinity_the_machine_count_is_taken(monkeypatch, cores, usable):
    monkeypatch.delattr(spice.os, "sched_getaffinity", raising=False)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: cores)
    assert spice.usable_cores() == usable


def test_the_command_line_default_follows_the_affinity(monkeypatch):
    from ladder_sizer import __main__, tablecheck

    seen = {}

    def check(tables, kit_name, build, jobs, command):
        seen["jobs"] = jobs
        raise spice.SpiceError("stopped here")

    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {6, 7})
    monkeypatch.setattr(tablecheck, "check", check)
    assert __main__.main(["tablecheck"]) == 2
    assert seen["jobs"] == 2


def test_every_run_prints_a_progress_line(fake_runs, capsys):
    with pytest.raises(SpiceError):
        spice.execute_all(runs_named("good1", "bad1"), "ihp-sg13g2", 1)
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["ladder_sizer: 2 ngspice runs, 1 at once", "ladder_sizer: run 1 of 2 ended: good1",
                     "ladder_sizer: run 2 of 2 ended: bad1 (failed)"]


def test_no_runs_give_no_results(fake_runs):
    assert spice.execute_all([], "ihp-sg13g2", 2) == {}


def test_every_failed_run_is_named(fake_runs):
    with pytest.raises(SpiceError, match=r"2 of 4 runs failed:\n  run bad1: failed\n  run bad2: failed"):
        spice.execute_all(runs_named("good1", "bad1", "good2", "bad2"), "ihp-sg13g2", 2)


def test_runs_finish_in_their_worker(fake_runs):
    results = spice.execute_all(runs_named("run0", "run1"), "ihp-sg13g2", 2,
                                finish=lambda run, result: result.upper())
    assert results == {"run0": "RUN0", "run1": "RUN1"}


# binary rawfiles

def rawfile(path, names, values, points=None, flags="real", listed=None):
    values = np.asarray(values, dtype="<f8")
    lines = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names) if listed is None else listed}",
             f"No. Points: {values.shape[0] if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())
    return path


def test_rawfile_reads(tmp_path):
    path = rawfile(tmp_path / "sweep.raw", ["v(v-sweep)", "i(@n.xm0.nsg13_lv_nmos[ids])", "@n.xm0.nsg13_lv_nmos[gm]"],
                   [[0.0, 1e-9, 2e-8], [0.02, 2e-9, 4e-8]])
    vectors = spice.read_raw("t", path)
    assert vectors["v(v-sweep)"].tolist() == [0.0, 0.02]
    assert vectors["@n.xm0.nsg13_lv_nmos[ids]"].tolist() == [1e-9, 2e-9]
    assert vectors["@n.xm0.nsg13_lv_nmos[gm]"][1] == 4e-8


@pytest.mark.parametrize("change, message", [
    ({"points": 3}, "holds 48 bytes of data, 3 vectors of 3 points need 72"),
    ({"flags": "complex"}, "not a real-valued plot"),
    ({"listed": 4}, "lists 3 variables, its header says 4"),
])
def test_garbled_rawfile_fails(tmp_path, change, message):
    path = rawfile(tmp_path / "sweep.raw", ["v(g)", "v(d)", "x"], [[0.0, 0.1, 1.0], [0.02, 0.1, 2.0]], **change)
    with pytest.raises(SpiceError, match=message):
        spice.read_raw("t", path)


def test_rawfile_with_nan_fails(tmp_path):
    path = rawfile(tmp_path / "sweep.raw", ["v(g)", "x"], [[0.0, np.nan]])
    with pytest.raises(SpiceError, match="NaN or infinite"):
        spice.read_raw("t", path)


def test_text_rawfile_fails(tmp_path):
    path = write(tmp_path / "sweep.raw", "Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(SpiceError, match="not a binary rawfile"):
        spice.read_raw("t", path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(SpiceError, match="result sweep.raw was not written"):
        spice.read_raw("t", tmp_path / "sweep.raw")


# the tests' own limit on ngspice runs at once

@pytest.mark.parametrize("jobs, refused", [(None, True), (3, True), (8, True), (2, False), (1, False)])
def test_tests_hold_ngspice_to_two_runs_at_once(jobs, refused):
    from conftest import TooManyJobs, held_to_two

    calls = []
    held = held_to_two(lambda runs, kit_name, jobs: calls.append(jobs) or {})
    if refused:
        with pytest.raises(TooManyJobs, match=f"asks for {jobs} ngspice runs at once, more than 2"):
            held([], "ihp-sg13g2", jobs)
        assert calls == []
    else:
        assert held([], "ihp-sg13g2", jobs) == {} and calls == [jobs]


@pytest.mark.parametrize("module", RUNNING_MODULES)
def test_every_module_that_runs_ngspice_is_held(module):
    import importlib

    from ladder_sizer import spice

    imported = importlib.import_module(f"ladder_sizer.{module}")
    assert imported.execute_all is not spice.execute_all
    with pytest.raises(AssertionError, match="asks for None ngspice runs at once"):
        imported.execute_all([], "ihp-sg13g2", None)


def test_the_held_modules_are_every_one_that_runs_ngspice():
    from conftest import ROOT

    package = ROOT / "ladder_sizer"
    running = {".".join(path.relative_to(package).with_suffix("").parts) for path in package.rglob("*.py")
               if path.stem != "spice" and "execute_all" in path.read_text()}
    assert running == set(RUNNING_MODULES)
