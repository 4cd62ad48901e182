* ADC sampler bench part: tracks while sample is high, holds on its falling edge

.subckt piglux_sampler vdd vss sample in out

xsample_b sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1 $ drives one pfet gate

* track switch
xn_track in sample out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 kOhm with the pfet at vdd/2, slow_cold
xp_track in sample_b out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tracks the upper output swing

* hold capacitor
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2.0 pF with the kit's edge term

.ends piglux_sampler
