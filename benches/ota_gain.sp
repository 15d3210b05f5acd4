* Beglif OTA alone: open-loop differential DC gain with 3 pF a side, outputs at VCM and at VCM +-0.5 V
* The OTA (drawn and extracted under signoff/ota.toml) and its bias block as transistors. DC: each
* output is fed back to the opposite input through 1e12 H (a short at DC, open above 1 Hz); the output
* common mode is held at vcm by a bench servo on the CMFB control net x1.cmc through 1e12 H, since the
* switched-capacitor CMFB has no DC path of its own. AC: inputs driven differentially through 1 F.
* Clock frozen in p1. dc_gain_swing_db is the lower of the gains with the outputs at +-1 V differential.
.param vod=0
.include $ROOT/spice/bias.spice
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Iref iref 0 10u
Rref iref 0 10meg
Xb iref vbp vbpc vbnc vbn vcmfb vcm vdd 0 bias

Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

X1 inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vddo 0 ota

Lfbp outn fbp 1e12
Vfbp inp fbp dc {vod/2}
Lfbn outp fbn 1e12
Vfbn inn fbn dc {-vod/2}
Vacp acp vcm dc 0 ac 0.5
Vacn acn vcm dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1
Ecm cmd 0 vol='v(vcmfb) + 5*((v(outp)+v(outn))/2 - v(vcm))'
Lcm cmd x1.cmc 1e12
CLp outp 0 3p
CLn outn 0 3p

.control
set num_threads=1
op
let i_ota_ua = -i(vddo)*1e6
print i_ota_ua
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
alterparam vod=1
reset
op
ac dec 5 10 100
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_db = db(adm)
meas ac gain_pos_db find adm_db at=10
set gpos = "$&gain_pos_db"
alterparam vod=-1
reset
op
ac dec 5 10 100
let adm = (v(outp)-v(outn))/(v(inp)-v(inn))
let adm_db = db(adm)
meas ac gain_neg_db find adm_db at=10
let gpos = $gpos
let dc_gain_swing_db = (gpos + gain_neg_db - abs(gpos - gain_neg_db))/2
print dc_gain_swing_db
.endc
.end
