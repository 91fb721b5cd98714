# -------------------------------------------------------------------------
# netlist.py: parallel transistor fingers merged into one instance
# -------------------------------------------------------------------------
"""Parallel fingers of one transistor, merged for the long whole-circuit runs.

A drawn device of several fingers, and the schematic's parallel units, are one kit instance a
finger in the netlists that the sign-off tool hands to a command bench. Fingers on the same four
nets with the same model and the same instance parameters (ad, as, pd and ps aside) carry the
same currents and charges as one instance with ngspice's multiplier m = n; the kit's mult = n
gives that instance the mismatch of the fingers' whole area, as n independent draws average to.
Diffusion areas and perimeters are summed and shared out, so the junctions are the same.
Capacitors and every other line pass unchanged.
"""

import re
from pathlib import Path

from . import MeasurementError

DEVICE_MODEL = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb", "sb": "sa"}
PARAM = re.compile(r"^(\w+)=(\S+)$")


def _device(line):
    """(name, d, g, s, b, model, params) of a kit transistor's instance line, or None."""
    words = line.split("$", 1)[0].split()
    if len(words) < 6 or not words[0][0] in "xX" or not DEVICE_MODEL.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise MeasurementError(f"a transistor's instance has a word that is no parameter: {line.strip()}")
        params[match.group(1).lower()] = match.group(2)
    return words[0], *words[1:5], words[5], params


def _canonical(d, s, params):
    """Drain and source in name order (the kit's transistors are symmetric), with their paired
    parameters swapped to match."""
    if d <= s:
        return d, s, params
    return s, d, {SWAPPED.get(key, key): value for key, value in params.items()}


def merge_parallel(text):
    """The netlist text with each subcircuit's parallel fingers merged; returns (text, merged),
    merged the number of instances taken out."""
    lines = text.splitlines()
    for index, line in enumerate(lines[1:], start=1):
        if line.startswith("+") and _device(lines[index - 1]) is not None:
            raise MeasurementError(f"a transistor's instance goes on over a continuation line: {lines[index - 1].strip()}")
    out, group_of, groups, merged = [], {}, [], 0

    def flush():
        nonlocal merged
        for slot, original, members in groups:
            n = len(members)
            if n == 1:
                out[slot] = original
                continue
            name, d, g, s, b, model, params = members[0]
            for key in SUMMED:
                params[key] = f"{sum(float(m[6].get(key, 0)) for m in members) / n:.9g}"
            params["m"] = params["mult"] = str(n)
            merged += n - 1
            out[slot] = " ".join([name, d, g, s, b, model, *(f"{key}={value}" for key, value in params.items())])
        group_of.clear()
        groups.clear()

    for line in lines:
        # node names are a subcircuit's own: no group crosses a .subckt or .ends line
        if line.lower().startswith((".ends", ".subckt")):
            flush()
        found = _device(line)
        if found is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = found
        d, s, params = _canonical(d, s, params)
        if "m" in params or "mult" in params:
            out.append(line)
            continue
        key = (d, g, s, b, model.lower(), tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED)))
        if key in group_of:
            groups[group_of[key]][2].append((name, d, g, s, b, model, params))
            continue
        group_of[key] = len(groups)
        groups.append((len(out), line, [(name, d, g, s, b, model, params)]))
        out.append(None)
    flush()
    return "\n".join(out) + "\n", merged


def merged_netlist(path, folder):
    """$SIGNOFF_NETLIST with parallel fingers merged, written as cells_merged.spice in folder."""
    text, merged = merge_parallel(Path(path).read_text())
    target = Path(folder) / "cells_merged.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {path} with {merged} parallel transistor fingers merged (jormash_meas.netlist)\n" + text)
    return str(target)
