* Beglif OTA open-loop AC: differential DC gain, unity-gain frequency and phase with 3 pF a side, current
* The OTA and its bias block as transistors, in the fixture of benches/ota_fixture/; X1 is a cell, which the
* corner's cells bring. Gain is read with the outputs at VCM and at VCM +- 0.5 V a side (vod = +-1 V, the
* linear range): dc_gain_swing_db is the lower of the two. The load has no switch resistance, so the phase
* read here is a lower bound.
.param vod=0
.include $ROOT/spice/bias.spice

Vdd vdd 0 {vdd}
* the OTA on a supply of its own, for its current
Vddo vddo 0 {vdd}
* the chip's bias generator sinks 10 uA out of iref
Iref iref 0 10u
.include $ROOT/benches/ota_fixture/bias.spice

* clock frozen in p1
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

X1 inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vddo 0 ota
.include $ROOT/benches/ota_fixture/feedback.spice

* AC drive, 1 V differential
Vacp acp vcm dc 0 ac 0.5
Vacn acn vcm dc 0 ac 0.5 180
.include $ROOT/benches/ota_fixture/load.spice

.control
set num_threads=1
op
let i_ota_ua = -i(vddo)*1e6
let i_bias_ua = -i(vdd)*1e6
let vcm_v = v(vcm)
let cmc_v = v(x1.cmc)
let vcmfb_v = v(vcmfb)
print i_ota_ua i_bias_ua vcm_v vcmfb_v cmc_v
ac dec 20 10 2g
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_db = db(adm)
let adm_ph = 180/pi*cph(adm)
meas ac dc_gain_db find adm_db at=10
meas ac gbw_hz when adm_db=0 fall=1
meas ac ph_ugf find adm_ph at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + ph_ugf
print dc_gain_db gbw_mhz pm_deg
* gain at the edges of the linear range: outputs VCM +-0.5 V a side
alterparam vod=1
reset
op
let vod_pos_v = v(outp)-v(outn)
print vod_pos_v
ac dec 5 10 100
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_db = db(adm)
meas ac gain_pos_db find adm_db at=10
set gpos = "$&gain_pos_db"
alterparam vod=-1
reset
op
let vod_neg_v = v(outp)-v(outn)
print vod_neg_v
ac dec 5 10 100
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_db = db(adm)
meas ac gain_neg_db find adm_db at=10
let gpos = $gpos
let dc_gain_swing_db = (gpos + gain_neg_db - abs(gpos - gain_neg_db))/2
print dc_gain_swing_db
.endc
.end
