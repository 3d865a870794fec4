import os
import re
import zlib

import numpy as np

from benches import spice

SIGMA_ONE_FIN = 0.015       # V, threshold offset of a one-fin device
SEPARATOR = "__"          # copy names take the path with '_' for '.', which ngspice reserves


# DECK TEXT

def joined_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def inlined(text, seen=()):
    """The deck with every included file that defines subcircuits written in its place."""
    lines = []
    for line in joined_lines(text):
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if not match:
            lines.append(line)
            continue
        path = os.path.abspath(match.group(1))
        if not os.path.isfile(path):
            raise spice.SimulationError(f"mismatch: included file {path} is missing")
        with open(path) as handle:
            body = handle.read()
        if not re.search(r"^\s*\.subckt\b", body, re.M | re.I):
            lines.append(line)
            continue
        if path in seen:
            raise spice.SimulationError(f"mismatch: {path} includes itself")
        lines += inlined(body, seen + (path,)).splitlines()
    return "\n".join(lines)


def split_library(lines):
    """Subcircuit definitions by name, and the lines outside them."""
    library = {}
    outside = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise spice.SimulationError(f"mismatch: nested .subckt {words[1]}")
            current = words[1].lower()
            if current in library:
                raise spice.SimulationError(f"mismatch: {current} defined twice")
            library[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise spice.SimulationError("mismatch: .ends without .subckt")
            library[current].append(line)
            current = None
        elif current is not None:
            library[current].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise spice.SimulationError(f"mismatch: {current} has no .ends")
    return library, outside


# INSTANCES AND DEVICES

def instance_target(line, library):
    """Index of the subcircuit name in an X line, or None for another line."""
    words = line.split("$")[0].split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [index for index, word in enumerate(words) if "=" not in word]
    index = names[-1]
    if words[index].lower() not in library:
        raise spice.SimulationError(f"mismatch: {words[0]} calls unknown subcircuit {words[index]}")
    return index


def is_transistor(line):
    words = line.split("$")[0].split()
    return (len(words) >= 6 and words[0][0].lower() in "np"
            and words[5].lower() in ("nmos_lvt", "pmos_lvt"))


def nfin_of(line):
    match = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", line.split("$")[0], re.I)
    if not match:
        raise spice.SimulationError(f"mismatch: no nfin in '{line.strip()}'")
    return match.group(1).strip("{}")


def draw(seed, path):
    """Standard normal value of one device, fixed by the seed and the device's path alone."""
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).standard_normal())


def with_offset(line, value_text):
    body, _, comment = line.partition("$")
    if re.search(r"\bdelvtrand\s*=", body, re.I):
        raise spice.SimulationError(f"mismatch: '{line.strip()}' already has delvtrand")
    text = f"{body.rstrip()} delvtrand={value_text}"
    return f"{text} ${comment}" if comment else text


# EXPANSION

def expand(text, seed, sigma=SIGMA_ONE_FIN):
    """The deck with every instance of our subcircuits given its own copy, and every transistor
    inside them a threshold offset of sigma / sqrt(nfin) times a normal draw.

    Devices at the top level (the bench's own sources and loads) stay nominal. Returns the deck
    text and one row (path, nfin, draw, offset in V or None where nfin is an expression) a device.
    """
    library, outside = split_library(inlined(text).splitlines())
    copies = []
    table = []

    def instantiate(name, path):
        lines = library[name]
        header = lines[0].split()
        copy_name = f"{name}{SEPARATOR}{path.replace('.', '_')}"
        body = [" ".join([header[0], copy_name] + header[2:])]
        for line in lines[1:-1]:
            words = line.split()
            if not words:
                body.append(line)
                continue
            target = instance_target(line, library)
            if target is not None:
                child = f"{path}.{words[0].lower()}"
                words = line.split("$")[0].split()
                words[target] = instantiate(words[target].lower(), child)
                body.append(" ".join(words))
            elif is_transistor(line):
                device = f"{path}.{words[0].lower()}"
                value = draw(seed, device)
                nfin = nfin_of(line)
                try:
                    offset = sigma * value / float(nfin) ** 0.5
                    body.append(with_offset(line, f"{offset:.6e}"))
                except ValueError:
                    offset = None
                    body.append(with_offset(line, f"{{{sigma * value:.6e}/sqrt({nfin})}}"))
                table.append((device, nfin, value, offset))
            else:
                body.append(line)
        body.append(f".ends {copy_name}")
        copies.append("\n".join(body))
        return copy_name

    top = []
    for line in outside:
        target = instance_target(line, library)
        if target is None:
            top.append(line)
            continue
        words = line.split("$")[0].split()
        words[target] = instantiate(words[target].lower(), words[0].lower())
        top.append(" ".join(words))
    if not table:
        raise spice.SimulationError("mismatch: no transistor below the deck's instances")
    title, rest = top[0], top[1:]
    return "\n".join([title, "* MISMATCHED COPIES", *copies, "", *rest]) + "\n", table
