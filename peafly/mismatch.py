# Threshold mismatch on every device

import re

import numpy as np

SIGMA_VOLTS = 0.010
PARAMETER = "delvtrand"
NAME = re.compile(r"^[A-Za-z_][\w.]*$")
SETTING = re.compile(r"^[A-Za-z_]\w*=\S+$")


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


def with_mismatch(netlist_text, seed, sigma=SIGMA_VOLTS):
    """The netlist with a threshold offset drawn for every MOS device line (names begin with N).

    Offsets are normal with the given sigma in volts, drawn in line order from
    numpy.random.default_rng(seed), so a seed always gives the same netlist.
    """
    if sigma <= 0:
        raise MismatchError(f"sigma {sigma} V is not positive")
    rng = np.random.default_rng(seed)
    out = []
    count = 0
    for number, line in enumerate(netlist_text.splitlines(), start=1):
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
