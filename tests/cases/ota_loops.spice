* Three small filters for the stability bench's break-point tests, with the OTA's internal nets of
* spice/ota.spice (tail, fn, fp, sn, sp, cmc) and instances xbq.xota1, xbq.xota2: in beglif the OTAs'
* current sinks take their gates from the CMFB net cmc; in beglif_open they take them from vbn, and
* nothing has its gate on cmc; in beglif_ext the OTA is written as an extraction writes it (devices
* renamed, split into fingers, source and drain either way round, a shorted dummy).
.subckt ota_cm inp inn outp outn vbn vdd vss
xmip fn inp tail vss sg13_hv_nmos w=1u l=1u
xmin fp inn tail vss sg13_hv_nmos w=1u l=1u
xmt tail vbn vss vss sg13_hv_nmos w=1u l=1u
xmncn outn vbn sn vss sg13_hv_nmos w=1u l=1u
xmncp outp vbn sp vss sg13_hv_nmos w=1u l=1u
xmsn sn cmc vss vss sg13_hv_nmos w=1u l=1u
xmsp sp cmc vss vss sg13_hv_nmos w=1u l=1u
xcsn cmc outn cap_cmim w=5u l=5u
xcsp cmc outp cap_cmim w=5u l=5u
.ends ota_cm

.subckt ota_open inp inn outp outn vbn vdd vss
xmip fn inp tail vss sg13_hv_nmos w=1u l=1u
xmin fp inn tail vss sg13_hv_nmos w=1u l=1u
xmt tail vbn vss vss sg13_hv_nmos w=1u l=1u
xmncn outn vbn sn vss sg13_hv_nmos w=1u l=1u
xmncp outp vbn sp vss sg13_hv_nmos w=1u l=1u
xmsn sn vbn vss vss sg13_hv_nmos w=1u l=1u
xmsp sp vbn vss vss sg13_hv_nmos w=1u l=1u
xcsn cmc outn cap_cmim w=5u l=5u
xcsp cmc outp cap_cmim w=5u l=5u
.ends ota_open

.subckt ota_ext inp inn outp outn vbn vdd vss
x0 fn inp tail vss sg13_hv_nmos w=0.5u l=1u
x1 tail inp fn vss sg13_hv_nmos w=0.5u l=1u
x2 fp inn tail vss sg13_hv_nmos w=0.5u l=1u
x3 tail inn fp vss sg13_hv_nmos w=0.5u l=1u
x4 vss vbn tail vss sg13_hv_nmos w=1u l=1u
x5 sn vbn outn vss sg13_hv_nmos w=1u l=1u
x6 outp vbn sp vss sg13_hv_nmos w=1u l=1u
x7 vss cmc sn vss sg13_hv_nmos w=0.5u l=1u
x8 sn cmc vss vss sg13_hv_nmos w=0.5u l=1u
x9 sp cmc vss vss sg13_hv_nmos w=1u l=1u
x10 vss vss vss vss sg13_hv_nmos w=1u l=1u
x11 cmc outn cap_cmim w=5u l=5u
x12 cmc outp cap_cmim w=5u l=5u
c0 cmc vss 1f
.ends ota_ext

.subckt bq_ext inp inn outp outn vbn vdd vss
xota1 s1p s1n v1p v1n vbn vdd vss ota_ext
xota2 v1n v1p outn outp vbn vdd vss ota_ext
rinp inp s1p 10k
rinn inn s1n 10k
.ends bq_ext

.subckt bq_cm inp inn outp outn vbn vdd vss
xota1 s1p s1n v1p v1n vbn vdd vss ota_cm
xota2 v1n v1p outn outp vbn vdd vss ota_cm
rinp inp s1p 10k
rinn inn s1n 10k
.ends bq_cm

.subckt bq_open inp inn outp outn vbn vdd vss
xota1 s1p s1n v1p v1n vbn vdd vss ota_open
xota2 v1n v1p outn outp vbn vdd vss ota_open
rinp inp s1p 10k
rinn inn s1n 10k
.ends bq_open

.subckt beglif inp inn outp outn vbn vdd vss
xbq inp inn outp outn vbn vdd vss bq_cm
.ends beglif

.subckt beglif_open inp inn outp outn vbn vdd vss
xbq inp inn outp outn vbn vdd vss bq_open
.ends beglif_open

.subckt beglif_ext inp inn outp outn vbn vdd vss
xbq inp inn outp outn vbn vdd vss bq_ext
.ends beglif_ext
