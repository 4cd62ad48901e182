* Piglux capacitor block against eight bare kit MIM cells

.param vmid = {vdd / 2}

xdut vdd 0 rst pd topa bota topb botb pdp pdn piglux_capacitors

* supply, switches open, every node held
vdd vdd 0 {vdd}
vrst rst 0 0
vpd pd 0 0
vpdp pdp 0 {vmid}
vpdn pdn 0 {vmid}
vtopa topa 0 dc {vmid} ac 1
vbota bota 0 {vmid}
vtopb topb 0 dc {vmid} ac 0
vbotb botb 0 {vmid}

* schematic reference: eight unit cells
xref1 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref2 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref3 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref4 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref5 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref6 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref7 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xref8 ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
vref_top ref_top 0 dc {vmid} ac 1
vref_bot ref_bot 0 {vmid}

* Each capacitor is the current into its own bottom plate for 1 V on its top
* plate alone, so coupling to the other capacitor and to ground is left out.
.control
let omega = 2 * pi * 100e3
ac lin 1 100k 100k
let cap_ref = abs(imag(i(vref_bot))) / omega * 1e12
let cap_a = abs(imag(i(vbota))) / omega * 1e12
let error_a = 100 * (cap_a - cap_ref) / cap_ref
echo cap_ref_pf = $&cap_ref
echo cap_a_pf = $&cap_a
echo cap_a_err_pct = $&error_a
alter @vtopa[acmag] = 0
alter @vtopb[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let cap_b = abs(imag(i(vbotb))) / omega * 1e12
let error_b = 100 * (cap_b - ac1.cap_ref) / ac1.cap_ref
echo cap_b_pf = $&cap_b
echo cap_b_err_pct = $&error_b
.endc

.end
