"""Merge the fingers of each transistor in an extracted netlist into one device with nf.

Magic writes every finger as a device of its own, which makes the extracted fe_core about three times the
schematic's device count and a chain transient about half as slow again. Fingers in parallel (same nets, model,
width and length, drain and source either way round) become one device of the summed width with nf fingers, as
the schematic draws them, and each node keeps the sum of its junction areas and perimeters. Capacitors, resistors
and every other line pass unchanged.
"""
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def finger(fields):
    name, drain, gate, source, body, model, *sizes = fields
    params = dict(item.split("=", 1) for item in sizes)
    if {"mult", "m", "nf"} & set(params) or set(params) != {"w", "l", *JUNCTIONS}:
        raise ValueError(f"{name} is not one finger with its sizes: {' '.join(sizes)}")
    junctions = {key: float(params[key]) for key in JUNCTIONS}
    if drain > source:
        drain, source = source, drain
        junctions = {SWAPPED[key]: value for key, value in junctions.items()}
    return (drain, gate, source, body, model, params["w"], params["l"]), junctions


def merge(lines):
    out, devices, inside = [], {}, False
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            for index, (key, (count, junctions)) in enumerate(devices.items()):
                drain, gate, source, body, model, width, length = key
                sizes = " ".join(f"{name}={value:.6g}" for name, value in junctions.items())
                out.append(f"XM{index} {drain} {gate} {source} {body} {model} "
                           f"w={float(width) * count:.6g} {sizes} l={length} nf={count}")
            devices = {}
            inside = False
        elif inside and fields and fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            key, junctions = finger(fields)
            count, total = devices.get(key, (0, dict.fromkeys(JUNCTIONS, 0.0)))
            devices[key] = (count + 1, {name: total[name] + junctions[name] for name in JUNCTIONS})
            continue
        out.append(line)
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as source:
            merged = merge(source.read().splitlines())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(line.startswith("XM") for line in merged):
        print(f"merge_fingers: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
