#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mim_share.py     Real parasitics between MIM plate nets
# ----------------------------------------------------------------------------

# Magic's sky130A.tech puts capm on a plane ordered after every metal, so it
# does not shield metal3 from metal4. The extraction therefore reports the
# metal4-over-metal3 capacitance inside every MIM unit as a parasitic, on top
# of the MIM device that already holds it. That double count is taken off
# here by the rule below, fitted to lone 10.66 um units with and without capm
# (flow/mim_unit.sh), and what remains between two plate nets is the real
# wiring and sidewall capacitance, given as a share of the kit model's value.

import argparse
import sys

from merge_fingers import NetlistError, number

MIM = "sky130_fd_pr__cap_mim_m3_1"
LIMIT = 1.0             # % of the devices' model value

# Kit model at tt, in um, fF/um2 and fF/um:
#   libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice
#       wc = w + m3_dw + tol_m3, carea = camimc*wc*lc, cperim = cpmimc*2*(wc+lc)
#   libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice    m3_dw = -0.025u
#   libs.tech/ngspice/r+c/res_typical__cap_typical.spice      tol_m3 = 0
#   libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice camimc, cpmimc
CAMIMC = 2.00
CPMIMC = 0.19
M3_DW  = -0.025

# Double count, for kit cells with full contact coverage (ccov 100)
AREA_AF = 84.03         # aF/um2 of top plate
EDGE_AF = 33.88         # aF/um of top plate edge
INSET   = 0.39          # top plate metal4 inside the capm, both sides together

def model_value(w, l):
    """Kit model capacitance of one unit at tt, in fF."""
    wc, lc = w + M3_DW, l + M3_DW
    return CAMIMC * wc * lc + CPMIMC * 2 * (wc + lc)


def double_count(w, l):
    """Metal4-over-metal3 capacitance the extraction adds to one unit, in fF."""
    wt, lt = w - INSET, l - INSET
    return (AREA_AF * wt * lt + EDGE_AF * 2 * (wt + lt)) / 1000


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_line(fields, units, couplings):
    if fields[0].startswith("+"):
        raise NetlistError("continuation lines are not read")

    if fields[0][0] in "cC":
        if len(fields) != 4:
            raise NetlistError(f"capacitor with {len(fields) - 1} fields, 3 expected")
        _, first, second, value = fields
        if first != second:
            pair = frozenset((first, second))
            couplings[pair] = couplings.get(pair, 0.0) + number(value) * 1e15
        return

    if fields[0][0] not in "xX" or not any("cap_mim" in field for field in fields):
        return
    if len(fields) < 4 or fields[3] != MIM:
        raise NetlistError("no rule for this MIM line")
    params = {}
    for field in fields[4:]:
        name, equals, value = field.partition("=")
        if not equals or name.lower() not in ("w", "l"):
            raise NetlistError(f"unexpected parameter {field!r}")
        params[name.lower()] = number(value)
    if set(params) != {"w", "l"}:
        raise NetlistError("w or l missing")
    units.setdefault((fields[1], fields[2]), []).append((params["w"], params["l"]))


def read_netlist(lines, mim_needed=True):
    """MIM units as {(top, bottom): [(w, l), ...]} and couplings as {frozenset: fF}."""
    units = {}
    couplings = {}
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            read_line(fields, units, couplings)
        except NetlistError as error:
            raise NetlistError(f"line {index}: {error}") from None

    if mim_needed and not units:
        raise NetlistError(f"no {MIM} in the netlist")
    return units, couplings


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

def shares(units, couplings):
    """One row for each plate pair, values in fF and the real share in %."""
    # Units wired either way round between the same two nets share one
    # coupling, so they are summed under the first way found.
    pairs = {}
    for (top, bottom), sizes in units.items():
        if top != bottom:
            pairs.setdefault(frozenset((top, bottom)), (top, bottom, []))[2].extend(sizes)

    rows = []
    for pair, (top, bottom, sizes) in pairs.items():
        model = sum(model_value(w, l) for w, l in sizes)
        double = sum(double_count(w, l) for w, l in sizes)
        extracted = couplings.get(pair, 0.0)
        real = extracted - double
        rows.append({"top": top, "bottom": bottom, "units": len(sizes), "model": model,
                     "extracted": extracted, "double": double, "real": real,
                     "share": 100 * real / model})
    return rows


def failures(rows):
    """Reasons the check fails, empty when it passes."""
    found = []
    if not rows:
        found.append("every MIM unit has both plates on one net")
    for row in rows:
        name = f"{row['top']}/{row['bottom']}"
        if row["share"] >= LIMIT:
            found.append(f"{name}: real share {row['share']:.3f} % is not under {LIMIT:g} %")
        # The rule only holds while the tool still adds the double count.
        if row["real"] < -0.01 * row["double"]:
            found.append(f"{name}: extracted {row['extracted']:.2f} fF falls short of the "
                         f"double count {row['double']:.2f} fF")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="flat extraction, as signoff writes it")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            units, couplings = read_netlist(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"mim_share: {error}", file=sys.stderr)
        return 1

    rows = shares(units, couplings)
    print(f"mim_share: {args.netlist}, model values at tt, fF")
    print(f"{'top':10s} {'bottom':10s} {'units':>5s} {'model':>9s} {'extracted':>9s} "
          f"{'double':>8s} {'real':>7s} {'real %':>7s}")
    for row in rows:
        print(f"{row['top']:10s} {row['bottom']:10s} {row['units']:5d} {row['model']:9.2f} "
              f"{row['extracted']:9.2f} {row['double']:8.2f} {row['real']:7.2f} {row['share']:7.3f}")

    shorted = {}
    for (top, bottom), sizes in units.items():
        if top == bottom:
            shorted[top] = shorted.get(top, 0) + len(sizes)
    if shorted:
        listed = ", ".join(f"{count} on {net}" for net, count in shorted.items())
        print(f"mim_share: units with both plates on one net, not checked: {listed}")

    found = failures(rows)
    if rows:
        worst = max(rows, key=lambda row: row["share"])
        print(f"mim_share: worst real share {worst['share']:.3f} % ({worst['top']}/{worst['bottom']}), "
              f"limit {LIMIT:g} %")
    for reason in found:
        print(f"mim_share: FAIL {reason}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
