* Piglux OTA open-loop differential gain over the output swing

.include ../spice/piglux_bias.spice

.param vmid = {vdd / 2}
.param cmc_rest = {vdd / 2 - 0.3}

xbias vdd 0 pd vbn vbp vcn vcp piglux_bias
xota vdd 0 pd inp inn outp outn cmc vbn vbp vcn vcp piglux_ota

* supply, awake
vdd vdd 0 {vdd}
vpd pd 0 0

* output common mode held by a bench loop in place of the CMFB
bcmc cmc 0 v = cmc_rest + 100 * ((v(outp) + v(outn)) / 2 - vmid)

* DC feedback with a differential output offset
* Each input sits at the opposite output plus half the offset, so the outputs
* settle the offset apart. The 1 F capacitors open the loop for the
* small-signal run and apply the test signal straight to the gates.
vofs_p fb_p outn 0
vofs_n fb_n outp 0
rfb_p fb_p inp 1g
rfb_n fb_n inn 1g
cac_p inp ac_p 1
cac_n inn ac_n 1
vac_p ac_p 0 dc 0 ac 0.5
vac_n ac_n 0 dc 0 ac 0.5 180

.nodeset v(outp)={vmid} v(outn)={vmid} v(inp)={vmid} v(inn)={vmid} v(cmc)={cmc_rest}
.nodeset v(xota.stage1p)={vdd-0.65} v(xota.stage1n)={vdd-0.65} v(xota.load_gate)={vdd-0.67}
.nodeset v(xota.sink_p)=0.62 v(xota.sink_n)=0.62 v(xota.tail)=0.44

.control
set gain_min = 1000
set gain_mid = 0
let step = 0
while step < 29
  let offset = -1.12 + 0.08 * step
  let half = offset / 2
  alter vofs_p dc = $&half
  alter vofs_n dc = -$&half
  op
  let out_d = v(outp) - v(outn)
  let out_cm = (v(outp) + v(outn)) / 2
  set out_d_v = "$&out_d"
  set out_cm_v = "$&out_cm"
  ac lin 1 0.1 0.1
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  echo offset $&offset out_d $out_d_v out_cm $out_cm_v gain_db $&gain_db
  if gain_db < $gain_min
    set gain_min = "$&gain_db"
  end
  if step = 14
    set gain_mid = "$&gain_db"
  end
  destroy all
  let step = step + 1
end
echo dc_gain_min_db = $gain_min
echo dc_gain_mid_db = $gain_mid
.endc

.end
