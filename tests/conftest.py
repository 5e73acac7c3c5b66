import re
from pathlib import Path

import numpy as np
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


def rawfile(path, data, cut=0):
    """Write data, {vector: values}, as a binary ngspice rawfile, less its last cut bytes."""
    names = list(data)
    length = len(data[names[0]])
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {length}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([data[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


# CI has two cores, and every ngspice run of the tests takes one thread
MAX_TEST_JOBS = 2
RUNNING_MODULES = ("biasbench", "cellbench", "headroom", "tablecheck", "tables", "trimcheck")


class TooManyJobs(AssertionError):
    pass


def held_to_two(execute_all):
    def held(runs, kit_name, jobs, *args, **kwargs):
        if jobs is None or jobs > MAX_TEST_JOBS:
            raise TooManyJobs(f"a test asks for {jobs} ngspice runs at once, more than {MAX_TEST_JOBS}")
        return execute_all(runs, kit_name, jobs, *args, **kwargs)
    return held


@pytest.fixture(scope="session", autouse=True)
def two_ngspice_runs_at_once():
    """Fail any test that would start more ngspice runs at once than CI has cores."""
    import importlib

    from ladder_sizer import spice

    with pytest.MonkeyPatch.context() as patch:
        held = held_to_two(spice.execute_all)
        for name in RUNNING_MODULES:
            patch.setattr(importlib.import_module(f"ladder_sizer.{name}"), "execute_all", held)
        yield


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


@pytest.fixture(scope="session")
def fresh_sizing(tmp_path_factory, pytestconfig):
    """Both dividers sized afresh by the command line, side by side, as {name: (run, sizing path)}.

    The two runs take about two and three minutes on one core each, so they are started
    together, and their progress lines are passed on to the terminal. BLAS is held to one
    thread so that the pair stays on two cores.
    """
    import os
    import subprocess
    import sys
    import threading
    from queue import Queue

    terminal = pytestconfig.pluginmanager.get_plugin("terminalreporter")
    capture = pytestconfig.pluginmanager.get_plugin("capturemanager")

    folder = tmp_path_factory.mktemp("fresh_sizing")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    started = {}
    for name in ("cdn6_n", "cdn6_p"):
        path = folder / f"{name}.toml"
        command = [sys.executable, "-m", "ladder_sizer", "size", f"designs/{name}.toml", "-o", str(path)]
        started[name] = (subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                          stderr=subprocess.PIPE, text=True), command, path)

    # the readers queue each line, and the main thread shows it with capture off
    queue = Queue()

    def pass_on(name, stream):
        for line in stream:
            queue.put((name, line))
        queue.put((name, None))

    readers = [threading.Thread(target=pass_on, args=(name, process.stderr))
               for name, (process, _, _) in started.items()]
    for reader in readers:
        reader.start()
    lines, open_streams = {name: [] for name in started}, len(started)
    while open_streams:
        name, line = queue.get()
        if line is None:
            open_streams -= 1
            continue
        lines[name].append(line)
        if terminal is not None and capture is not None:
            with capture.global_and_fixture_disabled():
                terminal.write_line(f"fresh_sizing {line.rstrip()}")
    for reader in readers:
        reader.join()
    runs = {}
    for name, (process, command, path) in started.items():
        stdout = process.stdout.read()
        process.wait()
        runs[name] = (subprocess.CompletedProcess(command, process.returncode, stdout, "".join(lines[name])), path)
    return runs


@pytest.fixture(scope="session")
def divider_model(device_tables):
    """The committed sizing of cdn6_n or cdn6_p (a copy for each caller) and its table model at one
    corner, each built once.

    The lines come from the bias generator solved at the corner on the tables, as the sizing
    solves them.
    """
    import copy
    import tomllib

    from ladder_sizer import bias, sizing
    from ladder_sizer.limits import load_corners

    built = {}

    def make(name, corner_name):
        if (name, corner_name) not in built:
            data = tomllib.loads((ROOT / "sizing" / f"{name}.toml").read_text())
            _, corners = load_corners(ROOT / "signoff" / f"{name}.limits.toml")
            corner = next(corner for corner in corners if corner.name == corner_name)
            gen = bias.sized_generator(data)
            cell_table, mirror_table = bias.corner_tables(device_tables, corner, gen)
            solution = bias.solve(gen, cell_table, mirror_table, corner)
            built[name, corner_name] = data, sizing.CornerModel(corner, cell_table, solution)
        data, model = built[name, corner_name]
        return copy.deepcopy(data), model
    return make


@pytest.fixture(scope="session")
def divider_prediction(divider_model):
    """sizing.predict of the committed sizing at one corner over OUT from 0.5 to 1 V (as magnitudes),
    with the model's stack, each run once."""
    from ladder_sizer import sizing
    from ladder_sizer.limits import load

    done = {}

    def make(name, corner_name):
        if (name, corner_name) not in done:
            data, model = divider_model(name, corner_name)
            done[name, corner_name] = sizing.predict(
                model, data, (0.5, 1.0),
                load(ROOT / "signoff" / f"{name}.limits.toml").most("compliance", "LSB")), model.stack(data)
        return done[name, corner_name]
    return make
