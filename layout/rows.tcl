# Device rows for the amplifier blocks
#
# A row is a line of generator cells with their diffusion bottoms on one
# baseline. Source and drain stripes run down to metal2 tracks under the row
# and gates run up to tracks above it, one track a net, all under one tap
# ring. columns then joins the tracks of each net on a metal3 column east of
# the rows.

namespace eval rows {
    variable generators {
        n sky130_fd_pr__nfet_01v8
        nl sky130_fd_pr__nfet_01v8_lvt
        p sky130_fd_pr__pfet_01v8
        pl sky130_fd_pr__pfet_01v8_lvt
        ph sky130_fd_pr__pfet_01v8_hvt
    }
    variable pitch 0.5
    variable gap 0.4
    variable made
    array set made {}
}

# unit INSTANCE KIND W L NF DRAIN GATE SOURCE: one generator cell, stripes from source
proc unit {instance kind w l nf drain gate source} {
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$i % 2 ? $drain : $source}]
    }
    list $instance $kind $w $l $nf $stripes $gate
}

# dummy INSTANCE KIND W L NF NET: a unit with every terminal on one supply
proc dummy {instance kind w l nf net} {
    unit $instance $kind $w $l $nf $net $net $net
}

# tap NET LAYER x1 x2 y: a point where a horizontal wire of NET meets its column
proc tap {net layer x1 x2 y} {
    lappend ::taps($net) [list $layer [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y]
}

proc rows::cell {kind w l nf} {
    variable generators
    variable made
    set key "$kind $w $l $nf"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::[dict get $generators $kind] \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    }
    return $made($key)
}

# ring KIND x1 y1 x2 y2: a tap ring on local interconnect, outer edges given
# The corners are drawn as the generators draw them, diffusion and local
# interconnect without contacts.
proc rows::ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact ${diff}cont
    wires::rect $contact [expr {$x1 + 0.48}] [expr {$y2 - 0.17}] [expr {$x2 - 0.48}] $y2
    wires::rect $contact [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + 0.17}]
    wires::rect $contact $x1 [expr {$y1 + 0.48}] [expr {$x1 + 0.17}] [expr {$y2 - 0.48}]
    wires::rect $contact [expr {$x2 - 0.17}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
    foreach {cx cy sx sy} [list $x1 $y1 1 1 $x2 $y1 -1 1 $x1 $y2 1 -1 $x2 $y2 -1 -1] {
        foreach layer [list $diff locali] {
            wires::rect $layer $cx $cy [expr {$cx + $sx * 0.48}] [expr {$cy + $sy * 0.17}]
            wires::rect $layer $cx $cy [expr {$cx + $sx * 0.17}] [expr {$cy + $sy * 0.48}]
        }
    }
}

