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
rcm_mid_p outp out_mid 30g
rcm_mid_n outn out_mid 30g
vcmc_hold cmc_set out_mid -0.3
rcmc_hold xdut.cmc cmc_set 40g
vhsum hsum 0 dc {vdd/2} ac 1
rhp pdp hsum 10g
rhn pdn hsum 10g
rha xdut.topa xdut.bota 100g
rhb xdut.topb xdut.botb 100g
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(pdp)={vdd/2} v(pdn)={vdd/2} v(xdut.cmc)={vdd/2-0.3}
.option itl1=2000 itl6=500

.control
set filetype=ascii
save v(xdut.cmc) v(pdp) v(pdn) v(outp) v(outn)
tran 20n 100u
let last = length(time) - 1
let out_end = (v(outp)[last] + v(outn)[last]) / 2
let shift_end = v(xdut.cmc)[last] - out_end
let sum_end = (v(pdp)[last] + v(pdn)[last]) / 2
set out_v = "$&out_end"
set shift_v = "$&shift_end"
alter vcmc_hold dc = $&shift_end
alter vhsum dc = $&sum_end
save all

* one correction takes out the drop that leakage leaves across the hold
op
let shift_fix = $shift_v + (v(outp) + v(outn)) / 2 - $out_v
alter vcmc_hold dc = $&shift_fix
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
