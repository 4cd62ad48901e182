Piglux CMFB output common mode at full differential swing

.include parts/sampler.spice
.include ../spice/piglux_bias.spice

.param gm_stage = 50u
.param imax = 2u
.param swing = 0.8

* supply, pd and cmclk through 1 kOhm
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
rpd pd_src pd 1k
vcmclk cmclk_src 0 pulse(0 {vdd} 1.25u 20n 20n 4.98u 10u)
rcmclk cmclk_src cmclk 1k

* bias and CMFB
xbias vdd 0 pd vbn vbp vcn vcp piglux_bias
xdut vdd 0 pd outp outn cmc cmclk vbn vbp piglux_cmfb

* ideal output stage
* cmc steers the output common mode through gm_stage into 10 pF, with a DC
* gain of 80 dB about vdd/2 and a 2 uA slew limit. The stage balances where
* cmc equals the CMFB's own vref, as an OTA whose control path vref copies
* exactly would, so the figure holds only what the CMFB adds: vocm, switch
* charge and the swing. In power-down it parks the outputs at vss as the
* OTA does, and its common mode stays between the rails.
bstage 0 cm i = v(pd) < {vdd / 2} ? {imax} * tanh({gm_stage} * (v(xdut.vref) - v(cmc)) / {imax}) : -{imax} * v(cm) / {vdd}
bclamp 0 cm i = 1m * (max(-v(cm), 0) - max(v(cm) - {vdd}, 0))
cstage cm 0 10p
rstage cm mid 200meg
vmid mid 0 {vdd / 2}

* differential drive: none, then +0.8 V, then -0.8 V
vdiff diff 0 pwl(0 0 100u 0 110u {swing} 200u {swing} 220u {-swing})
boutp outp_src 0 v = v(cm) + v(diff) / 2
boutn outn_src 0 v = v(cm) - v(diff) / 2
routp outp_src outp 1k
routn outn_src outn 1k

* OTA gate load on cmc: xcm_ctrl and the two output sinks
xload_ctrl 0 cmc 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
xload_sink_p 0 cmc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sink_n 0 cmc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output wires and ADC samplers, tracking
cw_outp outp 0 100f
cw_outn outn 0 100f
xsamp_p vdd 0 vdd outp samp_p piglux_sampler
xsamp_n vdd 0 vdd outn samp_n piglux_sampler

.control
set filetype=ascii
save v(outp) v(outn) v(cmc) v(xdut.vocm) v(xdut.vref) v(diff) v(vdd)
tran 20n 300u

* settled common mode over the last cmclk period of each step
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_zero avg out_cm from=90u to=100u
meas tran cm_pos avg out_cm from=190u to=200u
meas tran cm_neg avg out_cm from=290u to=300u
meas tran vocm_end avg v(xdut.vocm) from=290u to=300u
meas tran vref_end avg v(xdut.vref) from=290u to=300u

meas tran supply avg v(vdd) from=290u to=300u
let half = supply / 2
let zero_mv = 1000 * (cm_zero - half)
let pos_mv = 1000 * (cm_pos - half)
let neg_mv = 1000 * (cm_neg - half)
let vocm_mv = 1000 * (vocm_end - half)
let cm_error_mv = pos_mv
if abs(neg_mv) > abs(pos_mv)
  let cm_error_mv = neg_mv
end
echo cm_zero_mv = $&zero_mv
echo cm_pos_mv = $&pos_mv
echo cm_neg_mv = $&neg_mv
echo vocm_error_mv = $&vocm_mv
echo vref_v = $&vref_end
echo cm_error_mv = $&cm_error_mv
.endc

.end
