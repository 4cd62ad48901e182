# Piglux integrating capacitors with reset and photodiode clamp

source layout/wires.tcl
source layout/tgate.tcl
load piglux_capacitors -force

# The top-plate contact is the narrowest the generator draws, on the channel
# side, and is then cut down to two cuts under the stub. Magic counts the
# metal4 of a contact against the bottom plate under the capm, on top of the
# device itself: about 53 fF a cell for a full contact, 2.9 fF for the whole
# narrow strip and 0.3 fF for the two cuts.
set unit_size 24.45
set unit [list w $unit_size l $unit_size ccov +1.3]

# Gaps between units stay as drawn for the 24.85 um unit, so the pitch
# follows the unit.
set pitch_x [expr {$unit_size + 6.15}]
set pitch_y [expr {$unit_size + 2.15}]

# unit cell edges from its origin, in um, contact side positive
# The generator centres the metal3 plate and puts the bottom-plate contact on
# one side, so odd columns are mirrored: every unit then has a top-plate
# channel on one side and a bottom-plate channel on the other.
set plate_x [expr {$unit_size / 2.0 + 0.93}]
set free_edge [expr {$plate_x - 0.395}]
set contact_x [expr {$plate_x - 0.26}]
set stub_in [expr {$plate_x - 0.355}]

# array, rows from the bottom
set rows {ABBA BAAB BAAB ABBA}
set count(A) 0
set count(B) 0
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set kind [string index [lindex $rows $row] $column]
        set side [expr {$column % 2 ? -1 : 1}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set name xcap_[string tolower $kind][incr count($kind)]
        set unit_cell [device $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$side > 0 ? 0 : "h"}] {*}$unit]
        lappend units [list $name $kind $column $row $side $x $y]
    }
}
set strip_edge [expr {$unit_size / 2.0 - 0.1}]
top_contact $unit_cell \
    [list [expr {-$free_edge - 0.04}] [expr {-$strip_edge}] [expr {0.37 - $free_edge}] $strip_edge] \
    [list [expr {0.005 - $free_edge}] -0.4 [expr {0.325 - $free_edge}] 0.4]

# channel centres: top plates west of column 0, between 1 and 2, east of 3
set top_channels [list [expr {-0.5 * $pitch_x}] [expr {1.5 * $pitch_x}] [expr {3.5 * $pitch_x}]]
set bottom_channels [list [expr {0.5 * $pitch_x}] [expr {2.5 * $pitch_x}]]

# dummy ring rows and columns, and the metal2 ring on their ties
set ring_south [expr {$unit_size / 2.0 - $pitch_y - 2.5}]
set ring_north [expr {3 * $pitch_y - $ring_south}]
set dummy_west [expr {$unit_size / 2.0 - $pitch_x - 2.5}]
set dummy_east [expr {3 * $pitch_x - $dummy_west}]
set ring_west [expr {$dummy_west - 3.17}]
set ring_east [expr {$dummy_east + 3.17}]

# bus heights
proc offset {base low high} {
    list [expr {$base + $low}] [expr {$base + $high}]
}
set top_a_bus [offset $ring_north 3.725 4.725]
set top_b_bus [offset $ring_north 5.525 7.125]
set bottom_a_bus [offset $ring_south -5.325 -4.325]
set bottom_b_bus [offset $ring_south -6.925 -5.925]
set strip_end [expr {3 * $pitch_y + 0.5}]

# top-plate strips: topa on metal4, topb on metal5
# Strips run only in the channels, never over a bottom plate. A topb unit
# reaches metal5 through a via beside its plate, since a via4 can't sit on
# the MIM contact.
foreach centre $top_channels {
    set index [lsearch $top_channels $centre]
    wire topa_strip$index m4 [expr {$centre - 0.5}] -0.5 [expr {$centre + 0.5}] [lindex $top_a_bus 1]
    wire topb_strip$index m5 [expr {$centre - 0.8}] -0.8 [expr {$centre + 0.8}] [lindex $top_b_bus 1]
}

# bottom-plate strips: bota on metal3, botb on metal4
foreach centre $bottom_channels {
    set index [lsearch $bottom_channels $centre]
    wire bota_strip$index m3 [expr {$centre - 1.65}] [lindex $bottom_a_bus 0] [expr {$centre - 0.65}] $strip_end
    wire botb_strip$index m4 [expr {$centre + 0.15}] [lindex $bottom_b_bus 0] [expr {$centre + 1.15}] $strip_end
}

