# Piglux OTA: input pair, cascodes, class-AB output and Miller compensation

source layout/wires.tcl
source layout/rows.tcl
load piglux_ota -force

set x 1.5
set floor 0.0
set spacing 2.0

# units on vbn, tail first
# Each half of the tail shares its row with one side's start sink and fixed
# sink, so both rows carry the same load on vbn.
set units [list [dummy xdummy_vbn_a0 n 4 2 1 vss] [unit xtail_a n 4 2 23 tail_mid vbn tail_src] \
    [unit xstart_sink_p n 4 2 4 start_p vbn mirror_src] [unit xfix_p n 4 2 1 outp vbn mirror_src] \
    [dummy xdummy_vbn_a1 n 4 2 1 vss]]
set floor [expr {[row vbn_a $x $floor $units] + $spacing}]
set units [list [dummy xdummy_vbn_b0 n 4 2 1 vss] [unit xtail_b n 4 2 23 tail_mid vbn tail_src] \
    [unit xstart_sink_n n 4 2 4 start_n vbn mirror_src] [unit xfix_n n 4 2 1 outn vbn mirror_src] \
    [unit xcm_limit n 4 2 1 cm_limit vbn mirror_src] [dummy xdummy_vbn_b1 n 4 2 1 vss]]
set floor [expr {[row vbn_b $x $floor $units] + $spacing}]

# tail cascode, with the other 4 um devices after its end dummy
set units [list [dummy xdummy_vcn_a0 n 4 2 1 vss] [unit xtail_cas_a n 4 2 23 tail vcn tail_mid] \
    [dummy xdummy_vcn_a1 n 4 2 1 vss] [unit xcm_out_p n 4 4 1 outp cmc mirror_src] \
    [unit xdet_p n 4 1 1 detect inp vss]]
set floor [expr {[row vcn_a $x $floor $units] + $spacing}]
set units [list [dummy xdummy_vcn_b0 n 4 2 1 vss] [unit xtail_cas_b n 4 2 23 tail vcn tail_mid] \
    [dummy xdummy_vcn_b1 n 4 2 1 vss] [unit xcm_out_n n 4 4 1 outn cmc mirror_src] \
    [unit xdet_n n 4 1 1 detect inn vss] [unit xmirror_sw n 4 0.15 1 mirror_src pd_b vss]]
set floor [expr {[row vcn_b $x $floor $units] + $spacing}]

# input pair and cascodes, interdigitated ABBA in two-finger units
# The cascode row repeats the pair row unit for unit, so each cascode unit
# stands over its own pair unit. The replica fingers sit at the ends, inside
# the dummies.
set pair [list [dummy xdummy_pair0 nl 5 1 1 vss] [unit xrep_p nl 5 1 1 rep_p inp tail]]
set cascode [list [dummy xdummy_cas0 nl 2 1 1 vss] [unit xrep_cas_p nl 2 1 1 load_gate casc_gate rep_p]]
set count(p) 0
set count(n) 0
foreach side [split [string repeat pnnp 5] ""] {
    set k [incr count($side)]
    set input [expr {$side eq "p" ? "inp" : "inn"}]
    lappend pair [unit xin_${side}_$k nl 5 1 2 drain_$side $input tail]
    lappend cascode [unit xcas_${side}_$k nl 2 1 2 stage1$side casc_gate drain_$side]
}
lappend pair [unit xrep_n nl 5 1 1 rep_n inn tail] [dummy xdummy_pair1 nl 5 1 1 vss]
lappend cascode [unit xrep_cas_n nl 2 1 1 load_gate casc_gate rep_n] [dummy xdummy_cas1 nl 2 1 1 vss] \
    [unit xclamp_p nl 1 0.5 1 stage1p stage1p stage1n] [unit xclamp_n nl 1 0.5 1 stage1n stage1n stage1p]
set floor [expr {[row pair $x $floor $pair] + $spacing}]
set floor [expr {[row cascode $x $floor $cascode] + $spacing}]

