* Operating-point nodesets of the channel's named nodes
* Every named node of every block gets a nodeset. A node left out starts
* the operating point at 0 V, and with the drawn blocks the logic nodes
* left out of the first list kept the noise deck's operating point at tt
* and the integrating loop's at fast_cold from converging directly; with
* them all set it converges in its first iterations. The defaults are the
* settled values at tt, with the logic at its rails. Each deck's transient
* starts from them (uic), then sets them to its own last point before
* every op, so the operating point starts from the working point at every
* corner. The control node is set by each deck, since the loop decks bring
* it out of the channel.

* outside the channel, and its own nodes
.param ns_outp={vdd/2} ns_outn={vdd/2} ns_pdp={vdd/2} ns_pdn={vdd/2}
.param ns_pd_a=0 ns_pd_b={vdd} ns_vbn=0.532 ns_vbp=0.781 ns_vcn=0.747 ns_vcp=0.535
.param ns_topa={vdd/2} ns_bota={vdd/2} ns_topb={vdd/2} ns_botb={vdd/2}
.nodeset v(outp)={ns_outp} v(outn)={ns_outn} v(pdp)={ns_pdp} v(pdn)={ns_pdn}
.nodeset v(xdut.pd_a)={ns_pd_a} v(xdut.pd_b)={ns_pd_b}
.nodeset v(xdut.vbn)={ns_vbn} v(xdut.vbp)={ns_vbp} v(xdut.vcn)={ns_vcn} v(xdut.vcp)={ns_vcp}
.nodeset v(xdut.topa)={ns_topa} v(xdut.bota)={ns_bota} v(xdut.topb)={ns_topb} v(xdut.botb)={ns_botb}

* bias: ns sa sb st pd_b
.param ns_bias_ns=0.049 ns_bias_sa={vdd} ns_bias_sb={vdd-0.05} ns_bias_st=0 ns_bias_pd_b={vdd}
.nodeset v(xdut.xbias.ns)={ns_bias_ns} v(xdut.xbias.sa)={ns_bias_sa} v(xdut.xbias.sb)={ns_bias_sb}
.nodeset v(xdut.xbias.st)={ns_bias_st} v(xdut.xbias.pd_b)={ns_bias_pd_b}

* OTA: pd_b tail tail_mid tail_src drain_p drain_n stage1p stage1n casc_gate
* casc_src load_gate rep_p rep_n cm_limit mirror_src detect start_p start_n
* out_src sink_p sink_n zero_p zero_n
.param ns_ota_pd_b={vdd} ns_ota_tail=0.422 ns_ota_tail_mid=0.175 ns_ota_tail_src=0
.param ns_ota_drain_p=0.637 ns_ota_drain_n=0.637 ns_ota_stage1p={vdd-0.52} ns_ota_stage1n={vdd-0.52}
.param ns_ota_casc_gate=1.183 ns_ota_casc_src={vdd-0.2} ns_ota_load_gate={vdd-0.58}
.param ns_ota_rep_p=0.637 ns_ota_rep_n=0.637 ns_ota_cm_limit=0.022 ns_ota_mirror_src=0
.param ns_ota_detect=0 ns_ota_start_p=0 ns_ota_start_n=0 ns_ota_out_src={vdd}
.param ns_ota_sink_p=0.616 ns_ota_sink_n=0.616 ns_ota_zero_p={vdd/2} ns_ota_zero_n={vdd/2}
.nodeset v(xdut.xota.pd_b)={ns_ota_pd_b} v(xdut.xota.tail)={ns_ota_tail}
.nodeset v(xdut.xota.tail_mid)={ns_ota_tail_mid} v(xdut.xota.tail_src)={ns_ota_tail_src}
.nodeset v(xdut.xota.drain_p)={ns_ota_drain_p} v(xdut.xota.drain_n)={ns_ota_drain_n}
.nodeset v(xdut.xota.stage1p)={ns_ota_stage1p} v(xdut.xota.stage1n)={ns_ota_stage1n}
.nodeset v(xdut.xota.casc_gate)={ns_ota_casc_gate} v(xdut.xota.casc_src)={ns_ota_casc_src}
.nodeset v(xdut.xota.load_gate)={ns_ota_load_gate} v(xdut.xota.rep_p)={ns_ota_rep_p} v(xdut.xota.rep_n)={ns_ota_rep_n}
.nodeset v(xdut.xota.cm_limit)={ns_ota_cm_limit} v(xdut.xota.mirror_src)={ns_ota_mirror_src}
.nodeset v(xdut.xota.detect)={ns_ota_detect} v(xdut.xota.start_p)={ns_ota_start_p} v(xdut.xota.start_n)={ns_ota_start_n}
.nodeset v(xdut.xota.out_src)={ns_ota_out_src} v(xdut.xota.sink_p)={ns_ota_sink_p} v(xdut.xota.sink_n)={ns_ota_sink_n}
.nodeset v(xdut.xota.zero_p)={ns_ota_zero_p} v(xdut.xota.zero_n)={ns_ota_zero_n}

