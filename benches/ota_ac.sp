* Beglif OTA open-loop AC: differential DC gain, unity-gain frequency and phase with 3 pF a side, current
* The OTA and its bias block as transistors: the signoff/ota.toml bench (ota_gain) on the drawn OTA, and the
* model, noise and crossings benches' OTA at their corners (beglif.rig.at_corner). The OTA is a cell: it
* comes with the corner's cells. DC: each output is fed back to the opposite input through 1e12 H (a short
* at DC, open above 1 Hz), and the output common mode is held at vcm by a bench servo on the CMFB control
* net x1.cmc through 1e12 H (the switched-capacitor CMFB has no DC path of its own). AC: the inputs are
* driven differentially through 1 F. Clock frozen in p1. Load: 3 pF a side straight on each output (OTA2's
* holding-phase load, 1 pF branch + 2 pF ADC, without the switches' resistance, so the phase read here is a
* lower bound). Gain is also read with the outputs held at VCM +-0.5 V a side (vod = +-1 V), the linear
* range: dc_gain_swing_db is the lower of the two.
.param vod=0
.include $ROOT/spice/bias.spice
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* the chip's bias generator: 10 uA sunk out of iref, 10 MOhm beside it
Iref iref 0 10u
Rref iref 0 10meg
Xb iref vbp vbpc vbnc vbn vcmfb vcm vdd 0 bias

* clock frozen in p1
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

X1 inp inn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbnc vbn vddo 0 ota

* DC feedback (outputs held at vod differential), open at AC
Lfbp outn fbp 1e12
Vfbp inp fbp dc {vod/2}
Lfbn outp fbn 1e12
Vfbn inn fbn dc {-vod/2}
* AC drive, 1 V differential, through 1 F
Vacp acp vcm dc 0 ac 0.5
Vacn acn vcm dc 0 ac 0.5 180
Cacp acp inp 1
Cacn acn inn 1
* output common-mode servo, DC only
Ecm cmd 0 vol='v(vcmfb) + 5*((v(outp)+v(outn))/2 - v(vcm))'
Lcm cmd x1.cmc 1e12
* load
CLp outp 0 3p
CLn outn 0 3p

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