# unit stubs into the channels
foreach entry $units {
    lassign $entry name kind column row side x y
    set bottom_centre [expr {$x + $side * ($plate_x + 2.145)}]
    set channel [expr {$x - $side * ($free_edge + 2.54)}]
    if {$kind eq "A"} {
        wire ${name}_top m4 [expr {$x - $side * ($free_edge - 0.15)}] [expr {$y - 0.5}] $channel [expr {$y + 0.5}]
        wire ${name}_bottom m3 [expr {$x + $side * $stub_in}] [expr {$y - 0.5}] \
            [expr {$bottom_centre - 0.65}] [expr {$y + 0.5}]
        wire ${name}_bottom_end m3 [expr {$bottom_centre - 1.65}] [expr {$y - 0.5}] \
            [expr {$bottom_centre - 0.65}] [expr {$y + 0.5}]
    } else {
        set via_x [expr {$channel + $side * 1.4}]
        wire ${name}_top m4 [expr {$x - $side * ($free_edge - 0.15)}] [expr {$y - 0.6}] $via_x [expr {$y + 0.6}]
        via ${name}_top m4 m5 $via_x $y
        wire ${name}_top_m5 m5 $via_x [expr {$y - 0.8}] $channel [expr {$y + 0.8}]
        wire ${name}_bottom m4 [expr {$x + $side * $stub_in}] [expr {$y - 0.5}] \
            [expr {$bottom_centre + 1.15}] [expr {$y + 0.5}]
        wire ${name}_bottom_end m4 [expr {$bottom_centre + 0.15}] [expr {$y - 0.5}] \
            [expr {$bottom_centre + 1.15}] [expr {$y + 0.5}]
    }
}

# dummy ring
# Narrow MIM units on all four sides give the outer units the same
# neighbours as the inner ones. Each dummy has its plates joined and tied to
# vss through a metal2 ring under its contact.
for {set column 0} {$column < 4} {incr column} {
    set side [expr {$column % 2 ? -1 : 1}]
    set x [expr {$column * $pitch_x}]
    foreach {edge y} [list south $ring_south north $ring_north] {
        set name xdummy_${edge}$column
        device $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$side > 0 ? 0 : "h"}] w $unit_size l 5
        wire ${name}_short m4 [expr {$x + $side * ($plate_x - 2.355)}] [expr {$y - 0.5}] \
            [expr {$x + $side * ($plate_x - 0.155)}] [expr {$y + 0.5}]
        via ${name}_tie m2 m3 [expr {$x + $side * $contact_x}] $y
    }
}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $pitch_y}]
    foreach {edge x side} [list west $dummy_west -1 east $dummy_east 1] {
        set name xdummy_${edge}$row
        device $name sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$side > 0 ? 0 : "h"}] w 5 l $unit_size
        wire ${name}_short m4 [expr {$x + $side * 1.2}] [expr {$y - 0.5}] [expr {$x + $side * 3.3}] [expr {$y + 0.5}]
        via ${name}_tie m2 m3 [expr {$x + $side * 3.17}] $y
    }
}
wire ring_south m2 $ring_west [expr {$ring_south - 0.2}] $ring_east [expr {$ring_south + 0.2}]
wire ring_north m2 $ring_west [expr {$ring_north - 0.2}] $ring_east [expr {$ring_north + 0.2}]
wire ring_west m2 [expr {$ring_west - 0.2}] [expr {$ring_south - 0.2}] [expr {$ring_west + 0.2}] [expr {$ring_north + 0.2}]
wire ring_east m2 [expr {$ring_east - 0.2}] [expr {$ring_south - 0.2}] [expr {$ring_east + 0.2}] [expr {$ring_north + 0.2}]

# switches east of the array
set switch_y 40.0
set reset_a_x [expr {$ring_east + 3.755}]
set reset_b_x [expr {$reset_a_x + 8.0}]
set clamp_x [expr {$reset_a_x + 16.0}]
set cells_x [expr {$reset_a_x + 22.0}]
set vss_y [expr {$switch_y - 4.7}]
set vdd_y [expr {$switch_y - 6.0}]
tgate xn_reset_a xp_reset_a $reset_a_x $switch_y
tgate xn_reset_b xp_reset_b $reset_b_x $switch_y
tgate xn_clamp xp_clamp $clamp_x $switch_y

