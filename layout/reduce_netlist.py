"""Extracted fingers as one transistor"""

# Magic extracts every finger of a transistor as a device of its own, and ngspice evaluates each one at every time
# point, so a lane with the drawn front end would cost about twice the device evaluations of its schematic. Fingers
# in parallel (one type, L, gate and bulk, drain and source either way round) become one device of their summed
# width with ng fingers, whose junction at each end sums the fingers' junctions on that net, as the schematic
# writes a multi-finger device. A device with every terminal on one net carries no current and is dropped.

import argparse
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Nets, model and parameters of a device line, or None for any other line."""
    words = line.split()
    if not words or not words[0][0] in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1] not in MOS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"a transistor needs four nets: {line}")
    drain, gate, source, bulk, model = positional
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a transistor without {key}: {line}")
    return {"name": words[0], "nets": (drain, gate, source, bulk), "model": model, "parameters": parameters}


def merged(devices):
    """One device line for parallel fingers."""
    first = devices[0]
    drain, gate, source, bulk = first["nets"]
    width = sum(number(device["parameters"]["w"]) for device in devices)
    fingers = sum(int(number(device["parameters"].get("ng", "1"))) for device in devices)
    junction = {drain: [0.0, 0.0], source: [0.0, 0.0]}
    for device in devices:
        own_drain, _, own_source, _ = device["nets"]
        values = device["parameters"]
        for net, area, perimeter in ((own_drain, "ad", "pd"), (own_source, "as", "ps")):
            junction[net][0] += number(values.get(area, "0"))
            junction[net][1] += number(values.get(perimeter, "0"))
    # Drain and source on one net: the whole junction sits on it, once.
    if drain == source:
        junction[drain] = [junction[drain][0] / 2, junction[drain][1] / 2]
    extra = " ".join(f"{key}={value}" for key, value in first["parameters"].items()
                     if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
    return (f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} "
            f"w={width * 1e6:.6g}u l={first['parameters']['l']} ng={fingers} "
            f"ad={junction[drain][0] * 1e12:.6g}p as={junction[source][0] * 1e12:.6g}p "
            f"pd={junction[drain][1] * 1e6:.6g}u ps={junction[source][1] * 1e6:.6g}u {extra}").rstrip()


def merge(text):
    """The netlist with parallel fingers merged; returns it, the transistor counts before and after, and the
    shorted dummies dropped."""
    output, groups, order = [], {}, []
    before = dropped = 0
    for line in joined_lines(text):
        device = transistor(line)
        if device is None:
            if line.lower().startswith(".ends"):
                output += [merged(groups[key]) for key in order]
                groups, order = {}, []
            output.append(line)
            continue
        before += 1
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (device["model"], device["parameters"]["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if groups:
        raise NetlistError("devices after the last .ends")
    after = sum(1 for line in output if transistor(line))
    return "\n".join(output) + "\n", before, after, dropped


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    with open(arguments.source) as handle:
        text = handle.read()
    try:
        result, before, after, dropped = merge(text)
    except NetlistError as error:
        sys.exit(f"reduce_netlist: {error}")
    if before == 0:
        sys.exit(f"reduce_netlist: {arguments.source} has no transistor")
    with open(arguments.target, "w") as handle:
        handle.write(result)
    print(f"reduce_netlist: {before} extracted transistors, {dropped} shorted dummies dropped, "
          f"{after} devices written to {arguments.target}")


if __name__ == "__main__":
    main()
