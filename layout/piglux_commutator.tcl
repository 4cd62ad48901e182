# Piglux commutator: eight transmission gates and their break-before-make drive

source layout/wires.tcl
source layout/tgate.tcl
load piglux_commutator -force

set switch_y 0.0
set pitch 8.0
set vss_y [expr {$switch_y - 4.7}]
set vdd_y [expr {$switch_y - 6.0}]

# gate row
# Each set A gate stands beside the set B gate on the same plate, and the
# pair shares that plate on the metal2 bridge under both gates.
set gates {
    {xna_top_a xpa_top_a topa sum_p gate_a gate_a_b}
    {xnb_top_a xpb_top_a topa sum_n gate_b gate_b_b}
    {xna_top_b xpa_top_b topb sum_n gate_a gate_a_b}
    {xnb_top_b xpb_top_b topb sum_p gate_b gate_b_b}
    {xna_bot_a xpa_bot_a bota out_n gate_a_bot gate_a_bot_b}
    {xnb_bot_a xpb_bot_a bota out_p gate_b_bot gate_b_bot_b}
    {xna_bot_b xpa_bot_b botb out_p gate_a_bot gate_a_bot_b}
    {xnb_bot_b xpb_bot_b botb out_n gate_b_bot gate_b_bot_b}
}

# gate tracks on metal3, and signal buses on metal4 above them
set level 5.5
foreach net {gate_a gate_a_b gate_b gate_b_b gate_a_bot gate_a_bot_b gate_b_bot gate_b_bot_b} {
    set track($net) [expr {$switch_y + $level}]
    set level [expr {$level + 1.0}]
}
set bus(sum_p) [expr {$switch_y + 14.5}]
set bus(sum_n) [expr {$switch_y + 15.5}]
set bus(out_p) [expr {$switch_y + 16.5}]
set bus(out_n) [expr {$switch_y + 17.5}]

set index 0
foreach entry $gates {
    lassign $entry nfet pfet plate signal ngate pgate
    set x [expr {$index * $pitch}]
    tgate $nfet $pfet $x $switch_y
    tgate_gates $nfet $pfet $x $switch_y $track($ngate) $track($pgate)
    lappend reach($ngate) $x
    lappend reach($pgate) [expr {$x + 3.0}]

    set rise [expr {$x + 1.45}]
    wire ${nfet}_signal m2 [expr {$rise - 0.2}] $switch_y [expr {$rise + 0.2}] $bus($signal)
    via ${nfet}_bus m2 m4 $rise $bus($signal)
    lappend span($signal) $rise

    if {$index % 2} {
        wire ${plate}_link m2 [expr {$x - $pitch + 4.65}] [expr {$switch_y - 1.7}] \
            [expr {$x - 1.65}] [expr {$switch_y - 1.3}]
        set plate_x($plate) [expr {$x - $pitch + 5.5}]
    }
    incr index
}
set row_end [expr {($index - 1) * $pitch + 4.75}]

foreach signal {sum_p sum_n out_p out_n} {
    set ends [lsort -real $span($signal)]
    wire ${signal}_bus m4 [expr {[lindex $ends 0] - 0.25}] [expr {$bus($signal) - 0.25}] \
        [expr {[lindex $ends end] + 0.25}] [expr {$bus($signal) + 0.25}]
}

# swap input inverter from generator devices
# Stacks of two on both sides, in the order vss, n2, n1, swap_b, p1, p2, vdd.
set input_x 64.0
set n2_x $input_x
set n1_x [expr {$input_x + 2.5}]
set p1_x [expr {$input_x + 5.5}]
set p2_x [expr {$input_x + 8.0}]
set mos {nf 1 guard 1 topc 1 botc 0 viagb 100}
device xswap_n2 sky130_fd_pr__nfet_01v8 $n2_x $switch_y 0 w 1 l 0.15 {*}$mos
device xswap_n1 sky130_fd_pr__nfet_01v8 $n1_x $switch_y 0 w 1 l 0.15 {*}$mos
device xswap_p1 sky130_fd_pr__pfet_01v8 $p1_x $switch_y 0 w 3 l 0.15 {*}$mos
device xswap_p2 sky130_fd_pr__pfet_01v8 $p2_x $switch_y 0 w 3 l 0.15 {*}$mos
wire swap_nwell_bridge nwell [expr {$p1_x + 1.0}] [expr {$switch_y - 2.42}] \
    [expr {$p2_x - 1.0}] [expr {$switch_y + 2.42}]

