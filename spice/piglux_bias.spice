* Piglux constant-gm bias

.subckt piglux_bias vdd vss pd vbn vbp vcn vcp

* copies
* A copy carries the unit current Iu in nfet_01v8 W=4 L=2 with its gate on
* vbn, or in pfet_01v8 W=4 L=2 with its gate on vbp, sources on the rails.
* Iu is 0.25 uA at tt, 0.20 uA at slow_cold and 0.33 uA at fast_hot, and the
* bias draws about 4 Iu. The cascode gates sit about 0.22 V past the mirror
* gates (tt: vbn 0.53 V, vcn 0.75 V, vdd-vbp 1.02 V, vdd-vcp 1.27 V).
* pd high parks vbn and vcn at vss and vbp and vcp at vdd.

* pd inverter
xinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, low leakage
xinvp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, low leakage

* beta multiplier
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at Iu, long for matching
xmn2a vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xmn1 make K = 4
xmn2b vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xmn2c vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xmn2d vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.02 V source-gate at Iu leaves headroom at 1.62 V
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp1

* degeneration
* Ten 20 um segments of high_po make about 190 kOhm, which sets Iu = n Vt ln(4) / R.
xr1 ns r1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R
xr10 r9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ segment of R

* cascode gates
xmp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp1, Iu
xmn3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/95 of xmn1 lifts vcn 0.22 V over vbn
xmn4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn1, Iu
xmp4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/95 of xmp2 drops vcp 0.25 V under vbp

* start-up
* The pull-up gates sit on vcn, which is at vss while the core is off, so the
* pull-up is strong at start and weak once vcn has risen.
xms1a sa pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up in pd
xms1b sb vcn sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, tens of nA at most
xms1c st vcn sb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the weak pull-up
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn1, sinks Iu, far above the pull-up
xms3 vbp st vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injects from vbp into vbn while st is high

* power-down clamps
xpdn1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
xpdn2 vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
xpdn3 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
xpdp1 vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only
xpdp2 vcp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp only

.ends piglux_bias