# row NAME x FLOOR UNITS: places a row whose ring starts at FLOOR, returns its top
# A unit may also be {gap WIDTH} for more room before the next one.
proc row {name x floor units} {
    set kind [string index [lindex $units 0 1] 0]
    set supply [expr {$kind eq "p" ? "vdd" : "vss"}]
    set offset [expr {$kind eq "p" ? -0.18 : -0.155}]
    set pad [expr {$kind eq "p" ? 0.205 : 0.16}]

    # nets of the row, in order of first use
    set lower {}
    set upper {}
    foreach entry $units {
        if {[lindex $entry 0] eq "gap"} continue
        foreach net [lindex $entry 5] {
            if {$net ni $lower} {lappend lower $net}
        }
        set gate [lindex $entry 6]
        if {$gate ni $upper} {lappend upper $gate}
    }

    set base [expr {$floor + 0.72 + $rows::pitch * ([llength $lower] - 1) + 0.55}]
    set index 0
    foreach net $lower {
        set level($net) [expr {$base - 0.55 - $rows::pitch * $index}]
        incr index
    }

    # units
    set cursor $x
    set top $base
    set stripes {}
    set gates {}
    foreach entry $units {
        if {[lindex $entry 0] eq "gap"} {
            set cursor [expr {$cursor + [lindex $entry 1]}]
            continue
        }
        lassign $entry instance type w l nf nets gate
        set width [expr {$nf * $l + ($nf + 1) * 0.29}]
        set def [rows::cell $type $w $l $nf]
        box values 0 0 0 0
        getcell $def child 0 0 parent [wires::snap [expr {$cursor + $width / 2.0}]]um \
            [wires::snap [expr {$base + $w / 2.0 - $offset}]]um
        identify $instance
        set i 0
        foreach net $nets {
            lappend stripes [list [expr {$cursor + 0.145 + $i * ($l + 0.29)}] $net]
            incr i
        }
        for {set j 0} {$j < $nf} {incr j} {
            lappend gates [list [expr {$cursor + 0.29 + $l / 2.0 + $j * ($l + 0.29)}] \
                [expr {$base + $w + $pad}] $gate]
        }
        set top [expr {max($top, $base + $w + $pad + 0.23)}]
        set cursor [expr {$cursor + $width + $rows::gap}]
    }
    set east [expr {$cursor - $rows::gap}]

    set index 0
    foreach net $upper {
        set level(gate,$net) [expr {$top + 0.45 + $rows::pitch * $index}]
        incr index
    }

    # stripes down, gates up
    set count 0
    foreach stripe $stripes {
        lassign $stripe sx net
        set y $level($net)
        wire ${name}_sd$count m1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$base + 0.3}]
        via ${name}_sd$count m1 m2 $sx $y
        lappend reach($net) $sx
        incr count
    }
    set count 0
    foreach entry $gates {
        lassign $entry gx gy net
        set y $level(gate,$net)
        wire ${name}_g$count m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$y + 0.16}]
        via ${name}_g$count m1 m2 $gx $y
        lappend reach(gate,$net) $gx
        incr count
    }

    # tracks, drawn by columns out to their columns
    foreach key [array names reach] {
        set ends [lsort -real $reach($key)]
        set net [lindex [split $key ,] end]
        tap $net m2 [expr {[lindex $ends 0] - 0.2}] [expr {[lindex $ends end] + 0.2}] $level($key)
    }

    # tap ring, tied at its south-east corner
    set west [expr {$x - 1.0}]
    set ring_east [expr {$east + 1.0}]
    set ceiling [expr {$top + 0.45 + $rows::pitch * ([llength $upper] - 1) + 0.72}]
    rows::ring $kind $west $floor $ring_east $ceiling
    set tie_x [expr {$ring_east + 0.4}]
    set tie_y [expr {$floor + 0.085}]
    wire ${name}_tie li [expr {$ring_east - 0.17}] $floor [expr {$tie_x + 0.085}] [expr {$floor + 0.17}]
    via ${name}_tie li m1 $tie_x $tie_y
    via ${name}_tie_up m1 m2 $tie_x $tie_y
    tap $supply m2 $tie_x $tie_x $tie_y

    if {$kind eq "p"} {
        wires::rect nwell [expr {$west - 0.3}] [expr {$floor - 0.3}] [expr {$ring_east + 0.3}] [expr {$ceiling + 0.3}]
    } else {
        wires::rect pwell [expr {$west - 0.18}] [expr {$floor - 0.18}] [expr {$ring_east + 0.18}] [expr {$ceiling + 0.18}]
    }
    set ::row($name) [list $west $floor $ring_east $ceiling]
    return $ceiling
}

# columns x PORTS: a metal3 column for each net of two taps or more and for each port
# Columns share a slot where their spans stay 1 um apart. Returns the east
# edge of the columns.
proc columns {x ports} {
    set nets {}
    foreach net [array names ::taps] {
        set ys {}
        foreach entry $::taps($net) {
            lappend ys [lindex $entry 3]
        }
        set ys [lsort -real $ys]
        if {[llength $ys] > 1 || $net in $ports} {
            lappend nets [list $net [lindex $ys 0] [lindex $ys end]]
        } else {
            lassign [lindex $::taps($net) 0] layer x1 x2 y
            wire track_$net $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            set ::track($net) [list $layer $x1 $y]
        }
    }
    set slots {}
    foreach entry [lsort -real -index 1 $nets] {
        lassign $entry net low high
        set slot 0
        while {$slot < [llength $slots] && [lindex $slots $slot] > $low - 1.0} {
            incr slot
        }
        if {$slot < [llength $slots]} {
            lset slots $slot $high
        } else {
            lappend slots $high
        }
        set cx [expr {$x + 1.0 * $slot}]
        set ::column($net) [list $cx $low $high]
        wire column_$net m3 [expr {$cx - 0.2}] [expr {$low - 0.25}] [expr {$cx + 0.2}] [expr {$high + 0.25}]
        set count 0
        foreach tap $::taps($net) {
            lassign $tap layer x1 x2 y
            set width [expr {$layer eq "m2" ? 0.15 : 0.25}]
            wire ${net}_tap$count $layer [expr {min($x1, $cx)}] [expr {$y - $width}] \
                [expr {max($x2, $cx)}] [expr {$y + $width}]
            if {$layer eq "m2"} {
                via ${net}_tap$count m2 m3 $cx $y
            } else {
                via ${net}_tap$count m3 $layer $cx $y
            }
            incr count
        }
    }
    return [expr {$x + 1.0 * [llength $slots]}]
}

# label NET: a probe label on the net's column, or on its track
proc label_net {net} {
    if {[info exists ::column($net)]} {
        lassign $::column($net) cx low high
        probe $net m3 $cx $low
    } else {
        lassign $::track($net) layer x y
        probe $net $layer [expr {$x + 0.3}] $y
    }
}