set low [expr {$switch_y - 0.4}]
set high [expr {$switch_y - 0.1}]
wire swap_n2_source m1 [expr {$n2_x - 0.335}] [expr {$switch_y - 1.1}] [expr {$n2_x - 0.105}] [expr {$switch_y - 0.6}]
wire swap_nstack m1 [expr {$n2_x + 0.105}] $low [expr {$n1_x - 0.105}] $high
wire swap_b_stack m1 [expr {$n1_x + 0.105}] $low [expr {$p1_x - 0.105}] $high
wire swap_pstack m1 [expr {$p1_x + 0.105}] $low [expr {$p2_x - 0.105}] $high
wire swap_p2_source m1 [expr {$p2_x + 0.105}] [expr {$switch_y - 2.1}] [expr {$p2_x + 0.335}] [expr {$switch_y - 1.6}]

# input gates to the swap bar
set swap_y [expr {$switch_y + 3.2}]
foreach {name x pad top} [list n2 $n2_x 0.505 1.46 n1 $n1_x 0.505 1.46 p1 $p1_x 1.525 2.9 p2 $p2_x 1.525 2.9] {
    wire swap_${name}_gate m1 [expr {$x - 0.145}] [expr {$switch_y + $pad}] [expr {$x + 0.145}] [expr {$switch_y + $top}]
    via swap_${name}_gate m1 m2 $x [expr {$switch_y + $top - 0.16}]
    wire swap_${name}_rise m2 [expr {$x - 0.13}] [expr {$switch_y + $top - 0.16}] [expr {$x + 0.13}] $swap_y
    via swap_${name}_bar m2 m3 $x $swap_y
}
wire swap_bar m3 [expr {$n2_x - 0.25}] [expr {$swap_y - 0.25}] [expr {$p2_x + 0.25}] [expr {$swap_y + 0.25}]

# bodies of the input devices
foreach {name x} [list n2 $n2_x n1 $n1_x] {
    wire swap_${name}_body m1 [expr {$x - 0.3}] $vss_y [expr {$x + 0.3}] [expr {$switch_y - 1.1}]
}
foreach {name x} [list p1 $p1_x p2 $p2_x] {
    wire swap_${name}_body m1 [expr {$x - 0.2}] [expr {$switch_y - 2.7}] [expr {$x + 0.2}] [expr {$switch_y - 2.1}]
    via swap_${name}_body m1 m2 $x [expr {$switch_y - 2.55}]
    wire swap_${name}_body_jump m2 [expr {$x - 0.13}] $vdd_y [expr {$x + 0.13}] [expr {$switch_y - 2.55}]
    via swap_${name}_body_line m1 m2 $x $vdd_y
}

# drive row of kit cells
set cells_x 75.0
set row {
    xtap_0 tapvpwrvgnd_1 0.46
    xswap_t inv_1 1.38
    xenable_a nor2_1 1.38
    xdrive_a_b inv_2 1.38
    xdrive_a inv_2 1.38
    xbottom_a_mid inv_1 1.38
    xbottom_a_b inv_1 1.38
    xbottom_a inv_2 1.38
    xdelay_a1 nor4_1 2.3
    xdelay_a2 nand4_1 2.3
    xtap_1 tapvpwrvgnd_1 0.46
    xenable_b nor2_1 1.38
    xdrive_b_b inv_2 1.38
    xdrive_b inv_2 1.38
    xbottom_b_mid inv_1 1.38
    xbottom_b_b inv_1 1.38
    xbottom_b inv_2 1.38
    xdelay_b1 nor4_1 2.3
    xdelay_b2 nand4_1 2.3
    xtap_2 tapvpwrvgnd_1 0.46
}
set cells_end [cell_row $row $cells_x $vss_y]

# supplies
wire vss_line m1 -2.0 [expr {$vss_y - 0.24}] $cells_x [expr {$vss_y + 0.24}]
wire vdd_line m1 -2.0 [expr {$vdd_y - 0.24}] [expr {$cells_x - 0.5}] [expr {$vdd_y + 0.24}]
via vdd_down m1 m2 [expr {$cells_x - 0.7}] $vdd_y
wire vdd_jump m2 [expr {$cells_x - 0.83}] $vdd_y [expr {$cells_x - 0.57}] [expr {$vss_y + 2.72}]
via vdd_up m1 m2 [expr {$cells_x - 0.7}] [expr {$vss_y + 2.72}]
wire vdd_stub m1 [expr {$cells_x - 0.83}] [expr {$vss_y + 2.48}] $cells_x [expr {$vss_y + 2.96}]
set index 0
foreach entry $gates {
    lassign $entry nfet pfet
    tgate_supplies $nfet $pfet [expr {$index * $pitch}] $switch_y $vss_y $vdd_y
    incr index
}

# local tracks over the drive row
foreach {net level} {
    swap_t 13.5 bottom_a_mid 13.5 delay_a 13.5 enable_b 13.5 bottom_b_mid 13.5 delay_b 13.5
    enable_a 14.5 hold_b 15.5 swap_b 16.5 hold_a 17.5
} {
    set track($net) [expr {$switch_y + $level}]
}

