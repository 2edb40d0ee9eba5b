* First integrator: holding-CDS network, OTA and CMFB
* The p half's N (xp) drives the OTA's inverting input, so both halves see negative feedback.
.subckt integrator1 vinp vinn vrefp vrefn vcm vcmi vbcm ib dp dn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
xnet vinp vinn vrefp vrefn vcm vcmi dp dn np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int1_net
xota nn np outp outn cmc ib vdd vss ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb
.ends integrator1
