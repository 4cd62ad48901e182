Piglux commutator and capacitors block bench
* Written by piglux.commutator_bench; edit the generator, not this file.

.param vcm = {vdd / 2}
.param swing = 0.56
.param itest = 10u

* supplies and controls
vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 0
vpd pd 0 0

* swap through 1 kOhm with 5 ns edges
* Each 4 us period holds one output level (out_p at vcm, vcm + swing, vcm - swing).
* Set A is tested, swap rises, set B is tested and swap falls.
vswap swap_source 0 pwl(0 0 1.9u 0 1.905u {vdd} 3.8u {vdd} 3.805u 0 5.9u 0 5.905u {vdd} 7.8u {vdd} 7.805u 0 9.9u 0 9.905u {vdd} 11.8u {vdd} 11.805u 0)
rswap swap_source swap 1k

* held summing nodes and outputs
vsum_p sum_p_source 0 {vcm}
vsum_n sum_n_source 0 {vcm}
rsum_p sum_p_source sum_p 100
rsum_n sum_n_source sum_n 100
vout_p out_p_source 0 pwl(0 {vcm} 4.15u {vcm} 4.2u {vcm + swing} 8.15u {vcm + swing} 8.2u {vcm - swing})
vout_n out_n_source 0 pwl(0 {vcm} 4.15u {vcm} 4.2u {vcm - swing} 8.15u {vcm - swing} 8.2u {vcm + swing})
rout_p out_p_source out_p 100
rout_n out_n_source out_n 100

* test currents into each closed gate in turn
* The drop is read across the gate itself, so the 100 Ohm source resistors do not enter.
itest_topa 0 topa pwl(0 0 0.6u 0 0.61u {itest} 0.9u {itest} 0.91u 0 2.4u 0 2.41u {itest} 2.7u {itest} 2.71u 0 4.6u 0 4.61u {itest} 4.9u {itest} 4.91u 0 6.4u 0 6.41u {itest} 6.7u {itest} 6.71u 0 8.6u 0 8.61u {itest} 8.9u {itest} 8.91u 0 10.4u 0 10.41u {itest} 10.7u {itest} 10.71u 0)
itest_bota 0 bota pwl(0 0 0.9u 0 0.91u {itest} 1.2u {itest} 1.21u 0 2.7u 0 2.71u {itest} 3u {itest} 3.01u 0 4.9u 0 4.91u {itest} 5.2u {itest} 5.21u 0 6.7u 0 6.71u {itest} 7u {itest} 7.01u 0 8.9u 0 8.91u {itest} 9.2u {itest} 9.21u 0 10.7u 0 10.71u {itest} 11u {itest} 11.01u 0)
itest_topb 0 topb pwl(0 0 1.2u 0 1.21u {itest} 1.5u {itest} 1.51u 0 3u 0 3.01u {itest} 3.3u {itest} 3.31u 0 5.2u 0 5.21u {itest} 5.5u {itest} 5.51u 0 7u 0 7.01u {itest} 7.3u {itest} 7.31u 0 9.2u 0 9.21u {itest} 9.5u {itest} 9.51u 0 11u 0 11.01u {itest} 11.3u {itest} 11.31u 0)
itest_botb 0 botb pwl(0 0 1.5u 0 1.51u {itest} 1.8u {itest} 1.81u 0 3.3u 0 3.31u {itest} 3.6u {itest} 3.61u 0 5.5u 0 5.51u {itest} 5.8u {itest} 5.81u 0 7.3u 0 7.31u {itest} 7.6u {itest} 7.61u 0 9.5u 0 9.51u {itest} 9.8u {itest} 9.81u 0 11.3u 0 11.31u {itest} 11.6u {itest} 11.61u 0)

* blocks
xcomm vdd vss swap sum_p sum_n out_p out_n topa bota topb botb piglux_commutator
xcaps vdd vss rst pd topa bota topb botb sum_p sum_n piglux_capacitors

