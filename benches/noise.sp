* Piglux noise: .noise of the channel held in one swap state, photodiode dark

.include ../spice/piglux_channel.spice
.include parts/sampler.spice

vdd_ip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* controls through 1 kOhm; the op sees each source's value at t = 0
vpd pd_src 0 0
rpd pd_src pd 1k
vbias bias_en_src 0 {vdd}
rbias bias_en_src bias_en 1k
vrst rst_src 0 PULSE(0 {vdd} 0 5n 5n 40u 1)
rrst rst_src rst 1k
vswap swap_src 0 0
rswap swap_src swap 1k
vcm cmclk_src 0 PULSE(0 {vdd} 1.25u 5n 5n 5u 10u)
rcm cmclk_src cmclk 1k
vsample sample_src 0 0
rsample sample_src sample 1k

xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel
cpd pdp pdn 20p
xsp vdd_bench 0 sample outp sp piglux_sampler
xsn vdd_bench 0 sample outn sn piglux_sampler

* holds for the floating nodes, set from the settled transient; poles below 2 Hz
* The control node is held against the output common mode, as the refresh
* holds it, so the operating point keeps a closed common-mode loop.
.param cmc_shift=-0.3 sum_cm={vdd/2}
rcm_mid_p outp out_mid 30g
rcm_mid_n outn out_mid 30g
vcmc_hold cmc_set out_mid {cmc_shift}
rcmc_hold xdut.cmc cmc_set 40g
vhsum hsum 0 dc {sum_cm} ac 1
rhp pdp hsum 10g
rhn pdn hsum 10g
rha xdut.topa xdut.bota 100g
rhb xdut.topb xdut.botb 100g

* nodesets for op, set from the settled transient
* With uic the transient starts from these nodes' nodesets, so the defaults
* are the settled values at tt, near the working point at every corner.
.param ns_outp=0.9 ns_outn=0.9 ns_pdp=0.9 ns_pdn=0.9
.param ns_vbn=0.53 ns_vbp=0.78 ns_vcn=0.75 ns_vcp=0.53 ns_cmc=0.59
.param ns_topa=0.9 ns_bota=0.9 ns_topb=0.9 ns_botb=0.9
.param ns_ns=0.05 ns_sa=1.8 ns_sb=1.75 ns_st=0
.param ns_tail=0.42 ns_tail_mid=0.17 ns_tail_src=0 ns_drain_p=0.64 ns_drain_n=0.64 ns_stage1p=1.28 ns_stage1n=1.28
.param ns_casc_gate=1.18 ns_casc_src=1.6 ns_load_gate=1.22 ns_rep_p=0.63 ns_rep_n=0.63 ns_cm_limit=0.02
.param ns_mirror_src=0 ns_detect=0 ns_start_p=0 ns_start_n=0 ns_out_src=1.8 ns_sink_p=0.62 ns_sink_n=0.62
.param ns_zero_p=0.9 ns_zero_n=0.9
.param ns_vocm=0.9 ns_vref=0.59 ns_top_p=0.9 ns_bot_p=0.59 ns_top_n=0.9 ns_bot_n=0.59
.nodeset v(outp)={ns_outp} v(outn)={ns_outn} v(pdp)={ns_pdp} v(pdn)={ns_pdn}
.nodeset v(xdut.vbn)={ns_vbn} v(xdut.vbp)={ns_vbp} v(xdut.vcn)={ns_vcn} v(xdut.vcp)={ns_vcp} v(xdut.cmc)={ns_cmc}
.nodeset v(xdut.topa)={ns_topa} v(xdut.bota)={ns_bota} v(xdut.topb)={ns_topb} v(xdut.botb)={ns_botb}
.nodeset v(xdut.xbias.ns)={ns_ns} v(xdut.xbias.sa)={ns_sa} v(xdut.xbias.sb)={ns_sb} v(xdut.xbias.st)={ns_st}
.nodeset v(xdut.xota.tail)={ns_tail} v(xdut.xota.tail_mid)={ns_tail_mid} v(xdut.xota.tail_src)={ns_tail_src}
.nodeset v(xdut.xota.drain_p)={ns_drain_p} v(xdut.xota.drain_n)={ns_drain_n}
.nodeset v(xdut.xota.stage1p)={ns_stage1p} v(xdut.xota.stage1n)={ns_stage1n}
.nodeset v(xdut.xota.casc_gate)={ns_casc_gate} v(xdut.xota.casc_src)={ns_casc_src} v(xdut.xota.load_gate)={ns_load_gate}
.nodeset v(xdut.xota.rep_p)={ns_rep_p} v(xdut.xota.rep_n)={ns_rep_n} v(xdut.xota.cm_limit)={ns_cm_limit}
.nodeset v(xdut.xota.mirror_src)={ns_mirror_src} v(xdut.xota.detect)={ns_detect}
.nodeset v(xdut.xota.start_p)={ns_start_p} v(xdut.xota.start_n)={ns_start_n} v(xdut.xota.out_src)={ns_out_src}
.nodeset v(xdut.xota.sink_p)={ns_sink_p} v(xdut.xota.sink_n)={ns_sink_n}
.nodeset v(xdut.xota.zero_p)={ns_zero_p} v(xdut.xota.zero_n)={ns_zero_n}
.nodeset v(xdut.xcmfb.vocm)={ns_vocm} v(xdut.xcmfb.vref)={ns_vref}
.nodeset v(xdut.xcmfb.top_p)={ns_top_p} v(xdut.xcmfb.bot_p)={ns_bot_p} v(xdut.xcmfb.top_n)={ns_top_n} v(xdut.xcmfb.bot_n)={ns_bot_n}
.option itl1=2000 itl6=500

.control
set filetype=ascii
save all
tran 20n 100u uic
let last = length(time) - 1
let out_end = (v(outp)[last] + v(outn)[last]) / 2
let shift_end = v(xdut.cmc)[last] - out_end
let sum_end = (v(pdp)[last] + v(pdn)[last]) / 2
set out_v = "$&out_end"
set shift_v = "$&shift_end"
alterparam cmc_shift = $&shift_end
alterparam sum_cm = $&sum_end

* nodesets from the settled transient
foreach node outp outn pdp pdn
  let value = v($node)[last]
  alterparam ns_$node = $&value
end
foreach node vbn vbp vcn vcp cmc topa bota topb botb
  let value = v(xdut.$node)[last]
  alterparam ns_$node = $&value
end
foreach node ns sa sb st
  let value = v(xdut.xbias.$node)[last]
  alterparam ns_$node = $&value
end
foreach node tail tail_mid tail_src drain_p drain_n stage1p stage1n casc_gate casc_src load_gate rep_p rep_n cm_limit mirror_src detect start_p start_n out_src sink_p sink_n zero_p zero_n
  let value = v(xdut.xota.$node)[last]
  alterparam ns_$node = $&value
end
foreach node vocm vref top_p bot_p top_n bot_n
  let value = v(xdut.xcmfb.$node)[last]
  alterparam ns_$node = $&value
end
reset
save all

* one correction takes out the drop that leakage leaves across the hold
op
let shift_fix = $shift_v + (v(outp) + v(outn)) / 2 - $out_v
alterparam cmc_shift = $&shift_fix
reset
save all
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(xdut.xcmfb.vocm)
print outp outn vocm
write noise_op.raw outp outn vocm

noise v(pdp,pdn) vhsum dec 20 10 100meg
setplot noise2
write noise_sum.raw onoise_spectrum
noise v(outp,outn) vhsum dec 20 10 100meg
setplot noise4
write noise_out.raw onoise_spectrum
.endc
.end
