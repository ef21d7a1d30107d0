* docara_core: the OTA with its CMFB, the cell that is drawn

.subckt docara_core vdd vss inp inn outp outn cmfb ctrl cmsense cmload vbp vbpc vbnc vbn
+ phi1 phi1b phi2 phi2b vcm comp8 comp8b
xota vdd vss inp inn outp outn ctrl cmref cmsense cmload vbp vbpc vbnc vbn
+ comp8 comp8b docara_ota
xcmfb vdd vss outp outn cmfb phi1 phi1b phi2 phi2b vcm cmref vbn docara_cmfb
.ends docara_core
