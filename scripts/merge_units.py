#!/usr/bin/env python3
"""Extracted netlist with its parallel units merged."""

# Magic writes every drawn unit of the counter core as its own instance, 141
# in all, and a whole-circuit transient spends most of its time evaluating
# devices. Units that share all four nets and their size become one instance
# with m = N and the units' mean junction areas, which the kit's mismatch
# model treats as N units (its sigma scales with 1/sqrt(m w l)). Devices whose
# terminals are all one net are dropped, as LVS drops them. Every other line,
# the wiring capacitance among them, is copied unchanged.

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A netlist that can't be read."""


def number(text):
    """Value of a SPICE number such as 0.102p, 1.28u or 3."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined_lines(text):
    """Lines of a netlist with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, nets (d, g, s, b), model and parameters of a MOS instance line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"a parameter without a value in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """Return the merged netlist and the device counts before and after."""
    output = []
    groups = {}
    before = 0
    for line in joined_lines(text):
        device = parse_mos(line)
        if device is None:
            if line.strip().lower().startswith(".ends"):
                output.append(None)
            output.append(line)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, parameters = device

        # Drop a device shorted on itself.
        if len({drain, gate, source, bulk}) == 1:
            continue

        # Key the device by its nets, with drain and source in a fixed order.
        multiplier = number(parameters.get("m", "1"))
        areas = {key: number(parameters[key]) for key in AREAS}
        if source < drain:
            drain, source = source, drain
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS + ("m",)))
        key = (model, drain, gate, source, bulk, rest)
        group = groups.setdefault(key, {"name": name, "m": 0.0, **{area: 0.0 for area in AREAS}})
        group["m"] += multiplier
        for area in AREAS:
            group[area] += areas[area] * multiplier

    # Write each group as one instance before .ends.
    if None not in output:
        raise NetlistError("no .ends line")
    merged = []
    for (model, drain, gate, source, bulk, rest), group in groups.items():
        count = group["m"]
        sizes = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
        others = " ".join(f"{key}={value}" for key, value in rest)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {others} {sizes} m={count:g}")
    index = output.index(None)
    output[index:index + 1] = merged
    return "\n".join(output) + "\n", before, len(merged)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist from signoff extract")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args()
    source = Path(arguments.netlist)
    if not source.is_file():
        print(f"merge_units: {source} does not exist", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_units: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source.name} with its parallel units merged by scripts/merge_units.py\n"
    Path(arguments.output).write_text(header + text)
    print(f"merge_units: {before} devices in {source}, {after} after merging, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
