# ------------------------------------------------------------------------------
# spice.py          ngspice runs and their output tables, for the sizing studies
# ------------------------------------------------------------------------------
"""The ngspice runner shared by the sizing studies: one run folder per
worker, one ngspice thread per run, and wrdata tables read back with every
name, row count and value checked."""

import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT   = "ihp-sg13g2"
# vectors per wrdata file
CHUNK = 60
# runs at once, one ngspice thread each
WORKERS = 2


class NgspiceError(RuntimeError):
    pass


class OutputError(ValueError):
    pass


def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", ""), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not path.is_file():
        raise NgspiceError(f"no kit .spiceinit at {path}")
    return path


def control(analyses):
    """analyses: list of (command, file stem, vectors)."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    for command, stem, vectors in analyses:
        lines.append(command)
        for index in range(0, len(vectors), CHUNK):
            lines.append(f"wrdata {stem}_{index // CHUNK}.txt " + " ".join(vectors[index:index + CHUNK]))
    return lines + ["quit", ".endc", ".end"]


def run_ngspice(text, folder, stem):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    for old in folder.glob(f"{stem}*.txt"):
        old.unlink()
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal"))
           or "no convergence" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise NgspiceError(f"ngspice failed on {deck} (exit {result.returncode})\n" + "\n".join(bad[:10]))
    return folder


def printed_values(path, keys):
    """Values that ngspice printed as `name = value` in a log, every key present."""
    path = Path(path)
    values = {}
    for key, number in re.findall(r"^(\S+) = (\S+)$", path.read_text(), re.M):
        try:
            values[key.lower()] = float(number)
        except ValueError:
            raise OutputError(f"garbled value {number!r} for {key}") from None
    missing = [key for key in keys if key.lower() not in values]
    if missing:
        raise OutputError(f"{path} lacks {missing[:3]}")
    return values


def parse_table(text, vectors, rows=None):
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise OutputError("empty ngspice output")
    header = [name.lower() for name in lines[0]]
    expected = [name.lower() for name in vectors]
    if header[1:] != expected:
        raise OutputError(f"ngspice output names {header[1:]} differ from {expected}")
    body = lines[1:]
    if not body:
        raise OutputError("ngspice output holds no rows")
    if rows is not None and len(body) != rows:
        raise OutputError(f"ngspice output holds {len(body)} rows, {rows} expected")
    width = len(header)
    try:
        values = np.array([[float(item) for item in line] for line in body if len(line) == width])
    except ValueError as error:
        raise OutputError(f"garbled ngspice output: {error}") from None
    if values.shape[0] != len(body):
        raise OutputError("ngspice output has a truncated row")
    if not np.all(np.isfinite(values)):
        raise OutputError("ngspice output holds NaN or infinite values")
    table = {"scale": values[:, 0]}
    for index, name in enumerate(expected):
        table[name] = values[:, index + 1]
    return table


def read_tables(folder, stem, vectors, rows=None):
    table = {}
    for index in range(0, len(vectors), CHUNK):
        path = Path(folder, f"{stem}_{index // CHUNK}.txt")
        if not path.is_file():
            raise OutputError(f"ngspice wrote no {path}")
        part = parse_table(path.read_text(), vectors[index:index + CHUNK], rows)
        if "scale" in table and not np.array_equal(table["scale"], part["scale"]):
            raise OutputError(f"{path}: scale differs between files")
        table.update(part)
    return table


class Workers:
    """One run folder per worker, one ngspice thread per run."""

    def __init__(self, root, count=WORKERS):
        self.count = count
        self.folders = queue.Queue()
        for index in range(count):
            self.folders.put(Path(root, f"w{index}"))

    def _run(self, job):
        folder = self.folders.get()
        try:
            return job(folder)
        finally:
            self.folders.put(folder)

    def map(self, jobs):
        with ThreadPoolExecutor(self.count) as pool:
            return list(pool.map(self._run, jobs))
