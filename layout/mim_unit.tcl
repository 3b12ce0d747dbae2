# ----------------------------------------------------------------------------
# mim_unit.tcl     Lone C1 MIM unit, with and without capm
# ----------------------------------------------------------------------------

# Writes mim/flat.gds and metal/flat.gds under $MIM_UNIT_DIR. Both hold the
# same metal3 and metal4, and only the first holds capm and its contact.

units internal
snap internal

set dir $env(MIM_UNIT_DIR)
set size 10.66

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc mark {x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
}

# Bounding box of one layer in the edit cell, in internal units
# An empty selection or an unknown layer gives no error and a box one or two
# units wide, so anything under 0.2 um a side is taken as not found.
proc extent {layer} {
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set found [select bbox]
    select clear
    lassign $found x0 y0 x1 y1
    if {[llength $found] != 4 || $x1 - $x0 < [u 0.2] || $y1 - $y0 < [u 0.2]} {
        error "no $layer in the unit"
    }
    return $found
}

# ============================================================================
# Unit as the array places it
# ============================================================================
# Same generator call as int1_array::mim, face s, capm centred on the origin.
# The kit cell holds its capm 0.73 um off its own origin.

load lone
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_tmp w $size l $size
set def [instance list celldef unit_tmp]
select cell unit_tmp
delete
box 0 0 0 0
getcell $def 90 child 0 0 parent 0 [u -0.73]
select clear

select top cell
expand
flatten flat
load flat

# ----------------------------------------------------------------------------
# Bottom-plate contact strip
# ----------------------------------------------------------------------------
# The strip's metal4 is on the bottom plate and couples to the top plate's
# edge. That is real sidewall capacitance, not part of the double count, so
# the strip is taken out and its metal3 filled back, as the rule was fitted.

lassign [extent mimcap] capm_x0 capm_y0 capm_x1 capm_y1
lassign [extent via3] via_x0 via_y0 via_x1 via_y1
if {$via_y1 >= $capm_y0} {
    error "the contact strip is not south of the capm"
}
box values -1000000 -1000000 1000000 $capm_y0
erase via3
erase m4
box values $via_x0 $via_y0 $via_x1 $via_y1
paint m3

# ----------------------------------------------------------------------------
# Plate labels
# ----------------------------------------------------------------------------

set half [expr {$size / 2.0}]
mark -2.0 [expr {-$half - 0.2}] 2.0 [expr {-$half - 0.1}]
label bot c m3
port make
mark -0.1 -0.1 0.1 0.1
label top c m4
port make

gds write $dir/mim/flat

# ============================================================================
# Same metals without capm
# ============================================================================
# Erasing the capm contact also clears the metal4 it sits in, so that metal4
# is painted back over the contact's extent.

lassign [extent mimcc] contact_x0 contact_y0 contact_x1 contact_y1
box values -1000000 -1000000 1000000 1000000
erase mimcc
erase mimcap
box values $contact_x0 $contact_y0 $contact_x1 $contact_y1
paint m4

gds write $dir/metal/flat
puts "MIM UNIT DRAWN"
quit -noprompt
