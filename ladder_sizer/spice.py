"""Batch ngspice runs, one thread a run and one folder a run, spread over the cores."""

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LadderError, kit, progress
from .render import write_atomic

MARKER = "ngspice run complete"

# A run takes seconds at most; this only stops a hung ngspice.
SAFETY_TIMEOUT_S = 900

ERROR_LINE = re.compile(r"^\s*(?:error\b|.*\baborted\b|doanalyses:).*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(LadderError):
    pass


@dataclass
class Run:
    """A deck and its files. outputs holds (file, columns): wrdata text, or a binary rawfile
    when the file ends in .raw, whose columns are then all read."""
    name: str
    folder: Path
    deck: str
    outputs: tuple
    dut: str = None


def check_log(name, log):
    match = ERROR_LINE.search(log)
    if match:
        raise SpiceError(f"run {name}: ngspice reported {match.group(0).strip()!r}")
    if MARKER not in log:
        raise SpiceError(f"run {name}: ngspice stopped before the end of its control block")


def read_table(name, path, columns):
    """Columns of a wrdata file as arrays, after checking that every value is there and finite."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"run {name}: result {path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"run {name}: result {path.name} holds no data")
    header = [word.lower() for word in lines[0]]
    missing = [column for column in columns if column.lower() not in header]
    if missing:
        raise SpiceError(f"run {name}: result {path.name} lacks {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise SpiceError(f"run {name}: result {path.name} line {number} has "
                             f"{len(words)} fields, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"run {name}: result {path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"run {name}: result {path.name} holds a NaN or infinite value")
    return {column: data[:, header.index(column.lower())] for column in columns}


# ngspice wraps some saved quantities as i(...) or v(...) in a rawfile
WRAPPED = re.compile(r"^[iv]\((@.*\])\)$")


def read_raw(name, path):
    """Every vector of a real binary rawfile with one plot, by name, after checking its size."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"run {name}: result {path.name} was not written")
    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise SpiceError(f"run {name}: result {path.name} is not a binary rawfile")
    header = data[:start].decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.MULTILINE)
    flags = re.search(r"^Flags:\s*(\S+)", header, re.MULTILINE)
    if not (variables and points and "\nVariables:\n" in header):
        raise SpiceError(f"run {name}: result {path.name} has no variable list or point count")
    if flags is None or flags.group(1) != "real":
        raise SpiceError(f"run {name}: result {path.name} is not a real-valued plot")
    count, length = int(variables.group(1)), int(points.group(1))
    listing = header.split("\nVariables:\n", 1)[1].splitlines()
    if len(listing) != count:
        raise SpiceError(f"run {name}: result {path.name} lists {len(listing)} variables, "
                         f"its header says {count}")
    names = []
    for line in listing:
        words = line.split()
        if len(words) < 3:
            raise SpiceError(f"run {name}: result {path.name} has a garbled variable line {line!r}")
        wrapped = WRAPPED.match(words[1])
        names.append(wrapped.group(1) if wrapped else words[1])
    body = data[start + len(b"Binary:\n"):]
    if len(body) != 8 * count * length:
        raise SpiceError(f"run {name}: result {path.name} holds {len(body)} bytes of data, "
                         f"{count} vectors of {length} points need {8 * count * length}")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"run {name}: result {path.name} holds a NaN or infinite value")
    return {vector: values[:, index] for index, vector in enumerate(names)}


def read_output(name, path, columns):
    if Path(path).suffix == ".raw":
        return read_raw(name, path)
    return read_table(name, path, columns)


def execute(run, kit_name):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(kit_name), run.folder / ".spiceinit")
    if run.dut is not None:
        write_atomic(run.folder / "dut.spice", run.dut)
    write_atomic(run.folder / "deck.spice", run.deck)

    env = kit.simulation_env(kit_name)
    env["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run.folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=SAFETY_TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError(f"run {run.name}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"run {run.name}: ngspice did not finish in {SAFETY_TIMEOUT_S} s") from None
    (run.folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"run {run.name}: ngspice exited with {result.returncode} "
                         f"(see {run.folder / 'ngspice.log'})")
    check_log(run.name, result.stdout)
    return {output: read_output(run.name, run.folder / output, columns)
            for output, columns in run.outputs}


def usable_cores():
    """The cores this process may run on, which taskset or a container can hold below the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def execute_all(runs, kit_name, jobs, finish=None, timed=False):
    """Run every deck, at most jobs at once, and fail naming each run that failed.

    finish(run, result) is called in the worker as each run ends, and its return value
    replaces the run's result. With timed, each result comes as (result, wall time in s).
    """
    jobs = max(1, min(jobs or usable_cores(), len(runs)))

    def work(run):
        start = time.monotonic()
        result = execute(run, kit_name)
        result = finish(run, result) if finish else result
        return (result, time.monotonic() - start) if timed else result

    results, failures = {}, {}
    progress(f"{len(runs)} ngspice run{'s' if len(runs) > 1 else ''}, {jobs} at once")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(work, run): run.name for run in runs}
        for done, future in enumerate(as_completed(futures), 1):
            try:
                results[futures[future]] = future.result()
            except LadderError as error:
                failures[futures[future]] = str(error)
            progress(f"run {done} of {len(runs)} ended: {futures[future]}"
                     + (" (failed)" if futures[future] in failures else ""))
    if failures:
        ordered = [failures[run.name] for run in runs if run.name in failures]
        raise SpiceError(f"{len(failures)} of {len(runs)} runs failed:\n  " + "\n  ".join(ordered))
    return {run.name: results[run.name] for run in runs}
