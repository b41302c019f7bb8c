# Threshold mismatch on every device

import re

import numpy as np

SIGMA_VOLTS = 0.010
PARAMETER = "delvtrand"
NAME = re.compile(r"^[A-Za-z_][\w.]*$")
SETTING = re.compile(r"^[A-Za-z_]\w*=\S+$")
GLOBAL_NODES = {"0", "gnd"}

# field count of the node list by device letter; X lines are handled apart
NODE_COUNTS = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4}


class MismatchError(ValueError):
    pass


def _device_fields(line, number):
    """Split a MOS line into its fields and trailing comment, or fail on a garbled one."""
    body, _, comment = line.partition("$")
    fields = body.split()
    if len(fields) < 6:
        raise MismatchError(f"line {number}: device with {len(fields)} fields: {line.strip()!r}")
    nodes, model, settings = fields[1:5], fields[5], fields[6:]
    if not NAME.match(model) or "=" in model:
        raise MismatchError(f"line {number}: no model name on device {fields[0]}")
    if any("=" in n for n in nodes):
        raise MismatchError(f"line {number}: device {fields[0]} has fewer than four nodes")
    for item in settings:
        if not SETTING.match(item):
            raise MismatchError(f"line {number}: garbled setting {item!r} on device {fields[0]}")
        if item.split("=")[0].lower() == PARAMETER:
            raise MismatchError(f"line {number}: device {fields[0]} already has {PARAMETER}")
    return fields, comment


def _joined(text):
    """Lines with SPICE continuations ('+') joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MismatchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subcircuits(lines):
    """Name to (ports, body lines) for every .subckt in the text."""
    cells = {}
    current = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2 or any("=" in w for w in words[2:]):
                raise MismatchError(f"line {number}: subcircuit parameters are not supported: {line.strip()!r}")
            current = words[1].lower()
            if current in cells:
                raise MismatchError(f"line {number}: subcircuit {current} defined twice")
            cells[current] = ([w.lower() for w in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return cells


def _expand(cell, cells, prefix, mapping, stack):
    """Body lines of cell with every instance of a known subcircuit replaced by its devices.

    Devices and internal nets of an expanded instance get the instance path as a suffix and
    prefix, so each copy is a line of its own and draws its own offset.
    """
    if cell in stack:
        raise MismatchError(f"subcircuit {cell} instantiates itself")
    ports, body = cells[cell]
    out = []
    for line in body:
        text, _, comment = line.partition("$")
        fields = text.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            if prefix and fields and fields[0].startswith("."):
                raise MismatchError(f"control line {fields[0]} inside instanced subcircuit {cell}")
            out.append(line if not prefix else "")
            continue
        letter = fields[0][0].lower()
        if letter == "x":
            nodes = [f for f in fields[1:] if "=" not in f]
            if len(nodes) != len(fields) - 1:
                raise MismatchError(f"instance parameters are not supported: {line.strip()!r}")
            target = nodes[-1].lower()
            if target in cells:
                child_ports = cells[target][0]
                if len(nodes) - 1 != len(child_ports):
                    raise MismatchError(f"instance {fields[0]} of {target} has {len(nodes) - 1} "
                                        f"nodes for {len(child_ports)} ports")
                outer = [_rename(n, prefix, mapping) for n in nodes[:-1]]
                name = fields[0][1:].lower()
                child_prefix = f"{prefix}{name}."
                out += _expand(target, cells, child_prefix, dict(zip(child_ports, outer)),
                               stack | {cell})
                continue
            if prefix:
                raise MismatchError(f"instance {fields[0]} of unknown subcircuit {target}")
            out.append(line)
            continue
        if not prefix:
            out.append(line)
            continue
        count = NODE_COUNTS.get(letter)
        if count is None:
            raise MismatchError(f"device {fields[0]} of an unsupported kind in {cell}")
        nodes = [_rename(n, prefix, mapping) for n in fields[1:1 + count]]
        suffix = prefix.rstrip(".").replace(".", "_")
        renamed = [f"{fields[0]}_{suffix}", *nodes, *fields[1 + count:]]
        out.append(" ".join(renamed) + (f"   ${comment}" if comment else ""))
    return out


def _rename(node, prefix, mapping):
    key = node.lower()
    if key in mapping:
        return mapping[key]
    if key in GLOBAL_NODES or not prefix:
        return node
    return prefix + node


def flatten(netlist_text):
    """The netlist with every instance of a subcircuit it defines expanded in place.

    Every definition stays, so a deck may still instantiate any of them, but no subcircuit
    holds an X line to another one of the text any more.
    """
    lines = _joined(netlist_text)
    cells = _subcircuits(lines)
    out = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
            out.append(line)
            out += [x for x in _expand(current, cells, "", {}, set()) if x != ""]
        elif keyword == ".ends":
            current = None
            out.append(line)
        elif current is None:
            out.append(line)
    return "\n".join(out) + "\n"


def with_mismatch(netlist_text, seed, sigma=SIGMA_VOLTS):
    """The flattened netlist with a threshold offset drawn for every MOS device line.

    Offsets are normal with the given sigma in volts, drawn in line order from
    numpy.random.default_rng(seed), so a seed always gives the same netlist.
    """
    if sigma <= 0:
        raise MismatchError(f"sigma {sigma} V is not positive")
    rng = np.random.default_rng(seed)
    out = []
    count = 0
    for number, line in enumerate(flatten(netlist_text).splitlines(), start=1):
        if not line[:1] in ("N", "n"):
            out.append(line)
            continue
        fields, comment = _device_fields(line, number)
        offset = rng.normal(0.0, sigma)
        text = " ".join(fields) + f" {PARAMETER}={offset:.6e}"
        if comment:
            text += "   $" + comment
        out.append(text)
        count += 1
    if count == 0:
        raise MismatchError("no MOS device lines in the netlist")
    return "\n".join(out) + "\n"


def offsets(netlist_text):
    """Offsets in volts, in line order, of a netlist written by with_mismatch."""
    values = re.findall(rf"\b{PARAMETER}=(\S+)", netlist_text)
    return np.array([float(v) for v in values])
