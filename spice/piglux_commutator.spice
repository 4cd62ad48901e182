* Piglux commutator: eight transmission gates and a break-before-make driver

.subckt piglux_commutator vdd vss swap sum_p sum_n out_p out_n topa bota topb botb

* swap input
* The first inverter is built from standard-threshold devices because its
* threshold must stay near vdd/2. A kit inverter switches near 0.43 vdd (hvt
* pfet) and would make the two half periods differ by 0.6 to 0.7 ns on a 5 ns
* swap edge. Both sides are stacked because a lone 0.15 um pfet leaks about
* 0.13 uA at fast_hot while swap is high.
xswap_n1 swap_b swap swap_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, leakage
xswap_n2 swap_nstack swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, leakage
xswap_p1 swap_b swap swap_pstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 x nfet centres the threshold over the corners
xswap_p2 swap_pstack swap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 x nfet centres the threshold over the corners
xswap_t swap_b vss vss vdd vdd swap_t sky130_fd_sc_hd__inv_1 $ light load, one nor2 input

* set A closes while swap is low
* Opening runs straight through the nor2 and the two drivers. Closing waits
* until hold_b falls, a fixed delay after set B has opened.
xenable_a swap_t hold_b vss vss vdd vdd enable_a sky130_fd_sc_hd__nor2_1 $ drives one inv_2
xdrive_a_b enable_a vss vss vdd vdd gate_a_b sky130_fd_sc_hd__inv_2 $ two pfet gates and the bottom-plate chain
xdrive_a gate_a_b vss vss vdd vdd gate_a sky130_fd_sc_hd__inv_2 $ two nfet gates

* set B closes while swap is high
xenable_b swap_b hold_a vss vss vdd vdd enable_b sky130_fd_sc_hd__nor2_1 $ as set A
xdrive_b_b enable_b vss vss vdd vdd gate_b_b sky130_fd_sc_hd__inv_2 $ as set A
xdrive_b gate_b_b vss vss vdd vdd gate_b sky130_fd_sc_hd__inv_2 $ as set A

* bottom-plate drive
* The bottom-plate gates follow the top-plate gates by three inverter delays,
* so each capacitor's top plate is already cut off from its summing node when
* the bottom-plate gate opens. Its channel charge depends on the output
* voltage, and landing on a summing node it added about 4% to a 32-cycle frame.
xbottom_a_mid gate_a_b vss vss vdd vdd bottom_a_mid sky130_fd_sc_hd__inv_1 $ delay only
xbottom_a_b bottom_a_mid vss vss vdd vdd gate_a_bot_b sky130_fd_sc_hd__inv_1 $ two pfet gates
xbottom_a gate_a_bot_b vss vss vdd vdd gate_a_bot sky130_fd_sc_hd__inv_2 $ two nfet gates and the delay input
xbottom_b_mid gate_b_b vss vss vdd vdd bottom_b_mid sky130_fd_sc_hd__inv_1 $ as set A
xbottom_b_b bottom_b_mid vss vss vdd vdd gate_b_bot_b sky130_fd_sc_hd__inv_1 $ as set A
xbottom_b gate_b_bot_b vss vss vdd vdd gate_b_bot sky130_fd_sc_hd__inv_2 $ as set A

* release delay of set A
* The nor4 pulls up through four series pfets and the nand4 pulls down through
* four series nfets, so only the falling edge of hold_a is slow and the reset
* edge is fast. The delay starts at gate_a_bot, the last gate of set A to open.
* Each 0.35 pF load gives 12 to 42 ns of non-overlap from fast_hot to slow_cold.
xdelay_a1 gate_a_bot vss vss vss vss vss vdd vdd delay_a sky130_fd_sc_hd__nor4_1 $ weakest kit pull-up
xdelay_a2 delay_a vdd vdd vdd vss vss vdd vdd hold_a sky130_fd_sc_hd__nand4_1 $ weakest kit pull-down
xload_a1 delay_a vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ 0.35 pF, nor4 rise time
xload_a2 hold_a vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ 0.35 pF, nand4 fall time

* release delay of set B
xdelay_b1 gate_b_bot vss vss vss vss vss vdd vdd delay_b sky130_fd_sc_hd__nor4_1 $ as set A
xdelay_b2 delay_b vdd vdd vdd vss vss vdd vdd hold_b sky130_fd_sc_hd__nand4_1 $ as set A
xload_b1 delay_b vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ matches load_a1
xload_b2 hold_b vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 $ matches load_a2

* set A switches
* All eight gates are equal, so the injection of one swap cancels against the
* next. Low-threshold devices are needed to stay under 3.5 kOhm near vdd/2 at
* 1.62 V and 0 C, where standard ones stay above 10 kOhm at 1.5 to 2 times the width.
xna_top_a topa gate_a sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.2 kOhm with the pfet at vdd/2, slow_cold
xpa_top_a topa gate_a_b sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ least length of the lvt pfet
xna_bot_a bota gate_a_bot out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the summing-node gates
xpa_bot_a bota gate_a_bot_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the upper output swing
xna_top_b topb gate_a sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gates
xpa_top_b topb gate_a_b sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal gates
xna_bot_b botb gate_a_bot out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gates
xpa_bot_b botb gate_a_bot_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal gates

* set B switches
xnb_top_a topa gate_b sum_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches set A
xpb_top_a topa gate_b_b sum_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches set A
xnb_bot_a bota gate_b_bot out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches set A
xpb_bot_a bota gate_b_bot_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches set A
xnb_top_b topb gate_b sum_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches set A
xpb_top_b topb gate_b_b sum_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches set A
xnb_bot_b botb gate_b_bot out_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches set A
xpb_bot_b botb gate_b_bot_b out_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches set A

.ends piglux_commutator
