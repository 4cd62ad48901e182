# Wire, via, pin and placement procedures shared by the block scripts

namespace eval wires {
    variable grid 0.005

    # cut size, lower pad, upper pad (x y) of each cut, in um
    # Pads meet the one-direction enclosure in y and the least areas of
    # metal3 and metal4, so a stack can stand alone.
    variable cuts {
        li  {mcon 0.17 {0.17 0.17} {0.23 0.29} m1}
        m1  {via1 0.26 {0.26 0.32} {0.26 0.32} m2}
        m2  {via2 0.28 {0.28 0.37} {0.5 0.5} m3}
        m3  {via3 0.32 {0.5 0.5} {0.5 0.5} m4}
        m4  {via4 1.18 {1.2 1.2} {1.6 1.6} m5}
    }
    variable order {li m1 m2 m3 m4 m5}
}

proc wires::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc wires::area {x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc wires::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc wires::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# wire NAME LAYER x1 y1 x2 y2
proc wire {name layer x1 y1 x2 y2} {
    wires::rect $layer $x1 $y1 $x2 $y2
    set ::wire($name) [list $layer $x1 $y1 $x2 $y2]
}

# via NAME FROM TO x y: a stack of cuts centred on one point
proc via {name from to x y} {
    set first [lsearch $wires::order $from]
    set last [lsearch $wires::order $to]
    if {$first < 0 || $last <= $first} {
        error "via $name: no stack from $from to $to"
    }
    foreach layer [lrange $wires::order $first [expr {$last - 1}]] {
        lassign [dict get $wires::cuts $layer] cut size lower upper above
        wires::centred $layer $x $y {*}$lower
        wires::centred $above $x $y {*}$upper
        wires::centred $cut $x $y $size $size
    }
    set ::via($name) [list $from $to $x $y]
}

# pin NAME INDEX LAYER x1 y1 x2 y2: a port label on metal that is drawn already
proc pin {name index layer x1 y1 x2 y2} {
    wires::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    select area label
    port make $index
    select clear
}

# probe NAME LAYER x y: a plain label on an inner net that a testbench reads
proc probe {name layer x y} {
    wires::centred $layer $x $y 0.2 0.2
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# device NAME GENERATOR x y ORIENT PARAMETERS: a kit generator cell with its origin at x y
proc device {name generator x y orient args} {
    set def [magic::gencell_makecell sky130::$generator {*}$args]
    box values 0 0 0 0
    set place [list child 0 0 parent [wires::snap $x]um [wires::snap $y]um]
    if {$orient in {0 ""}} {
        getcell $def {*}$place
    } else {
        getcell $def $orient {*}$place
    }
    identify $name
    return $def
}

# cell NAME TYPE x y: a kit standard cell with its lower left corner at x y
proc cell {name type x y} {
    box values 0 0 0 0
    getcell $type child 0 0 parent [wires::snap $x]um [wires::snap $y]um
    identify $name
}

# cell_row CELLS x y: standard cells side by side from x, CELLS a list of
# name, type (without the library prefix) and width; sets ::origin(NAME) to
# each cell's x and returns the row's east end
proc cell_row {cells x y} {
    foreach {name type width} $cells {
        cell $name sky130_fd_sc_hd__$type $x $y
        set ::origin($name) $x
        set x [expr {$x + $width}]
    }
    return $x
}

# cell_pin NAME x PIN_Y VIA_Y TRACK_Y [WIDTH]: a standard-cell pin up to its metal3 track
# Inputs drop to a via below the pin and outputs rise to one above it, so
# that neighbouring metal1 stays apart.
proc cell_pin {name x pin_y via_y track_y {width 0.26}} {
    set half [expr {$width / 2.0}]
    via ${name}_contact li m1 $x $pin_y
    wire ${name}_metal1 m1 [expr {$x - $half}] [expr {min($pin_y, $via_y) - 0.16}] \
        [expr {$x + $half}] [expr {max($pin_y, $via_y) + 0.16}]
    via ${name}_via m1 m2 $x $via_y
    wire ${name}_rise m2 [expr {$x - $half}] $via_y [expr {$x + $half}] $track_y
    via ${name}_track m2 m3 $x $track_y
}

# tie NAME x PIN_Y RAIL_Y: a standard-cell input strapped on metal1 to a supply rail
proc tie {name x pin_y rail_y} {
    via ${name}_contact li m1 $x $pin_y
    wire ${name}_strap m1 [expr {$x - 0.085}] $pin_y [expr {$x + 0.085}] $rail_y
}

# top_contact DEF STRIP CONTACT: a generated MIM cell's top-plate contact cut down to one box
# Both boxes are x1 y1 x2 y2 in the cell's own um. The capm under the strip is
# filled in again, and the metal4 overlaps the contact by 0.005 um as the
# generator draws it. Call it after the last instance is placed, because placing
# another one redraws the cell.
proc top_contact {def strip contact} {
    pushstack $def
    wires::area {*}$strip
    erase mimcc
    erase m4
    paint mimcap
    lassign $contact x1 y1 x2 y2
    wires::rect m4 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
    wires::rect mimcc $x1 $y1 $x2 $y2
    popstack
}

# finish BLOCK: write the block, its generated cells and its GDS into build/layout
proc finish {block} {
    set out build/layout
    file mkdir $out
    set cells [list $block]
    foreach name [cellname list allcells] {
        if {[string match sky130_fd_pr__* $name]} {
            lappend cells $name
        }
    }
    foreach name $cells {
        cellname filepath $name $out
    }
    writeall force {*}$cells
    gds write $out/$block.gds
    quit -noprompt
}