# output sinks, start-up switches and power-down devices
set units [list [unit xout_np n 1 2 5 outp sink_p vss] [unit xsink_diode_p n 1 2 1 sink_p sink_p vss] \
    [unit xsink_diode_n n 1 2 1 sink_n sink_n vss] [unit xout_nn n 1 2 5 outn sink_n vss] \
    [unit xstart_p n 1 0.15 1 stage1p detect start_p] [unit xstart_n n 1 0.15 1 stage1n detect start_n] \
    [unit xcasc_diode n 0.5 4 1 casc_gate casc_gate tail] [unit xcm_ctrl n 1.6 4 1 load_gate cmc cm_limit] \
    [unit xpd_n n 0.42 0.5 1 pd_b pd vss] [unit xoff_sink_p n 0.42 0.15 1 sink_p pd vss] \
    [unit xoff_sink_n n 0.42 0.15 1 sink_n pd vss] [unit xoff_outp n 0.42 0.15 1 outp pd vss] \
    [unit xoff_outn n 0.42 0.15 1 outn pd vss] [unit xtail_sw n 10 0.15 1 tail_src pd_b vss]]
set floor [expr {[row small $x $floor $units] + $spacing}]

# first-stage loads, common centroid about the diode unit
set units [list [dummy xdummy_load0 pl 3.75 3 1 vdd]]
set count(p) 0
set count(n) 0
foreach side [split pnpndnpnp ""] {
    if {$side eq "d"} {
        lappend units [unit xload_diode pl 3.75 3 1 load_gate load_gate vdd]
    } else {
        lappend units [unit xload_${side}_[incr count($side)] pl 3.75 3 2 stage1$side load_gate vdd]
    }
}
lappend units [dummy xdummy_load1 pl 3.75 3 1 vdd]
set floor [expr {[row loads $x $floor $units] + $spacing}]

# output pmos, each feeder in the middle of its own side
set units [list [dummy xdummy_out0 pl 2 2 1 vdd] \
    [unit xout_pp_1 pl 2 2 2 outp stage1p out_src] [unit xout_pp_2 pl 2 2 2 outp stage1p out_src] \
    [unit xfeed_p pl 2 2 1 sink_n stage1p out_src] \
    [unit xout_pp_3 pl 2 2 2 outp stage1p out_src] [unit xout_pp_4 pl 2 2 2 outp stage1p out_src] \
    [unit xout_pn_1 pl 2 2 2 outn stage1n out_src] [unit xout_pn_2 pl 2 2 2 outn stage1n out_src] \
    [unit xfeed_n pl 2 2 1 sink_p stage1n out_src] \
    [unit xout_pn_3 pl 2 2 2 outn stage1n out_src] [unit xout_pn_4 pl 2 2 2 outn stage1n out_src] \
    [dummy xdummy_out1 pl 2 2 1 vdd]]
set floor [expr {[row output $x $floor $units] + $spacing}]

# bias units, clamps and the output supply switch
# The high-threshold switch stands 1.5 um clear of the others.
set units [list [unit xcasc_src p 4 2 1 casc_src vbp vdd] [unit xcasc_src_cas p 4 2 1 casc_gate vcp casc_src] \
    [unit xdet_src p 4 2 1 detect vbp vdd] [unit xpd_p p 0.42 0.5 1 pd_b pd vdd] \
    [unit xoff_stage_p p 0.84 0.15 1 stage1p pd_b vdd] [unit xoff_stage_n p 0.84 0.15 1 stage1n pd_b vdd] \
    [unit xoff_load p 0.84 0.15 1 load_gate pd_b vdd] {gap 1.5} [unit xout_sw ph 20 0.15 1 out_src pd vdd]]
set rows_top [row switches $x $floor $units]

set rows_east 0.0
foreach name [array names row] {
    set rows_east [expr {max($rows_east, [lindex $row($name) 2])}]
}

