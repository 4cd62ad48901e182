* Piglux differential integrator loop gain, integrating and in reset

.include ../spice/piglux_channel.spice

* channel wiring with the OTA inputs brought out
* The loop is opened between the summing nodes and the OTA gates, so the
* channel's own wiring is repeated here with those two nets split.
.subckt loop_channel vdd vss pd bias_en rst swap cmclk pdp pdn outp outn ota_inp ota_inn cmc
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
xpdnand bias_en pd_b vss vss vdd vdd pd_a sky130_fd_sc_hd__nand2_1
xbias vdd vss pd_a vbn vbp vcn vcp piglux_bias
xota vdd vss pd_a ota_inp ota_inn outp outn cmc vbn vbp vcn vcp piglux_ota
xcmfb vdd vss pd_a outp outn cmc cmclk vbn vbp piglux_cmfb
xcomm vdd vss swap pdp pdn outp outn topa bota topb botb piglux_commutator
xcaps vdd vss rst pd_a topa bota topb botb pdp pdn piglux_capacitors
cw_pdp pdp vss 50f
cw_pdn pdn vss 50f
cw_outp outp vss 100f
cw_outn outn vss 100f
cw_topa topa vss 20f
cw_bota bota vss 20f
cw_topb topb vss 20f
cw_botb botb vss 20f
rhold_a topa bota 100g
rhold_b topb botb 100g
.ends loop_channel

xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn ota_inp ota_inn cmc loop_channel

* supply and controls, 1 kOhm each
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 0 10n 0 30n {vdd} 1u {vdd} 1.02u 0)
rpd pd_src pd 1k
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
vswap swap_src 0 0
rswap swap_src swap 1k
vrst_dc rst_base 0 0
vrst rst_src rst_base pwl(0 0 10n 0 30n {vdd} 40u {vdd} 40.02u 0)
rrst rst_src rst 1k
vcmclk cmclk_src 0 pulse(0 {vdd} 1.25u 20n 20n 4.98u 10u)
rcmclk cmclk_src cmclk 1k

* photodiode, dark
cpd pdp pdn 20p
ipd pdp pdn 0

* ADC sampler, closed
xsamp_pn outp vdd samp_p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamp_pp outp 0 samp_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamp_cp samp_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xsamp_nn outn vdd samp_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamp_np outn 0 samp_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamp_cn samp_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* loop opened at the OTA gates by differential voltage injection
vinj_p ota_inp pdp dc 0 ac 0.5
vinj_n ota_inn pdn dc 0 ac 0.5 180

* floating nodes held for the small-signal runs
* The control node is held against the output common mode, as the
* refresh holds it, so the operating point keeps a closed common-mode loop.
.param cmc_shift=-0.3 sum_cm={vdd/2}
rcm_mid_p outp out_mid 30g
rcm_mid_n outn out_mid 30g
vcmc_hold cmc_set out_mid {cmc_shift}
rcmc_hold cmc cmc_set 40g
vsum_hold sum_set 0 {sum_cm}
rsum_hold_p pdp sum_set 10g
rsum_hold_n pdn sum_set 10g

.param ns_cmc=0.59
.nodeset v(cmc)={ns_cmc}
.include parts/channel_nodesets.spice

* With gmin at 1e-14 the operating point failed at slow_cold and quietly
* became a transient one. The default gmin bleeds the held control node a
* little, and the hold correction below takes that out.
.option itl1=2000 itl6=500

.control
set filetype=ascii
save v(outp) v(outn) v(pdp) v(pdn) v(ota_inp) v(ota_inn) v(cmc) v(xdut.xcmfb.vocm) v(vdd) i(vdd)
save v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.topa) v(xdut.bota) v(xdut.topb) v(xdut.botb)
save all
tran 20n 100u uic
let last = length(time) - 1
let out_end = (v(outp)[last] + v(outn)[last]) / 2
let shift_end = v(cmc)[last] - out_end
let sum_end = (v(pdp)[last] + v(pdn)[last]) / 2
echo settled output $&out_end control offset $&shift_end summing $&sum_end
set out_v = "$&out_end"
set shift_v = "$&shift_end"
alterparam cmc_shift = $&shift_end
alterparam sum_cm = $&sum_end
let value = v(cmc)[last]
alterparam ns_cmc = $&value
foreach node outp outn pdp pdn
  let value = v($node)[last]
  alterparam ns_$node = $&value
