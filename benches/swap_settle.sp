* Piglux swap settling for the largest step

.include ../spice/piglux_channel.spice

xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel

* supply and controls, 1 kOhm each
* A commutation cycle is 10 us. cmclk moves at ticks 1 and 5, the reset opens
* at tick 2 of the cycle at 50 us, and the one swap falls at tick 4 of the
* cycle at 60 us.
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 0 10n 0 30n {vdd} 1u {vdd} 1.02u 0)
rpd pd_src pd 1k
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
vrst rst_src 0 pwl(0 0 10n 0 30n {vdd} 52.5u {vdd} 52.52u 0)
rrst rst_src rst 1k
vswap swap_src 0 pwl(0 0 65u 0 65.02u {vdd})
rswap swap_src swap 1k
vcmclk cmclk_src 0 pulse(0 {vdd} 1.25u 20n 20n 4.98u 10u)
rcmclk cmclk_src cmclk 1k

* photodiode: 5.3 pC through it leaves 0.53 V on each output, then dark
cpd pdp pdn 20p
ipd pdp pdn pwl(0 0 52.6u 0 52.62u 1u 57.9u 1u 57.92u 0)

* ADC sampler, closed
xsamp_pn outp vdd samp_p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamp_pp outp 0 samp_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamp_cp samp_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xsamp_nn outn vdd samp_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamp_np outn 0 samp_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamp_cn samp_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.save v(outp) v(outn)
.tran 10n 90u

* settled value taken after the next cmclk edges have died out
.meas tran swap_before_v find par('v(outp)-v(outn)') at=64.9u
.meas tran swap_2u5_v find par('v(outp)-v(outn)') at=67.5u
.meas tran swap_3u75_v find par('v(outp)-v(outn)') at=68.75u
.meas tran swap_settled_v find par('v(outp)-v(outn)') at=85u
.meas tran residual_2u5_mv param='abs(swap_2u5_v - swap_settled_v) * 1000'
.meas tran residual_3u75_mv param='abs(swap_3u75_v - swap_settled_v) * 1000'

.end
