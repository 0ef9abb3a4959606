#!/usr/bin/env python3
"""Merge the parallel transistors of a flat extracted netlist into one instance each."""

# Magic lists every finger of a device, and every one of the 16 fingers of a bank line, as a transistor of its
# own, which made the DCO decks about ten times slower than the schematic. Fingers with the same model, gate,
# body, W and L between the same two nets become one instance with m = mult = N, as the schematic writes them,
# so the kit scales each finger's mismatch as it does there. The junction areas and perimeters are summed over
# the fingers, each turned so that its drain is on the same net, and divided by N, because ngspice multiplies
# them by m. Every other line is kept as it is.

import argparse
import sys

SIZE_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    tokens = line.split()
    if len(tokens) < 8 or not tokens[5].startswith("sky130_fd_pr__") or "fet" not in tokens[5]:
        raise NetlistError(f"not a kit transistor with its sizes: {line}")
    parameters = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"unparsed parameter '{token}': {line}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"already multiplied: {line}")
    missing = [key for key in ("w", "l") + SIZE_KEYS if key not in parameters]
    if missing:
        raise NetlistError(f"missing {', '.join(missing)}: {line}")
    for key in ("w", "l") + SIZE_KEYS:
        try:
            float(parameters[key])
        except ValueError:
            raise NetlistError(f"{key} is not a number: {line}") from None
    drain, gate, source, body = tokens[1:5]
    return {"drain": drain, "gate": gate, "source": source, "body": body, "model": tokens[5],
            "parameters": parameters}


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    for line in lines:
        if line[:1] in ("X", "x"):
            device = parse_transistor(line)
            ends = tuple(sorted((device["drain"], device["source"])))
            sizes = {key: float(device["parameters"][key]) for key in SIZE_KEYS}
            if (device["drain"], device["source"]) != ends:
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
            key = (device["model"], device["gate"], device["body"], device["parameters"]["w"],
                   device["parameters"]["l"], ends)
            if key not in groups:
                groups[key] = []
                order.append(("device", key))
            groups[key].append(sizes)
        else:
            order.append(("line", line))
    if not groups:
        raise NetlistError("no transistor in the netlist")

    output = []
    index = 0
    for kind, item in order:
        if kind == "line":
            output.append(item)
            continue
        model, gate, body, width, length, (drain, source) = item
        fingers = groups[item]
        count = len(fingers)
        mean = {key: sum(finger[key] for finger in fingers) / count for key in SIZE_KEYS}
        sizes = " ".join(f"{key}={mean[key]:.8g}" for key in SIZE_KEYS)
        output.append(f"XM{index} {drain} {gate} {source} {body} {model} w={width} l={length} {sizes} "
                      f"m={count} mult={count}")
        index += 1
    return "\n".join(output) + "\n", sum(len(fingers) for fingers in groups.values()), index


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist from the extraction")
    parser.add_argument("output", help="merged netlist")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as stream:
            text, fingers, devices = merge(stream.read())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as stream:
        stream.write(text)
    print(f"{arguments.output}: {fingers} transistors merged into {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
