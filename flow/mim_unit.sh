#!/bin/sh
# ----------------------------------------------------------------------------
# mim_unit.sh     MIM double count of the extraction, on one unit
# ----------------------------------------------------------------------------

# The lone unit is extracted with capm and again as the same metals without
# it. While the tech file gives capm no shield, both show the same plate to
# plate capacitance, and it matches the rule in flow/mim_share.py. When a kit
# update removes the double count this fails, and the pending row must go.

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:-$root/build/mim_unit}
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
size=10.66

fail() {
    echo "mim_unit: $*" >&2
    exit 1
}

command -v magic > /dev/null || fail "magic is not installed"
test -r "$magicrc" || fail "no $magicrc"
mkdir -p "$dir" || fail "cannot make $dir"
dir=$(cd "$dir" && pwd)

# Drawing
# Magic exits 0 after a Tcl error, so old results go first and the log is read.
rm -rf "$dir/mim" "$dir/metal"
mkdir -p "$dir/mim" "$dir/metal"
MIM_UNIT_DIR=$dir magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/mim_unit.tcl" \
    > "$dir/draw.log" 2>&1
grep -q "^MIM UNIT DRAWN" "$dir/draw.log" || fail "drawing failed, see $dir/draw.log"

# Extraction, with signoff's settings
for variant in mim metal; do
    test -s "$dir/$variant/flat.gds" || fail "no $dir/$variant/flat.gds"
    cat > "$dir/$variant/extract.tcl" <<EOF
crashbackups stop
if {[catch {
drc off
gds read "$dir/$variant/flat.gds"
if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }
load "flat"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
} problem]} { puts "Error: \$problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
EOF
    (cd "$dir/$variant" && magic -dnull -noconsole -rcfile "$magicrc" extract.tcl > extract.log 2>&1)
    grep -q "^SCRIPT FINISHED" "$dir/$variant/extract.log" ||
        fail "extraction of $variant failed, see $dir/$variant/extract.log"
    test -s "$dir/$variant/flat.spice" || fail "no $dir/$variant/flat.spice"
done

# Comparison
python3 - "$root/flow" "$dir" "$size" <<'EOF'
import sys

sys.path.insert(0, sys.argv[1])
from mim_share import NetlistError, double_count, model_value, read_netlist  # noqa: E402

folder, size = sys.argv[2], float(sys.argv[3])
TOLERANCE = 1.0     # %

values = {}
try:
    for variant in ("mim", "metal"):
        with open(f"{folder}/{variant}/flat.spice") as handle:
            lines = handle.readlines()
        units, couplings = read_netlist(lines, mim_needed=False)
        if variant == "mim" and units != {("top", "bot"): [(size, size)]}:
            raise NetlistError(f"{variant}: one unit from top to bot expected, found {units}")
        if variant == "metal" and units:
            raise NetlistError(f"{variant}: the copy without capm still holds a MIM")
        if frozenset(("top", "bot")) not in couplings:
            raise NetlistError(f"{variant}: no capacitance between the plates")
        values[variant] = couplings[frozenset(("top", "bot"))]
except (OSError, NetlistError) as error:
    print(f"mim_unit: {error}", file=sys.stderr)
    sys.exit(1)

rule = double_count(size, size)
agree = 100 * (values["metal"] / values["mim"] - 1)
match = 100 * (values["mim"] / rule - 1)
print(f"mim_unit: {size} um unit, plate to plate in fF (kit model {model_value(size, size):.2f} fF at tt)")
print(f"  with capm      {values['mim']:9.4f}")
print(f"  without capm   {values['metal']:9.4f}   {agree:+7.3f} %")
print(f"  rule           {rule:9.4f}   {match:+7.3f} %")

found = []
if abs(agree) >= TOLERANCE:
    found.append(f"with and without capm differ by {agree:+.3f} %, so the double count has changed")
if abs(match) >= TOLERANCE:
    found.append(f"the unit is {match:+.3f} % off the rule")
for reason in found:
    print(f"mim_unit: FAIL {reason}", file=sys.stderr)
sys.exit(1 if found else 0)
EOF
