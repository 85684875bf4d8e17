#!/usr/bin/env python3
"""Join the fingers of each extracted transistor into one instance, as the schematic writes it.

Magic writes one device per gate stripe, so the drawn amplifier's 62 transistors and its dummies come
out as 336 (a 224 um device drawn as ten 22.4 um fingers is ten BSIM4 instances), and every modulator
bench spends most of its time evaluating them. Fingers of one kit transistor (same model, gate, bulk,
finger width and length, and the same two diffusion nets in either order) become one instance with W
the sum, nf the count, and AD, AS, PD, PS the sums of what each finger was extracted with, taken to the
drain and source in the order of their names. The BSIM4 model bins and evaluates a multi-finger
device on W/nf, so the model sees the drawn finger width. Capacitors between the same two nets are
summed; resistors and MIM capacitors pass unchanged. The subcircuit takes the cell's name and the
port order of its schematic, and every element is written in sorted order, so that one layout always
gives the same netlist.

    merge_fingers.py CELL SCHEMATIC EXTRACTED OUT
"""
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def ports_of(text, cell):
    """The port list of .subckt CELL in a netlist's text."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise MergeError(f"no .subckt {cell} in the schematic")


def parse_mos(words):
    """(d, g, s, b, model, sizes) of an extracted kit transistor line, or None for another device."""
    if len(words) < 6 or not words[0][0] in "Xx" or not MOS.match(words[5]):
        return None
    d, g, s, b, model = words[1:6]
    sizes = {}
    for pair in words[6:]:
        if "=" not in pair:
            raise MergeError(f"unparsed transistor line: {' '.join(words)}")
        key, value = pair.split("=", 1)
        sizes[key.lower()] = value
    missing = [k for k in SIZES if k not in sizes]
    extra = [k for k in sizes if k not in SIZES]
    if missing or extra:
        raise MergeError(f"transistor line with {'no ' + ', '.join(missing) if missing else ', '.join(extra)}"
                         f": {' '.join(words)}")
    try:
        values = {k: float(v) for k, v in sizes.items()}
    except ValueError:
        raise MergeError(f"unparsed size on: {' '.join(words)}") from None
    return d, g, s, b, model, values


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(value, line):
    """A capacitance as Magic writes it (0, 1.5f, 2.3e-15)."""
    try:
        if value[-1:].lower() in SCALE:
            return float(value[:-1]) * SCALE[value[-1].lower()]
        return float(value)
    except ValueError:
        raise MergeError(f"unparsed capacitance on: {line}") from None


def merge(text, cell, ports):
    """The merged netlist of one extracted flat subcircuit, as a string."""
    lines = text.splitlines()
    subckts = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(subckts) != 1:
        raise MergeError(f"the extraction holds {len(subckts)} subcircuits, not one")
    head = lines[subckts[0]].split()
    found = head[2:]
    if sorted(p.lower() for p in found) != sorted(p.lower() for p in ports):
        raise MergeError(f"extracted ports {' '.join(found)} are not the schematic's {' '.join(ports)}")
    groups, others, caps = {}, [], {}
    for line in lines[subckts[0] + 1:]:
        # Magic ends some lines with an inline comment ("$ **FLOATING" on a floating plate's net)
        words = line.split(" $")[0].split()
        if words and words[0].lower() == ".ends":
            break
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise MergeError(f"unparsed capacitor line: {line}")
            pair = tuple(sorted(words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + farads(words[3], line)
            continue
        mos = parse_mos(words)
        if mos is None:
            # kept with its element letter (X for the kit's MIM capacitors and resistors)
            others.append((words[0][0].upper(), words[1:]))
            continue
        d, g, s, b, model, v = mos
        # a transistor's diffusion nets in a fixed order: the first by name is its drain here
        turned = d > s
        if turned:
            d, s = s, d
        key = (model, d, g, s, b, v["w"], v["l"])
        group = groups.setdefault(key, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["nf"] += 1
        group["ad"] += v["as"] if turned else v["ad"]
        group["as"] += v["ad"] if turned else v["as"]
        group["pd"] += v["ps"] if turned else v["pd"]
        group["ps"] += v["pd"] if turned else v["ps"]
    else:
        raise MergeError("the subcircuit has no .ends")
    # Magic writes its elements in an order that changes from run to run, and ngspice's result moves
    # with the order of its equations: every element is written sorted, so that one layout gives one
    # netlist.
    out = [f"* {cell}: extracted by Magic (layout/extract.tcl), wiring capacitance only; the fingers of",
           "* each transistor joined and every element sorted by layout/merge_fingers.py. Generated: do not edit.",
           f".subckt {cell} {' '.join(ports)}"]
    n = 0
    for key in sorted(groups):
        model, d, g, s, b, w, l = key
        group = groups[key]
        out.append(f"X{n} {d} {g} {s} {b} {model} w={w * group['nf']:.6g} l={l:.6g} nf={group['nf']} "
                   f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
        n += 1
    for letter, words in sorted(others):
        out.append(f"{letter}{n} {' '.join(words)}")
        n += 1
    for i, pair in enumerate(sorted(caps)):
        out.append(f"C{i} {pair[0]} {pair[1]} {caps[pair] * 1e15:.6g}f")
    out.append(f".ends {cell}")
    fingers = sum(group["nf"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    cell, schematic, extracted, out = argv[1:]
    try:
        with open(schematic) as f:
            ports = ports_of(f.read(), cell)
        with open(extracted) as f:
            text, fingers, devices = merge(f.read(), cell, ports)
    except (OSError, MergeError) as e:
        sys.exit(f"merge_fingers: {cell}: {e}")
    with open(out, "w") as f:
        f.write(text)
    print(f"{cell}: {fingers} extracted fingers joined into {devices} transistors")


if __name__ == "__main__":
    main(sys.argv)