# Miller capacitors, p1 p2 n2 n1 from the west
# The outer units are turned so that every bottom-plate contact faces out
# and the top-plate contacts of a pair face each other across a metal4
# bridge. Magic counts the metal4 of a full top-plate contact against the
# bottom plate on top of the device, about 53 fF a unit, so the contact is
# the generator's narrowest and is cut down to two cuts, as in the
# capacitor block.
set cap_pitch 29.0
set cap_west 14.5
set cap_y [expr {$rows_top + 18.5}]
set caps {xcc_p1 h xcc_p2 0 xcc_n2 h xcc_n1 0}
set index 0
foreach {name orient} $caps {
    set cap_x($name) [expr {$cap_west + $index * $cap_pitch}]
    set cap_cell [device $name sky130_fd_pr__cap_mim_m3_1 $cap_x($name) $cap_y $orient w 24.85 l 24.85 ccov +1.3]
    incr index
}
top_contact $cap_cell {-13.0 -12.325 -12.59 12.325} {-12.955 -0.4 -12.635 0.4}
foreach {side first second} {p xcc_p1 xcc_p2 n xcc_n2 xcc_n1} {
    set middle($side) [expr {($cap_x($first) + $cap_x($second)) / 2.0}]
    wire stage1${side}_bridge m4 [expr {$cap_x($first) + 12.7}] [expr {$cap_y - 0.405}] \
        [expr {$cap_x($second) - 12.7}] [expr {$cap_y + 0.405}]
    wire zero_${side}_bridge m3 [expr {$middle($side) - 2.0}] [expr {$cap_y - 8.0}] \
        [expr {$middle($side) + 2.0}] [expr {$cap_y - 6.0}]
}

# top plates down to the first-stage columns
# stage1n's drop stops above stage1p's lead, which runs under it to the east.
set lead(stage1p) [expr {$cap_y - 16.5}]
set lead(stage1n) [expr {$cap_y - 15.0}]
foreach side {p n} {
    set net stage1$side
    wire ${net}_drop m4 [expr {$middle($side) - 0.5}] [expr {$lead($net) - 0.25}] \
        [expr {$middle($side) + 0.5}] [expr {$cap_y - 0.4}]
    tap $net m4 $middle($side) $middle($side) $lead($net)
}

# nulling resistors beside the outer units
# Each runs down from the height of its capacitor row, zero end on top, and
# its length is the schematic's.
set rz_l 96
set rz_x(p) [expr {$cap_x(xcc_p1) - 16.0}]
set rz_x(n) [expr {$cap_x(xcc_n1) + 16.0}]
set rz_y [expr {$cap_y + 10.0 - $rz_l / 2.0}]
foreach {side strip} [list p [expr {$cap_x(xcc_p1) - 13.095}] n [expr {$cap_x(xcc_n1) + 13.095}]] {
    device xrz_$side sky130_fd_pr__res_high_po_0p35 $rz_x($side) $rz_y 0 w 0.35 l $rz_l
    set zero_y [expr {$rz_y + $rz_l / 2.0 + 1.0}]
    via zero_${side}_end m1 m4 $rz_x($side) $zero_y
    wire zero_${side}_lead m4 [expr {min($rz_x($side), $strip) - 0.25}] [expr {$zero_y - 0.25}] \
        [expr {max($rz_x($side), $strip) + 0.25}] [expr {$zero_y + 0.25}]
}
set out_y(p) [expr {$rz_y - $rz_l / 2.0 - 1.5}]
set out_y(n) [expr {$rz_y - $rz_l / 2.0 - 0.5}]
foreach side {p n} {
    via out${side}_end m1 m4 $rz_x($side) $out_y($side)
    tap out$side m4 $rz_x($side) $rz_x($side) $out_y($side)
}

# columns east of the rows
set ports {vdd vss pd inp inn outp outn cmc vbn vbp vcn vcp}
set channel [expr {$rows_east + 2.0}]
columns $channel $ports

# ports, then labels on the inner nets
set index 1
foreach net $ports {
    lassign $column($net) cx low high
    pin $net $index m3 [expr {$cx - 0.2}] [expr {$low - 0.25}] [expr {$cx + 0.2}] [expr {$low + 0.75}]
    incr index
}
foreach net {tail tail_mid tail_src drain_p drain_n stage1p stage1n casc_gate casc_src load_gate
             rep_p rep_n cm_limit mirror_src detect start_p start_n out_src sink_p sink_n pd_b} {
    label_net $net
}
foreach side {p n} {
    probe zero_$side m3 $middle($side) [expr {$cap_y - 7.0}]
}

finish piglux_ota
