"""Merge the extracted fingers of each transistor into one device."""

import argparse
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JUNCTION = ("ad", "as", "pd", "ps")

# Junctions are left to the kit's model, which computes them from the finger count as the
# PCell draws them. Magic writes a net's whole diffusion on one finger and zero on the others,
# and the model reads a zero as a request for its default, so the fingers' own figures count
# the junctions about twice. Summed into one device they read about 10% under the schematic's
# capacitance on the varactor, because the model then treats them as one finger's figures.


class NetlistError(Exception):
    """An extracted netlist that can't be merged."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    """The name=value pairs of a device line."""
    pairs = {}
    for field in text.split():
        if "=" not in field:
            raise NetlistError(f"not a parameter: {field}")
        name, raw = field.split("=", 1)
        pairs[name.lower()] = raw
    return pairs


def merge(lines):
    """Lines of one flat subcircuit, with parallel fingers merged into one device each."""
    groups = {}
    order = []
    others = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        fields = parameters(rest)
        for key in ("w", "l"):
            if key not in fields:
                raise NetlistError(f"{name}: no {key}")
        # a finger's source and drain may be swapped, so the pair is unordered
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), gate, bulk, ends, fields["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fields": fields,
                           "count": 0, "width": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += int(float(fields.get("ng", "1")))
        group["width"] += value(fields["w"])

    merged = []
    for key in order:
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        fields = {name: text for name, text in group["fields"].items() if name not in JUNCTION}
        fields["w"] = f"{group['width']:.6g}"
        fields["ng"] = str(group["count"])
        text = " ".join(f"{name}={fields[name]}" for name in fields)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {text}")
    return others, merged


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/merge_fingers.py")
    parser.add_argument("source", help="flat extracted netlist")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    if any(line.startswith("+") for line in lines):
        print(f"merge_fingers: error: {args.source}: continuation lines are not read", file=sys.stderr)
        return 1
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        print(f"merge_fingers: error: {args.source}: needs exactly one subcircuit", file=sys.stderr)
        return 1

    body = lines[starts[0] + 1:ends[0]]
    try:
        others, merged = merge(body)
    except NetlistError as error:
        print(f"merge_fingers: error: {args.source}: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in body if MOS.match(line))
    if not merged:
        print(f"merge_fingers: error: {args.source}: no transistor", file=sys.stderr)
        return 1

    header = [f"* {args.target}: written by layout/merge_fingers.py from {args.source}"]
    output = header + lines[:starts[0] + 1] + merged + others + lines[ends[0]:]
    with open(args.target, "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"merge_fingers: {args.source}: {devices} fingers into {len(merged)} devices, {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
