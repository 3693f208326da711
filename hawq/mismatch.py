# ---------------------------------------------------------------------------
# mismatch.py: fixed-seed threshold offsets on every transistor
# ---------------------------------------------------------------------------
import hashlib
import pathlib
import re
import sys

import numpy as np

SIGMA = 0.015                                   # V, on every transistor instance
SEEDS = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "mismatch_seeds.txt"
MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.I)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Nodes of each element letter; X takes every token before its subcircuit.
NODES = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4}
GLOBAL = {"0", "gnd"}


class MismatchError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

def seed_names(path=SEEDS):
    """The seed names of a seed file, one a line, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no seed file")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not NAME.match(text):
            raise MismatchError(f"{path}, line {number}: '{text}' is not a seed name")
        if text in names:
            raise MismatchError(f"{path}, line {number}: seed '{text}' repeated")
        names.append(text)
    if not names:
        raise MismatchError(f"{path}: no seed names")
    return names


def seed_number(name):
    """The generator seed of a seed name, the same on every machine."""
    if not NAME.match(name):
        raise MismatchError(f"'{name}' is not a seed name")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "big")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit definitions and the lines outside them."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {words[1]} opens inside {current[0]}")
            if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words):
                raise MismatchError(f"subcircuit line '{line}' has no name or has parameters")
            current = (words[1].lower(), [word.lower() for word in words[2:]], [])
        elif card == ".ends":
            if current is None:
                raise MismatchError(f"'{line}' closes no subcircuit")
            if current[0] in subcircuits:
                raise MismatchError(f"subcircuit {current[0]} defined twice")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif card in (".include", ".inc", ".lib", ".control"):
            raise MismatchError(f"'{line}' hides devices or commands from the offsets")
        elif current is not None:
            if card.startswith("."):
                raise MismatchError(f"'{line}' inside subcircuit {current[0]}")
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} is not closed")
    return subcircuits, top


def split_element(words, subcircuits):
    """Name, nodes and the rest of an element line."""
    letter = words[0][0].lower()
    if letter == "x":
        count = len(words) - 2
        if count < 1 or any("=" in word for word in words[1:]):
            raise MismatchError(f"instance '{' '.join(words)}' has no nodes or has parameters")
        if words[-1].lower() not in subcircuits:
            raise MismatchError(f"instance {words[0]} of undefined subcircuit {words[-1]}")
    elif letter in NODES:
        count = NODES[letter]
    else:
        raise MismatchError(f"element '{' '.join(words)}' is of no supported kind")
    if len(words) < count + 2:
        raise MismatchError(f"element '{' '.join(words)}' lacks nodes or a value")
    return words[0], words[1:count + 1], words[count + 1:]


def flatten(text):
    """The netlist with every subcircuit instance expanded, element by element.

    An element inside instance path ``xa.xb`` is named with its letter, a dot
    and the path, as ngspice names them (``n.xa.xb.npair``), and its local
    nodes likewise (``xa.xb.tail``).
    """
    subcircuits, top = parse(text)
    flat = []

    def expand(words, path, nodes):
        if words[0].startswith("."):
            flat.append(" ".join(words))
            return
        name, pins, rest = split_element(words, subcircuits)
        mapped = [nodes(pin) for pin in pins]
        if name[0].lower() == "x":
            ports, body = subcircuits[rest[0].lower()]
            if len(ports) != len(mapped):
                raise MismatchError(f"instance {name} has {len(mapped)} nodes, {rest[0]} has {len(ports)}")
            inner = f"{path}.{name.lower()}" if path else name.lower()
            table = dict(zip(ports, mapped))

            def local(node, table=table, inner=inner):
                key = node.lower()
                return key if key in GLOBAL else table.get(key, f"{inner}.{key}")

            for line in body:
                expand(line, inner, local)
            return
        label = f"{name[0]}.{path}.{name.lower()}" if path else name
        flat.append(" ".join([label, *mapped, *rest]))

    for words in top:
        expand(words, "", lambda node: node)
    return flat


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

def transistor(words):
    """Check a transistor line: four nodes, a kit model, parameters as key=value."""
    line = " ".join(words)
    if len(words) < 6 or not MODEL.match(words[5]):
        raise MismatchError(f"transistor line '{line}' has no kit model after four nodes")
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MismatchError(f"transistor line '{line}' has parameter '{word}'")
        if key.lower() == "delvtrand":
            raise MismatchError(f"transistor line '{line}' already has an offset")


def offsets(text, name, sigma=SIGMA):
    """Flat netlist with a threshold offset drawn for every transistor.

    Returns the netlist text and a dict of each transistor's offset in volts.
    BSIM-CMG's instance parameter ``delvtrand`` lowers the threshold magnitude
    by its value, for both polarities. The draws follow the order of the flat
    netlist, so the same netlist and seed name always give the same file.
    """
    lines = [line.split() for line in flatten(text)]
    devices = [words[0] for words in lines if words[0][0].lower() in "nm"]
    draws = np.random.default_rng(seed_number(name)).normal(0.0, sigma, len(devices))
    head = f"* threshold offsets of seed {name}, sigma {sigma * 1e3:g} mV on every transistor"
    return _write(lines, dict(zip(devices, draws)), head)


def assign(text, chosen, title):
    """Flat netlist with the given offsets in volts, keyed by flat device name, and 0 elsewhere."""
    lines = [line.split() for line in flatten(text)]
    devices = {words[0] for words in lines if words[0][0].lower() in "nm"}
    unknown = set(chosen) - devices
    if unknown:
        raise MismatchError(f"no transistor {sorted(unknown)[0]} in the netlist")
    values = {device: chosen.get(device, 0.0) for device in devices}
    return _write(lines, values, f"* threshold offsets: {title}")


def _write(lines, values, head):
    if not values:
        raise MismatchError("netlist holds no transistor")
    table = {}
    for words in lines:
        if words[0] not in values:
            continue
        transistor(words)
        value = f"{values[words[0]]:.6e}"
        words.append(f"delvtrand={value}")
        table[words[0]] = float(value)
    return "\n".join([head] + [" ".join(words) for words in lines]) + "\n", table


def main(arguments):
    if len(arguments) != 2:
        print("usage: mismatch.py SEED_NAME NETLIST > FLAT_NETLIST", file=sys.stderr)
        return 2
    try:
        text, _ = offsets(pathlib.Path(arguments[1]).read_text(), arguments[0])
    except (MismatchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
