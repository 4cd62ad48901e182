# Piglux switched-capacitor common-mode feedback and its references

source layout/wires.tcl
load piglux_cmfb -force

# The outp half lies west of x = 0 and the outn half mirrors it to the east.
# The phase logic, the control-node clamp and the hold capacitor sit on the
# axis, and the references below the switch row.
set switch_y 20.0
set line_y [expr {$switch_y - 2.0}]
set cells_y 29.0
set cap_y 50.0
set vss_spine 33.0
set vdd_spine 34.0
set ref_vss_y 0.5
set ref_vdd_y 10.0

# tracks on metal3
# Source and drain nets run below the switch row, gate nets between it and
# the phase logic, and the logic's own nets above the cell row.
foreach {net level} {
    vref 11 vocm 12 cmc 13 bot_p 14 bot_n 14 top_p 15 top_n 15 outp 16 outn 16
    pd 23 ph1_on 24 ph2_on 25 ph1_b 26 ph2_b 27
    cmclk 33 cmclk_b 34 ph1 35 ph2 35
} {
    set track($net) $level
}

# generated MOS geometry from the device origin, in um
# terminal offset, terminal centre, gate contact top, gate via height,
# lower and upper edge of the guard ring's metal1 strip
set mos {nf 1 guard 1 topc 1 botc 0 viagb 100}
set shape(switch_n) {0.22 -0.155 0.445 1.29 -0.955 -0.725}
set shape(switch_p) {0.32 -0.18 0.675 1.59 -1.19 -0.96}
set generator(switch_n) {sky130_fd_pr__nfet_01v8 w 0.42 l 0.15}
set generator(switch_p) {sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35}

# switch row, outp half from the axis outwards: name kind x west east gate
set switches {
    xbot_ref_p switch_n -2.5 bot_p vref ph1_on
    xbot_cmc_p switch_n -5.0 cmc bot_p ph2_on
    xtop_cm_pn switch_n -7.5 top_p vocm ph1_on
    xtop_out_pn switch_n -10.0 outp top_p ph2_on
    xtop_cm_pp switch_p -13.0 top_p vocm ph1_b
    xtop_out_pp switch_p -15.5 outp top_p ph2_b
}
set mirror {bot_p bot_n top_p top_n outp outn}
set row {}
foreach {name kind x west east gate} $switches {
    lappend row [list $name $kind $x $west $east $gate]
    set twin [string map {_pn _nn _pp _np _p _n} $name]
    lappend row [list $twin $kind [expr {-$x}] \
        [string map $mirror $east] [string map $mirror $west] $gate]
}
lappend row [list xcmc_off switch_n 0.0 cmc vss pd]

foreach entry $row {
    lassign $entry name kind x west east gate
    lassign $shape($kind) offset centre gate_top via_height ring_low ring_high
    set parameters [lrange $generator($kind) 1 end]
    device $name [lindex $generator($kind) 0] $x $switch_y 0 {*}$parameters {*}$mos

    # gate up to its track
    set half [expr {$kind eq "switch_n" ? 0.145 : 0.155}]
    wire ${name}_gate m1 [expr {$x - $half}] [expr {$switch_y + $gate_top - 0.23}] \
        [expr {$x + $half}] [expr {$switch_y + $via_height + 0.16}]
    via ${name}_gate m1 m2 $x [expr {$switch_y + $via_height}]
    wire ${name}_gate_rise m2 [expr {$x - 0.13}] [expr {$switch_y + $via_height}] \
        [expr {$x + 0.13}] $track($gate)
    via ${name}_gate_track m2 m3 $x $track($gate)
    lappend reach($gate) $x

    # source and drain down to their tracks
    foreach {side net} [list -1 $west 1 $east] {
        set terminal_x [expr {$x + $side * $offset}]
        if {$net eq "vss"} {
            wire ${name}_source m1 [expr {$terminal_x - 0.115}] [expr {$switch_y + $ring_low}] \
                [expr {$terminal_x + 0.115}] [expr {$switch_y + $centre}]
            continue
        }
        set terminal_y [expr {$switch_y + $centre}]
        via ${name}_${net} m1 m2 $terminal_x $terminal_y
        wire ${name}_${net}_drop m2 [expr {$terminal_x - 0.13}] $track($net) \
            [expr {$terminal_x + 0.13}] $terminal_y
        via ${name}_${net}_track m2 m3 $terminal_x $track($net)
        lappend reach($net) $terminal_x
    }

    # guard ring down to its supply line
    wire ${name}_body m1 [expr {$x - 0.3}] [expr {$line_y - 0.24}] \
        [expr {$x + 0.3}] [expr {$switch_y + $ring_high}]
}

