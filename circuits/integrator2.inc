* Second integrator: plain network, OTA and CMFB
.subckt integrator2 x1p x1n vcm vcmi vbcm ib outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
xnet x1p x1n vcm vcmi np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int2_net
xota nn np outp outn cmc ib vdd vss ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb
.ends integrator2
