* Two small filters for the stability bench's break-point tests, named as the bench expects
* (xbq.xota1, xbq.xota2): in beglif the OTAs' current sinks take their gates from the CMFB net cmc;
* in beglif_open they take them from vbn, and nothing has its gate on cmc.
.subckt ota_cm inp inn outp outn vbn vdd vss
xmip fn inp tail vss sg13_hv_nmos w=1u l=1u
xmin fp inn tail vss sg13_hv_nmos w=1u l=1u
xmt tail vbn vss vss sg13_hv_nmos w=1u l=1u
xmsn outn cmc vss vss sg13_hv_nmos w=1u l=1u
xmsp outp cmc vss vss sg13_hv_nmos w=1u l=1u
xcsn cmc outn cap_cmim w=5u l=5u
xcsp cmc outp cap_cmim w=5u l=5u
.ends ota_cm

.subckt ota_open inp inn outp outn vbn vdd vss
xmip fn inp tail vss sg13_hv_nmos w=1u l=1u
xmin fp inn tail vss sg13_hv_nmos w=1u l=1u
xmt tail vbn vss vss sg13_hv_nmos w=1u l=1u
xmsn outn vbn vss vss sg13_hv_nmos w=1u l=1u
xmsp outp vbn vss vss sg13_hv_nmos w=1u l=1u
xcsn cmc outn cap_cmim w=5u l=5u
xcsp cmc outp cap_cmim w=5u l=5u
.ends ota_open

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