# gate drive row
cell xtap_west sky130_fd_sc_hd__tapvpwrvgnd_1 $cells_x $vss_y
cell xreset_b sky130_fd_sc_hd__inv_1 [expr {$cells_x + 0.46}] $vss_y
cell xreset sky130_fd_sc_hd__inv_1 [expr {$cells_x + 1.84}] $vss_y
cell xclamp_b sky130_fd_sc_hd__nor2_1 [expr {$cells_x + 3.22}] $vss_y
cell xclamp sky130_fd_sc_hd__inv_1 [expr {$cells_x + 4.6}] $vss_y
cell xtap_east sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$cells_x + 5.98}] $vss_y

# supplies
wire vss_line m1 $ring_east [expr {$vss_y - 0.24}] $cells_x [expr {$vss_y + 0.24}]
via vss_ring m1 m2 $ring_east $vss_y
wire vdd_line m1 [expr {$reset_a_x + 2.8}] [expr {$vdd_y - 0.24}] [expr {$cells_x - 0.5}] [expr {$vdd_y + 0.24}]
via vdd_down m1 m2 [expr {$cells_x - 0.7}] $vdd_y
wire vdd_jump m2 [expr {$cells_x - 0.83}] $vdd_y [expr {$cells_x - 0.57}] [expr {$vss_y + 2.72}]
via vdd_up m1 m2 [expr {$cells_x - 0.7}] [expr {$vss_y + 2.72}]
wire vdd_stub m1 [expr {$cells_x - 0.83}] [expr {$vss_y + 2.48}] $cells_x [expr {$vss_y + 2.96}]
tgate_supplies xn_reset_a xp_reset_a $reset_a_x $switch_y $vss_y $vdd_y
tgate_supplies xn_reset_b xp_reset_b $reset_b_x $switch_y $vss_y $vdd_y
tgate_supplies xn_clamp xp_clamp $clamp_x $switch_y $vss_y $vdd_y

# gate tracks on metal3
set track(reset) [expr {$switch_y + 5.5}]
set track(reset_b) [expr {$switch_y + 6.5}]
set track(clamp) [expr {$switch_y + 7.5}]
set track(clamp_b) [expr {$switch_y + 8.5}]
set track(rst) [expr {$switch_y + 9.5}]
proc track {net x1 x2} {
    wire track_$net m3 $x1 [expr {$::track($net) - 0.25}] $x2 [expr {$::track($net) + 0.25}]
}
track reset [expr {$reset_a_x - 0.25}] [expr {$cells_x + 3.05}]
track reset_b [expr {$reset_a_x + 2.75}] [expr {$cells_x + 2.55}]
track clamp [expr {$clamp_x - 0.25}] [expr {$cells_x + 5.8}]
track clamp_b [expr {$clamp_x + 2.75}] [expr {$cells_x + 5.3}]
track rst [expr {$cells_x + 0.655}] [expr {$cells_x + 4.62}]
tgate_gates xn_reset_a xp_reset_a $reset_a_x $switch_y $track(reset) $track(reset_b)
tgate_gates xn_reset_b xp_reset_b $reset_b_x $switch_y $track(reset) $track(reset_b)
tgate_gates xn_clamp xp_clamp $clamp_x $switch_y $track(clamp) $track(clamp_b)

# cell pins up to the tracks
set pin_y [expr {$vss_y + 1.19}]
set low_y [expr {$vss_y + 0.65}]
set high_y [expr {$vss_y + 1.9}]
cell_pin reset_b_in [expr {$cells_x + 0.905}] $pin_y $low_y $track(rst)
cell_pin reset_b_out [expr {$cells_x + 1.395}] $pin_y $high_y $track(reset_b)
cell_pin reset_in [expr {$cells_x + 2.285}] $pin_y $low_y $track(reset_b)
cell_pin reset_out [expr {$cells_x + 2.775}] $pin_y $high_y $track(reset)
cell_pin clamp_b_out [expr {$cells_x + 3.91}] $pin_y $low_y $track(clamp_b)
cell_pin clamp_b_rst [expr {$cells_x + 4.37}] $pin_y [expr {$vss_y + 2.1}] $track(rst)
cell_pin clamp_in [expr {$cells_x + 5.045}] $pin_y $low_y $track(clamp_b)
cell_pin clamp_out [expr {$cells_x + 5.535}] $pin_y $high_y $track(clamp)
via pd_contact li m1 [expr {$cells_x + 3.45}] $pin_y

