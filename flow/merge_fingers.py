#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py     Extraction reduced for simulation speed
# ----------------------------------------------------------------------------

# Magic writes every finger as a transistor of its own, which tripled the
# first integrator's transistor count and slowed the whole-circuit benches
# more than twofold. Fingers with the same nets, model, width and length
# become one transistor with m and mult both equal to their count. m scales
# the current, and mult scales the kit's mismatch by 1/sqrt(l*w*mult), so the
# merged device draws the spread of its fingers together. Junction areas and
# perimeters are averaged over the fingers, so m times them is the drawn
# total. Drain and source are ordered by name first, since alternate fingers
# swap them.
#
# Couplings between two signal nets under 1 fF are replaced by a capacitor
# of the same value from each net to ground, so every net keeps its total.
# Capacitors to the supply or to ground stay where they are.
#
# A device with every terminal on one net (the layout's row-end dummies,
# dummy MIM units and resistor stubs tied to vss) carries no current and
# holds no charge that another net sees, so it is left out. The simulator
# would otherwise evaluate each of them at every Newton iteration.

import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

JUNCTIONS = ("ad", "as", "pd", "ps")
GROUND = "vss"
SUPPLY = "vdd"
MIN_COUPLING = "1f"


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", text.lower())
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


# ----------------------------------------------------------------------------
# Devices shorted on one net
# ----------------------------------------------------------------------------

def terminals(fields):
    """Nets of a device line, or None for other lines: the fields that are not
    parameters, less the subcircuit or model name of an X or M line and less
    the value of a C or R line."""
    if not fields or fields[0][0] not in "xXmMcCrR":
        return None
    names = [field for field in fields[1:] if "=" not in field]
    if fields[0][0] in "xXmM":
        if len(names) < 2:
            raise NetlistError(f"{fields[0]}: no nets and subcircuit")
        return names[:-1]
    if len(names) < 3:
        raise NetlistError(f"{fields[0]}: no nets and value")
    return names[:2]


def drop_shorted(lines):
    """The netlist's lines without devices whose terminals are all on one net,
    and the names of those left out."""
    kept = []
    dropped = []
    for line in lines:
        fields = line.split()
        nets = None if line.lstrip().startswith(("*", ".", "+")) else terminals(fields)
        if nets and len(set(nets)) == 1:
            dropped.append(fields[0])
            continue
        kept.append(line)
    return kept, dropped


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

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
    if "m" in params or "mult" in params:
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
        merged.append(
            f"XM{index} {' '.join(nets)} {model} w={first['w']} l={first['l']} {averages} m={count} mult={count}\n"
        )
    return kept[:place] + merged + kept[place:], sum(len(f) for f in groups.values()), len(groups)


# ----------------------------------------------------------------------------
# Couplings
# ----------------------------------------------------------------------------

def capacitor(fields):
    """Name, nets and value of a capacitor line, or None for other lines."""
    if not fields or fields[0][0] not in "cC":
        return None
    if len(fields) != 4:
        raise NetlistError(f"{fields[0]}: capacitor with {len(fields) - 1} fields, 3 expected")
    return fields[0], fields[1], fields[2], number(fields[3])


def ground_couplings(lines, minimum=number(MIN_COUPLING), ground=GROUND, supply=SUPPLY):
    """The netlist's lines with couplings under minimum moved to ground at both nets.

    Returns the lines, the number of couplings moved and the number kept.
    Each net's capacitors to ground, old and new, are written as one.
    """
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise NetlistError(f"{len(headers)} subcircuits, one flat extraction expected")
    if ground not in headers[0][2:]:
        raise NetlistError(f"no ground net {ground} among the ports of {headers[0][1]}")

    rails = {ground, supply}
    names = set()
    to_ground = {}
    kept = []
    place = None
    moved = couplings = 0
    for line in lines:
        found = capacitor(line.split())
        if found is None:
            kept.append(line)
            continue
        name, first, second, value = found
        names.add(name.lower())
        if ground in (first, second) and first != second:
            net = second if first == ground else first
        elif first == second or first in rails or second in rails:
            kept.append(line)
            continue
        elif value >= minimum:
            couplings += 1
            kept.append(line)
            continue
        else:
            moved += 1
            to_ground[first] = to_ground.get(first, 0.0) + value
            net = second
        if place is None:
            place = len(kept)
        to_ground[net] = to_ground.get(net, 0.0) + value

    if place is None:
        return kept, 0, couplings
    grounded = []
    for index, (net, value) in enumerate(to_ground.items()):
        name = f"Cg{index}"
        if name.lower() in names:
            raise NetlistError(f"{name} is taken, so the ground capacitors cannot be named")
        grounded.append(f"{name} {net} {ground} {value:.9g}\n")
    return kept[:place] + grounded + kept[place:], moved, couplings


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--min-coupling", default=MIN_COUPLING,
                        help=f"couplings under this move to {GROUND} (default {MIN_COUPLING}, 0 keeps all)")
    args = parser.parse_args()
    try:
        minimum = number(args.min_coupling)
        with open(args.netlist) as handle:
            lines, dropped = drop_shorted(handle.readlines())
        lines, fingers, devices = merge(lines)
        lines, moved, couplings = ground_couplings(lines, minimum)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with devices shorted on one net left out, parallel fingers "
                     f"merged and couplings under {args.min_coupling} moved to {GROUND} "
                     f"by flow/merge_fingers.py\n")
        handle.writelines(lines)
    print(f"merge_fingers: {len(dropped)} devices shorted on one net left out")
    print(f"merge_fingers: {fingers} fingers as {devices} transistors")
    print(f"merge_fingers: {moved} couplings under {args.min_coupling} moved to {GROUND}, {couplings} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
