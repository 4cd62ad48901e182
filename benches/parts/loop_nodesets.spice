* Operating-point nodesets of the loop decks
* The defaults are the settled values at tt. Each deck's transient starts from
* them (uic), then sets them to its own last point before every op, so the
* operating point converges from the working point at every corner.

.param ns_outp=0.9 ns_outn=0.9 ns_pdp=0.9 ns_pdn=0.9 ns_cmc=0.59
.param ns_vbn=0.53 ns_vbp=0.78 ns_vcn=0.75 ns_vcp=0.53
.param ns_topa=0.9 ns_bota=0.9 ns_topb=0.9 ns_botb=0.9
.param ns_tail=0.42 ns_stage1p=1.28 ns_stage1n=1.28 ns_load_gate=1.22 ns_sink_p=0.62 ns_sink_n=0.62
.param ns_vocm=0.9

.nodeset v(outp)={ns_outp} v(outn)={ns_outn} v(pdp)={ns_pdp} v(pdn)={ns_pdn} v(cmc)={ns_cmc}
.nodeset v(xdut.vbn)={ns_vbn} v(xdut.vbp)={ns_vbp} v(xdut.vcn)={ns_vcn} v(xdut.vcp)={ns_vcp}
.nodeset v(xdut.topa)={ns_topa} v(xdut.bota)={ns_bota} v(xdut.topb)={ns_topb} v(xdut.botb)={ns_botb}
.nodeset v(xdut.xota.tail)={ns_tail} v(xdut.xota.stage1p)={ns_stage1p} v(xdut.xota.stage1n)={ns_stage1n}
.nodeset v(xdut.xota.load_gate)={ns_load_gate} v(xdut.xota.sink_p)={ns_sink_p} v(xdut.xota.sink_n)={ns_sink_n}
.nodeset v(xdut.xcmfb.vocm)={ns_vocm}