# one well for each half's two pfets
foreach side {-1 1} {
    wire nwell_bridge_$side nwell [expr {$side * 13.0 - $side * 1.0}] [expr {$switch_y - 1.34}] \
        [expr {$side * 15.5 + $side * 1.0}] [expr {$switch_y + 1.34}]
}

# switch row supplies
# The nfet rings take a vss line that stops short of the pfets, and the
# pfet rings a vdd line on each side. The vss line leaves on metal3.
wire switch_vss_line m1 -11.2 [expr {$line_y - 0.24}] 11.2 [expr {$line_y + 0.24}]
foreach side {-1 1} {
    set name [expr {$side < 0 ? "west" : "east"}]
    wire switch_vdd_$name m1 [expr {$side * 11.6}] [expr {$line_y - 0.24}] \
        [expr {$side * $vdd_spine}] [expr {$line_y + 0.24}]
    via switch_vss_up_$name m1 m3 [expr {$side * 11.0}] $line_y
    wire switch_vss_$name m3 [expr {$side * 11.0}] [expr {$line_y - 0.25}] \
        [expr {$side * $vss_spine}] [expr {$line_y + 0.25}]
    via switch_vss_spine_$name m3 m4 [expr {$side * $vss_spine}] $line_y
    via switch_vdd_spine_$name m1 m4 [expr {$side * $vdd_spine}] $line_y
}

# vocm divider
# Two stacked pairs of lvt pfets. The upper pair's well is ocm_top and the
# lower pair's well is vocm, so each pair has its own nwell.
set diode {w 0.42 l 8}
set upper_y 7.5
set lower_y 3.5
device xocm_sw sky130_fd_pr__pfet_01v8_hvt -24.0 $upper_y 0 w 1 l 0.15 {*}$mos
device xocm_hi_a sky130_fd_pr__pfet_01v8_lvt -16.0 $upper_y 0 {*}$diode {*}$mos
device xocm_hi_b sky130_fd_pr__pfet_01v8_lvt -5.5 $upper_y 0 {*}$diode {*}$mos
device xocm_lo_b sky130_fd_pr__pfet_01v8_lvt -16.0 $lower_y 0 {*}$diode {*}$mos
device xocm_lo_a sky130_fd_pr__pfet_01v8_lvt -5.5 $lower_y 0 {*}$diode {*}$mos
wire nwell_upper nwell -11.1 [expr {$upper_y - 1.13}] -10.4 [expr {$upper_y + 1.13}]
wire nwell_lower nwell -11.1 [expr {$lower_y - 1.13}] -10.4 [expr {$lower_y + 1.13}]

# ocm_top: switch drain, upper ring and the upper pair's source
wire ocm_sw_ring m1 -25.8 [expr {$upper_y - 1.27}] -23.235 [expr {$upper_y - 1.04}]
wire ocm_sw_source m1 -24.335 [expr {$upper_y - 1.27}] -24.105 [expr {$upper_y + 0.32}]
wire ocm_sw_vdd m1 -25.8 [expr {$upper_y - 1.27}] -25.5 [expr {$ref_vdd_y + 0.24}]
wire ocm_top_link m1 -23.895 [expr {$upper_y - 0.3}] -20.03 [expr {$upper_y - 0.1}]
wire upper_ring m1 -20.69 [expr {$upper_y - 0.98}] -0.81 [expr {$upper_y - 0.75}]
wire ocm_hi_a_source m1 -20.26 [expr {$upper_y - 0.98}] -20.03 [expr {$upper_y + 0.03}]

