"""Merge the fingers of each transistor in an extracted netlist into one device with nf.

Magic writes every finger as a device of its own, which makes the extracted fe_core about three times the
schematic's device count and a chain transient about half as slow again. Fingers in parallel (same nets, model,
width and length, drain and source either way round) become one device of the summed width with nf fingers, as
the schematic draws them, and each node keeps the sum of its junction areas and perimeters. Capacitors, resistors
and every other line pass unchanged.

Given the schematic netlist as well, each merged device takes the name of the one schematic device of the same
model on the same nets, so that benches can probe a device by its schematic name on the extraction too. A device
with no such single partner keeps a numbered name.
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


def connection(drain, gate, source, body, model):
    return (*sorted((drain.lower(), source.lower())), gate.lower(), body.lower(), model)


def schematic_names(lines):
    """Schematic device names by connection, for connections that only one device has."""
    names, taken = {}, set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]:
            key = connection(*fields[1:6])
            if key in names:
                taken.add(key)
            names[key] = fields[0]
    return {key: name for key, name in names.items() if key not in taken}


def merge(lines, names=None):
    names = names or {}
    out, devices, inside = [], {}, False
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            # a schematic name goes only to a connection that one merged device has
            connections = [connection(*key[:5]) for key in devices]
            for index, (key, (count, junctions)) in enumerate(devices.items()):
                drain, gate, source, body, model, width, length = key
                wanted = names.get(connections[index])
                label = wanted if wanted and connections.count(connections[index]) == 1 else f"XM{index}"
                sizes = " ".join(f"{name}={value:.6g}" for name, value in junctions.items())
                out.append(f"{label} {drain} {gate} {source} {body} {model} "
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
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 1
    try:
        names = {}
        if len(argv) == 4:
            with open(argv[3]) as schematic:
                names = schematic_names(schematic.read().splitlines())
        with open(argv[1]) as source:
            merged = merge(source.read().splitlines(), names)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not any(" nf=" in line for line in merged):
        print(f"merge_fingers: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
