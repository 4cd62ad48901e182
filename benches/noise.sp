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
.param ns_cmc=0.59
.nodeset v(xdut.cmc)={ns_cmc}
.include parts/channel_nodesets.spice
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
let value = v(xdut.cmc)[last]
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
