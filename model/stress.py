"""Device stress"""

import itertools
import os
import re

import numpy as np

NPN_VCE_MAX = 1.6
THIN_OXIDE_MAX = 1.32
THICK_OXIDE_MAX = 3.63

_MOS_PAIRS = tuple(itertools.combinations(("d", "g", "s", "b"), 2))

# kind: (terminals, rating in volts, watched terminal pairs)
RATED = {
    "npn13G2": (("c", "b", "e", "bn"), NPN_VCE_MAX, (("c", "e"),)),
    "npn13G2_5t": (("c", "b", "e", "bn", "t"), NPN_VCE_MAX, (("c", "e"),)),
    "sg13_lv_nmos": (("d", "g", "s", "b"), THIN_OXIDE_MAX, _MOS_PAIRS),
    "sg13_lv_pmos": (("d", "g", "s", "b"), THIN_OXIDE_MAX, _MOS_PAIRS),
    "sg13_hv_nmos": (("d", "g", "s", "b"), THICK_OXIDE_MAX, _MOS_PAIRS),
    "sg13_hv_pmos": (("d", "g", "s", "b"), THICK_OXIDE_MAX, _MOS_PAIRS),
}

# Kit primitives that carry no stress limit here, with their node counts
PASSIVE = {
    "rppd": 3, "rsil": 3, "rhigh": 3, "rparasitic": 2,
    "cap_cmim": 2, "cap_rfcmim": 3, "cparasitic": 2,
    "dantenna": 2, "dpantenna": 2, "ntap1": 2, "ptap1": 2, "bondpad": 1,
    "ddnwpsub": 2, "dpwdnw": 2, "isolbox": 3, "schottky_nbl1": 3,
    "diodevdd_2kv": 3, "diodevdd_4kv": 3, "diodevss_2kv": 3, "diodevss_4kv": 3,
    "nmoscl_2": 2, "nmoscl_4": 2,
}

# Kit transistors the project gives no rating, so their stress cannot be judged
UNRATED = ("npn13G2l", "npn13G2l_5t", "npn13G2v", "npn13G2v_5t", "pnpMPA", "sg13_hv_svaricap")

_RATED_BY_NAME = {kind.lower(): kind for kind in RATED}
_UNRATED_BY_NAME = {kind.lower(): kind for kind in UNRATED}
GROUND = ("0", "gnd")
STDCELL_PREFIX = "sg13g2_"


