* Piglux receiver channel: bias, OTA, CMFB, commutator and capacitors

.include piglux_bias.spice
.include piglux_ota.spice
.include piglux_cmfb.spice
.include piglux_commutator.spice
.include piglux_capacitors.spice

.subckt piglux_channel vdd vss pd bias_en rst swap cmclk pdp pdn outp outn

* analog power-down: pd high or bias_en low
xpdinv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
xpdnand bias_en pd_b vss vss vdd vdd pd_a sky130_fd_sc_hd__nand2_1

* blocks
xbias vdd vss pd_a vbn vbp vcn vcp piglux_bias
xota vdd vss pd_a pdp pdn outp outn cmc vbn vbp vcn vcp piglux_ota
xcmfb vdd vss pd_a outp outn cmc cmclk vbn vbp piglux_cmfb
xcomm vdd vss swap pdp pdn outp outn topa bota topb botb piglux_commutator
xcaps vdd vss rst pd_a topa bota topb botb pdp pdn piglux_capacitors

* wires between the blocks
* Each drawn block brings its own wiring from extraction. The blocks are not
* placed together yet, so the wires between them stay estimates.
cw_pdp pdp vss 50f
cw_pdn pdn vss 50f
cw_outp outp vss 100f
cw_outn outn vss 100f
cw_topa topa vss 20f
cw_bota bota vss 20f
cw_topb topb vss 20f
cw_botb botb vss 20f

.ends piglux_channel
