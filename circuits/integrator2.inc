* Second integrator: plain network, OTA and CMFB
.subckt integrator2 x1p x1n vcm vcmi vbcm ib outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
xnet x1p x1n vcm vcmi np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int2_net
xota nn np outp outn cmc ib vdd vss ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb

* Estimated wire loads of the OTA and the CMFB
* Inner nodes are reached by their instance path, which ngspice resolves as it flattens.
cwoutp outp vss 10f
cwoutn outn vss 10f
cwinp nn vss 5f
cwinn np vss 5f
cwfoldp xota.foldp vss 3f
cwfoldn xota.foldn vss 3f
cwtail xota.tail vss 3f
cwcmc cmc vss 6f
cwtp xcmfb.tp vss 2f
cwtn xcmfb.tn vss 2f
cwbp xcmfb.bp vss 2f
cwbn xcmfb.bn vss 2f
.ends integrator2
