#!/usr/bin/env python3
import os
import re
import sys

PHASES = ("p1", "p2")
SWITCH_GATES = {"p1", "p1b", "p2", "p2b", "run"}
TRIODE = ("vcn", {"ncn", "vss"})


class SatError(Exception):
    pass


# READING

def netlist_text(path):
    """A netlist's text with the files it includes put in its place: a drawn cell comes in by .include."""
    if not os.path.exists(path):
        raise SatError(f"{path} is missing")
    with open(path) as f:
        text = f.read()
    parts = []
    for line in text.splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, flags=re.I)
        if match:
            parts.append(netlist_text(os.path.join(os.path.dirname(path), match.group(1))))
        else:
            parts.append(line)
    return "\n".join(parts)


def ota_transistors(path):
    """Each transistor of subcircuit ota in the run's cells.spice: instance name to its d, g, s, b nets."""
    text = re.sub(r"\n\+", " ", netlist_text(path))
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\s+ota\s", line, flags=re.I)]
    if len(starts) != 1:
        raise SatError(f"{path} holds {len(starts)} subcircuits named ota")
    devices = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5].lower():
            continue
        devices[words[0].lower()] = tuple(word.lower() for word in words[1:5])
    else:
        raise SatError(f"{path}: subcircuit ota has no .ends")
    if not devices:
        raise SatError(f"{path}: subcircuit ota holds no transistor")
    return devices


def read_show(path):
    """vds and vdsat of every transistor under xdut from ngspice's show table."""
    if not os.path.exists(path):
        raise SatError(f"{path} is missing: the deck did not write its operating point")
    values, names = {}, None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                names = words[1:]
                continue
            if words[0] not in ("vds", "vdsat") or names is None:
                continue
            if len(words) != len(names) + 1:
                raise SatError(f"{path}: a {words[0]} row does not match its device row")
            for name, value in zip(names, words[1:]):
                if not name.startswith("m.xdut."):
                    continue
                # show cuts names at 20 characters: the instance must end before the cut
                parts = name.split(".")
                if len(parts) < 4:
                    raise SatError(f"{path}: device name {name} is cut inside its instance name")
                try:
                    number = float(value)
                except ValueError:
                    raise SatError(f"{path}: {words[0]} of {name} is {value}")
                values.setdefault(parts[2], {})[words[0]] = number
    return values


# MARGINS

def classify(nets):
    d, g, s, b = nets
    if g in SWITCH_GATES:
        return "switch"
    if d == s:
        return "dummy"
    if g == TRIODE[0] and {d, s} == TRIODE[1]:
        return "triode"
    return "active"


def phase_margins(devices, values):
    """Saturation margin |vds| - vdsat in mV of every active device, and the triode device's values."""
    margins, triode = [], []
    for name, nets in sorted(devices.items()):
        kind = classify(nets)
        if kind in ("switch", "dummy"):
            continue
        if name not in values or set(values[name]) != {"vds", "vdsat"}:
            raise SatError(f"no operating point for {name}")
        vds, vdsat = abs(values[name]["vds"]), values[name]["vdsat"]
        if kind == "triode":
            triode.append((name, vds, vdsat))
        else:
            margins.append((1e3 * (vds - vdsat), name, nets))
    return margins, triode


def label(name, nets):
    d, g, s, _ = nets
    return f"{name.upper()} (d {d.upper()}, g {g.upper()}, s {s.upper()})"


# MAIN

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    devices = ota_transistors(os.path.join(folder, "cells.spice"))
    kinds = [classify(nets) for nets in devices.values()]
    least = None
    for tag in PHASES:
        margins, triode = phase_margins(devices, read_show(os.path.join(folder, f"sat_{tag}.txt")))
        if len(triode) != 1:
            raise SatError(f"{len(triode)} devices found with gate on VCN between NCN and VSS, not one")
        for margin, name, nets in sorted(margins):
            print(f"info: sat {tag.upper()} {label(name, nets)} {margin:.1f} mV")
        name, vds, vdsat = triode[0]
        print(f"info: sat {tag.upper()} {label(name, devices[name])} triode by design, vds {1e3 * vds:.1f} mV, "
              f"vdsat {1e3 * vdsat:.1f} mV")
        worst = min(margins)
        if least is None or worst[0] < least[0]:
            least = worst + (tag,)
    margin, name, nets, tag = least
    print(f"info: least saturation margin {margin:.1f} mV, {label(name, nets)} in {tag.upper()}; "
          f"{kinds.count('active')} devices judged, {kinds.count('switch')} switches and "
          f"{kinds.count('dummy')} dummies left out, one triode by design")
    print(f"sat_margin_mv = {margin:.6g}")
    print(f"sat_ok = {1 if margin > 0 else 0}")


if __name__ == "__main__":
    try:
        main()
    except SatError as error:
        raise SystemExit(f"sat_post: {error}")