# ocm_hi between the upper pair
wire ocm_hi_link m1 -11.97 [expr {$upper_y - 0.3}] -9.53 [expr {$upper_y - 0.1}]

# vocm: upper gates, upper drain, lower source and the lower ring
wire upper_gates m1 -19.98 [expr {$upper_y + 0.235}] -1.24 [expr {$upper_y + 0.465}]
wire ocm_hi_b_drain m1 -1.47 [expr {$upper_y - 0.39}] -1.24 [expr {$upper_y + 0.465}]
wire lower_ring m1 -20.69 [expr {$lower_y - 0.98}] -0.81 [expr {$lower_y - 0.75}]
wire ocm_lo_a_source m1 -1.47 [expr {$lower_y - 0.98}] -1.24 [expr {$lower_y + 0.03}]
via vocm_upper m1 m2 -1.355 [expr {$upper_y - 0.18}]
via vocm_lower m1 m2 -1.355 [expr {$lower_y - 0.18}]
wire vocm_rise m2 -1.485 [expr {$lower_y - 0.18}] -1.225 $track(vocm)
via vocm_track m2 m3 -1.355 $track(vocm)
lappend reach(vocm) -1.355

# ocm_lo between the lower pair
wire ocm_lo_link m1 -11.97 [expr {$lower_y - 0.3}] -9.53 [expr {$lower_y - 0.1}]

# lower gates and the lower pair's drain to vss
wire lower_gates m1 -20.26 [expr {$lower_y + 0.235}] -2.48 [expr {$lower_y + 0.465}]
wire ocm_lo_b_drain m1 -20.26 [expr {$lower_y - 0.39}] -20.03 [expr {$lower_y + 0.465}]
wire ocm_lo_b_vss m1 -21.7 [expr {$lower_y - 0.3}] -20.03 [expr {$lower_y - 0.1}]
wire ocm_lo_b_vss_drop m1 -21.7 [expr {$ref_vss_y - 0.24}] -21.4 [expr {$lower_y - 0.1}]

# pd to the switch gate
wire ocm_sw_gate m1 -24.145 [expr {$upper_y + 0.525}] -23.855 [expr {$upper_y + 1.95}]
via ocm_sw_gate m1 m2 -24.0 [expr {$upper_y + 1.79}]
wire ocm_sw_gate_rise m2 -24.13 [expr {$upper_y + 1.79}] -23.87 $track(pd)
via ocm_sw_gate_track m2 m3 -24.0 $track(pd)
lappend reach(pd) -24.0

# control reference
set ref_y 5.5
device xref_src sky130_fd_pr__pfet_01v8 6.0 $ref_y 0 w 4 l 2 {*}$mos
device xref_diode_a sky130_fd_pr__nfet_01v8 11.5 $ref_y 0 w 1.65 l 4 {*}$mos
device xref_diode_b sky130_fd_pr__nfet_01v8 18.0 $ref_y 0 w 1.65 l 4 {*}$mos
device xref_limit_a sky130_fd_pr__nfet_01v8 24.0 $ref_y 0 w 4 l 2 {*}$mos
device xref_limit_b sky130_fd_pr__nfet_01v8 28.5 $ref_y 0 w 4 l 2 {*}$mos

