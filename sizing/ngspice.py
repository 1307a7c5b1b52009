# ngspice runs for the sizing decks

import os
import pathlib
import shutil
import subprocess

import numpy as np
from spicelib import RawRead

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Run one deck in its own folder and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # one thread per run, and the kit picked by name
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} took longer than 600 s")
    log = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise SimulationError(f"ngspice failed on {deck}; see {folder / (name + '.txt')}")
    return log


def read_sweep(path, axis, traces):
    """Axis and traces of a raw file, sorted by the axis."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    raw = RawRead(str(path), verbose=False)
    names = raw.get_trace_names()
    missing = [trace for trace in [axis] + traces if trace not in names]
    if missing:
        raise SimulationError(f"{path} has no trace {', '.join(missing)}")
    values = np.array(raw.get_trace(axis).get_wave(), dtype=float)
    columns = [np.array(raw.get_trace(trace).get_wave(), dtype=float) for trace in traces]
    order = np.argsort(values)
    return values[order], [column[order] for column in columns]
