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
vhcmc hcmc 0 0
rhcmc hcmc xdut.cmc 1e12
vhsum hsum 0 dc 0 ac 1
rhp pdp hsum 10g
rhn pdn hsum 10g
vha ha xdut.bota 0
rha xdut.topa ha 10g
vhb hb xdut.botb 0
rhb xdut.topb hb 10g

.control
set filetype=ascii
save v(xdut.cmc) v(pdp) v(pdn) v(xdut.topa) v(xdut.bota) v(xdut.topb) v(xdut.botb) v(outp) v(outn)
tran 20n 100u
let last = length(v(outp)) - 1
let settled_cmc = v(xdut.cmc)[last]
let settled_sum = (v(pdp)[last] + v(pdn)[last]) / 2
let settled_a = v(xdut.topa)[last] - v(xdut.bota)[last]
let settled_b = v(xdut.topb)[last] - v(xdut.botb)[last]
alter vhcmc dc = settled_cmc
alter vhsum dc = settled_sum
alter vha dc = settled_a
alter vhb dc = settled_b
save all
op
let outp = v(outp)
let outn = v(outn)
let vocm = v(xdut.xcmfb.vocm)
print outp outn vocm
write noise_op.raw outp outn vocm
noise v(pdp,pdn) vhsum dec 20 10 100meg
setplot noise1
write noise_sum.raw onoise_spectrum
noise v(outp,outn) vhsum dec 20 10 100meg
setplot noise3
write noise_out.raw onoise_spectrum
.endc
.end