* wire loads
cw_sum_p sum_p 0 50f
cw_sum_n sum_n 0 50f
cw_out_p out_p 0 100f
cw_out_n out_n 0 100f
cw_topa topa 0 20f
cw_bota bota 0 20f
cw_topb topb 0 20f
cw_botb botb 0 20f

.tran 0.5n 12.2u 0 2n
.save v(swap) v(sum_p) v(sum_n) v(out_p) v(out_n) v(topa) v(bota) v(topb) v(botb)
+ v(xcomm.gate_a) v(xcomm.gate_a_b) v(xcomm.gate_b) v(xcomm.gate_b_b)
+ v(xcomm.gate_a_bot) v(xcomm.gate_a_bot_b) v(xcomm.gate_b_bot) v(xcomm.gate_b_bot_b) i(vdd)

* on-resistance of every gate at each output level
.meas tran plate0_a_topa_mid find v(topa) at=0.595u
.meas tran plate1_a_topa_mid find v(topa) at=0.895u
.meas tran held0_a_topa_mid find v(sum_p) at=0.595u
.meas tran held1_a_topa_mid find v(sum_p) at=0.895u
.meas tran r_a_topa_mid param='(plate1_a_topa_mid - held1_a_topa_mid - plate0_a_topa_mid + held0_a_topa_mid) / itest'
.meas tran plate0_a_bota_mid find v(bota) at=0.895u
.meas tran plate1_a_bota_mid find v(bota) at=1.195u
.meas tran held0_a_bota_mid find v(out_n) at=0.895u
.meas tran held1_a_bota_mid find v(out_n) at=1.195u
.meas tran r_a_bota_mid param='(plate1_a_bota_mid - held1_a_bota_mid - plate0_a_bota_mid + held0_a_bota_mid) / itest'
.meas tran plate0_a_topb_mid find v(topb) at=1.195u
.meas tran plate1_a_topb_mid find v(topb) at=1.495u
.meas tran held0_a_topb_mid find v(sum_n) at=1.195u
.meas tran held1_a_topb_mid find v(sum_n) at=1.495u
.meas tran r_a_topb_mid param='(plate1_a_topb_mid - held1_a_topb_mid - plate0_a_topb_mid + held0_a_topb_mid) / itest'
.meas tran plate0_a_botb_mid find v(botb) at=1.495u
.meas tran plate1_a_botb_mid find v(botb) at=1.795u
.meas tran held0_a_botb_mid find v(out_p) at=1.495u
.meas tran held1_a_botb_mid find v(out_p) at=1.795u
.meas tran r_a_botb_mid param='(plate1_a_botb_mid - held1_a_botb_mid - plate0_a_botb_mid + held0_a_botb_mid) / itest'
.meas tran plate0_b_topa_mid find v(topa) at=2.395u
.meas tran plate1_b_topa_mid find v(topa) at=2.695u
.meas tran held0_b_topa_mid find v(sum_n) at=2.395u
.meas tran held1_b_topa_mid find v(sum_n) at=2.695u
.meas tran r_b_topa_mid param='(plate1_b_topa_mid - held1_b_topa_mid - plate0_b_topa_mid + held0_b_topa_mid) / itest'
.meas tran plate0_b_bota_mid find v(bota) at=2.695u
.meas tran plate1_b_bota_mid find v(bota) at=2.995u
.meas tran held0_b_bota_mid find v(out_p) at=2.695u
.meas tran held1_b_bota_mid find v(out_p) at=2.995u
.meas tran r_b_bota_mid param='(plate1_b_bota_mid - held1_b_bota_mid - plate0_b_bota_mid + held0_b_bota_mid) / itest'
.meas tran plate0_b_topb_mid find v(topb) at=2.995u
.meas tran plate1_b_topb_mid find v(topb) at=3.295u
.meas tran held0_b_topb_mid find v(sum_p) at=2.995u
.meas tran held1_b_topb_mid find v(sum_p) at=3.295u
.meas tran r_b_topb_mid param='(plate1_b_topb_mid - held1_b_topb_mid - plate0_b_topb_mid + held0_b_topb_mid) / itest'
.meas tran plate0_b_botb_mid find v(botb) at=3.295u
.meas tran plate1_b_botb_mid find v(botb) at=3.595u
.meas tran held0_b_botb_mid find v(out_n) at=3.295u
.meas tran held1_b_botb_mid find v(out_n) at=3.595u
.meas tran r_b_botb_mid param='(plate1_b_botb_mid - held1_b_botb_mid - plate0_b_botb_mid + held0_b_botb_mid) / itest'
.meas tran plate0_a_topa_high find v(topa) at=4.595u
.meas tran plate1_a_topa_high find v(topa) at=4.895u
.meas tran held0_a_topa_high find v(sum_p) at=4.595u
.meas tran held1_a_topa_high find v(sum_p) at=4.895u
.meas tran r_a_topa_high param='(plate1_a_topa_high - held1_a_topa_high - plate0_a_topa_high + held0_a_topa_high) / itest'
.meas tran plate0_a_bota_high find v(bota) at=4.895u
.meas tran plate1_a_bota_high find v(bota) at=5.195u
.meas tran held0_a_bota_high find v(out_n) at=4.895u
.meas tran held1_a_bota_high find v(out_n) at=5.195u
.meas tran r_a_bota_high param='(plate1_a_bota_high - held1_a_bota_high - plate0_a_bota_high + held0_a_bota_high) / itest'
.meas tran plate0_a_topb_high find v(topb) at=5.195u
.meas tran plate1_a_topb_high find v(topb) at=5.495u
.meas tran held0_a_topb_high find v(sum_n) at=5.195u
.meas tran held1_a_topb_high find v(sum_n) at=5.495u
.meas tran r_a_topb_high param='(plate1_a_topb_high - held1_a_topb_high - plate0_a_topb_high + held0_a_topb_high) / itest'
.meas tran plate0_a_botb_high find v(botb) at=5.495u
.meas tran plate1_a_botb_high find v(botb) at=5.795u
.meas tran held0_a_botb_high find v(out_p) at=5.495u
.meas tran held1_a_botb_high find v(out_p) at=5.795u
.meas tran r_a_botb_high param='(plate1_a_botb_high - held1_a_botb_high - plate0_a_botb_high + held0_a_botb_high) / itest'
.meas tran plate0_b_topa_high find v(topa) at=6.395u
.meas tran plate1_b_topa_high find v(topa) at=6.695u
.meas tran held0_b_topa_high find v(sum_n) at=6.395u
.meas tran held1_b_topa_high find v(sum_n) at=6.695u
.meas tran r_b_topa_high param='(plate1_b_topa_high - held1_b_topa_high - plate0_b_topa_high + held0_b_topa_high) / itest'
.meas tran plate0_b_bota_high find v(bota) at=6.695u
.meas tran plate1_b_bota_high find v(bota) at=6.995u
.meas tran held0_b_bota_high find v(out_p) at=6.695u
.meas tran held1_b_bota_high find v(out_p) at=6.995u
.meas tran r_b_bota_high param='(plate1_b_bota_high - held1_b_bota_high - plate0_b_bota_high + held0_b_bota_high) / itest'
.meas tran plate0_b_topb_high find v(topb) at=6.995u
.meas tran plate1_b_topb_high find v(topb) at=7.295u
.meas tran held0_b_topb_high find v(sum_p) at=6.995u
.meas tran held1_b_topb_high find v(sum_p) at=7.295u
.meas tran r_b_topb_high param='(plate1_b_topb_high - held1_b_topb_high - plate0_b_topb_high + held0_b_topb_high) / itest'
.meas tran plate0_b_botb_high find v(botb) at=7.295u
.meas tran plate1_b_botb_high find v(botb) at=7.595u
.meas tran held0_b_botb_high find v(out_n) at=7.295u
.meas tran held1_b_botb_high find v(out_n) at=7.595u
.meas tran r_b_botb_high param='(plate1_b_botb_high - held1_b_botb_high - plate0_b_botb_high + held0_b_botb_high) / itest'
.meas tran plate0_a_topa_low find v(topa) at=8.595u
.meas tran plate1_a_topa_low find v(topa) at=8.895u
.meas tran held0_a_topa_low find v(sum_p) at=8.595u
.meas tran held1_a_topa_low find v(sum_p) at=8.895u
.meas tran r_a_topa_low param='(plate1_a_topa_low - held1_a_topa_low - plate0_a_topa_low + held0_a_topa_low) / itest'
.meas tran plate0_a_bota_low find v(bota) at=8.895u
.meas tran plate1_a_bota_low find v(bota) at=9.195u
.meas tran held0_a_bota_low find v(out_n) at=8.895u
.meas tran held1_a_bota_low find v(out_n) at=9.195u
.meas tran r_a_bota_low param='(plate1_a_bota_low - held1_a_bota_low - plate0_a_bota_low + held0_a_bota_low) / itest'
.meas tran plate0_a_topb_low find v(topb) at=9.195u
.meas tran plate1_a_topb_low find v(topb) at=9.495u
.meas tran held0_a_topb_low find v(sum_n) at=9.195u
.meas tran held1_a_topb_low find v(sum_n) at=9.495u
.meas tran r_a_topb_low param='(plate1_a_topb_low - held1_a_topb_low - plate0_a_topb_low + held0_a_topb_low) / itest'
.meas tran plate0_a_botb_low find v(botb) at=9.495u
.meas tran plate1_a_botb_low find v(botb) at=9.795u
.meas tran held0_a_botb_low find v(out_p) at=9.495u
.meas tran held1_a_botb_low find v(out_p) at=9.795u
.meas tran r_a_botb_low param='(plate1_a_botb_low - held1_a_botb_low - plate0_a_botb_low + held0_a_botb_low) / itest'
.meas tran plate0_b_topa_low find v(topa) at=10.395u
.meas tran plate1_b_topa_low find v(topa) at=10.695u
.meas tran held0_b_topa_low find v(sum_n) at=10.395u
.meas tran held1_b_topa_low find v(sum_n) at=10.695u
.meas tran r_b_topa_low param='(plate1_b_topa_low - held1_b_topa_low - plate0_b_topa_low + held0_b_topa_low) / itest'
.meas tran plate0_b_bota_low find v(bota) at=10.695u
.meas tran plate1_b_bota_low find v(bota) at=10.995u
.meas tran held0_b_bota_low find v(out_p) at=10.695u
.meas tran held1_b_bota_low find v(out_p) at=10.995u
.meas tran r_b_bota_low param='(plate1_b_bota_low - held1_b_bota_low - plate0_b_bota_low + held0_b_bota_low) / itest'
.meas tran plate0_b_topb_low find v(topb) at=10.995u
.meas tran plate1_b_topb_low find v(topb) at=11.295u
.meas tran held0_b_topb_low find v(sum_p) at=10.995u
.meas tran held1_b_topb_low find v(sum_p) at=11.295u
.meas tran r_b_topb_low param='(plate1_b_topb_low - held1_b_topb_low - plate0_b_topb_low + held0_b_topb_low) / itest'
.meas tran plate0_b_botb_low find v(botb) at=11.295u
.meas tran plate1_b_botb_low find v(botb) at=11.595u
.meas tran held0_b_botb_low find v(out_n) at=11.295u
.meas tran held1_b_botb_low find v(out_n) at=11.595u
.meas tran r_b_botb_low param='(plate1_b_botb_low - held1_b_botb_low - plate0_b_botb_low + held0_b_botb_low) / itest'
.meas tran ron_max_ohm param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(r_a_topa_mid, r_a_bota_mid), r_a_topb_mid), r_a_botb_mid), r_b_topa_mid), r_b_bota_mid), r_b_topb_mid), r_b_botb_mid), r_a_topa_high), r_a_bota_high), r_a_topb_high), r_a_botb_high), r_b_topa_high), r_b_bota_high), r_b_topb_high), r_b_botb_high), r_a_topa_low), r_a_bota_low), r_a_topb_low), r_a_botb_low), r_b_topa_low), r_b_bota_low), r_b_topb_low), r_b_botb_low)'

