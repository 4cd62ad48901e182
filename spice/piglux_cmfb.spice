* Piglux switched-capacitor common-mode feedback

.subckt piglux_cmfb vdd vss pd outp outn cmc cmclk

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

* vocm divider, 0.15 uA at tt
xdiv_sw div_top pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, a standard one leaks 28 nA at fast_hot
xdiv_top1 div_top div_a vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ quarter of 6 MOhm
xdiv_top2 div_a div_b vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ quarter of 6 MOhm
xdiv_top3 div_b div_c vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ quarter of 6 MOhm
xdiv_top4 div_c vocm vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ quarter of 6 MOhm
xdiv_bot1 vocm div_d vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ matches the upper half
xdiv_bot2 div_d div_e vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ matches the upper half
xdiv_bot3 div_e div_f vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ matches the upper half
xdiv_bot4 div_f vss vss sky130_fd_pr__res_high_po w=0.35 l=1615 $ matches the upper half
xvocm_dec vocm vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF absorbs the refresh charge

* control reference
* The diode has about the current density of the OTA's control device at
* balance, so vref is the control voltage that the refresh targets. Its
* current is (vdd - Vgs)/R, so the output common mode moves by a few mV
* where that current and the bias unit part across corners.
xref_sw ref_top pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, a standard one leaks 16 nA at fast_hot
xref_r1 ref_top ref_a vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_r2 ref_a ref_b vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_r3 ref_b ref_c vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_r4 ref_c ref_d vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_r5 ref_d ref_e vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_r6 ref_e vref vss sky130_fd_pr__res_high_po w=0.35 l=1723 $ sixth of 9.6 MOhm
xref_diode vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.125 uA, near the density of the OTA's xcm_ctrl
xvref_dec vref vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF absorbs the refresh charge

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
