import os
import subprocess
import sys

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7", "models", "osdi", "bsimcmg.osdi")
DONE_MARK = "deck_finished"


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner values that signoff hands a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not started by signoff: {missing} is not set") from None


def work_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise SimulationError("SIGNOFF_DIR is not a folder")
    return path


def netlist_includes():
    """The corner header and the cells, as signoff supplies them."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key, "")
        if not os.path.isfile(path):
            raise SimulationError(f"{key} does not name a file")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def circuit_include(name):
    """A level above the cells (ring, vco, divider, lizard_quad)."""
    path = os.path.abspath(os.path.join("circuits", f"{name}.sp"))
    if not os.path.isfile(path):
        raise SimulationError(f"missing level {path}")
    return f'.include "{path}"\n'


def run(deck, name, folder):
    """Run one deck in batch mode; fail on any error or an unfinished run."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    with open(log_path) as handle:
        text = handle.read()
    # an aborted ASAP7 run can still exit 0, so the deck must echo its own end mark
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed or DONE_MARK not in text:
        reason = failed[0] if failed else f"exit {result.returncode}, end mark missing"
        raise SimulationError(f"{name}: {reason} (see {log_path})")
    return text


def run_first(decks, name, folder):
    """Run the first of the decks that finishes, each later one a retry with a log of its own.

    Every attempt counts in the bench's time. Returns the index of the deck that finished.
    """
    for index, deck in enumerate(decks):
        try:
            run(deck, name if index == 0 else f"{name}_retry{index}", folder)
            return index
        except SimulationError:
            if index == len(decks) - 1:
                raise
            # ngspice's own words would read as a failed run, so the notice only names the log
            print(f"{name}: attempt {index + 1} did not finish (see its log in {folder}); attempt {index + 2}",
                  file=sys.stderr)
    raise SimulationError(f"{name}: no deck to run")


def loaded(path):
    """The numbers of a wrdata file."""
    if not os.path.isfile(path):
        raise SimulationError(f"missing simulation output {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{path}: {garbled}") from None


def read_table(path, names):
    """Columns written by wrdata: each vector comes as a (scale, value) pair."""
    data = loaded(path)
    if data.size == 0 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: empty, non-finite or unsorted")
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def read_point(path, names):
    """One operating point written by wrdata as one row of (scale, value) pairs."""
    data = loaded(path)
    if data.shape != (1, 2 * len(names)) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: not one operating point of {len(names)} values")
    return {name: float(data[0, 2 * index + 1]) for index, name in enumerate(names)}


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real transient analysis."""
    if not os.path.isfile(path):
        raise SimulationError(f"missing simulation output {path}")
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise SimulationError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.startswith("\t"):
            names.append(line.split("\t")[2].lower())
    if count is None or points is None or len(names) != count:
        raise SimulationError(f"{path}: unreadable header")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise SimulationError(f"{path}: {data.size} values for {points} points of {count} vectors")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}
