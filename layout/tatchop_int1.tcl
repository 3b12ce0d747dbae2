# ----------------------------------------------------------------------------
# tatchop_int1.tcl     First integrator drawn from the kit's generators
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing primitives
# ============================================================================
# Every block draws in microns on Magic's internal grid of 5 nm.

namespace eval int1 {}

proc int1::u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc int1::rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc int1::hline {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc int1::vline {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Cut of one via level, the metals below and above grown by their margins
proc int1::via {level x0 y0 x1 y1 {below 0} {above 0}} {
    foreach layer [list m$level m[expr {$level + 1}]] margin [list $below $above] {
        if {$margin > 0} {
            rect $layer [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
                [expr {$x1 + $margin}] [expr {$y1 + $margin}]
        }
    }
    rect via$level $x0 $y0 $x1 $y1
}

# Square via1 centred on a point
proc int1::via1 {x y {size 0.26} {margin 0.04}} {
    set half [expr {$size / 2.0}]
    via 1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] \
        $margin $margin
}

proc int1::pin {name face x0 y0 x1 y1 {layer m2}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name $face $layer
    port make
}

# ============================================================================
# Core: chopped paths and phase drivers
# ============================================================================

namespace eval int1_core {
    namespace path ::int1
    variable cells   [dict create]
    variable tracks  [dict create]
    variable spans   [dict create]
    variable extents [dict create]
    variable width   140.3
    variable height  0
}

# ----------------------------------------------------------------------------
# Devices and taps
# ----------------------------------------------------------------------------

# Kit transistor centred at (x, y), returning the x of its S/D columns
proc int1_core::mos {type w l nf x y gate} {
    variable cells
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set key [list $type $w $l $nf $gate]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 {*}$contacts]
        dict set cells $key $name
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [u $x] [u $y]

    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }

    # Gate pads joined into one strap
    if {$l > 0.2} {
        set half [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
        if {$gate eq "top"} {
            set edge [expr {$y + $w / 2.0}]
            rect m1 [expr {$x - $half}] [expr {$edge + 0.16}] \
                [expr {$x + $half}] [expr {$edge + 0.435}]
        } else {
            set edge [expr {$y - $w / 2.0}]
            rect m1 [expr {$x - $half}] [expr {$edge - 0.435}] \
                [expr {$x + $half}] [expr {$edge - 0.16}]
        }
    }
    return $columns
}

# Short the gate strap of a dummy to its first column
proc int1_core::tie_gate {x y w l nf gate} {
    set pitch  [expr {$l + 0.29}]
    set column [expr {$x - $nf / 2.0 * $pitch}]
    set strap  [expr {$x - (($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02)}]
    if {$gate eq "top"} {
        set edge [expr {$y + $w / 2.0}]
        rect m1 [expr {$column - 0.115}] [expr {$edge - 0.3}] \
            [expr {$strap + 0.1}] [expr {$edge + 0.435}]
    } else {
        set edge [expr {$y - $w / 2.0}]
        rect m1 [expr {$column - 0.115}] [expr {$edge - 0.435}] \
            [expr {$strap + 0.1}] [expr {$edge + 0.3}]
    }
}

# Vertical tap strip, psd or nsd, with its metal1 column
proc int1_core::tap {kind x y0 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect $diff [expr {$x - 0.205}] $y0                 [expr {$x + 0.205}] $y1
    rect li    [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    rect mcon  [expr {$x - 0.085}] [expr {$y0 + 0.2}]  [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect m1    [expr {$x - 0.13}]  [expr {$y0 + 0.14}] [expr {$x + 0.13}]  [expr {$y1 - 0.14}]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Tracks are listed from the top. A "-" leaves a track empty and "a/b" puts
# two nets on one track.
proc int1_core::channel {name bottom nets} {
    variable tracks
    set count [llength $nets]
    set top [expr {$bottom + 1.0 + ($count - 1) * 0.7}]
    set index 0
    foreach entry $nets {
        set y [expr {$top - 0.5 - $index * 0.7}]
        foreach net [split $entry /] {
            if {$net ne "-"} {
                dict set tracks $name $net $y
            }
        }
        incr index
    }
    return $top
}

# A suffix after a dot keeps one group's nets apart from the others
proc int1_core::track_y {chan net} {
    variable tracks
    return [dict get $tracks $chan [lindex [split $net .] 0]]
}

proc int1_core::reach {chan net x} {
    variable spans
    if {[dict exists $spans $chan $net]} {
        lassign [dict get $spans $chan $net] low high
        dict set spans $chan $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $chan $net [list $x $x]
    }
}

# Via1 on a track, with its metal1 landing
proc int1_core::land {x y} {
    vline m1 $x [expr {$y - 0.16}] [expr {$y + 0.16}] 0.26
    via1 $x $y 0.26 0
}

# Terminal at height y joined to its track
proc int1_core::stub {chan net x y} {
    set ytrack [track_y $chan $net]
    set end [expr {$y > $ytrack ? $y + 0.1 : $y - 0.1}]
    vline m1 $x $end $ytrack 0.26
    land $x $ytrack
    reach $chan $net $x
}

# Track in one channel joined to the same net's track in another
proc int1_core::feed {net x upper lower} {
    set y0 [track_y $upper $net]
    set y1 [track_y $lower $net]
    vline m1 $x $y0 $y1 0.26
    land $x $y0
    land $x $y1
    reach $upper $net $x
    reach $lower $net $x
}

proc int1_core::extend {chan net left right} {
    variable extents
    dict set extents $chan $net [list $left $right]
    reach $chan $net [expr {$left + 0.2}]
    reach $chan $net [expr {$right - 0.2}]
}

proc int1_core::tracks_draw {} {
    variable spans
    variable extents
    dict for {chan nets} $spans {
        dict for {net span} $nets {
            lassign $span low high
            set low  [expr {$low - 0.2}]
            set high [expr {$high + 0.2}]
            if {[dict exists $extents $chan $net]} {
                lassign [dict get $extents $chan $net] left right
                set low  [expr {min($low, $left)}]
                set high [expr {max($high, $right)}]
            }
            hline m2 $low $high [track_y $chan $net] 0.4
        }
    }
}

# ----------------------------------------------------------------------------
# Phase driver and choppers of one path
# ----------------------------------------------------------------------------

# The N row takes its S/D up into c3 and its gates down into cg. The P row
# takes its gates up into cg and its S/D down into cp.
proc int1_core::group {path gx ytop_n ybot_p chop} {
    set slot {}
    for {set k 0} {$k <= 27} {incr k} {
        lappend slot [expr {$gx + 0.7 + 1.4 * $k}]
    }
    set rows_n {
        1  nfet_01v8     4 ainp  ps    gp
        2  nfet_01v8     4 gp    pc    ainn
        3  nfet_01v8     4 ainn  ps    gn
        4  nfet_01v8     4 gn    pc    ainp
        5  nfet_01v8_lvt 4 sump  ps    dp
        6  nfet_01v8_lvt 4 dp    pc    sumn
        7  nfet_01v8_lvt 4 sumn  ps    dn
        8  nfet_01v8_lvt 4 dn    pc    sump
        11 pfet_01v8     2 sump  ps_b  dp
        12 pfet_01v8     2 dp    pc_b  sumn
        13 pfet_01v8     2 sumn  ps_b  dn
        14 pfet_01v8     2 dn    pc_b  sump
        17 nfet_01v8     1 vss   chop  chopn
        18 nfet_01v8     1 vss   chop  ns
        19 nfet_01v8     1 ns    pc    vss
        20 nfet_01v8     1 vss   chopn nc
        21 nfet_01v8     1 nc    ps    vss
        22 nfet_01v8     1 vss   ns    ps_b
        23 nfet_01v8     2 ps    ps_b  vss
        24 nfet_01v8     1 vss   nc    pc_b
        25 nfet_01v8     2 pc    pc_b  vss
    }
    set rows_p {
        17 1 2 vdd   chop  chopn
        18 1 4 vdd   chop  ns1
        19 1 4 ns1   pc    ns
        20 1 4 vdd   chopn nc1
        21 1 4 nc1   ps    nc
        22 1 2 vdd   ns    ps_b
        23 1 4 ps    ps_b  vdd
        24 1 2 vdd   nc    pc_b
        25 1 4 pc    pc_b  vdd
    }
    set global   {gp gn dp dn}
    set internal {chopn ns nc ps_b ps pc_b pc ns1 nc1}

    # N row devices
    foreach {k type w left gate right} $rows_n {
        set x [lindex $slot $k]
        set y [expr {$ytop_n - $w / 2.0}]
        set columns [mos $type $w 0.15 1 $x $y bottom]
        foreach column $columns net [list $left $right] {
            if {$net in $global} {set net $net$path}
            if {$net in $internal} {set net $net.$path}
            stub c3 $net $column $ytop_n
        }
        if {$gate eq "chop"} {set gate $chop}
        if {$gate in $internal} {set gate $gate.$path}
        stub cg $gate $x [expr {$ytop_n - $w - 0.3}]
    }

    # Island well for the output transmission gate pfets
    rect nwell [expr {[lindex $slot 10] - 0.65}] [expr {$ytop_n - 2.6}] \
        [expr {[lindex $slot 14] + 0.65}] [expr {$ytop_n + 0.6}]
    tap n [lindex $slot 10] [expr {$ytop_n - 2.0}] $ytop_n
    stub c3 vdd [lindex $slot 10] [expr {$ytop_n - 0.14}]

    # Substrate taps
    foreach k {0 16 26} {
        tap p [lindex $slot $k] [expr {$ytop_n - 2.0}] $ytop_n
        stub c3 vss [lindex $slot $k] [expr {$ytop_n - 0.14}]
    }

    # P row devices
    rect nwell [expr {[lindex $slot 16] - 0.6}] [expr {$ybot_p - 0.5}] \
        [expr {[lindex $slot 26] + 0.6}] [expr {$ybot_p + 4.6}]
    foreach {k nf w left gate right} $rows_p {
        set x [lindex $slot $k]
        set y [expr {$ybot_p + $w / 2.0}]
        set columns [mos pfet_01v8 $w 0.15 $nf $x $y top]
        foreach column $columns net [list $left $right] {
            if {$net in $internal} {set net $net.$path}
            stub cp $net $column $ybot_p
        }
        if {$gate eq "chop"} {set gate $chop}
        if {$gate in $internal} {set gate $gate.$path}
        stub cg $gate $x [expr {$ybot_p + $w + 0.3}]
    }
    foreach k {16 26} {
        tap n [lindex $slot $k] $ybot_p [expr {$ybot_p + 2.0}]
        stub cp vdd [lindex $slot $k] [expr {$ybot_p + 0.14}]
    }

    # Internal nets through both rows
    foreach {net position} {chopn 17.5 ns 18.5 nc 20.5 ps 21.5 ps_b 22.5 pc_b 24.5 pc 25.5} {
        set x [expr {$gx + 0.7 + 1.4 * $position}]
        feed $net.$path $x c3 cg
        feed $net.$path $x cg cp
    }
}

# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

proc int1_core::draw {} {
    variable width
    variable height
    variable spans

    # Vertical plan, bottom up
    set internal {chopn ns nc ps_b ps pc_b pc}
    set top_cp [channel cp 0.0 [list {*}$internal ns1/nc1 vdd]]
    set ybot_p [expr {$top_cp + 0.4}]
    set bot_cg [expr {$ybot_p + 4.0 + 0.435 + 0.4}]
    set top_cg [channel cg $bot_cg \
        [list chop_a - chop_b - chop_c {*}$internal]]
    set ytop_n [expr {$top_cg + 4.0 + 0.44 + 0.4}]
    set bot_c3 [expr {$ytop_n + 0.4}]
    set top_c3 [channel c3 $bot_c3 [list ncmfb - \
        gpA gnA gpB gnB gpC gnC dpA dnA dpB dnB dpC dnC \
        vdd ainp sump ainn sumn {*}$internal vss]]
    set y_load [expr {$top_c3 + 1.14 + 0.4}]
    set bot_c2 [expr {$y_load + 0.75 + 0.4}]
    set top_c2 [channel c2 $bot_c2 {srcA srcB srcC dpA dnA dpB dnB dpC dnC vss}]
    set y_pair [expr {$top_c2 + 0.4 + 4.0}]
    set bot_c1 [expr {$y_pair + 4.0 + 0.435 + 0.4}]
    set top_c1 [channel c1 $bot_c1 {vdd srcA srcB srcC gpA gnA gpB gnB gpC gnC}]
    set y_tail [expr {$top_c1 + 0.4 + 4.0}]
    set bot_c0 [expr {$y_tail + 4.0 + 0.435 + 0.4}]
    set height [channel c0 $bot_c0 {ibias}]

    # Wells of the pair row, mirrored about the middle gap
    set center [expr {$width / 2.0}]
    set wells {
        A left  9.0   1
        B left  31.85 0
        C left  51.75 0
        C right 71.65 0
        B right 91.55 0
        A right 111.45 1
    }
    foreach {path side x0 dummy} $wells {
        if {$dummy} {
            set offsets {0.6 2.6 7.65 15.18 19.25}
            set span 19.85
        } else {
            set offsets {0.6 {} 4.7 12.23 16.3}
            set span 16.9
        }
        set place {}
        foreach offset $offsets {
            if {$offset eq ""} {
                lappend place {}
            } elseif {$side eq "left"} {
                lappend place [expr {$x0 + $offset}]
            } else {
                lappend place [expr {$x0 + $span - $offset}]
            }
        }
        lassign $place tap_outer x_dummy x_p x_n tap_inner
        set src src$path

        # Pair halves and dummy
        rect nwell $x0 [expr {$y_pair - 4.5}] [expr {$x0 + $span}] [expr {$y_pair + 4.6}]
        foreach x [list $x_p $x_n] net [list dp$path dn$path] gate [list gp$path gn$path] {
            set columns [mos pfet_01v8_lvt 8 0.75 6 $x $y_pair top]
            set i 0
            foreach column $columns {
                if {$i % 2 == 0} {
                    stub c2 $src $column [expr {$y_pair - 4.0}]
                } else {
                    stub c2 $net $column [expr {$y_pair - 4.0}]
                }
                incr i
            }
            stub c1 $gate [expr {$x + 0.52}] [expr {$y_pair + 4.0 + 0.4}]
        }
        if {$dummy} {
            foreach column [mos pfet_01v8_lvt 8 0.75 2 $x_dummy $y_pair top] {
                stub c2 $src $column [expr {$y_pair - 4.0}]
            }
            tie_gate $x_dummy $y_pair 8 0.75 2 top
        }
        foreach x [list $tap_outer $tap_inner] {
            tap n $x [expr {$y_pair - 4.0}] [expr {$y_pair + 4.0}]
            stub c2 $src $x [expr {$y_pair - 3.86}]
        }

        # Tail half above the pair
        set x_tail [expr {($x_p + $x_n) / 2.0}]
        set i 0
        foreach column [mos pfet_01v8 8 1 10 $x_tail $y_tail top] {
            if {$i % 2 == 0} {
                stub c1 vdd $column [expr {$y_tail - 4.0}]
            } else {
                stub c1 $src $column [expr {$y_tail - 4.0}]
            }
            incr i
        }
        stub c0 ibias [expr {$x_tail + 0.645}] [expr {$y_tail + 4.0 + 0.4}]

        # Load halves below the pair
        foreach x [list $x_p $x_n] net [list dp$path dn$path] {
            set columns [mos nfet_01v8 1.5 2 1 $x $y_load bottom]
            stub c2 vss [lindex $columns 0] [expr {$y_load + 0.75}]
            stub c2 $net [lindex $columns 1] [expr {$y_load + 0.75}]
            stub c3 ncmfb $x [expr {$y_load - 0.75 - 0.3}]
        }
        set x_ptap [expr {($x_p + $x_n) / 2.0}]
        tap p $x_ptap [expr {$y_load - 0.75}] [expr {$y_load + 0.75}]
        stub c2 vss $x_ptap [expr {$y_load + 0.61}]
        if {$dummy} {
            set columns [mos nfet_01v8 1.5 2 1 $x_dummy $y_load bottom]
            foreach column $columns {
                stub c2 vss $column [expr {$y_load + 0.75}]
            }
            tie_gate $x_dummy $y_load 1.5 2 1 bottom
        }
    }

    # Tail row ends: dummies and well taps
    rect nwell 8.8 [expr {$y_tail - 4.5}] [expr {$width - 8.8}] [expr {$y_tail + 4.6}]
    foreach x [list 11.685 [expr {$width - 11.685}]] {
        foreach column [mos pfet_01v8 8 1 2 $x $y_tail top] {
            stub c1 vdd $column [expr {$y_tail - 4.0}]
        }
        tie_gate $x $y_tail 8 1 2 top
    }
    foreach x {9.445 30.365 50.27} {
        foreach position [list $x [expr {$width - $x}]] {
            tap n $position [expr {$y_tail - 4.0}] [expr {$y_tail + 4.0}]
            stub c1 vdd $position [expr {$y_tail - 3.86}]
        }
    }
    tap n $center [expr {$y_tail - 4.0}] [expr {$y_tail + 4.0}]
    stub c1 vdd $center [expr {$y_tail - 3.86}]

    # Feeds in the gaps between wells
    set gaps {6.0 28.85 48.75 68.65 88.55 108.45 131.3}
    set feeds {
        0 {srcA c1 c2  gpA c1 c3  gnA c1 c3}
        1 {srcB c1 c2  dpA c2 c3  dnA c2 c3}
        2 {srcC c1 c2  gpB c1 c3  gnB c1 c3}
        3 {dpB c2 c3  dnB c2 c3}
        4 {srcC c1 c2  gpC c1 c3  gnC c1 c3}
        5 {srcB c1 c2  dpC c2 c3  dnC c2 c3}
        6 {srcA c1 c2}
    }
    foreach {gap list} $feeds {
        set x [expr {[lindex $gaps $gap] + 0.9}]
        foreach {net upper lower} $list {
            feed $net $x $upper $lower
            set x [expr {$x + 0.6}]
        }
    }

    # Choppers and phase drivers
    group A 6.5  $ytop_n $ybot_p chop_a
    group B 49.0 $ytop_n $ybot_p chop_b
    group C 91.5 $ytop_n $ybot_p chop_c

    # Supply rails on both edges
    set rails [list vss 0.3 2.3 vdd 2.8 4.8 \
        vdd [expr {$width - 4.8}] [expr {$width - 2.8}] \
        vss [expr {$width - 2.3}] [expr {$width - 0.3}]]
    foreach {net x0 x1} $rails {
        rect m1 $x0 0.0 $x1 $height
    }
    foreach {chan net} {c1 vdd c2 vss c3 vdd c3 vss cp vdd} {
        if {$net eq "vdd"} {
            extend $chan $net 2.8 [expr {$width - 2.8}]
        } else {
            extend $chan $net 0.3 [expr {$width - 0.3}]
        }
        set y [track_y $chan $net]
        foreach {rail x0 x1} $rails {
            if {$rail eq $net} {
                via 1 [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x1 - 0.2}] [expr {$y + 0.13}]
            }
        }
    }

    # Signal pins reach the edge
    set west_pins {c3 ainp c3 ainn cg chop_a cg chop_b cg chop_c}
    set east_pins {c3 sump c3 sumn c3 ncmfb c0 ibias}
    foreach {chan net} $west_pins {
        extend $chan $net 0.0 [expr {[lindex [dict get $spans $chan $net] 1] + 0.2}]
    }
    foreach {chan net} $east_pins {
        extend $chan $net [expr {[lindex [dict get $spans $chan $net] 0] - 0.2}] $width
    }
    tracks_draw

    foreach {chan net} $west_pins {
        set y [track_y $chan $net]
        pin $net c 0.0 [expr {$y - 0.5}] 1.2 [expr {$y + 0.5}]
    }
    foreach {chan net} $east_pins {
        set y [track_y $chan $net]
        pin $net c [expr {$width - 1.2}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }

    # Supply pins beside the tail row, where no track runs
    set low_pin  [expr {$y_tail - 3.5}]
    set high_pin [expr {$y_tail + 0.5}]
    pin vss c 0.0 $low_pin 2.3 [expr {$low_pin + 3.0}]
    via 1 0.5 [expr {$low_pin + 0.2}] 2.1 [expr {$low_pin + 2.8}]
    pin vdd c 0.0 $high_pin 4.8 [expr {$high_pin + 3.0}]
    via 1 3.0 [expr {$high_pin + 0.2}] 4.6 [expr {$high_pin + 2.8}]
    pin vss c [expr {$width - 2.3}] $low_pin $width [expr {$low_pin + 3.0}]
    via 1 [expr {$width - 2.1}] [expr {$low_pin + 0.2}] \
        [expr {$width - 0.5}] [expr {$low_pin + 2.8}]
    pin vdd c [expr {$width - 4.8}] $high_pin $width [expr {$high_pin + 3.0}]
    via 1 [expr {$width - 4.6}] [expr {$high_pin + 0.2}] \
        [expr {$width - 3.0}] [expr {$high_pin + 2.8}]
}

# ============================================================================
# Array: R1, C1 with its bank, reset
# ============================================================================

namespace eval int1_array {
    namespace path ::int1

    # Floorplan (um). Rows are 3.4 um apart so that each row track keeps the
    # 1.34 um that Magic asks between a capm and unrelated metal3.
    variable xa      51.5
    variable y0      19.0
    variable px      13.5
    variable py      14.06
    variable north   134.2

    # South band buses, top to bottom
    variable buses   {vgp vgn b3p b3n b2p b2n b1p b1n b0p b0n}
    variable turn    48.0

    # West region lines
    variable riser   {2.5 3.5}
    variable spine   {vgp {44.4 45.4} vgn {46.0 47.0}}
    variable lines   {vss 93.0 vdd 94.2 vgp 95.4 vgn 96.6 vdd_north 130.95
                      run 132.1 run_b 133.25}

    # Column contents, west to east (C is C1, M holds b1, b0 and a dummy)
    variable columns {C C B3 C C C M B2 C C B3 C C}
    variable mixed   {0 dp 1 b0n 2 b1p 3 b1n 4 b1p 5 b1n 6 b0p 7 dn}

    variable defs
    array set defs {}
}

proc int1_array::bus_y {net} {
    variable buses
    variable y0
    return [expr {$y0 - 3.2 - 1.2 * [lsearch $buses $net]}]
}

proc int1_array::spine_x {net} {
    variable spine
    lassign [dict get $spine $net] x0 x1
    return [expr {($x0 + $x1) / 2.0}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# One cell per generator call, placed again by origin
proc int1_array::cell_def {key gen args} {
    variable defs
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gen int1_array_tmp {*}$args
        set defs($key) [instance list celldef int1_array_tmp]
        select cell int1_array_tmp
        delete
    }
    return $defs($key)
}

proc int1_array::place {def orient x y} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [u $x] [u $y]
    select clear
}

# MIM unit placed by its capm centre, face naming the side of its bottom-plate
# tab. The kit cell holds its capm 0.73 um off the origin, away from its
# bottom-plate contact strip.
proc int1_array::mim {size face cx cy} {
    set def [cell_def mim$size sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    switch $face {
        e { place $def 0   [expr {$cx + 0.73}] $cy }
        w { place $def 180 [expr {$cx - 0.73}] $cy }
        s { place $def 90  $cx [expr {$cy - 0.73}] }
        n { place $def 270 $cx [expr {$cy + 0.73}] }
    }
}

# Single-finger MOS in its own guard ring, origin at its centre
proc int1_array::mos {gen w l x y} {
    set def [cell_def $gen/$w/$l $gen w $w l $l nf 1 guard 1 viagb 100 \
        topc 1 botc 0]
    place $def 0 $x $y
}

# ----------------------------------------------------------------------------
# MOS pins: source left, drain right, gate up, body down
# ----------------------------------------------------------------------------

# The kit cell lowers the diffusion by 0.16 um to fit the gate contact on top.
proc int1_array::mos_sd {side l x y} {
    set strip [expr {$l / 2.0 + 0.05}]
    set reach [expr {$l / 2.0 + 1.95}]
    set yc [expr {$y - 0.16}]
    if {$side eq "s"} {
        rect m1 [expr {$x - $reach}] [expr {$yc - 0.2}] [expr {$x - $strip}] [expr {$yc + 0.2}]
        set xv [expr {$x - $reach + 0.2}]
    } else {
        rect m1 [expr {$x + $strip}] [expr {$yc - 0.2}] [expr {$x + $reach}] [expr {$yc + 0.2}]
        set xv [expr {$x + $reach - 0.2}]
    }
    via1 $xv $yc 0.4 0
    return [list $xv $yc]
}

proc int1_array::mos_gate {w x y} {
    set top [expr {$y + $w / 2.0}]
    vline m1 $x [expr {$top + 0.05}] [expr {$top + 1.6}] 0.26
    via1 $x [expr {$top + 1.4}] 0.4 0
    return [list $x [expr {$top + 1.4}]]
}

proc int1_array::mos_body {w x y} {
    set bottom [expr {$y - $w / 2.0}]
    vline m1 $x [expr {$bottom - 1.6}] [expr {$bottom - 0.6}] 0.6
    via1 $x [expr {$bottom - 1.4}] 0.4 0
    return [list $x [expr {$bottom - 1.4}]]
}

# Metal2 riser from a MOS pin to a metal1 line, with the landing via
proc int1_array::drop {from yline} {
    lassign $from x y
    vline m2 $x $y $yline 0.4
    via1 $x $yline 0.4 0
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

proc int1_array::site_x {site} {
    variable xa
    variable px
    return [expr {$xa + 5.33 + $px * $site}]
}

proc int1_array::row_y {row} {
    variable y0
    variable py
    return [expr {$y0 + 5.33 + $py * $row}]
}

# Metal4 track slot in the gap west of a site. Tracks keep 0.46 um from the
# site edge to clear the kit's bottom-plate met4.
proc int1_array::slot_x {site slot} {
    variable xa
    variable px
    set left [expr {$xa + $px * ($site - 1) + 10.66}]
    set right [expr {$xa + $px * $site}]
    switch $slot {
        l1 { return [list [expr {$left + 0.46}] [expr {$left + 0.86}]] }
        l2 { return [list [expr {$left + 1.22}] [expr {$left + 1.62}]] }
        r1 { return [list [expr {$right - 0.86}] [expr {$right - 0.46}]] }
        r2 { return [list [expr {$right - 1.62}] [expr {$right - 1.22}]] }
    }
}

proc int1_array::draw_array {} {
    variable xa
    variable y0
    variable py
    variable columns
    variable mixed
    variable buses
    variable turn

    array set reach {}
    array set owner {}
    array set east {}

    # Unit grid
    for {set c 0} {$c < 13} {incr c} {
        set kind [lindex $columns $c]
        set site [expr {$c + 1}]
        set cx [site_x $site]
        for {set r 0} {$r < 8} {incr r} {
            set cy [row_y $r]
            set side [expr {($c + $r) % 2 == 0 ? "p" : "n"}]
            switch $kind {
                C  { set net vg$side; set size 10.66 }
                B3 { set net b3$side; set size 10.44 }
                B2 { set net b2$side; set size 10.44 }
                M  { set net [dict get $mixed $r]; set size 10.44 }
            }
            set half [expr {$size / 2.0}]

            # Bottom plate to its row track
            if {$c % 2 == 0} {
                mim $size s $cx $cy
                rect m3 [expr {$cx - 5.3}] [expr {$y0 + $py * $r - 2.0}] \
                    [expr {$cx + 5.3}] [expr {$cy - $half}]
            } else {
                mim $size n $cx $cy
                rect m3 [expr {$cx - 5.3}] [expr {$cy + $half}] \
                    [expr {$cx + 5.3}] [expr {$y0 + $py * ($r + 1) - 1.4}]
            }

            # Spare sites are dummies shorted to their own output
            if {$net eq "dp" || $net eq "dn"} {
                if {$c % 2 == 0} {
                    rect m4 [expr {$cx - 4.5}] [expr {$cy - $half - 1.64}] \
                        [expr {$cx + 4.5}] [expr {$cy - $half + 1.0}]
                } else {
                    rect m4 [expr {$cx - 4.5}] [expr {$cy + $half - 1.0}] \
                        [expr {$cx + 4.5}] [expr {$cy + $half + 1.64}]
                }
                continue
            }

            # Top plate to its gap track
            # b0p and b1n take the far slot, and their tracks rise past the
            # top of the near track, so no tab crosses a track of another net.
            if {$side eq "p"} {
                set gap $site
                set slot [expr {$net eq "b0p" ? "r2" : "r1"}]
                lassign [slot_x $gap $slot] x1 x2
                rect m4 $x1 [expr {$cy - 0.5}] [expr {$cx - $half + 0.6}] [expr {$cy + 0.5}]
            } else {
                set gap [expr {$site + 1}]
                set slot [expr {$net eq "b1n" ? "l2" : "l1"}]
                lassign [slot_x $gap $slot] x1 x2
                rect m4 [expr {$cx + $half - 0.6}] [expr {$cy - 0.5}] $x2 [expr {$cy + 0.5}]
            }
            set key $gap/$slot
            set owner($key) $net
            if {![info exists reach($key)] || $reach($key) < $cy} {
                set reach($key) $cy
            }
        }
    }

    # Top-plate tracks down to the south band
    foreach key [array names reach] {
        lassign [split $key /] gap slot
        set net $owner($key)
        lassign [slot_x $gap $slot] x1 x2
        set yb [bus_y $net]
        rect m4 $x1 [expr {$yb - 0.2}] $x2 [expr {$reach($key) + 0.5}]
        rect m3 $x1 [expr {$yb - 0.35}] $x2 [expr {$yb + 0.35}]
        via 3 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
        via 2 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
        if {![info exists east($net)] || $east($net) < $x2} {
            set east($net) $x2
        }
    }

    # South band, metal2 under the array and metal1 to the west
    foreach net $buses {
        set yb [bus_y $net]
        hline m2 [expr {$turn - 0.2}] [expr {$east($net) + 0.1}] $yb 0.6
        hline m1 5.5 [expr {$turn + 0.2}] $yb 0.6
        via1 $turn $yb 0.4 0
    }

    # Row tracks to the output buses east of the array
    set outp_x [expr {$xa + 202.5}]
    set outn_x [expr {$xa + 204.1}]
    for {set r 0} {$r <= 8} {incr r} {
        set y1 [expr {$y0 + $py * $r - 2.0}]
        set y2 [expr {$y1 + 0.6}]
        set x_end [expr {$r % 2 == 0 ? $outn_x : $outp_x}]
        rect m3 [expr {$xa + 13.5 + 0.2}] $y1 [expr {$x_end + 0.5}] $y2
        via 2 [expr {$x_end - 0.2}] [expr {$y1 + 0.1}] [expr {$x_end + 0.2}] [expr {$y2 - 0.1}]
    }

    # Dummy end columns, plates shorted by metal4
    # The west column is strapped on metal3 and the east one on metal4,
    # because the row tracks cross the east column on their way out.
    for {set r 0} {$r < 8} {incr r} {
        set cy [row_y $r]
        set cx [site_x 0]
        mim 10.66 w $cx $cy
        rect m4 [expr {$cx - 5.33 - 1.64}] [expr {$cy - 4.5}] [expr {$cx - 5.33 + 1.0}] [expr {$cy + 4.5}]
        set cx [site_x 14]
        mim 10.66 e $cx $cy
        rect m4 [expr {$cx + 5.33 - 1.0}] [expr {$cy - 4.5}] [expr {$cx + 5.33 + 1.64}] [expr {$cy + 4.5}]
    }
    set top [expr {[row_y 7] + 5.33}]
    rect m3 [expr {$xa - 1.9}] 1.15 [expr {$xa - 1.4}] $top
    via 2 [expr {$xa - 1.85}] 1.3 [expr {$xa - 1.45}] 1.7
    set xs [expr {$xa + 199.66}]
    rect m4 [expr {$xs + 1.16}] 1.15 [expr {$xs + 1.64}] [expr {$top - 0.1}]
    rect m3 [expr {$xs + 1.16}] 1.15 [expr {$xs + 1.64}] 1.85
    via 3 [expr {$xs + 1.2}] 1.3 [expr {$xs + 1.6}] 1.7
    via 2 [expr {$xs + 1.2}] 1.3 [expr {$xs + 1.6}] 1.7
}

# ----------------------------------------------------------------------------
# R1, interdigitated p n n p between dummy strips
# ----------------------------------------------------------------------------

proc int1_array::draw_r1 {} {
    variable riser

    # Strips west to east: dummy, p, n, n, p, dummy
    set rx 23.665
    set ry 61.28
    set def [cell_def r1 sky130_fd_pr__res_high_po_5p73 l 39.25 nx 6 \
        guard 1 viagb 100]
    place $def 0 $rx $ry
    set bottom [expr {$ry - 20.6}]
    set top [expr {$ry + 20.6}]
    for {set j 0} {$j < 6} {incr j} {
        set x($j) [expr {$rx - 15.525 + 6.21 * $j}]
    }

    # Dummy strips on the guard ring
    foreach j {0 5} {
        via1 $x($j) $bottom 0.4 0
        via1 $x($j) $top 0.4 0
        vline m2 $x($j) $bottom $top 0.4
        rect m1 [expr {$x($j) - 2.5}] [expr {$ry - 22.4}] [expr {$x($j) + 2.5}] [expr {$ry - 19.7}]
    }
    rect m1 [expr {$x(0) - 1.0}] [expr {$ry - 23.5}] [expr {$x(0) + 1.0}] [expr {$ry - 22.2}]
    hline m1 [lindex $riser 0] [expr {$x(0) + 1.0}] 38.05 0.5
    via1 3.0 38.05 0.4 0

    # Links at the far end
    via1 $x(1) $top 0.4 0
    via1 $x(4) $top 0.4 0
    hline m2 [expr {$x(1) - 0.2}] [expr {$x(4) + 0.2}] $top 0.4
    rect m1 [expr {$x(2) + 2.0}] [expr {$top - 0.8}] [expr {$x(3) - 2.0}] [expr {$top + 0.8}]

    # Terminals
    foreach {j line} {1 36.8 2 35.6 3 35.6 4 36.8} {
        via1 $x($j) $bottom 0.4 0
        drop [list $x($j) $bottom] $line
    }
    set vgp_x [spine_x vgp]
    set vgn_x [spine_x vgn]
    hline m1 0.5 [expr {$x(1) + 0.2}] 36.8 0.5
    hline m1 0.5 [expr {$x(2) + 0.2}] 35.6 0.5
    hline m1 [expr {$x(4) - 0.2}] [expr {$vgp_x + 0.2}] 36.8 0.5
    hline m1 [expr {$x(3) - 0.2}] [expr {$vgn_x + 0.2}] 35.6 0.5
    via1 $vgp_x 36.8 0.4 0
    via1 $vgn_x 35.6 0.4 0

    # West pins of the virtual grounds
    hline m1 0.5 [expr {$vgp_x + 0.2}] 34.4 0.5
    hline m1 0.5 [expr {$vgn_x + 0.2}] 33.2 0.5
    via1 $vgp_x 34.4 0.4 0
    via1 $vgn_x 33.2 0.4 0
    foreach y {36.8 35.6 34.4 33.2} {
        via1 1.0 $y 0.4 0
    }
}

# ----------------------------------------------------------------------------
# Bank switches, one row above the south band
# ----------------------------------------------------------------------------

proc int1_array::draw_switches {} {
    set trims {28.4 29.6 30.8 32.0}
    set k 0
    foreach bit {0 1 2 3} w {1 2 4 8} {
        foreach side {p n} {
            set x [expr {8.0 + 4.8 * $k}]
            set y [expr {18.1 + $w / 2.0}]
            mos sky130_fd_pr__nfet_01v8 $w 0.15 $x $y
            drop [mos_sd s 0.15 $x $y] [bus_y vg$side]
            drop [mos_sd d 0.15 $x $y] [bus_y b$bit$side]
            drop [mos_gate $w $x $y] [lindex $trims $bit]
            lassign [mos_body $w $x $y] xb yb
            vline m2 $xb $yb 1.5 0.4
            incr k
        }
    }
    foreach y $trims {
        hline m1 0.5 [expr {8.0 + 4.8 * 7 + 0.2}] $y 0.5
        via1 1.0 $y 0.4 0
    }
}

# ----------------------------------------------------------------------------
# Reset: run_b inverter and virtual-ground gate in the north-west
# ----------------------------------------------------------------------------

proc int1_array::draw_reset {} {
    variable lines

    # x gen w l source drain gate body
    set devices {
        8  sky130_fd_pr__nfet_01v8  2  0.15 vss run_b run   vss
        14 sky130_fd_pr__pfet_01v8  4  0.15 vdd run_b run   vdd
        20 sky130_fd_pr__nfet_01v8  16 0.15 vgp vgn   run_b vss
        26 sky130_fd_pr__pfet_01v8  8  0.15 vgp vgn   run   vdd
    }
    array set span {}
    foreach {x gen w l source drain gate body} $devices {
        set y [expr {99.0 + $w / 2.0}]
        mos $gen $w $l $x $y
        set pins [list s [mos_sd s $l $x $y] d [mos_sd d $l $x $y] \
            g [mos_gate $w $x $y] b [mos_body $w $x $y]]
        foreach {key net} [list s $source d $drain g $gate b $body] {
            set at [dict get $pins $key]
            drop $at [dict get $lines $net]
            lappend span($net) [lindex $at 0]
        }
    }

    # Supplies, virtual grounds and run from the west edge
    set vgp_x [spine_x vgp]
    set vgn_x [spine_x vgn]
    lappend span(vss) 3.0
    lappend span(vdd) 1.0
    lappend span(vgp) $vgp_x
    lappend span(vgn) $vgn_x
    via1 3.0 [dict get $lines vss] 0.4 0
    via1 1.0 [dict get $lines vdd] 0.4 0
    via1 $vgp_x [dict get $lines vgp] 0.4 0
    via1 $vgn_x [dict get $lines vgn] 0.4 0
    via1 1.0 [dict get $lines run] 0.4 0
    foreach net {vss vdd vgp vgn} {
        set xs [lsort -real $span($net)]
        hline m1 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] \
            [dict get $lines $net] 0.5
    }

    # vdd up to its north line
    vline m2 5.0 [dict get $lines vdd] [dict get $lines vdd_north] 0.4
    via1 5.0 [dict get $lines vdd] 0.4 0
    via1 5.0 [dict get $lines vdd_north] 0.4 0
}

# ----------------------------------------------------------------------------
# Reset: output transmission gate in the north-east
# ----------------------------------------------------------------------------
# It sits between the output buses and its own risers.

proc int1_array::draw_gate {} {
    variable xa
    variable lines

    set x     [expr {$xa + 207.2}]
    set outp  [expr {$xa + 202.5}]
    set outn  [expr {$xa + 204.1}]
    set run_x [expr {$x + 2.8}]
    set vss_x [expr {$x + 3.8}]
    set vdd_x [expr {$x + 4.8}]

    # nfet, gate to run_b above
    set w 16
    set y 119.5
    set top [expr {$y + $w / 2.0}]
    mos sky130_fd_pr__nfet_01v8_lvt $w 0.15 $x $y
    set yc [expr {$y - 0.16}]
    rect m1 $outp [expr {$yc - 0.2}] [expr {$x - 0.125}] [expr {$yc + 0.2}]
    via1 $outp $yc 0.4 0
    lassign [mos_sd d 0.15 $x $y] xd yd
    vline m2 $xd $yd [expr {$top + 2.2}] 0.4
    via1 $xd [expr {$top + 2.2}] 0.4 0
    hline m1 $outn [expr {$xd + 0.2}] [expr {$top + 2.2}] 0.4
    via1 $outn [expr {$top + 2.2}] 0.4 0
    drop [mos_gate $w $x $y] [dict get $lines run_b]
    lassign [mos_body $w $x $y] xb yb
    hline m1 [expr {$xb - 0.3}] [expr {$vss_x + 0.2}] $yb 0.4
    via1 $vss_x $yb 0.4 0
    vline m2 $vss_x 1.5 [expr {$yb + 0.2}] 0.4

    # pfet, gate over to the run riser
    set l 0.35
    set y 100.0
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    mos sky130_fd_pr__pfet_01v8_lvt $w $l $x $y
    set yc [expr {$y - 0.16}]
    rect m1 $outp [expr {$yc - 0.2}] [expr {$x - $l / 2.0 - 0.05}] [expr {$yc + 0.2}]
    via1 $outp $yc 0.4 0
    lassign [mos_sd d $l $x $y] xd yd
    vline m2 $xd $yd [expr {$bottom - 2.4}] 0.4
    via1 $xd [expr {$bottom - 2.4}] 0.4 0
    hline m1 $outn [expr {$xd + 0.2}] [expr {$bottom - 2.4}] 0.4
    via1 $outn [expr {$bottom - 2.4}] 0.4 0
    vline m1 $x [expr {$top + 0.05}] [expr {$top + 1.6}] 0.26
    hline m1 [expr {$x - 0.2}] [expr {$run_x + 0.2}] [expr {$top + 1.4}] 0.4
    via1 $run_x [expr {$top + 1.4}] 0.4 0
    vline m2 $run_x [expr {$top + 1.4}] [dict get $lines run] 0.4
    via1 $run_x [dict get $lines run] 0.4 0
    lassign [mos_body $w $x $y] xb yb
    hline m1 [expr {$xb - 0.3}] [expr {$vdd_x + 0.2}] $yb 0.4
    via1 $vdd_x $yb 0.4 0
    vline m2 $vdd_x $yb [dict get $lines vdd_north] 0.4
    via1 $vdd_x [dict get $lines vdd_north] 0.4 0

    # North lines from the west region
    hline m1 4.8 [expr {$vdd_x + 0.2}] [dict get $lines vdd_north] 0.5
    hline m1 0.8 [expr {$run_x + 0.2}] [dict get $lines run] 0.5
    hline m1 [expr {8.0 + 0.075 + 1.55}] [expr {$x + 0.2}] [dict get $lines run_b] 0.5
}

# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

proc int1_array::draw {} {
    variable xa
    variable y0
    variable north
    variable riser
    variable spine

    draw_array
    draw_r1
    draw_switches
    draw_reset
    draw_gate

    # vss rail along the south edge and its riser to the reset row
    rect m2 0 0 [expr {$xa + 211.2}] 3.0
    rect m2 [lindex $riser 0] 0 [lindex $riser 1] 93.25

    # Virtual-ground spines up the west side of the array
    foreach {net x} $spine {
        lassign $x x1 x2
        rect m2 $x1 [expr {[bus_y $net] - 0.3}] $x2 $north
        via1 [spine_x $net] [bus_y $net] 0.4 0
    }

    # Output buses up the east side
    rect m2 [expr {$xa + 202.0}] [expr {$y0 + 14.06 - 2.0}] [expr {$xa + 203.0}] $north
    rect m2 [expr {$xa + 203.6}] [expr {$y0 - 2.0}] [expr {$xa + 204.6}] $north

    # Pins in the order of the schematic, then the north copies of vgp and vgn
    pin vinp  w 0 36.3 1.5 37.3
    pin vinn  w 0 35.1 1.5 36.1
    pin vgp   w 0 33.9 1.5 34.9
    pin vgn   w 0 32.7 1.5 33.7
    pin outp  n [expr {$xa + 202.0}] [expr {$north - 1.0}] [expr {$xa + 203.0}] $north
    pin outn  n [expr {$xa + 203.6}] [expr {$north - 1.0}] [expr {$xa + 204.6}] $north
    pin run   w 0 131.6 1.5 132.6
    pin trim3 w 0 31.5 1.5 32.5
    pin trim2 w 0 30.3 1.5 31.3
    pin trim1 w 0 29.1 1.5 30.1
    pin trim0 w 0 27.9 1.5 28.9
    pin vdd   w 0 92.7 1.5 95.7
    pin vss   w 0 0 1.5 3.0
    pin vgp   n 44.4 [expr {$north - 1.0}] 45.4 $north
    pin vgn   n 46.0 [expr {$north - 1.0}] 47.0 $north
}

# ============================================================================
# Amplifier: second stage, bias, common-mode loop
# ============================================================================

namespace eval int1_amp {
    namespace path ::int1
    variable dev
    array set dev {}
}

# Tap ring (li) to metal1 and metal2 at one point
proc int1_amp::tie {x y} {
    rect m1   [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Vertical metal1 drop from y1 to a metal2 track at y2
proc int1_amp::drop {x y1 y2 {width 0.3}} {
    vline m1 $x [expr {min($y1, $y2) - ($y2 < $y1 ? 0.17 : 0)}] \
        [expr {max($y1, $y2) + ($y2 > $y1 ? 0.17 : 0)}] $width
    via1 $x $y2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc int1_amp::place {name cx cy gen args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    select clear
}

proc int1_amp::flip {name cx cy} {
    select cell $name
    sideways
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    select clear
}

# A transistor in a row, sharing its guard ring with the left neighbour.
# Row N is aligned on the bottom of the diffusion with the gate contacts
# below it, row P on the top with the gate contacts above it.
proc int1_amp::mos {name gen side ringx yref l w nf} {
    variable dev
    set pitch [expr {$l + 0.29}]
    set cx    [expr {$ringx + $nf * $pitch / 2.0 + 0.57}]
    if {$side eq "n"} {
        set cy   [expr {$yref + $w / 2.0 - 0.155}]
        set dbot $yref
        set dtop [expr {$yref + $w}]
        set gy   [expr {$dbot - 0.275}]
        place $name $cx $cy $gen w $w l $l nf $nf guard 1 topc 0 botc 1
    } else {
        set cy   [expr {$yref - $w / 2.0 + 0.18}]
        set dtop $yref
        set dbot [expr {$yref - $w}]
        set gy   [expr {$dtop + 0.32}]
        place $name $cx $cy $gen w $w l $l nf $nf guard 1 topc 1 botc 0
    }
    set dev($name) [dict create side $side cx $cx l $l nf $nf pitch $pitch \
                        dbot $dbot dtop $dtop gy $gy left $ringx \
                        right [expr {$ringx + $nf * $pitch + 1.14}]]
    return [dict get $dev($name) right]
}

proc int1_amp::get {name key} {
    variable dev
    return [dict get $dev($name) $key]
}

proc int1_amp::finger {name k} {
    return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [get $name pitch]}]
}

# Even fingers are sources, odd fingers drains
proc int1_amp::fingers {name parity} {
    set xs {}
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        if {($k % 2 == 0) == ($parity eq "s")} {
            lappend xs [finger $name $k]
        }
    }
    return $xs
}

# Fingers to a strap over the diffusion
proc int1_amp::strap_vias {name parity y1 y2} {
    foreach x [fingers $name $parity] {
        via 1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 0.04 0.04
    }
}

# Fingers extended out of the diffusion to a track
proc int1_amp::fingers_to {name parity y} {
    set edge [expr {[get $name side] eq "n" ? [get $name dtop] : [get $name dbot]}]
    foreach x [fingers $name $parity] {
        vline m1 $x $edge [expr {$y + ($y > $edge ? 0.17 : -0.17)}] 0.23
        via1 $x $y
    }
}

# Gate bar over the gate contacts of first to last, stretched to x1 or x2 if given
proc int1_amp::gate_bar {first {last {}} {x1 {}} {x2 {}}} {
    if {$last eq {}} { set last $first }
    set a [expr {[finger $first 0] + [get $first pitch] / 2.0 - [get $first l] / 2.0 + 0.02}]
    set b [expr {[finger $last [get $last nf]] - [get $last pitch] / 2.0 + [get $last l] / 2.0 - 0.02}]
    if {$x1 ne {}} { set a [expr {min($a, $x1 - 0.15)}] }
    if {$x2 ne {}} { set b [expr {max($b, $x2 + 0.15)}] }
    hline m1 $a $b [get $first gy] 0.23
}

# Resistor strips and heads
proc int1_amp::strip {cx nx i} {
    return [expr {$cx + ($i - ($nx - 1) / 2.0) * 1.89}]
}

proc int1_amp::head {cy l end} {
    set off [expr {$l / 2.0 + 0.9975}]
    return [expr {$end eq "t" ? $cy + $off : $cy - $off}]
}

# Metal1 link between the heads of strips i and i+1
proc int1_amp::link {cx cy nx l i end} {
    hline m1 [strip $cx $nx $i] [strip $cx $nx [expr {$i + 1}]] [head $cy $l $end] 1.0
}

# Dummy strip heads to the guard ring
proc int1_amp::dummy_strip {cx cy nx l i ringx} {
    set x [strip $cx $nx $i]
    foreach end {t b} {
        hline li $ringx $x [head $cy $l $end] 0.8
    }
}

# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

proc int1_amp::draw {} {
    # Row heights
    set yN    38.8
    set yP    72.6
    set vssA  38.9
    set vssB  41.9
    set vddA  68.9
    set vddB  72.3

    # Tracks below row N
    set nbC   35.3
    set nbA   36.5
    set nbB   37.7

    # Tracks between the rows, N side then P side
    set n1    52.1
    set n2    52.9
    set n3    53.7
    set n4    54.5
    set p6    55.5
    set p5    56.7
    set p4    57.9
    set p3    59.1
    set p2    60.3
    set p1    61.5

    # ------------------------------------------------------------------------
    # Row N
    # ------------------------------------------------------------------------

    # Rings of unlike widths are kept 0.5 um apart, because their contacts do not
    # line up.
    set nf01  sky130_fd_pr__nfet_01v8
    set nlvt  sky130_fd_pr__nfet_01v8_lvt
    set x 1.5
    set x [mos DN1   $nf01 n $x $yN 0.5 10  2]
    set x [mos MopA  $nf01 n $x $yN 0.5 10 10]
    set x [mos MonA  $nf01 n $x $yN 0.5 10 10]
    set x [mos MonB  $nf01 n $x $yN 0.5 10 10]
    set x [mos MopB  $nf01 n $x $yN 0.5 10 10]
    set x [mos DN2   $nf01 n $x $yN 0.5 10  2]
    set x [mos Mbn   $nf01 n $x $yN 1   10  8]
    set x [mos DN3   $nf01 n $x $yN 1   10  2]
    set x [mos MctaA $nf01 n $x $yN 1   10  4]
    set x [mos MctbA $nf01 n $x $yN 1   10  4]
    set x [mos MctbB $nf01 n $x $yN 1   10  4]
    set x [mos MctaB $nf01 n $x $yN 1   10  4]
    set x [mos DN4   $nf01 n $x $yN 1   10  2]
    set x [mos Mkd   $nf01 n [expr {$x + 0.5}] $yN 1    4  1]
    set x [mos Mks   $nf01 n $x $yN 1    4  1]
    set x [mos Md    $nf01 n [expr {$x + 0.5}] $yN 2    3  1]
    set x [mos DN5   $nlvt n [expr {$x + 0.5}] $yN 1   12  2]
    set x [mos McaA  $nlvt n $x $yN 1   12  2]
    set x [mos McbA  $nlvt n $x $yN 1   12  2]
    set x [mos McbB  $nlvt n $x $yN 1   12  2]
    set x [mos McaB  $nlvt n $x $yN 1   12  2]
    set x [mos DN6   $nlvt n $x $yN 1   12  2]

    set xRdeg [expr {$x + 1.2 + 9.775}]
    set xCtA  [strip $xRdeg 10 1]
    set xCtB  [strip $xRdeg 10 8]
    set east  [expr {ceil(($xRdeg + 12.5) * 2) / 2.0}]
    set xOnE  [expr {$east - 0.8}]
    set xOpE  [expr {$xOnE - 1.0}]

    # Source straps
    hline m2 0 $east [expr {($vssA + $vssB) / 2}] [expr {$vssB - $vssA}]
    foreach name {DN1 MopA MonA MonB MopB DN2 Mbn DN3 MctaA MctbA MctbB MctaB DN4 Mkd Mks Md DN5 DN6} {
        strap_vias $name s [expr {$yN + 0.3}] [expr {$yN + 2.7}]
    }
    foreach name {DN1 DN2 DN3 DN4 DN5 DN6} {
        strap_vias $name d [expr {$yN + 0.3}] [expr {$yN + 2.7}]
    }
    set ctA 42.7
    set ctB 44.1
    hline m2 [expr {[get McaA left] + 0.3}] [expr {$xCtA + 0.3}] $ctA 1.0
    hline m2 [expr {[get McbA left] + 0.3}] [expr {$xCtB + 0.3}] $ctB 1.0
    foreach name {McaA McaB} { strap_vias $name s [expr {$ctA - 0.4}] [expr {$ctA + 0.4}] }
    foreach name {McbA McbB} { strap_vias $name s [expr {$ctB - 0.4}] [expr {$ctB + 0.4}] }

    # Drains
    foreach name {MopA MopB}   { fingers_to $name d $n1 }
    foreach name {MonA MonB}   { fingers_to $name d $n2 }
    foreach name {MctaA MctaB} { fingers_to $name d $n3 }
    foreach name {MctbA MctbB} { fingers_to $name d $n4 }
    foreach name {McaA McaB}   { fingers_to $name d $n1 }
    foreach name {McbA McbB}   { fingers_to $name d $n2 }
    fingers_to Mbn d $n1
    fingers_to Mkd d $n1
    fingers_to Mks d $n2
    fingers_to Md  d $n2

    # Gates
    gate_bar DN1 {} [get DN1 left]
    gate_bar MopA
    gate_bar MonA MonB
    gate_bar MopB
    gate_bar DN2 {} [get DN2 left]
    gate_bar Mbn {} [get Mbn left]
    gate_bar DN3 {} [get DN3 left]
    gate_bar MctaA MctaB
    gate_bar DN4 {} {} [get DN4 right]
    gate_bar Mkd Mks
    gate_bar Md {} [get Md left]
    gate_bar DN5 {} {} [get DN5 right]
    gate_bar McaA
    gate_bar McbA McbB
    gate_bar McaB
    gate_bar DN6 {} {} [get DN6 right]

    set gyN [get MopA gy]
    drop [get MopA cx] $gyN $nbA
    drop [get MopB cx] $gyN $nbA
    drop [get MonB left] $gyN $nbB
    drop [get McaA cx] $gyN $nbA
    drop [get McaB cx] $gyN $nbA
    drop [get McbB left] $gyN $nbB

    # Bars tied up through the row at a ring
    drop [get Mbn left] $gyN $p4
    via1 [get Mbn left] $n1
    drop [get MctbB left] $gyN $p4
    drop [get Mks left] $gyN $p6
    via1 [get Mks left] $n1
    drop [get Md left] $gyN $p5
    via1 [get Md left] $n2

    # Dummy gates and guard rings to vss
    set yTie [expr {$yN + 1.5}]
    foreach x [list [get DN1 left] [get DN3 left] [get DN4 right] [get DN6 right]] {
        vline m1 $x $gyN $yTie 0.3
    }
    foreach name {DN1 MonA MopB Mbn DN3 MctaA MctbB MctaB DN4 Mks Md DN5 McaA McbA McbB McaB DN6} {
        tie [get $name right] $yTie
    }
    tie [get DN1 left] $yTie

    # ------------------------------------------------------------------------
    # Row P
    # ------------------------------------------------------------------------

    set pf01  sky130_fd_pr__pfet_01v8
    set plvt  sky130_fd_pr__pfet_01v8_lvt
    set x 1.5
    set x [mos DP1   $pf01 p $x $yP 1   10     2]
    set x [mos MspA  $pf01 p $x $yP 1   10    16]
    set x [mos MsnA  $pf01 p $x $yP 1   10    16]
    set x [mos MsnB  $pf01 p $x $yP 1   10    16]
    set x [mos MspB  $pf01 p $x $yP 1   10    16]
    set x [mos DP2   $pf01 p $x $yP 1   10     2]
    set x [mos Mb    $pf01 p $x $yP 1   10     4]
    set x [mos Mbp   $pf01 p $x $yP 1   10     4]
    set x [mos Mf    $pf01 p [expr {$x + 0.5}] $yP 1   10.75  8]
    set x [mos DL1   $plvt p [expr {$x + 0.5}] $yP 0.5  4     2]
    set x [mos Mk    $plvt p $x $yP 0.5  4     2]
    set x [mos Mla   $plvt p $x $yP 0.5  4     2]
    set x [mos Mlb   $plvt p $x $yP 0.5  4     2]
    set x [mos Mm    $plvt p $x $yP 0.5  4     2]
    set x [mos DL2   $plvt p $x $yP 0.5  4     2]

    hline m2 0 $east [expr {($vddA + $vddB) / 2}] [expr {$vddB - $vddA}]
    foreach name {DP1 MspA MsnA MsnB MspB DP2 Mb Mbp Mf DL1 Mk Mla Mlb Mm DL2} {
        strap_vias $name s [expr {$yP - 3.5}] [expr {$yP - 0.5}]
    }
    foreach name {DP1 DP2 DL1 DL2} {
        strap_vias $name d [expr {$yP - 3.5}] [expr {$yP - 0.5}]
    }

    foreach name {MspA MspB} { fingers_to $name d $p1 }
    foreach name {MsnA MsnB} { fingers_to $name d $p2 }
    fingers_to Mb  d $p3
    fingers_to Mbp d $p4
    fingers_to Mf  d $p5
    fingers_to Mk  d $p6
    fingers_to Mla d $n1
    fingers_to Mlb d $p4
    fingers_to Mm  d $p5

    gate_bar DP1 {} [get DP1 left]
    gate_bar MspA MspB
    gate_bar DP2 {} [get DP2 left]
    gate_bar Mb Mf
    gate_bar DL1 {} [get DL1 left]
    gate_bar Mk Mla
    gate_bar Mlb Mm
    gate_bar DL2 {} {} [get DL2 right]

    set gyP [get MspA gy]
    drop [get MsnA right] $gyP $p3
    drop [get Mbp left] $gyP $p3
    drop [get Mla left] $gyP $n1
    drop [get Mm left]  $gyP $p4

    set yTieP [expr {$yP - 2.0}]
    foreach x [list [get DP1 left] [get DP2 left] [get DL1 left] [get DL2 right]] {
        vline m1 $x $yTieP $gyP 0.3
    }
    foreach name {DP1 MspA MsnB MspB DP2 Mbp Mf DL1 Mla Mm DL2} {
        tie [get $name right] $yTieP
    }
    tie [get DP1 left] $yTieP
    tie [get DL1 left] $yTieP

    # ------------------------------------------------------------------------
    # Tracks between the rows
    # ------------------------------------------------------------------------

    set xOp   [get MopA right]
    set xOn   [get MonB right]
    set xCb   [expr {[get Mla right] + 0.3}]

    hline m2 [expr {[get MopA left] + 0.4}]  [expr {[get MopB right] - 0.4}]  $n1 0.4
    hline m2 [expr {[get MonA left] + 0.4}]  [expr {[get MonB right] + 0.2}]  $n2 0.4
    hline m2 [expr {[get Mbn left] - 0.2}]   [expr {[get Mbn right] - 0.4}]   $n1 0.4
    hline m2 [expr {[get MctaA left] + 0.4}] [expr {$xCtA + 0.2}]             $n3 0.4
    hline m2 [expr {[get MctbA left] + 0.4}] [expr {$xCtB + 0.2}]             $n4 0.4
    hline m2 [expr {[get Mkd left] + 0.4}]   [expr {[get Mks left] + 0.2}]    $n1 0.4
    hline m2 [expr {[get Mks left] + 0.4}]   [expr {[get Md right] - 0.3}]    $n2 0.4
    hline m2 [expr {[get McaA left] + 0.4}]  [expr {[finger Mla 1] + 0.2}]    $n1 0.4
    hline m2 [expr {[get McbA left] + 0.4}]  [expr {$xCb + 0.2}]              $n2 0.4

    hline m2 [expr {[get Mks left] - 0.2}]   [expr {[finger Mk 1] + 0.2}]     $p6 0.5
    hline m2 0                               [expr {[finger Mm 1] + 0.2}]     $p5 0.5
    hline m2 [expr {[get Mbn left] - 0.2}]   [expr {[finger Mbp 3] + 0.2}]    $p4 0.5
    hline m2 [expr {$xCb - 0.2}]             [expr {[get Mm left] + 0.2}]     $p4 0.5
    hline m2 0                               $east                            $p3 0.5
    hline m2 [expr {[get MsnA left] + 0.3}]  $east                            $p2 0.6
    hline m2 [expr {[get MspA left] + 0.3}]  $east                            $p1 0.6

    # Outputs down to the capacitors and the sense network
    drop $xOp $p1 33.15
    via1 $xOp $p1
    via1 $xOp $n1
    drop $xOn $p2 $nbC
    via1 $xOn $p2
    via1 $xOn $n2
    drop $xCb $p4 $n2
    via1 $xCb $p4
    drop $xOpE $p1 32.3 0.4
    via1 $xOpE $p1
    drop $xOnE $p2 33.2 0.4
    via1 $xOnE $p2

    # ------------------------------------------------------------------------
    # Tracks below row N
    # ------------------------------------------------------------------------

    set xRz   40.3
    set yRz   30.0
    set xRzp  [strip $xRz 4 1]
    set xRzn  [strip $xRz 4 2]
    hline m2 0 [expr {$xRzp + 0.25}] $nbA 0.5
    hline m2 0 [expr {$xRzn + 0.25}] $nbB 0.5
    hline m2 [expr {[get McaA cx] - 0.25}] $east $nbA 0.5
    hline m2 [expr {[get McbB left] - 0.25}] $east $nbB 0.5
    hline m2 [expr {$xOn - 0.2}] 50.3 $nbC 0.5

    # ------------------------------------------------------------------------
    # Miller capacitors and nulling resistors
    # ------------------------------------------------------------------------

    set yCc   16.2
    set xCcp  16.83
    set xCcn  [expr {2 * $xRz - $xCcp}]
    set cap   sky130_fd_pr__cap_mim_m3_1
    set rhp   sky130_fd_pr__res_high_po_1p41

    place Ccp $xCcp $yCc $cap w 31 l 31 wmax 31 lmax 31
    flip  Ccp $xCcp $yCc
    place Ccn $xCcn $yCc $cap w 31 l 31 wmax 31 lmax 31
    place Rz  $xRz  $yRz $rhp l 2 nx 4

    # Bottom plates to the outputs
    via 2 0.6 1.0 1.85 3.0 0.06 0.04
    via 2 [expr {2 * $xRz - 1.85}] 1.0 [expr {2 * $xRz - 0.6}] 3.0 0.06 0.04
    rect m3 [expr {$xOp - 0.75}] 31.5 [expr {$xOp + 0.75}] 33.6
    via 2 [expr {$xOp - 0.4}] 32.9 [expr {$xOp + 0.4}] 33.4 0.06 0.04
    rect m3 49.3 31.5 50.8 33.6
    via 2 49.65 32.9 50.45 33.4 0.06 0.04
    drop 50.05 $nbC 33.15
    via1 50.05 $nbC
    hline m2 [expr {$xOp - 0.45}] [expr {$xOp + 0.45}] 33.15 0.75
    hline m2 49.6 50.5 33.15 0.75

    # Top plates out on metal4 to a metal3 island. Every island stays 1.34 um
    # from capm and 1.2 um from the bottom plate (capm.11, capm.2b).
    foreach {m4a m4b isa isb} [list 32.5 36.2 34.6 36.2 \
                                   [expr {2 * $xRz - 36.2}] [expr {2 * $xRz - 32.5}] \
                                   [expr {2 * $xRz - 36.2}] [expr {2 * $xRz - 34.6}]] {
        rect m4 $m4a 27.3 $m4b 28.7
        rect m3 $isa 27.3 $isb 28.7
        via 3 [expr {$isa + 0.2}] 27.5 [expr {$isb - 0.2}] 28.5 0.06 0.06
        via 2 [expr {$isa + 0.25}] 27.76 [expr {$isb - 0.25}] 28.24 0.06 0.04
    }
    hline m2 34.7 [expr {$xRzp + 0.25}] 28.0 0.6
    hline m2 [expr {$xRzn - 0.25}] [expr {2 * $xRz - 34.7}] 28.0 0.6
    via1 $xRzp 28.0
    via1 $xRzn 28.0

    # Inputs down to the resistors, substrate ring up to vss
    drop $xRzp [head $yRz 2 t] $nbA
    drop $xRzn [head $yRz 2 t] $nbB
    set ringRz [expr {$yRz + 1.0 + 2.645}]
    vline m1 [get MopB right] $ringRz $yTie 0.3
    tie [get MopB right] $ringRz
    dummy_strip $xRz $yRz 4 2 0 [expr {$xRz - 4.105}]
    dummy_strip $xRz $yRz 4 2 3 [expr {$xRz + 4.105}]

    # ------------------------------------------------------------------------
    # Common-mode sense
    # ------------------------------------------------------------------------

    set yCs   24.8
    set xCsp  [expr {$xCcn + 16.43 + 1.2 + 6.43}]
    set xRs   [expr {$xCsp + 6.43 + 0.8 + 15.655}]
    set xCsn  [expr {$xRs + 15.655 + 0.8 + 6.43}]
    set yRs   17.9
    set lRs   27.72

    place Csp $xCsp $yCs $cap w 11 l 11
    place Csn $xCsn $yCs $cap w 11 l 11
    flip  Csn $xCsn $yCs
    place Rs  $xRs  $yRs $rhp l $lRs nx 16

    # Strips 1 to 7 run from outp to cmsense, 8 to 14 from cmsense to outn
    foreach i {1 3 5 9 11 13} { link $xRs $yRs 16 $lRs $i b }
    foreach i {2 4 6 8 10 12} { link $xRs $yRs 16 $lRs $i t }
    link $xRs $yRs 16 $lRs 7 b
    dummy_strip $xRs $yRs 16 $lRs 0  [expr {$xRs - 15.445}]
    dummy_strip $xRs $yRs 16 $lRs 15 [expr {$xRs + 15.445}]

    hline m2 [expr {$xCsp - 3.4}] [expr {$xOpE + 0.2}] 32.3 0.6
    hline m2 [expr {[strip $xRs 16 14] - 0.3}] [expr {$xOnE + 0.2}] 33.2 0.6
    via1 [strip $xRs 16 1] 32.3
    via1 [strip $xRs 16 14] 33.2

    # Top plates to the output lines
    foreach {xa xb yv} [list [expr {$xCsp - 3.3}] [expr {$xCsp - 1.3}] 32.3 \
                             [expr {$xCsn + 1.3}] [expr {$xCsn + 3.3}] 33.2] {
        rect m4 $xa 29.8 $xb 33.7
        rect m3 $xa 31.9 $xb 33.7
        via 3 [expr {$xa + 0.2}] 32.1 [expr {$xb - 0.2}] 33.5 0.06 0.06
        via 2 [expr {$xa + 0.3}] [expr {$yv - 0.2}] [expr {$xb - 0.3}] [expr {$yv + 0.2}] 0.06 0.04
    }

    # Bottom plates and the strip junction to cmsense
    set ySense 0.6
    hline m2 [expr {$xCsp + 4.9}] $east $ySense 0.8
    foreach xa [list [expr {$xCsp + 4.95}] [expr {$xCsn - 6.3}]] {
        via 2 $xa 20.0 [expr {$xa + 1.35}] 29.5 0.06 0.04
        rect m2 [expr {$xa - 0.06}] $ySense [expr {$xa + 1.41}] 29.56
    }
    drop $xRs [head $yRs $lRs b] $ySense 0.26

    # Substrate ring up to vss
    set ringRs [expr {$yRs + 16.505}]
    vline m1 [get DN5 right] $ringRs $yTie 0.3
    tie [get DN5 right] $ringRs

    # ------------------------------------------------------------------------
    # Degeneration resistor
    # ------------------------------------------------------------------------

    set yRdeg 44.0
    place Rdeg $xRdeg $yRdeg $rhp l 8 nx 10
    foreach i {1 3 5 7} { link $xRdeg $yRdeg 10 8 $i b }
    foreach i {2 4 6}   { link $xRdeg $yRdeg 10 8 $i t }
    dummy_strip $xRdeg $yRdeg 10 8 0 [expr {$xRdeg - 9.775}]
    dummy_strip $xRdeg $yRdeg 10 8 9 [expr {$xRdeg + 9.775}]
    via1 $xCtA $ctA
    vline m1 $xCtA $ctA $n3 0.3
    via1 $xCtA $n3
    via1 $xCtB $ctB
    vline m1 $xCtB $ctB $n4 0.3
    via1 $xCtB $n4
    tie [expr {$xRdeg - 9.775}] $yTie

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    pin vdd     w 0 $vddA 1.2 $vddB
    pin vss     w 0 $vssA 1.2 $vssB
    pin ibias   w 0 [expr {$p3 - 0.5}] 1.2 [expr {$p3 + 0.5}]
    pin ncmfb   w 0 [expr {$p5 - 0.5}] 1.2 [expr {$p5 + 0.5}]
    pin sump    w 0 [expr {$nbA - 0.5}] 1.2 [expr {$nbA + 0.5}]
    pin sumn    w 0 [expr {$nbB - 0.5}] 1.2 [expr {$nbB + 0.5}]

    pin outp    s 0.5 0 1.95 3.2
    pin outn    s [expr {2 * $xRz - 1.95}] 0 [expr {2 * $xRz - 0.5}] 3.2

    set xe [expr {$east - 1.2}]
    pin vdd     e $xe $vddA $east $vddB
    pin vss     e $xe $vssA $east $vssB
    pin outp    e $xe [expr {$p1 - 0.5}] $east [expr {$p1 + 0.5}]
    pin outn    e $xe [expr {$p2 - 0.5}] $east [expr {$p2 + 0.5}]
    pin ibias   e $xe [expr {$p3 - 0.5}] $east [expr {$p3 + 0.5}]
    pin vcmo    e $xe [expr {$nbB - 0.5}] $east [expr {$nbB + 0.5}]
    pin cmin    e $xe [expr {$nbA - 0.5}] $east [expr {$nbA + 0.5}]
    pin cmsense e $xe [expr {$ySense - 0.5}] $east [expr {$ySense + 0.5}]
}

# ============================================================================
# Top cell
# ============================================================================
# The capacitor array sits at the bottom. The core (paths and phase drivers)
# and the amplifier sit above it, with a channel between the two for their
# joining nets. A channel on the west side carries vdd and vss on metal3.

namespace eval int1_top {
    namespace path ::int1
    variable west    10.0
    variable lift    150.2
    variable amp_x   164.3
}

# Metal2 stub at a pin's height, a metal3 column, and a stub at the other end
proc int1_top::column {x0 x1 y0a y1a xa y0b y1b xb} {
    rect m2 [expr {min($xa, $x0)}] $y0a [expr {max($xa, $x1)}] $y1a
    rect m2 [expr {min($xb, $x0)}] $y0b [expr {max($xb, $x1)}] $y1b
    rect m3 $x0 [expr {min($y0a, $y0b)}] $x1 [expr {max($y1a, $y1b)}]
    foreach {y0 y1} [list $y0a $y1a $y0b $y1b] {
        via 2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] 0.1 0.1
    }
}

proc int1_top::place {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell
}

proc int1_top::draw {} {
    variable west
    variable lift
    variable amp_x

    place tatchop_int1_array $west 0
    place tatchop_int1_core  $west $lift
    place tatchop_int1_amp   $amp_x $lift

    # Core to amp, one metal3 column a net
    set core_east [expr {$west + 140.3}]
    foreach {net x0 x1 core_y0 core_y1 amp_y0 amp_y1} {
        ibias  151.0 151.6  80.735 81.735  58.6 59.6
        ncmfb  152.2 152.8  43.975 44.975  56.2 57.2
        sump   153.4 154.0  32.775 33.775  36.0 37.0
        sumn   154.6 155.2  31.375 32.375  37.2 38.2
        vss    156.0 159.0  72.4   75.4    38.9 41.9
        vdd    159.8 162.8  76.4   79.4    68.9 72.3
    } {
        column $x0 $x1 [expr {$lift + $core_y0}] [expr {$lift + $core_y1}] $core_east \
            [expr {$lift + $amp_y0}] [expr {$lift + $amp_y1}] $amp_x
    }

    # Amp outputs down to the array
    set top_y 134.2
    foreach {ax0 ax1 ay bx0 bx1} {
        0.5   1.95  141.5 253.5 254.5
        78.65 80.1  145.5 255.1 256.1
    } {
        set ax0 [expr {$amp_x + $ax0}]
        set ax1 [expr {$amp_x + $ax1}]
        set bx0 [expr {$west + $bx0}]
        set bx1 [expr {$west + $bx1}]
        rect m2 $ax0 $ay $ax1 $lift
        rect m2 $ax0 $ay $bx1 [expr {$ay + 1.0}]
        rect m2 $bx0 $top_y $bx1 [expr {$ay + 1.0}]
    }

    # Supplies in the west channel
    column 1.5 4.5 0 3.0 [expr {$west + 1.5}] \
        [expr {$lift + 72.4}] [expr {$lift + 75.4}] [expr {$west + 2.3}]
    column 5.5 8.5 92.7 95.7 [expr {$west + 1.5}] \
        [expr {$lift + 76.4}] [expr {$lift + 79.4}] [expr {$west + 4.8}]
    rect m2 0 [expr {$lift + 76.4}] 5.5 [expr {$lift + 79.4}]
    pin vss s 1.5 0 4.5 1.0 m3
    pin vdd w 0 [expr {$lift + 76.4}] 1.0 [expr {$lift + 79.4}]

    # West ports, stubs to the block pins
    foreach {name y0} {
        vinp 36.3  vinn 35.1  vgp 33.9  vgn 32.7
        trim3 31.5  trim2 30.3  trim1 29.1  trim0 27.9  run 131.6
    } {
        rect m2 0 $y0 [expr {$west + 1.5}] [expr {$y0 + 1.0}]
        pin $name w 0 $y0 1.0 [expr {$y0 + 1.0}]
    }
    foreach {name y0} {
        ainp 33.475  ainn 32.075  chop_a 19.535  chop_b 18.135  chop_c 16.735
    } {
        set y0 [expr {$lift + $y0}]
        rect m2 0 $y0 [expr {$west + 1.2}] [expr {$y0 + 1.0}]
        pin $name w 0 $y0 1.0 [expr {$y0 + 1.0}]
    }

    # Nets that benches find by name, labelled as the extraction names them
    set named {c3 sump xota_sump c3 sumn xota_sumn}
    foreach path {A B C} {
        foreach {chan net} {c1 gp c1 gn c1 src c2 dp c2 dn} {
            lappend named $chan $net$path xota_xp[string tolower $path]_$net
        }
    }
    foreach {chan net name} $named {
        set x [expr {$west + [lindex [dict get $int1_core::spans $chan $net] 0]}]
        set y [expr {$lift + [int1_core::track_y $chan $net]}]
        rect m2 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
        label $name c m2
    }

    # East ports on the amp's own pins
    set east [expr {$amp_x + 143.0}]
    foreach {name y0} {
        outp 61.0  outn 59.8  ibias 58.6  vcmo 37.2  cmi 36.0  cms 0.1
    } {
        set y0 [expr {$lift + $y0}]
        pin $name e [expr {$east - 1.2}] $y0 $east [expr {$y0 + 1.0}]
    }
}

# ============================================================================
# Build
# ============================================================================

# Box values and placements are given in internal units
snap internal
units internal

load tatchop_int1_core
int1_core::draw
load tatchop_int1_array
int1_array::draw
load tatchop_int1_amp
int1_amp::draw
load tatchop_int1
int1_top::draw

gds write tatchop_int1
quit -noprompt