* CMFB: vocm vref top_p bot_p top_n bot_n cmclk_b ocm_top ocm_hi ocm_lo
* ref_limit ph1 ph1_b ph1_on ph2 ph2_b ph2_on
.param ns_cmfb_vocm={vdd/2} ns_cmfb_vref=0.591 ns_cmfb_top_p={vdd/2} ns_cmfb_bot_p=0.591
.param ns_cmfb_top_n={vdd/2} ns_cmfb_bot_n=0.591 ns_cmfb_cmclk_b={vdd} ns_cmfb_ocm_top={vdd}
.param ns_cmfb_ocm_hi={vdd-0.116} ns_cmfb_ocm_lo={vdd/2-0.116} ns_cmfb_ref_limit=0.022
.param ns_cmfb_ph1=0 ns_cmfb_ph1_b={vdd} ns_cmfb_ph1_on=0 ns_cmfb_ph2={vdd} ns_cmfb_ph2_b=0 ns_cmfb_ph2_on={vdd}
.nodeset v(xdut.xcmfb.vocm)={ns_cmfb_vocm} v(xdut.xcmfb.vref)={ns_cmfb_vref}
.nodeset v(xdut.xcmfb.top_p)={ns_cmfb_top_p} v(xdut.xcmfb.bot_p)={ns_cmfb_bot_p}
.nodeset v(xdut.xcmfb.top_n)={ns_cmfb_top_n} v(xdut.xcmfb.bot_n)={ns_cmfb_bot_n}
.nodeset v(xdut.xcmfb.cmclk_b)={ns_cmfb_cmclk_b} v(xdut.xcmfb.ocm_top)={ns_cmfb_ocm_top}
.nodeset v(xdut.xcmfb.ocm_hi)={ns_cmfb_ocm_hi} v(xdut.xcmfb.ocm_lo)={ns_cmfb_ocm_lo} v(xdut.xcmfb.ref_limit)={ns_cmfb_ref_limit}
.nodeset v(xdut.xcmfb.ph1)={ns_cmfb_ph1} v(xdut.xcmfb.ph1_b)={ns_cmfb_ph1_b} v(xdut.xcmfb.ph1_on)={ns_cmfb_ph1_on}
.nodeset v(xdut.xcmfb.ph2)={ns_cmfb_ph2} v(xdut.xcmfb.ph2_b)={ns_cmfb_ph2_b} v(xdut.xcmfb.ph2_on)={ns_cmfb_ph2_on}

* commutator, swap low: swap_b swap_t swap_nstack swap_pstack enable_a
* enable_b delay_a delay_b hold_a hold_b gate_a gate_a_b gate_b gate_b_b
* gate_a_bot gate_a_bot_b gate_b_bot gate_b_bot_b bottom_a_mid bottom_b_mid
.param ns_comm_swap_b={vdd} ns_comm_swap_t=0 ns_comm_swap_nstack=0 ns_comm_swap_pstack={vdd}
.param ns_comm_enable_a={vdd} ns_comm_enable_b=0 ns_comm_delay_a=0 ns_comm_delay_b={vdd}
.param ns_comm_hold_a={vdd} ns_comm_hold_b=0 ns_comm_gate_a={vdd} ns_comm_gate_a_b=0
.param ns_comm_gate_b=0 ns_comm_gate_b_b={vdd} ns_comm_gate_a_bot={vdd} ns_comm_gate_a_bot_b=0
.param ns_comm_gate_b_bot=0 ns_comm_gate_b_bot_b={vdd} ns_comm_bottom_a_mid={vdd} ns_comm_bottom_b_mid=0
.nodeset v(xdut.xcomm.swap_b)={ns_comm_swap_b} v(xdut.xcomm.swap_t)={ns_comm_swap_t}
.nodeset v(xdut.xcomm.swap_nstack)={ns_comm_swap_nstack} v(xdut.xcomm.swap_pstack)={ns_comm_swap_pstack}
.nodeset v(xdut.xcomm.enable_a)={ns_comm_enable_a} v(xdut.xcomm.enable_b)={ns_comm_enable_b}
.nodeset v(xdut.xcomm.delay_a)={ns_comm_delay_a} v(xdut.xcomm.delay_b)={ns_comm_delay_b}
.nodeset v(xdut.xcomm.hold_a)={ns_comm_hold_a} v(xdut.xcomm.hold_b)={ns_comm_hold_b}
.nodeset v(xdut.xcomm.gate_a)={ns_comm_gate_a} v(xdut.xcomm.gate_a_b)={ns_comm_gate_a_b}
.nodeset v(xdut.xcomm.gate_b)={ns_comm_gate_b} v(xdut.xcomm.gate_b_b)={ns_comm_gate_b_b}
.nodeset v(xdut.xcomm.gate_a_bot)={ns_comm_gate_a_bot} v(xdut.xcomm.gate_a_bot_b)={ns_comm_gate_a_bot_b}
.nodeset v(xdut.xcomm.gate_b_bot)={ns_comm_gate_b_bot} v(xdut.xcomm.gate_b_bot_b)={ns_comm_gate_b_bot_b}
.nodeset v(xdut.xcomm.bottom_a_mid)={ns_comm_bottom_a_mid} v(xdut.xcomm.bottom_b_mid)={ns_comm_bottom_b_mid}

* capacitors, reset open: reset reset_b clamp clamp_b
.param ns_caps_reset=0 ns_caps_reset_b={vdd} ns_caps_clamp=0 ns_caps_clamp_b={vdd}
.nodeset v(xdut.xcaps.reset)={ns_caps_reset} v(xdut.xcaps.reset_b)={ns_caps_reset_b}
.nodeset v(xdut.xcaps.clamp)={ns_caps_clamp} v(xdut.xcaps.clamp_b)={ns_caps_clamp_b}
