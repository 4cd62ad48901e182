* Piglux fully differential two-stage Miller OTA with a class-AB output

.subckt piglux_ota vdd vss pd inp inn outp outn cmc vbn vbp vcn vcp

* power-down polarity
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a 0.15 um pair leaks 21 nA at fast_hot
xpd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage, drives only gates

* tail
xtail_cas tail vcn tail_mid vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=46 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the mirror, so vcn leaves it 0.2 V of drain
xtail tail_mid vbn tail_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=46 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 46 bias units, about 10 uA at tt after its low drain voltage
xtail_sw tail_src pd_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, under 1 mV drop

* input pair
xin_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion for gm, lvt for headroom at a 0.81 V input
xin_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xin_p

* input cascodes
xcas_p stage1p casc_gate drain_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger per pair finger, weak inversion
xcas_n stage1n casc_gate drain_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcas_p

* cascode gate
* The gate rides one strong-inversion Vgs above the tail node, so the pair
* keeps about 0.25 V of drain at every input common mode and corner.
xcasc_src casc_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
xcasc_src_cas casc_gate vcp casc_src vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the unit current off the tail node's swing
xcasc_diode casc_gate casc_gate tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ narrow and long for a large Vgs

* first-stage loads
xload_p stage1p load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 m=8 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ eight diode units, long for first-stage gain
xload_n stage1n load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 m=8 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ matches xload_p
xload_diode load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ unit of the loads

* replica fingers feed 80% of the load current
* They follow the tail, so a starved pair also starves its loads, and the
* input common mode moves the loads with the pair.
xrep_p rep_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one pair finger
xrep_n rep_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one pair finger
xrep_cas_p load_gate casc_gate rep_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode finger
xrep_cas_n load_gate casc_gate rep_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode finger

* common-mode control, the other 20%
* The control current at balance fixes cmc, and with it the output sinks on
* cmc below. The drain drop of the limit is part of the control offset.
xcm_ctrl load_gate cmc cm_limit vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ sized so cmc at balance equals vref within 3 mV
xcm_limit cm_limit vbn mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, about twice the working current

* start-up pull-downs
* With the reset closed the inputs follow the outputs, so outputs resting at
* vss would starve the pair. Until an input passes about 0.5 V the detector
* stays high and pulls the first stage down.
xdet_src detect vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
xdet_p detect inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the unit once inp passes 0.5 V
xdet_n detect inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same for inn
xstart_p stage1p detect start_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xstart_n stage1n detect start_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xstart_sink_p start_p vbn mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, wins over the loads at start
xstart_sink_n start_n vbn mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units

* stage-one clamp
* Slewing after a swap drives one first-stage node nearly to vdd, and the
* time it takes to come back shows up as overshoot. The diodes hold the two
* nodes within one lvt threshold of each other and stay off in linear use.
xclamp_p stage1p stage1p stage1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, subthreshold below 0.1 V
xclamp_n stage1n stage1n stage1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xclamp_p

* output supply
xout_sw out_src pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hvt for leakage, a few mV drop at rest

* output stage, outp side
* Each feeder copies an eighth of its output pmos into the opposite sink
* diode, and five sink units give the falling output 5/8 of the rising
* one's current, so a large swing lifts the output common mode little.
xout_pp outp stage1p out_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight feeder units, about 2.4 uA at rest
xfeed_p sink_n stage1p out_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeder unit
xsink_diode_p sink_p sink_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
xout_np outp sink_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units leave 3/8 of the pmos gm for the common mode
xfix_p outp vbn mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit of fixed rest current

* output common-mode sink, outp side
* A second common-mode path straight into the output. The path through the
* first stage alone was too slow to hold the output common mode during a
* swap, and the common-mode dip then starved the tail.
xcm_out_p outp cmc mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.6 uA at balance, the fast path's gm

* output stage, outn side
xout_pn outn stage1n out_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xout_pp
xfeed_n sink_p stage1n out_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xfeed_p
xsink_diode_n sink_n sink_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsink_diode_p
xout_nn outn sink_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xout_np
xfix_n outn vbn mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xfix_p
xcm_out_n outn cmc mirror_src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcm_out_p

xmirror_sw mirror_src pd_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, under 1 mV drop

* Miller compensation
* Cc is two equal 1.25 pF units, since the kit's MIM cell stops at 30 um a side.
xcc_p1 stage1p zero_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ half of the 2.5 pF that puts the crossover near 1 MHz at tt
xcc_p2 stage1p zero_p sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ other half
xrz_p zero_p outp vss sky130_fd_pr__res_high_po w=0.35 l=96 $ about 88 kOhm, a left-half-plane zero below the crossover for phase; 76 um lost 6 to 7 deg of margin to the drawn first-stage wiring
xcc_n1 stage1n zero_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ matches xcc_p1
xcc_n2 stage1n zero_n sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ matches xcc_p2
xrz_n zero_n outn vss sky130_fd_pr__res_high_po w=0.35 l=96 $ matches xrz_p

* power-down clamps
xoff_stage_p stage1p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clamp only
xoff_stage_n stage1n pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clamp only
xoff_load load_gate pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clamp only
xoff_sink_p sink_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp only
xoff_sink_n sink_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clamp only
xoff_outp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks outp at vss
xoff_outn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks outn at vss

.ends piglux_ota