# source pfet: vdd source and ring, vbp gate, vref drain
wire ref_src_source m1 4.74 [expr {$ref_y - 2.77}] 4.97 [expr {$ref_y + 1.82}]
wire ref_src_ring m1 3.5 [expr {$ref_y - 2.77}] 7.69 [expr {$ref_y - 2.54}]
wire ref_src_vdd m1 3.5 [expr {$ref_y - 2.77}] 3.8 [expr {$ref_vdd_y + 0.24}]
wire ref_src_gate m1 5.85 [expr {$ref_y + 2.025}] 6.15 [expr {$ref_y + 3.8}]
via ref_src_gate m1 m2 6.0 [expr {$ref_y + 3.64}]
wire vbp_stub m2 5.87 [expr {$ref_y + 3.64}] 6.13 [expr {$ref_y + 4.2}]
via vref_source m1 m2 7.145 $ref_y
wire vref_rise m2 7.015 $ref_y 7.275 $track(vref)
via vref_track m2 m3 7.145 $track(vref)
lappend reach(vref) 7.145

# diodes: vref on both gates and the outer terminals, ref_limit between
wire vref_link m1 7.03 [expr {$ref_y - 0.5}] 9.47 [expr {$ref_y - 0.3}]
wire ref_diode_a_drain m1 9.24 [expr {$ref_y + 0.67}] 9.52 [expr {$ref_y + 1.06}]
wire diode_gates m1 9.24 [expr {$ref_y + 0.83}] 20.26 [expr {$ref_y + 1.06}]
wire ref_diode_b_drain m1 20.03 [expr {$ref_y + 0.67}] 20.26 [expr {$ref_y + 1.06}]
wire ref_limit_link m1 13.53 [expr {$ref_y - 0.6}] 15.97 [expr {$ref_y - 0.4}]
wire diode_rings m1 8.81 [expr {$ref_y - 1.57}] 20.69 [expr {$ref_y - 1.34}]
wire diode_vss m1 11.35 [expr {$ref_vss_y - 0.24}] 11.65 [expr {$ref_y - 1.34}]

# limits: ref_limit on the outer terminals over metal2, vss between, vbn gates
via ref_limit_diodes m1 m2 14.75 [expr {$ref_y - 0.5}]
via ref_limit_a m1 m2 22.855 [expr {$ref_y - 0.5}]
via ref_limit_b m1 m2 29.645 [expr {$ref_y - 0.5}]
wire ref_limit_bus m2 14.62 [expr {$ref_y - 0.63}] 29.775 [expr {$ref_y - 0.37}]
wire ref_limit_a_source m1 25.03 [expr {$ref_y - 2.745}] 25.26 [expr {$ref_y - 1.8}]
wire ref_limit_b_source m1 27.24 [expr {$ref_y - 2.745}] 27.47 [expr {$ref_y - 1.8}]
wire limit_vss_link m1 25.03 [expr {$ref_y - 2.0}] 27.47 [expr {$ref_y - 1.8}]
wire limit_rings m1 22.31 [expr {$ref_y - 2.745}] 30.19 [expr {$ref_y - 2.515}]
wire limit_vss m1 26.1 [expr {$ref_vss_y - 0.24}] 26.4 [expr {$ref_y - 2.515}]
wire limit_gates m1 23.02 [expr {$ref_y + 2.005}] 29.48 [expr {$ref_y + 2.235}]
wire vbn_gate m1 26.1 [expr {$ref_y + 2.005}] 26.4 [expr {$ref_y + 3.8}]
via vbn_gate m1 m2 26.25 [expr {$ref_y + 3.64}]
wire vbn_stub m2 26.12 [expr {$ref_y + 3.64}] 26.38 [expr {$ref_y + 4.2}]

# reference supplies
wire ref_vss_line m1 [expr {-$vss_spine}] [expr {$ref_vss_y - 0.24}] $vss_spine [expr {$ref_vss_y + 0.24}]
wire ref_vdd_line m1 [expr {-$vdd_spine}] [expr {$ref_vdd_y - 0.24}] $vdd_spine [expr {$ref_vdd_y + 0.24}]
foreach side {-1 1} {
    via ref_vss_spine_$side m1 m4 [expr {$side * $vss_spine}] $ref_vss_y
    via ref_vdd_spine_$side m1 m4 [expr {$side * $vdd_spine}] $ref_vdd_y
}