# cell pins: cell, pin x, net, pin height, via height, width
# Heights are from the cell's lower edge. Inputs drop to a via at 0.65 and
# outputs rise to one at 1.9. The nor4 output is taken at its upper left
# corner and the nand4 input straight up from its pin, where the pins of
# those cells leave too little room for a via beside them.
set pins {
    xswap_t 0.485 swap_b 1.19 0.65 0.26
    xswap_t 0.935 swap_t 1.19 1.9 0.26
    xenable_a 0.26 hold_b 1.19 0.65 0.26
    xenable_a 0.69 enable_a 1.19 1.9 0.26
    xenable_a 1.12 swap_t 1.19 0.65 0.26
    xdrive_a_b 0.27 enable_a 1.19 0.65 0.26
    xdrive_a_b 0.73 gate_a_b 1.19 1.9 0.26
    xdrive_a 0.27 gate_a_b 1.19 0.65 0.26
    xdrive_a 0.73 gate_a 1.19 1.9 0.26
    xbottom_a_mid 0.485 gate_a_b 1.19 0.65 0.26
    xbottom_a_mid 0.935 bottom_a_mid 1.19 1.9 0.26
    xbottom_a_b 0.485 bottom_a_mid 1.19 0.65 0.26
    xbottom_a_b 0.935 gate_a_bot_b 1.19 1.9 0.26
    xbottom_a 0.27 gate_a_bot_b 1.19 0.65 0.26
    xbottom_a 0.73 gate_a_bot 1.19 1.9 0.26
    xdelay_a1 2.085 gate_a_bot 1.2 0.65 0.26
    xdelay_a1 0.255 delay_a 1.95 1.95 0.26
    xdelay_a2 2.095 delay_a 1.33 1.33 0.16
    xdelay_a2 1.71 hold_a 1.16 1.9 0.16
    xenable_b 0.26 hold_a 1.19 0.65 0.26
    xenable_b 0.69 enable_b 1.19 1.9 0.26
    xenable_b 1.12 swap_b 1.19 0.65 0.26
    xdrive_b_b 0.27 enable_b 1.19 0.65 0.26
    xdrive_b_b 0.73 gate_b_b 1.19 1.9 0.26
    xdrive_b 0.27 gate_b_b 1.19 0.65 0.26
    xdrive_b 0.73 gate_b 1.19 1.9 0.26
    xbottom_b_mid 0.485 gate_b_b 1.19 0.65 0.26
    xbottom_b_mid 0.935 bottom_b_mid 1.19 1.9 0.26
    xbottom_b_b 0.485 bottom_b_mid 1.19 0.65 0.26
    xbottom_b_b 0.935 gate_b_bot_b 1.19 1.9 0.26
    xbottom_b 0.27 gate_b_bot_b 1.19 0.65 0.26
    xbottom_b 0.73 gate_b_bot 1.19 1.9 0.26
    xdelay_b1 2.085 gate_b_bot 1.2 0.65 0.26
    xdelay_b1 0.255 delay_b 1.95 1.95 0.26
    xdelay_b2 2.095 delay_b 1.33 1.33 0.16
    xdelay_b2 1.71 hold_b 1.16 1.9 0.16
}
foreach {name pin_x net pin_y via_y width} $pins {
    set x [expr {$origin($name) + $pin_x}]
    cell_pin ${name}_[string map {. _} $pin_x] $x [expr {$vss_y + $pin_y}] [expr {$vss_y + $via_y}] $track($net) $width
    lappend reach($net) $x
}

# unused delay inputs: nor4 to vss, nand4 to vdd
foreach name {xdelay_a1 xdelay_b1} {
    foreach {pin x y} {d 0.2 0.95 c 0.96 1.2 b 1.47 1.16} {
        tie ${name}_$pin [expr {$origin($name) + $x}] [expr {$vss_y + $y}] $vss_y
    }
}
foreach name {xdelay_a2 xdelay_b2} {
    foreach {pin x} {d 0.25 c 0.785 b 1.3} {
        tie ${name}_$pin [expr {$origin($name) + $x}] [expr {$vss_y + 1.16}] [expr {$vss_y + 2.72}]
    }
}

# swap_b from the input stack to its track
set swap_b_x [expr {($n1_x + $p1_x) / 2.0}]
via swap_b_up m1 m2 $swap_b_x [expr {$switch_y - 0.25}]
wire swap_b_rise m2 [expr {$swap_b_x - 0.13}] [expr {$switch_y - 0.25}] [expr {$swap_b_x + 0.13}] $track(swap_b)
via swap_b_track m2 m3 $swap_b_x $track(swap_b)
lappend reach(swap_b) $swap_b_x