def kit_stdcell_text(pdk_root=None):
    """Text of the kit's standard-cell SPICE library."""
    root = pdk_root or os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise ValueError(f"kit standard-cell netlist not found at {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


# SPICE text parsing

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # Drop inline comments
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue

        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _names(tokens):
    """Tokens that are nodes or a model name, without parameters."""
    return [token for token in tokens if "=" not in token and token != "params:"]


def _parse(text):
    definitions, globals_ = {}, set()
    stack, in_control = [], False
    for line in _logical_lines(text):
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        if line.startswith(".control"):
            in_control = True
            continue
        tokens = _tokens(line)
        keyword = tokens[0]
        if keyword == ".end":
            break

        if keyword == ".subckt":
            names = _names(tokens)
            if len(names) < 2:
                raise ValueError(f"subcircuit line without a name: {line}")
            stack.append((names[1], names[2:], []))
        elif keyword == ".ends":
            if not stack:
                raise ValueError(f".ends without .subckt: {line}")
            name, ports, body = stack.pop()
            previous = definitions.get(name)
            if previous is not None and previous != (ports, body):
                raise ValueError(f"subcircuit {name} is defined twice with different contents")
            definitions[name] = (ports, body)
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("x"):
            if stack:
                stack[-1][2].append(tokens)
        # Other elements and dot cards carry no rated device
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return definitions, globals_


def _instance(tokens):
    names = _names(tokens)
    if len(names) < 2:
        raise ValueError(f"instance line without a subcircuit name: {' '.join(tokens)}")
    return names[0], names[1:-1], names[-1]


# Hierarchy flattening

def devices(netlist_text, top_instance_lines, library_text=""):
    """Flatten the hierarchy below the top-level instance lines into rated devices.

    Returns a list of (device_path, kind, {terminal: flat_node}) for every
    npn13G2 and kit MOS device, including those inside kit standard cells.
    Flat names follow ngspice's saved-node convention in lower case
    (xdut.x1.net3), while top-level nodes, .global nodes and ground (0, gnd)
    keep their own names. library_text can hold further definitions, such as
    the kit standard cells from kit_stdcell_text(); the netlist text wins
    where both define a cell. Passive kit devices are skipped, and a kit
    transistor without a rating raises ValueError.
    """
    if isinstance(top_instance_lines, str):
        top_instance_lines = [top_instance_lines]
    library, library_globals = _parse(library_text) if library_text else ({}, set())
    definitions, globals_ = _parse(netlist_text)
    library.update(definitions)
    definitions = library
    fixed = set(GROUND) | globals_ | library_globals

    found = []

    def expand(tokens, prefix, node_map, chain):
        name, nodes, cell = _instance(tokens)
        path = f"{prefix}.{name}" if prefix else name
        nodes = [node_map(node) for node in nodes]

        # Kit devices are leaves
        if cell in _RATED_BY_NAME:
            kind = _RATED_BY_NAME[cell]
            terminals = RATED[kind][0]
            if len(nodes) != len(terminals):
                raise ValueError(f"{path}: {kind} needs {len(terminals)} nodes, got {len(nodes)}")
            found.append((path, kind, dict(zip(terminals, nodes))))
            return
        if cell in _UNRATED_BY_NAME:
            raise ValueError(f"{path}: kit device {_UNRATED_BY_NAME[cell]} has no stress rating")
        if cell in PASSIVE:
            if len(nodes) != PASSIVE[cell]:
                raise ValueError(f"{path}: {cell} needs {PASSIVE[cell]} nodes, got {len(nodes)}")
            return

        # Subcircuits recurse with their own node map
        if cell not in definitions:
            if cell.startswith(STDCELL_PREFIX):
                raise ValueError(f"{path}: kit standard cell {cell} has no netlist in the text given")
            raise ValueError(f"{path}: unknown subcircuit {cell}")
        if cell in chain:
            raise ValueError(f"{path}: subcircuit {cell} instantiates itself")
        ports, body = definitions[cell]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {cell} has {len(ports)} ports, instance gives {len(nodes)}")
        local = dict(zip(ports, nodes))

        def inner(node):
            if node in local:
                return local[node]
            if node in fixed:
                return node
            return f"{path}.{node}"

        for child in body:
            expand(child, path, inner, chain | {cell})

    for line in top_instance_lines:
        logical = _logical_lines(line)
        if len(logical) != 1 or not logical[0].startswith("x"):
            raise ValueError(f"not a single subcircuit instance line: {line!r}")
        expand(_tokens(logical[0]), "", lambda node: node, frozenset())
    return found


def pairs(devices):
    """Unique watched node pairs as (node_a, node_b, rating), tightest rating kept."""
    ratings = {}
    for _, kind, terminals in devices:
        _, rating, watched = RATED[kind]
        for first, second in watched:
            a, b = _ground(terminals[first]), _ground(terminals[second])
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            ratings[key] = min(rating, ratings.get(key, rating))
    return [(a, b, rating) for (a, b), rating in sorted(ratings.items())]


def watched_nodes(devices):
    """Nodes a bench must save for stress_pct, ground left out."""
    nodes = {node for a, b, _ in pairs(devices) for node in (a, b)}
    return sorted(nodes - set(GROUND))


def _ground(node):
    return "0" if node in GROUND else node


# Stress over a transient

def stress_pct(waveforms, devices):
    """Worst |V(a) - V(b)| / rating over every watched pair and time, in percent.

    waveforms maps flat node names to arrays on one time base. Ground (0 or
    gnd) may be left out. Returns (pct, device_path, (terminal_a, terminal_b)).
    """
    if not devices:
        raise ValueError("no rated devices to check")
    data, length = {}, None
    for node, values in waveforms.items():
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size == 0:
            raise ValueError(f"waveform of {node} is empty or not one-dimensional")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"waveform of {node} holds NaN or infinite values")
        if length is not None and array.size != length:
            raise ValueError(f"waveform of {node} has {array.size} points, others have {length}")
        length = array.size
        data[str(node).lower()] = array
    if length is None:
        raise ValueError("no waveforms given")

    def voltage(node):
        node = _ground(node)
        if node in data:
            return data[node]
        if node == "0":
            return data.get("gnd", np.zeros(length))
        raise ValueError(f"no waveform for node {node}")

    # Find the worst pair, first device wins a tie
    swing, worst = {}, None
    for path, kind, terminals in devices:
        _, rating, watched = RATED[kind]
        for first, second in watched:
            key = (_ground(terminals[first]), _ground(terminals[second]))
            if key not in swing:
                swing[key] = float(np.max(np.abs(voltage(key[0]) - voltage(key[1]))))
            pct = 100.0 * swing[key] / rating
            if worst is None or pct > worst[0]:
                worst = (pct, path, (first, second))
    return worst
