#!/usr/bin/env python3
"""Reduce an extracted netlist to the schematic's device count for the macro's long benches.

Reads the flat netlist that `signoff extract` writes for one drawn block and writes it back with
  - every device whose four terminals are one net dropped (the shorted dummies, which LVS drops too:
    each of its junctions has both ends on one node, so it carries no current and no charge), and
  - parallel fingers merged: devices of one model and one length on the same gate, bulk and the
    same pair of source/drain nets become one device with W the sum of the finger widths, nf the
    finger count and AD, AS, PD, PS the sums (so every drawn junction stays).
Every capacitor and every other line is kept as it is. A line that it cannot read stops it, writing
nothing.

Usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

PARAM = re.compile(r"^([A-Za-z_]+)=(\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A line of the extracted netlist that this reduction cannot read."""


def number(text, line_no):
    """A SPICE number with an optional scale suffix (0.725, 4.23952k, 1.5meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"line {line_no}: '{text}' is not a number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def parse_device(line, line_no):
    """An X line of the kit's MOSFET: name, d g s b, model and its parameters (lower-case keys)."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {line_no}: a device needs four nets and a model: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        match = PARAM.match(field)
        if not match:
            raise NetlistError(f"line {line_no}: cannot read '{field}'")
        key = match.group(1).lower()
        params[key] = number(match.group(2), line_no)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {line_no}: device {name} has no {key}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "p": params}


def merge(devices):
    """Drop shorted dummies and merge parallel fingers; order follows each group's first finger."""
    groups = OrderedDict()
    dropped = 0
    for dev in devices:
        if len({dev["d"], dev["g"], dev["s"], dev["b"]}) == 1:
            dropped += 1
            continue
        p = dict(dev["p"])
        drain, source = dev["d"], dev["s"]
        if source < drain:  # one orientation per pair, so mirrored fingers meet
            drain, source = source, drain
            p["ad"], p["as"] = p.get("as", 0.0), p.get("ad", 0.0)
            p["pd"], p["ps"] = p.get("ps", 0.0), p.get("pd", 0.0)
        key = (dev["model"], round(p["l"], 6), dev["g"], dev["b"], drain, source)
        if key not in groups:
            groups[key] = {"name": dev["name"], "d": drain, "g": dev["g"], "s": source, "b": dev["b"],
                           "model": dev["model"], "l": p["l"], "nf": 0, **{k: 0.0 for k in SUMMED}}
        group = groups[key]
        group["nf"] += int(round(p.get("nf", 1.0)))
        for k in SUMMED:
            group[k] += p.get(k, 0.0)
    return list(groups.values()), dropped


def floating(groups, others, ports):
    """Refuse a net that only capacitors or resistors reach once the dummies are gone: it would
    have no DC path in the simulation (a dummy's well left unconnected in the layout)."""
    reached = set(ports)
    for group in groups:
        reached.update((group["d"], group["g"], group["s"], group["b"]))
    grown = True
    while grown:  # a resistor carries DC on to its other end
        grown = False
        for kind, _, nets in others:
            if kind == "r" and len(set(nets) & reached) == 1:
                reached.update(nets)
                grown = True
    for _, line_no, nets in others:
        for net in nets:
            if net != "0" and net not in reached:
                raise NetlistError(f"line {line_no}: net {net} is reached by no device and no port")


def device_line(group):
    return (f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} "
            f"l={group['l']:.6g} w={group['w']:.6g} nf={group['nf']} ad={group['ad']:.6g} "
            f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")


def reduce_netlist(text):
    """The reduced netlist text, and a one-line summary."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read by this reduction")
    out, devices, inside = [], [], False
    before = after = dropped = 0
    for line_no, line in enumerate(lines, 1):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {line_no}: .subckt inside a .subckt")
            inside, devices, others = True, [], []
            ports = set(line.split()[2:])
            out.append(line)
        elif low.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {line_no}: .ends with no .subckt")
            groups, n_dropped = merge(devices)
            floating(groups, others, ports)
            before += len(devices)
            after += len(groups)
            dropped += n_dropped
            out.extend(device_line(g) for g in groups)
            out.append(line)
            inside = False
        elif inside and low.startswith("x"):
            devices.append(parse_device(line, line_no))
        else:
            if inside and low and low[0] in "cr":
                others.append((low[0], line_no, line.split()[1:3]))
            out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    if before == 0:
        raise NetlistError("no device found")
    summary = f"{before} devices: {dropped} shorted dummies dropped, {after} after merging fingers"
    return "\n".join(out) + "\n", summary


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        reduced, summary = reduce_netlist(text)
    except NetlistError as err:
        sys.exit(f"merge_fingers: {argv[1]}: {err}")
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {argv[1]}: {summary}\n")
        handle.write(reduced)
    print(summary)


if __name__ == "__main__":
    main(sys.argv)