* gate timing at each swap edge, thresholds at vdd/2
.meas tran swap_rise0 when v(swap)={vcm} rise=1 td=1.8u
.meas tran a_n_open0 when v(xcomm.gate_a)={vcm} fall=1 td=1.8u
.meas tran a_p_open0 when v(xcomm.gate_a_b)={vcm} rise=1 td=1.8u
.meas tran a_nb_open0 when v(xcomm.gate_a_bot)={vcm} fall=1 td=1.8u
.meas tran a_pb_open0 when v(xcomm.gate_a_bot_b)={vcm} rise=1 td=1.8u
.meas tran b_n_close0 when v(xcomm.gate_b)={vcm} rise=1 td=1.8u
.meas tran b_p_close0 when v(xcomm.gate_b_b)={vcm} fall=1 td=1.8u
.meas tran swap_fall0 when v(swap)={vcm} fall=1 td=3.7u
.meas tran b_n_open0 when v(xcomm.gate_b)={vcm} fall=1 td=3.7u
.meas tran b_p_open0 when v(xcomm.gate_b_b)={vcm} rise=1 td=3.7u
.meas tran b_nb_open0 when v(xcomm.gate_b_bot)={vcm} fall=1 td=3.7u
.meas tran b_pb_open0 when v(xcomm.gate_b_bot_b)={vcm} rise=1 td=3.7u
.meas tran a_n_close0 when v(xcomm.gate_a)={vcm} rise=1 td=3.7u
.meas tran a_p_close0 when v(xcomm.gate_a_b)={vcm} fall=1 td=3.7u
.meas tran open_rise0 param='max(a_n_open0, a_p_open0) - swap_rise0'
.meas tran open_fall0 param='max(b_n_open0, b_p_open0) - swap_fall0'
.meas tran gap_rise0 param='min(b_n_close0, b_p_close0) - max(a_nb_open0, a_pb_open0)'
.meas tran gap_fall0 param='min(a_n_close0, a_p_close0) - max(b_nb_open0, b_pb_open0)'
.meas tran lead_rise0 param='min(a_nb_open0, a_pb_open0) - max(a_n_open0, a_p_open0)'
.meas tran lead_fall0 param='min(b_nb_open0, b_pb_open0) - max(b_n_open0, b_p_open0)'
.meas tran swap_rise1 when v(swap)={vcm} rise=1 td=5.8u
.meas tran a_n_open1 when v(xcomm.gate_a)={vcm} fall=1 td=5.8u
.meas tran a_p_open1 when v(xcomm.gate_a_b)={vcm} rise=1 td=5.8u
.meas tran a_nb_open1 when v(xcomm.gate_a_bot)={vcm} fall=1 td=5.8u
.meas tran a_pb_open1 when v(xcomm.gate_a_bot_b)={vcm} rise=1 td=5.8u
.meas tran b_n_close1 when v(xcomm.gate_b)={vcm} rise=1 td=5.8u
.meas tran b_p_close1 when v(xcomm.gate_b_b)={vcm} fall=1 td=5.8u
.meas tran swap_fall1 when v(swap)={vcm} fall=1 td=7.7u
.meas tran b_n_open1 when v(xcomm.gate_b)={vcm} fall=1 td=7.7u
.meas tran b_p_open1 when v(xcomm.gate_b_b)={vcm} rise=1 td=7.7u
.meas tran b_nb_open1 when v(xcomm.gate_b_bot)={vcm} fall=1 td=7.7u
.meas tran b_pb_open1 when v(xcomm.gate_b_bot_b)={vcm} rise=1 td=7.7u
.meas tran a_n_close1 when v(xcomm.gate_a)={vcm} rise=1 td=7.7u
.meas tran a_p_close1 when v(xcomm.gate_a_b)={vcm} fall=1 td=7.7u
.meas tran open_rise1 param='max(a_n_open1, a_p_open1) - swap_rise1'
.meas tran open_fall1 param='max(b_n_open1, b_p_open1) - swap_fall1'
.meas tran gap_rise1 param='min(b_n_close1, b_p_close1) - max(a_nb_open1, a_pb_open1)'
.meas tran gap_fall1 param='min(a_n_close1, a_p_close1) - max(b_nb_open1, b_pb_open1)'
.meas tran lead_rise1 param='min(a_nb_open1, a_pb_open1) - max(a_n_open1, a_p_open1)'
.meas tran lead_fall1 param='min(b_nb_open1, b_pb_open1) - max(b_n_open1, b_p_open1)'
.meas tran swap_rise2 when v(swap)={vcm} rise=1 td=9.8u
.meas tran a_n_open2 when v(xcomm.gate_a)={vcm} fall=1 td=9.8u
.meas tran a_p_open2 when v(xcomm.gate_a_b)={vcm} rise=1 td=9.8u
.meas tran a_nb_open2 when v(xcomm.gate_a_bot)={vcm} fall=1 td=9.8u
.meas tran a_pb_open2 when v(xcomm.gate_a_bot_b)={vcm} rise=1 td=9.8u
.meas tran b_n_close2 when v(xcomm.gate_b)={vcm} rise=1 td=9.8u
.meas tran b_p_close2 when v(xcomm.gate_b_b)={vcm} fall=1 td=9.8u
.meas tran swap_fall2 when v(swap)={vcm} fall=1 td=11.7u
.meas tran b_n_open2 when v(xcomm.gate_b)={vcm} fall=1 td=11.7u
.meas tran b_p_open2 when v(xcomm.gate_b_b)={vcm} rise=1 td=11.7u
.meas tran b_nb_open2 when v(xcomm.gate_b_bot)={vcm} fall=1 td=11.7u
.meas tran b_pb_open2 when v(xcomm.gate_b_bot_b)={vcm} rise=1 td=11.7u
.meas tran a_n_close2 when v(xcomm.gate_a)={vcm} rise=1 td=11.7u
.meas tran a_p_close2 when v(xcomm.gate_a_b)={vcm} fall=1 td=11.7u
.meas tran open_rise2 param='max(a_n_open2, a_p_open2) - swap_rise2'
.meas tran open_fall2 param='max(b_n_open2, b_p_open2) - swap_fall2'
.meas tran gap_rise2 param='min(b_n_close2, b_p_close2) - max(a_nb_open2, a_pb_open2)'
.meas tran gap_fall2 param='min(a_n_close2, a_p_close2) - max(b_nb_open2, b_pb_open2)'
.meas tran lead_rise2 param='min(a_nb_open2, a_pb_open2) - max(a_n_open2, a_p_open2)'
.meas tran lead_fall2 param='min(b_nb_open2, b_pb_open2) - max(b_n_open2, b_p_open2)'
.meas tran nonoverlap_min_ns param='min(min(min(min(min(gap_rise0, gap_fall0), gap_rise1), gap_fall1), gap_rise2), gap_fall2) * 1e9'
.meas tran nonoverlap_max_ns param='max(max(max(max(max(gap_rise0, gap_fall0), gap_rise1), gap_fall1), gap_rise2), gap_fall2) * 1e9'
.meas tran open_skew_ns param='max(max(abs(open_rise0 - open_fall0), abs(open_rise1 - open_fall1)), abs(open_rise2 - open_fall2)) * 1e9'
.meas tran plate_lead_min_ns param='min(min(min(min(min(lead_rise0, lead_fall0), lead_rise1), lead_fall1), lead_rise2), lead_fall2) * 1e9'
.meas tran open_delay_ns param='max(open_rise0, open_fall0) * 1e9'

* supply charge a swap
.meas tran run_charge integ i(vdd) from=0.2u to=12.2u
.meas tran swap_charge_pc param='-run_charge / 6 * 1e12'

.end