end
foreach node pd_a pd_b vbn vbp vcn vcp topa bota topb botb
  let value = v(xdut.$node)[last]
  alterparam ns_$node = $&value
end
foreach node ns sa sb st pd_b
  let value = v(xdut.xbias.$node)[last]
  alterparam ns_bias_$node = $&value
end
foreach node pd_b tail tail_mid tail_src drain_p drain_n stage1p stage1n casc_gate casc_src load_gate rep_p rep_n cm_limit mirror_src detect start_p start_n out_src sink_p sink_n zero_p zero_n
  let value = v(xdut.xota.$node)[last]
  alterparam ns_ota_$node = $&value
end
foreach node vocm vref top_p bot_p top_n bot_n cmclk_b ocm_top ocm_hi ocm_lo ref_limit ph1 ph1_b ph1_on ph2 ph2_b ph2_on
  let value = v(xdut.xcmfb.$node)[last]
  alterparam ns_cmfb_$node = $&value
end
foreach node swap_b swap_t swap_nstack swap_pstack enable_a enable_b delay_a delay_b hold_a hold_b gate_a gate_a_b gate_b gate_b_b gate_a_bot gate_a_bot_b gate_b_bot gate_b_bot_b bottom_a_mid bottom_b_mid
  let value = v(xdut.xcomm.$node)[last]
  alterparam ns_comm_$node = $&value
end
foreach node reset reset_b clamp clamp_b
  let value = v(xdut.xcaps.$node)[last]
  alterparam ns_caps_$node = $&value
end
reset
save v(outp) v(outn) v(pdp) v(pdn) v(ota_inp) v(ota_inn) v(cmc) v(xdut.xcmfb.vocm) v(vdd) i(vdd)

* One correction takes out the drop that leakage leaves across the hold.
op
let shift_fix = $shift_v + (v(outp) + v(outn)) / 2 - $out_v
echo hold correction $&shift_fix
alterparam cmc_shift = $&shift_fix
reset
save v(outp) v(outn) v(pdp) v(pdn) v(ota_inp) v(ota_inn) v(cmc) v(xdut.xcmfb.vocm) v(vdd) i(vdd)

* integrating
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(xdut.xcmfb.vocm)
let supply = v(vdd)
set supply_v = "$&supply"
let supply_ua = -i(vdd) * 1e6
echo integrating op outp $&outp outn $&outn vocm $&vocm supply $&supply_ua uA
write ota_int_op.raw outp outn vocm
ac dec 40 10 100meg
let loopgain = -(v(pdp) - v(pdn)) / (v(ota_inp) - v(ota_inn))
write ota_int_ac.raw loopgain
meas ac int_cross_hz when vdb(loopgain)=0
let phase_deg = 180 / pi * cph(loopgain) - 360 * floor((180 / pi * cph(loopgain)[0] + 180) / 360)
meas ac int_phase find phase_deg at=int_cross_hz
meas ac int_t0_db find vdb(loopgain) at=10
let int_margin = 180 + int_phase
echo int_margin_deg = $&int_margin

* reset
* The reset's and the clamp's logic nodes start from their closed state.
alterparam ns_caps_reset = $supply_v
alterparam ns_caps_reset_b = 0
alterparam ns_caps_clamp = $supply_v
alterparam ns_caps_clamp_b = 0
reset
save v(outp) v(outn) v(pdp) v(pdn) v(ota_inp) v(ota_inn) v(cmc) v(xdut.xcmfb.vocm) v(vdd) i(vdd)
alter vrst_dc dc = $supply_v
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(xdut.xcmfb.vocm)
echo reset op outp $&outp outn $&outn vocm $&vocm
write ota_reset_op.raw outp outn vocm
ac dec 40 10 100meg
let loopgain = -(v(pdp) - v(pdn)) / (v(ota_inp) - v(ota_inn))
write ota_reset_ac.raw loopgain
meas ac reset_cross_hz when vdb(loopgain)=0
let phase_deg = 180 / pi * cph(loopgain) - 360 * floor((180 / pi * cph(loopgain)[0] + 180) / 360)
meas ac reset_phase find phase_deg at=reset_cross_hz
let reset_margin = 180 + reset_phase
echo reset_margin_deg = $&reset_margin
.endc

.end
