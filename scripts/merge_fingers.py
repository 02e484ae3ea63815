"""Merge the parallel fingers of an extracted netlist into one instance each, for simulation.

Magic extracts every finger as a transistor of its own. Fingers with the same
nets, W and L become one instance with m, whose junction areas and perimeters
are the mean of the fingers', and transistors with all four terminals on one
net are dropped.

Magic also leaves each rppd body as a net of its own that reaches no device,
with its capacitance to the substrate and to the next bar. Such nets have no
DC path, and with them a whole-circuit transient stopped on a time step, so
their capacitors are dropped too (the kit's rppd model has its own body
capacitance). Every other line is kept as it is.
"""

import argparse
import re
from collections import OrderedDict

DEVICE = re.compile(r"^X\S+\s+(.*?)\s+(sg13_\w+|rppd|cap_cmim)\s", re.IGNORECASE)
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos\w*)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if drain == gate == source == bulk:
            continue
        values = OrderedDict(item.split("=", 1) for item in rest.split())
        # the drain and source of a finger can come either way round
        first, second = sorted((drain, source))
        if (first, second) != (drain, source):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, first, gate, second, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "at": len(kept), "fingers": []}
            kept.append(None)
        groups[key]["fingers"].append(values)

    for (model, drain, gate, source, bulk, _, _), group in groups.items():
        fingers = group["fingers"]
        values = OrderedDict(fingers[0])
        for field in ("ad", "as", "pd", "ps"):
            mean = sum(number(finger[field]) for finger in fingers) / len(fingers)
            values[field] = f"{mean:.6g}"
        if len(fingers) > 1:
            values["m"] = str(len(fingers))
        fields = " ".join(f"{key}={value}" for key, value in values.items())
        kept[group["at"]] = f"{group['name']} {drain} {gate} {source} {bulk} {model} {fields}\n"
    return kept


def drop_floating(lines):
    reached = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            reached.update(line.split()[2:])
        match = DEVICE.match(line)
        if match:
            reached.update(match.group(1).split())
    kept = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("C") and not set(fields[1:3]) <= reached:
            continue
        kept.append(line)
    return kept


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    with open(arguments.netlist) as source:
        lines = source.readlines()
    merged = drop_floating(merge(lines))
    with open(arguments.merged, "w") as target:
        target.write(merged[0])
        target.write(f"* parallel fingers merged by scripts/merge_fingers.py from {arguments.netlist}\n")
        target.writelines(merged[1:])


if __name__ == "__main__":
    main()