# delay loads above the drive row
# The loads sit off the devices and at least 1.5 um from any track. Those on
# the right are mirrored, so every bottom-plate contact faces the vss strap
# between the columns and every top plate leaves on the outer side.
set load_left [expr {$cells_x + 11.0}]
set load_right [expr {$cells_x + 27.96}]
set load_low [expr {$switch_y + 26.0}]
set load_high [expr {$switch_y + 41.5}]
set load {w 13.1 l 13.1}
device xload_a1 sky130_fd_pr__cap_mim_m3_1 $load_left $load_low 0 {*}$load
device xload_b1 sky130_fd_pr__cap_mim_m3_1 $load_right $load_low h {*}$load
device xload_a2 sky130_fd_pr__cap_mim_m3_1 $load_left $load_high 0 {*}$load
device xload_b2 sky130_fd_pr__cap_mim_m3_1 $load_right $load_high h {*}$load

# top plates to their tracks
foreach {net x} [list delay_a [expr {$cells_x + 12.0}] delay_b [expr {$cells_x + 26.0}]] {
    via ${net}_load m3 m4 $x $track($net)
    wire ${net}_load m4 [expr {$x - 0.25}] $track($net) [expr {$x + 0.25}] [expr {$load_low - 5.5}]
    lappend reach($net) $x
}
set hold_a_x [expr {$cells_x + 2.25}]
set hold_b_x [expr {$cells_x + 36.5}]
wire hold_a_load m4 [expr {$hold_a_x - 0.25}] [expr {$load_high - 0.5}] [expr {$load_left - 6.6}] [expr {$load_high + 0.5}]
wire hold_b_load m4 [expr {$load_right + 6.6}] [expr {$load_high - 0.5}] [expr {$hold_b_x + 0.25}] [expr {$load_high + 0.5}]
foreach {net x} [list hold_a $hold_a_x hold_b $hold_b_x] {
    via ${net}_load m3 m4 $x $track($net)
    wire ${net}_load_drop m4 [expr {$x - 0.25}] $track($net) [expr {$x + 0.25}] [expr {$load_high + 0.5}]
    lappend reach($net) $x
}

# bottom plates to vss
set strap_x [expr {$cells_x + 19.4}]
wire load_vss_strap m4 [expr {$load_left + 6.98}] [expr {$load_low - 6.69}] \
    [expr {$load_right - 6.98}] [expr {$load_high + 6.69}]
wire load_vss_drop m4 [expr {$strap_x - 0.4}] $vss_y [expr {$strap_x + 0.4}] [expr {$load_low - 6.69}]
via load_vss m1 m4 $strap_x $vss_y

# tracks, each from its first via to its last
# Each gate track starts west of the first gate it serves, so it crosses
# every signal riser of its plates and couples equally into both halves.
foreach net {gate_a gate_a_b gate_b gate_b_b} {
    set start($net) -1.0
}
foreach net {gate_a_bot gate_a_bot_b gate_b_bot gate_b_bot_b} {
    set start($net) [expr {4 * $pitch - 1.0}]
}
foreach net [array names start] {
    lappend reach($net) $start($net)
}
foreach net [array names reach] {
    set ends [lsort -real $reach($net)]
    wire track_$net m3 [expr {[lindex $ends 0] - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {[lindex $ends end] + 0.25}] [expr {$track($net) + 0.25}]
}

# probes on the gate tracks
foreach net {gate_a gate_a_b gate_b gate_b_b gate_a_bot gate_a_bot_b gate_b_bot gate_b_bot_b} {
    probe $net m3 $start($net) $track($net)
}

# ports
pin vdd 1 m1 [expr {$cells_x - 0.8}] [expr {$vss_y + 2.48}] [expr {$cells_x - 0.2}] [expr {$vss_y + 2.96}]
pin vss 2 m1 [expr {$cells_x - 1.8}] [expr {$vss_y - 0.24}] [expr {$cells_x - 1.2}] [expr {$vss_y + 0.24}]
pin swap 3 m3 [expr {$n2_x + 0.5}] [expr {$swap_y - 0.25}] [expr {$n2_x + 1.5}] [expr {$swap_y + 0.25}]
set index 4
foreach signal {sum_p sum_n out_p out_n} {
    set first [lindex [lsort -real $span($signal)] 0]
    pin $signal $index m4 [expr {$first + 0.5}] [expr {$bus($signal) - 0.25}] \
        [expr {$first + 2.5}] [expr {$bus($signal) + 0.25}]
    incr index
}
foreach plate {topa bota topb botb} {
    pin $plate $index m2 [expr {$plate_x($plate) - 0.7}] [expr {$switch_y - 1.7}] \
        [expr {$plate_x($plate) + 0.7}] [expr {$switch_y - 1.3}]
    incr index
}

finish piglux_commutator
