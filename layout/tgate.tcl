# Transmission gate of the commutator size: nfet 4/0.15 and pfet 6/0.35, both lvt

# tgate NFET PFET x y: nfet origin at x y, pfet 3 um east of it
# The nfet's east terminal and the pfet's west terminal form the middle net
# on metal1. The two outer terminals meet on a metal2 bridge under the pair.
proc tgate {nfet pfet x y} {
    device $nfet sky130_fd_pr__nfet_01v8_lvt $x $y 0 \
        w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
    device $pfet sky130_fd_pr__pfet_01v8_lvt [expr {$x + 3.0}] $y 0 \
        w 6 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100

    wire ${nfet}_middle m1 [expr {$x + 0.105}] [expr {$y - 0.6}] [expr {$x + 2.795}] [expr {$y + 0.6}]
    via ${nfet}_middle m1 m2 [expr {$x + 1.45}] $y

    wire ${nfet}_outer m1 [expr {$x - 1.75}] [expr {$y - 1.8}] [expr {$x - 0.105}] [expr {$y - 1.2}]
    wire ${pfet}_outer m1 [expr {$x + 3.205}] [expr {$y - 1.8}] [expr {$x + 4.75}] [expr {$y - 1.2}]
    via ${nfet}_outer m1 m2 [expr {$x - 1.45}] [expr {$y - 1.5}]
    via ${pfet}_outer m1 m2 [expr {$x + 4.45}] [expr {$y - 1.5}]
    wire ${nfet}_bridge m2 [expr {$x - 1.65}] [expr {$y - 1.7}] [expr {$x + 4.65}] [expr {$y - 1.3}]
}

# tgate_gates NFET PFET x y NTRACK PTRACK: both gates up to their metal3 tracks
proc tgate_gates {nfet pfet x y ntrack ptrack} {
    wire ${nfet}_gate m1 [expr {$x - 0.145}] [expr {$y + 2.005}] [expr {$x + 0.145}] [expr {$y + 3.46}]
    via ${nfet}_gate m1 m2 $x [expr {$y + 3.3}]
    wire ${nfet}_gate_rise m2 [expr {$x - 0.14}] [expr {$y + 3.3}] [expr {$x + 0.14}] $ntrack
    via ${nfet}_gate_track m2 m3 $x $ntrack

    set px [expr {$x + 3.0}]
    wire ${pfet}_gate m1 [expr {$px - 0.155}] [expr {$y + 3.025}] [expr {$px + 0.155}] [expr {$y + 4.46}]
    via ${pfet}_gate m1 m2 $px [expr {$y + 4.3}]
    wire ${pfet}_gate_rise m2 [expr {$px - 0.14}] [expr {$y + 4.3}] [expr {$px + 0.14}] $ptrack
    via ${pfet}_gate_track m2 m3 $px $ptrack
}

# tgate_supplies NFET PFET x y VSS_Y VDD_Y: guard rings to the metal1 supply lines below
# The pfet's ring crosses the vss line on metal2.
proc tgate_supplies {nfet pfet x y vss_y vdd_y} {
    wire ${nfet}_body m1 [expr {$x - 0.3}] $vss_y [expr {$x + 0.3}] [expr {$y - 2.6}]
    set px [expr {$x + 3.0}]
    wire ${pfet}_body m1 [expr {$px - 0.2}] [expr {$y - 4.2}] [expr {$px + 0.2}] [expr {$y - 3.6}]
    via ${pfet}_body m1 m2 $px [expr {$y - 4.0}]
    wire ${pfet}_body_jump m2 [expr {$px - 0.13}] $vdd_y [expr {$px + 0.13}] [expr {$y - 4.0}]
    via ${pfet}_body_line m1 m2 $px $vdd_y
}

# tgate_pins x y MIDDLE INDEX OUTER INDEX: port labels on both terminals
proc tgate_pins {x y middle middle_index outer outer_index} {
    pin $middle $middle_index m2 [expr {$x + 1.25}] [expr {$y - 0.3}] [expr {$x + 1.65}] [expr {$y + 0.3}]
    pin $outer $outer_index m2 [expr {$x + 0.2}] [expr {$y - 1.7}] [expr {$x + 1.2}] [expr {$y - 1.3}]
}
