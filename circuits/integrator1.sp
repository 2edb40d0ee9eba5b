* First integrator, drawn cell: holding-CDS network, OTA and CMFB
* The OTA outputs and cmc leave as pins of their own (ota_outp, ota_outn, cmc), apart from the network's
* outp, outn and the CMFB's cmfb_cmc, so that a bench can break the loops there. The level above joins them.
* The p half's N (np) drives the OTA's inverting input, so both halves see negative feedback.
.include int1_net.sp
.include ota.sp
.include cmfb.sp
.subckt integrator1 vinp vinn vrefp vrefn vcm vcmi vbcm ib dp dn outp outn ota_outp ota_outn cmc cmfb_cmc p1 p1b p1e p2 p2b p2e vdd vss
xnet vinp vinn vrefp vrefn vcm vcmi dp dn np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int1_net
xota nn np ota_outp ota_outn cmc ib vdd vss ota
xcmfb outp outn cmfb_cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb
.ends integrator1
