* Suwara modulator top
.include integrator1.sp
.include integrator2.inc
.subckt modulator vinp vinn vrefp vrefn vcm clk dout vdd vss
xbias ib1 ib2 vbcm vcmi vdd vss bias
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss clockgen

* First integrator, its OTA outputs and cmc strapped to the network's
xint1 vinp vinn vrefp vrefn vcm vcmi vbcm ib1 dp dn x1p x1n x1p x1n cmc1 cmc1 p1 p1b p1e p2 p2b p2e vdd vss integrator1
xint2 x1p x1n vcm vcmi vbcm ib2 x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss integrator2
xquant vinp vinn x1p x1n x2p x2n vcm pc p1 p1b p2 dout dp dn vdd vss quantizer

.ends modulator
