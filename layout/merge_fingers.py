#!/usr/bin/env python3
"""Join the fingers of each extracted transistor into one instance, as the schematic writes it.

Magic writes one device per gate stripe, so the drawn amplifier's 70 transistors come out as 331
(a 224 um device drawn as ten 22.4 um fingers is ten BSIM4 instances), and every modulator bench
spends most of its time evaluating them. Fingers of one kit transistor (same model, gate, bulk,
finger width and length, and the same two diffusion nets in either order) become one instance with
W the sum, nf the count, and AD, AS, PD, PS the sums of what each finger was extracted with, taken
to the first finger's drain and source. The BSIM4 model bins and evaluates a multi-finger device on
W/nf, so the model sees the drawn finger width. Capacitors, resistors and MIM capacitors pass
unchanged; the subcircuit takes the cell's name and the port order of its schematic.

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
    body, groups, order = [], {}, []
    for line in lines[subckts[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if not words or words[0].startswith("*"):
            continue
        mos = parse_mos(words)
        if mos is None:
            body.append(line)
            continue
        d, g, s, b, model, v = mos
        key = (model.lower(), g, b, frozenset((d, s)), v["w"], v["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model,
                           "w": v["w"], "l": v["l"], "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            body.append(key)
        group = groups[key]
        turned = d != group["d"]
        group["nf"] += 1
        group["ad"] += v["as"] if turned else v["ad"]
        group["as"] += v["ad"] if turned else v["as"]
        group["pd"] += v["ps"] if turned else v["pd"]
        group["ps"] += v["pd"] if turned else v["ps"]
    else:
        raise MergeError("the subcircuit has no .ends")
    out = [f"* {cell}: extracted by Magic (layout/extract.tcl), wiring capacitance only; the fingers of",
           "* each transistor joined by layout/merge_fingers.py. Generated: do not edit.",
           f".subckt {cell} {' '.join(ports)}"]
    for item in body:
        if isinstance(item, tuple):
            g = groups[item]
            out.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} "
                       f"w={g['w'] * g['nf']:.6g} l={g['l']:.6g} nf={g['nf']} "
                       f"ad={g['ad']:.6g} as={g['as']:.6g} pd={g['pd']:.6g} ps={g['ps']:.6g}")
        else:
            out.append(item)
    out.append(f".ends {cell}")
    fingers = sum(groups[k]["nf"] for k in order)
    return "\n".join(out) + "\n", fingers, len(order)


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