# phase logic row
set row_cells {
    xtap_west tapvpwrvgnd_1 0.46
    xclk_inv inv_1 1.38
    xph1_nor nor2_1 1.38
    xph1_inv inv_1 1.38
    xph1_buf inv_1 1.38
    xtap_middle tapvpwrvgnd_1 0.46
    xph2_nor nor2_1 1.38
    xph2_inv inv_1 1.38
    xph2_buf inv_1 1.38
    xtap_east tapvpwrvgnd_1 0.46
}
# The row starts 0.2 um west of the axis, which keeps the ph2_buf output
# riser clear of the xbot_cmc_n gate riser beside it.
set cells_x -5.72
set cells_end [cell_row $row_cells $cells_x $cells_y]

# cell pins: cell, pin x, net, via height above the cell's lower edge
# Inputs drop to a via at 0.65 and outputs rise to one at 1.9.
set pins {
    xclk_inv 0.485 cmclk 0.65
    xclk_inv 0.935 cmclk_b 1.9
    xph1_nor 0.26 ph2_on 0.65
    xph1_nor 0.69 ph1 1.9
    xph1_nor 1.12 cmclk_b 0.65
    xph1_inv 0.485 ph1 0.65
    xph1_inv 0.935 ph1_b 1.9
    xph1_buf 0.485 ph1_b 0.65
    xph1_buf 0.935 ph1_on 1.9
    xph2_nor 0.26 ph1_on 0.65
    xph2_nor 0.69 ph2 1.9
    xph2_nor 1.12 cmclk 0.65
    xph2_inv 0.485 ph2 0.65
    xph2_inv 0.935 ph2_b 1.9
    xph2_buf 0.485 ph2_b 0.65
    xph2_buf 0.935 ph2_on 1.9
}
foreach {name pin_x net via_y} $pins {
    set x [expr {$origin($name) + $pin_x}]
    cell_pin ${name}_[string map {. _} $pin_x] $x [expr {$cells_y + 1.19}] \
        [expr {$cells_y + $via_y}] $track($net)
    lappend reach($net) $x
}

# logic supplies out to the spines
foreach side {-1 1} {
    set edge [expr {$side < 0 ? $cells_x : $cells_end}]
    wire cells_vss_$side m1 $edge [expr {$cells_y - 0.24}] [expr {$side * $vss_spine}] [expr {$cells_y + 0.24}]
    wire cells_vdd_$side m1 $edge [expr {$cells_y + 2.48}] [expr {$side * $vdd_spine}] [expr {$cells_y + 2.96}]
    via cells_vss_spine_$side m1 m4 [expr {$side * $vss_spine}] $cells_y
    via cells_vdd_spine_$side m1 m4 [expr {$side * $vdd_spine}] [expr {$cells_y + 2.72}]
    wire vss_spine_$side m4 [expr {$side * $vss_spine - 0.25}] [expr {$ref_vss_y - 0.25}] \
        [expr {$side * $vss_spine + 0.25}] [expr {$cells_y + 0.25}]
    wire vdd_spine_$side m4 [expr {$side * $vdd_spine - 0.25}] [expr {$ref_vdd_y - 0.25}] \
        [expr {$side * $vdd_spine + 0.25}] [expr {$cells_y + 2.97}]
}

# capacitor row
# Each half's refresh and sense capacitors are mirrored, so every
# bottom-plate contact of the outn half faces the same way as its twin.
set sense {w 11 l 11}
set refresh {w 15.7 l 15.7}
device xhold sky130_fd_pr__cap_mim_m3_1 0.0 $cap_y 0 w 22.2 l 22.2
device xref_cap_p sky130_fd_pr__cap_mim_m3_1 -24.0 $cap_y 0 {*}$refresh
device xref_cap_n sky130_fd_pr__cap_mim_m3_1 24.0 $cap_y h {*}$refresh
device xsense_p sky130_fd_pr__cap_mim_m3_1 -42.5 $cap_y 0 {*}$sense
device xsense_n sky130_fd_pr__cap_mim_m3_1 42.5 $cap_y h {*}$sense

