* Piglux wake: release from 1 ms of power-down under 0.3 uA, four-cycle frames at 25 nA
* Written by piglux.benches; edit the generator, not this file.

.include ../spice/piglux_channel.spice
.include ../spice/piglux_guard.spice
.include parts/sampler.spice
.include parts/sequencer_cosim.spice

* supplies: the IP apart from the bench parts
vdd_ip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, start, pd and cycles through 1 kOhm
* The pin gate holds the sequencer's clock off in power-down, so the
* clock starts only shortly before the release, which halves the run.
vclk clk_src 0 PULSE(0 {vdd} 988.85u 5e-09 5e-09 6.2e-07 1.25e-06)
rclk clk_src clk 1k
vstart start_src 0 PWL(0.0000u {0*vdd} 1002.0000u {0*vdd} 1002.0050u {1*vdd})
rstart start_src start 1k
vpd pd_src 0 PWL(0.0000u {1*vdd} 1000.0000u {1*vdd} 1000.0050u {0*vdd})
rpd pd_src pd 1k
vcyc0 cyc0_src 0 {0*vdd}
rcyc0 cyc0_src cyc0 1k
vcyc1 cyc1_src 0 {0*vdd}
rcyc1 cyc1_src cyc1 1k
vcyc2 cyc2_src 0 {1*vdd}
rcyc2 cyc2_src cyc2 1k
vcyc3 cyc3_src 0 {0*vdd}
rcyc3 cyc3_src cyc3 1k
vcyc4 cyc4_src 0 {0*vdd}
rcyc4 cyc4_src cyc4 1k
vcyc5 cyc5_src 0 {0*vdd}
rcyc5 cyc5_src cyc5 1k

* sequencer, edge guard and channel
xseq vdd 0 clk start pd cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 seq_led_on sample ready bias_en rst seq_swap cmclk guard_clk piglux_seq_digital
xguard vdd 0 pd guard_clk seq_swap seq_led_on swap led_on piglux_guard
xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel

* photodiode: 20 pF, LED current with a 20 ns edge, ambient
cpd pdp pdn 20p
vled_set iled_set 0 PWL(0.0000u 25 1088.0000u 25 1088.1000u 25 1178.0000u 25 1178.1000u 25)
vamb_set iamb_set 0 PWL(0.0000u 0.3 1088.0000u 0.3 1088.1000u 0.3 1178.0000u 0.3 1178.1000u 0.3)
rled led_on led_edge 20k
cled led_edge 0 1p
bled pdp pdn I = 1e-9*v(iled_set)*min(max(v(led_edge)/{vdd}, 0), 1)
bamb pdp pdn I = 1e-6*v(iamb_set)

* ADC samplers
xsp vdd_bench 0 sample outp sp piglux_sampler
xsn vdd_bench 0 sample outn sn piglux_sampler

.save v(rst) v(sample) v(sp) v(sn) v(iled_set) v(iamb_set) v(pd) v(outp) v(outn) v(pdp) v(pdn) i(vdd_ip)
* KLU gave a four-cycle dark frame the same figures 14% sooner.
* ngspice cuts trtol from 7 to 1 wherever there is an XSPICE device, which
* here are only the sequencer's digital bridges. xtrtol sets 3, and the step
* may grow to 50 ns between edges: a dark sample at slow_cold then takes 38%
* less time and reads within 0.002 nA of trtol 1. At 7 four of the 30
* samples there moved by 0.14 to 0.23 nA, and a 100 ns cap moves the
* 32-cycle ambient shift by 0.6 mV.
.option klu xtrtol=3
.tran 20n 1265.0000u 0 50n

.control
run
let isup = -i(vdd_ip)
write frames.raw v(rst) v(sample) v(sp) v(sn) v(iled_set) v(iamb_set) v(pd) v(outp) v(outn) v(pdp) v(pdn) isup
.endc
.end
