import os
import subprocess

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


def read_table(path, names):
    """Columns written by wrdata: each vector comes as a (scale, value) pair."""
    if not os.path.isfile(path):
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def measured(text, name):
    """A value printed by the deck as 'name = value'."""
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise SimulationError(f"no value for {name} in the simulation log")