# switch terminals to the buses
set rise(reset_a) [expr {$reset_a_x + 1.45}]
set rise(reset_b) [expr {$reset_b_x + 1.45}]
set drop(reset_a) [expr {$reset_a_x - 1.45}]
set drop(reset_b) [expr {$reset_b_x - 1.45}]
proc middle {bus} {
    expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}
}
set level(topa) [middle $top_a_bus]
set level(topb) [middle $top_b_bus]
set level(bota) [middle $bottom_a_bus]
set level(botb) [middle $bottom_b_bus]
wire topa_rise m2 [expr {$rise(reset_a) - 0.2}] $switch_y [expr {$rise(reset_a) + 0.2}] $level(topa)
via topa_bus_via m2 m4 $rise(reset_a) $level(topa)
wire topb_rise m2 [expr {$rise(reset_b) - 0.2}] $switch_y [expr {$rise(reset_b) + 0.2}] $level(topb)
via topb_bus_via m2 m5 $rise(reset_b) $level(topb)
wire bota_drop m2 [expr {$drop(reset_a) - 0.2}] $level(bota) [expr {$drop(reset_a) + 0.2}] [expr {$switch_y - 1.5}]
via bota_bus_via m2 m3 $drop(reset_a) $level(bota)
wire botb_drop m2 [expr {$drop(reset_b) - 0.2}] $level(botb) [expr {$drop(reset_b) + 0.2}] [expr {$switch_y - 1.5}]
via botb_bus_via m2 m4 $drop(reset_b) $level(botb)

# buses
set first_top [expr {[lindex $top_channels 0] - 1.9}]
set first_bottom [expr {[lindex $bottom_channels 0] - 1.65}]
wire topa_bus m4 $first_top [lindex $top_a_bus 0] [expr {$rise(reset_a) + 0.3}] [lindex $top_a_bus 1]
wire topb_bus m5 [expr {$first_top - 0.16}] [lindex $top_b_bus 0] [expr {$rise(reset_b) + 0.8}] [lindex $top_b_bus 1]
wire bota_bus m3 $first_bottom [lindex $bottom_a_bus 0] [expr {$drop(reset_a) + 0.3}] [lindex $bottom_a_bus 1]
wire botb_bus m4 [expr {$first_bottom + 1.8}] [lindex $bottom_b_bus 0] [expr {$drop(reset_b) + 0.3}] [lindex $bottom_b_bus 1]

# ports
pin vdd 1 m1 [expr {$cells_x - 0.8}] [expr {$vss_y + 2.48}] [expr {$cells_x - 0.2}] [expr {$vss_y + 2.96}]
pin vss 2 m1 [expr {$cells_x - 1.8}] [expr {$vss_y - 0.24}] [expr {$cells_x - 1.2}] [expr {$vss_y + 0.24}]
pin rst 3 m3 [expr {$cells_x + 2.8}] [expr {$track(rst) - 0.25}] [expr {$cells_x + 3.3}] [expr {$track(rst) + 0.25}]
pin pd 4 m1 [expr {$cells_x + 3.335}] [expr {$pin_y - 0.2}] [expr {$cells_x + 3.565}] [expr {$pin_y + 0.2}]
pin topa 5 m4 [expr {$first_top + 1.0}] [lindex $top_a_bus 0] [expr {$first_top + 3.0}] [lindex $top_a_bus 1]
pin bota 6 m3 [expr {$first_bottom + 1.0}] [lindex $bottom_a_bus 0] [expr {$first_bottom + 3.0}] [lindex $bottom_a_bus 1]
pin topb 7 m5 [expr {$first_top + 2.0}] [lindex $top_b_bus 0] [expr {$first_top + 4.0}] [lindex $top_b_bus 1]
pin botb 8 m4 [expr {$first_bottom + 3.0}] [lindex $bottom_b_bus 0] [expr {$first_bottom + 5.0}] [lindex $bottom_b_bus 1]
tgate_pins $clamp_x $switch_y pdp 9 pdn 10

finish piglux_capacitors