# risers on metal4 from the tracks into the plates
# net, x, track or low end, plate edge, width
set risers [list \
    outp -43.0 $track(outp) [expr {$cap_y - 5.305}] 0.5 \
    outn 43.0 $track(outn) [expr {$cap_y - 5.305}] 0.5 \
    cmc -36.33 $track(cmc) [expr {$cap_y - 5.64}] 0.48 \
    cmc 36.33 $track(cmc) [expr {$cap_y - 5.64}] 0.48 \
    top_p -26.0 $track(top_p) [expr {$cap_y - 7.655}] 0.5 \
    top_n 26.0 $track(top_n) [expr {$cap_y - 7.655}] 0.5 \
    bot_p -15.48 $track(bot_p) [expr {$cap_y - 7.99}] 0.48 \
    bot_n 15.48 $track(bot_n) [expr {$cap_y - 7.99}] 0.48 \
    cmc 0.0 $track(cmc) [expr {$cap_y - 10.905}] 0.5 \
]
foreach {net x low plate width} $risers {
    set half [expr {$width / 2.0}]
    set name [string map {- west} ${net}_riser_$x]
    via ${name} m3 m4 $x $low
    wire ${name} m4 [expr {$x - $half}] [expr {$low - 0.25}] [expr {$x + $half}] [expr {$plate + 0.5}]
    lappend reach($net) $x
}

# hold bottom plate down to the logic vss rail
via hold_vss m1 m4 11.77 $cells_y
wire hold_vss m4 11.53 [expr {$cells_y - 0.25}] 12.01 [expr {$cap_y - 10.74}]

# port positions on the tracks
set port_x(pd) -20.0
set port_x(outp) -30.0
set port_x(outn) 30.0
set port_x(cmc) -30.0
set port_x(cmclk) -6.5
foreach net [array names port_x] {
    lappend reach($net) [expr {$port_x($net) - 0.5}]
}

# tracks, each from its first via to its last
foreach net [array names reach] {
    set ends [lsort -real $reach($net)]
    wire track_$net m3 [expr {[lindex $ends 0] - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {[lindex $ends end] + 0.25}] [expr {$track($net) + 0.25}]
}

# Each probe sits between the first two vias of its track, where the label
# stays on metal3.
foreach net {vocm vref top_p bot_p top_n bot_n ph1_on ph1_b ph2_on ph2_b cmclk_b ph1 ph2} {
    set ends [lsort -real $reach($net)]
    probe $net m3 [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}] $track($net)
}
probe ocm_top m1 -22.0 [expr {$upper_y - 0.2}]
probe ocm_hi m1 -10.75 [expr {$upper_y - 0.2}]
probe ocm_lo m1 -10.75 [expr {$lower_y - 0.2}]
probe ref_limit m2 22.0 [expr {$ref_y - 0.5}]

pin vdd 1 m4 [expr {-$vdd_spine - 0.25}] 20.0 [expr {-$vdd_spine + 0.25}] 21.0
pin vss 2 m4 [expr {-$vss_spine - 0.25}] 20.0 [expr {-$vss_spine + 0.25}] 21.0
set index 3
foreach net {pd outp outn cmc cmclk} {
    pin $net $index m3 [expr {$port_x($net) - 0.5}] [expr {$track($net) - 0.25}] \
        [expr {$port_x($net) + 0.5}] [expr {$track($net) + 0.25}]
    incr index
}
pin vbn 8 m2 26.12 [expr {$ref_y + 3.8}] 26.38 [expr {$ref_y + 4.2}]
pin vbp 9 m2 5.87 [expr {$ref_y + 3.8}] 6.13 [expr {$ref_y + 4.2}]

finish piglux_cmfb
