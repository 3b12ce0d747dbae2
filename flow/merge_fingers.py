#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py     Parallel transistor fingers of an extraction merged
# ----------------------------------------------------------------------------

# Magic writes every finger as a transistor of its own, which tripled the
# first integrator's transistor count and slowed the whole-circuit benches
# more than twofold. Fingers with the same nets, model, width and length
# become one transistor with m equal to their count. Junction areas and
# perimeters are averaged over the fingers, so m times them is the drawn
# total. The kit scales a transistor's mismatch by 1/sqrt(m), so the merged
# device draws the same spread as its fingers did. Drain and source are
# ordered by name first, since alternate fingers swap them.

import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def transistor(fields):
    """Nets, model and parameters of a kit transistor line, or None for other lines."""
    if len(fields) < 6 or not fields[0][0] in "xX" or "fet" not in fields[5]:
        return None
    params = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"{fields[0]}: unparsed parameter {field!r}")
        params[name.lower()] = value
    missing = [name for name in ("w", "l") + JUNCTIONS if name not in params]
    if missing:
        raise NetlistError(f"{fields[0]}: no {', '.join(missing)}")
    if "m" in params:
        raise NetlistError(f"{fields[0]}: already multiplied")
    drain, gate, source, body = fields[1:5]
    if drain > source:
        drain, source = source, drain
        params["ad"], params["as"] = params["as"], params["ad"]
        params["pd"], params["ps"] = params["ps"], params["pd"]
    return (drain, gate, source, body), fields[5], params


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one transistor."""
    groups = {}
    kept = []
    place = None
    for line in lines:
        fields = line.split()
        found = transistor(fields)
        if found is None:
            kept.append(line)
            continue
        if place is None:
            place = len(kept)
        nets, model, params = found
        key = (nets, model, number(params["w"]), number(params["l"]))
        groups.setdefault(key, []).append(params)
    if place is None:
        raise NetlistError("no transistor in the netlist")

    merged = []
    for index, ((nets, model, _, _), fingers) in enumerate(groups.items()):
        count = len(fingers)
        first = fingers[0]
        averages = " ".join(
            f"{name}={sum(number(finger[name]) for finger in fingers) / count:.6g}" for name in JUNCTIONS
        )
        merged.append(f"XM{index} {' '.join(nets)} {model} w={first['w']} l={first['l']} {averages} m={count}\n")
    return kept[:place] + merged + kept[place:], sum(len(f) for f in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines, fingers, devices = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by flow/merge_fingers.py\n")
        handle.writelines(lines)
    print(f"merge_fingers: {fingers} fingers as {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
