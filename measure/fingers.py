"""Merge the fingers of each transistor in an extracted netlist back into one multi-finger device.

Magic writes every finger as a device of its own, which doubles the transistor count that the simulator
evaluates. Fingers are merged only where gate, bulk, the source and drain pair, length, finger width and
every other parameter agree, so two devices that the schematic keeps apart stay apart unless they are
truly in parallel. A device with all four terminals on one net carries no current and loads nothing, so
it is dropped.
"""

import re
import sys
from pathlib import Path

from .wave import MeasureError, main_guard

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*?)\s*$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("ad", "as", "pd", "ps")
REQUIRED = ("w", "l") + SUMMED


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def parameters(text, line):
    found = {}
    for word in text.split():
        match = PARAMETER.match(word)
        if not match:
            raise MeasureError(f"cannot read the parameter {word!r} in: {line}")
        found[match[1]] = match[2]
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing in: {line}")
    return found


def merge(text):
    """The netlist with parallel fingers merged, and the transistor counts before and after."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("the netlist has no subcircuit")
    groups, order, before = {}, [], 0
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise MeasureError(f"continuation lines are not read: {line}")
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        if drain == gate == source == bulk:
            continue
        shared = tuple(sorted((key, word) for key, word in values.items() if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), shared)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "values": values, "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        for name_ in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name_] if flipped else name_
            group["sums"][name_] += number(values[own])
        group["fingers"] += int(values.get("ng", "1"))
    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        values = dict(group["values"])
        fingers = group["fingers"]
        width = number(values["w"]) * fingers / int(values.get("ng", "1"))
        values.update({name: f"{group['sums'][name]:.6g}" for name in SUMMED})
        values["w"] = f"{width:.6g}"
        values["ng"] = str(fingers)
        words = " ".join(f"{key}={word}" for key, word in values.items())
        merged.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                      f"{group['model']} {words}")
    after = sum(1 for entry in order if not isinstance(entry, str))
    return "\n".join(merged) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        raise MeasureError("usage: python3 -m measure.fingers EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise MeasureError(f"no extracted netlist at {source}")
    text, before, after = merge(source.read_text())
    target.write_text(f"* {source.name} with the fingers of each transistor merged by measure/fingers.py\n" + text)
    print(f"{before} transistor fingers merged into {after} devices")


if __name__ == "__main__":
    main_guard(main)
