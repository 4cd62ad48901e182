* Piglux integrating capacitors with reset and photodiode clamp

.subckt piglux_capacitors vdd vss rst pd topa bota topb botb pdp pdn

* capacitor A, eight unit cells
* A 24.45 um cell makes 1.210 pF and eight make 9.68 pF at tt, 3.2% under
* 10 pF. The frame loses about 4% to the summing-node lag at every swap, and
* the smaller capacitor centres the gain between the high-capacitance and
* low-capacitance corners. Top plate (capm) on the summing side.
xcap_a1 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ 1.210 pF unit cell
xcap_a2 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a3 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a4 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a5 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a6 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a7 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_a8 topa bota sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell

* capacitor B, eight unit cells
xcap_b1 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ matches capacitor A
xcap_b2 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b3 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b4 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b5 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b6 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b7 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell
xcap_b8 topb botb sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ unit cell

* gate drive
xreset_b rst vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1 $ drives six small gates
xreset reset_b vss vss vdd vdd reset sky130_fd_sc_hd__inv_1 $ drives six small gates
xclamp_b rst pd vss vss vdd vdd clamp_b sky130_fd_sc_hd__nor2_1 $ clamp closes on rst or pd
xclamp clamp_b vss vss vdd vdd clamp sky130_fd_sc_hd__inv_1 $ drives two small gates

* reset switches
* Sized like the commutator gates. With the clamp equal to one of them the
* reset loop sees a feedback factor near 0.14.
xn_reset_a topa reset bota vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as a commutator gate
xp_reset_a topa reset_b bota vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as a commutator gate
xn_reset_b topb reset botb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches reset A
xp_reset_b topb reset_b botb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches reset A

* photodiode clamp
xn_clamp pdp clamp pdn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one commutator gate sets the reset feedback factor
xp_clamp pdp clamp_b pdn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ conducts when the sleeping diode pulls a node high

.ends piglux_capacitors
