* Piglux switched-capacitor common-mode feedback

.subckt piglux_cmfb vdd vss pd outp outn cmc cmclk vbn vbp

* non-overlapping phases
* ph1 (cmclk high) charges the refresh capacitors to vocm - vref, ph2 puts
* them beside the sense capacitors.
xclk_inv cmclk vss vss vdd vdd cmclk_b sky130_fd_sc_hd__inv_1 $ one gate load
xph1_nor cmclk_b ph2_on vss vss vdd vdd ph1 sky130_fd_sc_hd__nor2_1 $ break-before-make latch
xph2_nor cmclk ph1_on vss vss vdd vdd ph2 sky130_fd_sc_hd__nor2_1 $ break-before-make latch
xph1_inv ph1 vss vss vdd vdd ph1_b sky130_fd_sc_hd__inv_1 $ drives two small pfet gates
xph1_buf ph1_b vss vss vdd vdd ph1_on sky130_fd_sc_hd__inv_1 $ two gate delays of non-overlap
xph2_inv ph2 vss vss vdd vdd ph2_b sky130_fd_sc_hd__inv_1 $ drives two small pfet gates
xph2_buf ph2_b vss vss vdd vdd ph2_on sky130_fd_sc_hd__inv_1 $ two gate delays of non-overlap

* vocm divider
* Two equal lvt PMOS diodes, each in its own well with the body on its
* source, so each takes exactly vdd/2 and vocm needs no trim. The current
* runs from 30 nA at slow_cold to 0.28 uA at fast_hot.
xocm_sw ocm_top pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for leakage, under 1 mV drop
xocm_hi_a ocm_hi vocm ocm_top ocm_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper half, long for little current
xocm_hi_b vocm vocm ocm_hi ocm_top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second segment, longer ones fail the ss model
xocm_lo_a ocm_lo vss vocm vocm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lower half, copy of the upper
xocm_lo_b vss vss ocm_lo vocm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of xocm_hi_b

* control reference
* A copy of the OTA's control path (xcm_ctrl on one bias unit) at twice the
* control current of balance, so vref follows the cmc that balance needs.
xref_src vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, twice the control current
xref_diode vref vref ref_limit vss sky130_fd_pr__nfet_01v8 w=1.65 l=4 m=2 ad=0.48 as=0.48 pd=3.88 ps=3.88 $ two xcm_ctrl, 3% wider to centre the output common mode over the corners
xref_limit ref_limit vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two xcm_limit

* no decoupling on vocm and vref
* Both refresh capacitors join these nodes at once in ph1, so only the
* charge of the common-mode error comes back, and none at balance. A 0.5 pF
* capacitor on each node does not help the weak diodes. After a 0.36 V error
* at slow_cold vocm ends that ph1 48 mV high without it and 58 mV high with
* it, because the same charge must still leave through the diodes.

* sense and hold
xsense_p outp cmc sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, inside the output load budget
xsense_n outn cmc sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches xsense_p
xhold cmc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF sets the loop's divider near 0.6

* refresh, outp side
xref_cap_p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, two thirds of the error taken out each cycle
xtop_out_pn outp ph2_on top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 us to settle, least injection
xtop_out_pp outp ph2_b top_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ covers the upper output swing
xtop_cm_pn vocm ph1_on top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size
xtop_cm_pp vocm ph1_b top_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ least lvt length
xbot_cmc_p cmc ph2_on bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cmc sits near 0.6 V
xbot_ref_p vref ph1_on bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vref sits near 0.6 V

* refresh, outn side
xref_cap_n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matches xref_cap_p
xtop_out_nn outn ph2_on top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the outp side
xtop_out_np outn ph2_b top_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the outp side
xtop_cm_nn vocm ph1_on top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the outp side
xtop_cm_np vocm ph1_b top_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the outp side
xbot_cmc_n cmc ph2_on bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the outp side
xbot_ref_n vref ph1_on bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the outp side

* power-down
* cmc and the outputs both rest at vss, which leaves the sense capacitors
* near the charge they hold at balance.
xcmc_off cmc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp only

.ends piglux_cmfb
