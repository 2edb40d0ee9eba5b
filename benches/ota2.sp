* ota2: second OTA stability in both phase networks
* mode 0 runs the clocks for the CMFB level, mode 1 holds p1 and mode 2 holds p2 (benches/ota_loop.inc).

* Bias; the diode on ib1 stands in for the first OTA's reference
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xmib1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Second integrator, opened at the OTA outputs and at cmc; x1 held at vcm
xnet vinp vinn vcm vcmi np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 int2_net
xota nn np outpo outno cmco ib2 vdd 0 ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd 0 cmfb

* Estimated wire loads of the OTA and the CMFB, as in integrator2
cwoutp outpo 0 10f
cwoutn outno 0 10f
cwinp nn 0 5f
cwinn np 0 5f
cwfoldp xota.foldp 0 3f
cwfoldn xota.foldn 0 3f
cwtail xota.tail 0 3f
cwcmco cmco 0 3f
cwcmc cmc 0 3f
cwtp xcmfb.tp 0 2f
cwtn xcmfb.tn 0 2f
cwbp xcmfb.bp 0 2f
cwbn xcmfb.bn 0 2f

* Next stage: adder share of x2 (4 of 13 of 0.3 pF), sampled in p1 through switches of the quantizer's sizes
xaddp addp p1 outp 0 sg13_lv_nmos w=0.3u l=0.5u
xaddpp addp p1b outp vdd sg13_lv_pmos w=0.3u l=0.5u
xaddn addn p1 outn 0 sg13_lv_nmos w=0.3u l=0.5u
xaddnp addn p1b outn vdd sg13_lv_pmos w=0.3u l=0.5u
xcaddp addp vcm cap_cmim w=7.2u l=7.2u
xcaddn addn vcm cap_cmim w=7.2u l=7.2u
* the adder's reset switches return the bottom plates to vcm in p2, as in the quantizer
xaddrp addp p2 vcm 0 sg13_lv_nmos w=0.6u l=1u
xaddrpp addp p2b vcm vdd sg13_lv_pmos w=0.6u l=1u
xaddrn addn p2 vcm 0 sg13_lv_nmos w=0.6u l=1u
xaddrnp addn p2b vcm vdd sg13_lv_pmos w=0.6u l=1u

.include ota_loop.inc
.end
