* ota1: first OTA stability in both phase networks
* mode 0 runs the clocks for the CMFB level, mode 1 holds p1 and mode 2 holds p2 (benches/ota_loop.inc).

* Feedback alternates, so x1 stays bounded with the input at vcm
vdp dps 0 pulse({off2} {on2} 1.953u 1n 1n 1.922u 7.812u)
vdn dns 0 pulse(0 {hidn} 5.859u 1n 1n 1.922u 7.812u)
rdp dps dp 1k
rdn dns dn 1k

.include ../circuits/integrator1.sp

* Bias; the diode on ib2 stands in for the second OTA's reference
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xmib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=1

* First integrator, opened at its own pins: the OTA drives outpo, outno and senses cmco
xint1 vinp vinn vrefp vrefn vcm vcmi vbcm ib1 dp dn outp outn outpo outno cmco cmc p1 p1b p1e p2 p2b p2e vdd 0 integrator1

* Give the inner nodes the names that benches/ota_loop.inc reads and ties
* Each 0 V source joins a top-level name to the node inside the cell, which has no port of its own.
vnp np xint1.np 0
vnn nn xint1.nn 0
vbp xota.bp xint1.xota.bp 0
vbpc xota.bpc xint1.xota.bpc 0
vbnc xota.bnc xint1.xota.bnc 0
vbns xota.bns xint1.xota.bns 0
vtail xota.tail xint1.xota.tail 0
vfoldp xota.foldp xint1.xota.foldp 0
vfoldn xota.foldn xint1.xota.foldn 0
vtopp xota.topp xint1.xota.topp 0
vtopn xota.topn xint1.xota.topn 0

* Next stage: second integrator's sampling network with an ideal virtual ground
xnext outp outn vcm vcmi vcmi vcmi vcm vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 int2_net

* Adder share of x1 (8 of 13 of 0.3 pF), sampled in p1 through switches of the quantizer's sizes
xaddp addp p1 outp 0 sg13_lv_nmos w=0.6u l=0.5u
xaddpp addp p1b outp vdd sg13_lv_pmos w=0.6u l=0.5u
xaddn addn p1 outn 0 sg13_lv_nmos w=0.6u l=0.5u
xaddnp addn p1b outn vdd sg13_lv_pmos w=0.6u l=0.5u
xcaddp addp vcm cap_cmim w=11u l=11u
xcaddn addn vcm cap_cmim w=11u l=11u
* the adder's reset switches return the bottom plates to vcm in p2, as in the quantizer
xaddrp addp p2 vcm 0 sg13_lv_nmos w=1.2u l=1u
xaddrpp addp p2b vcm vdd sg13_lv_pmos w=1.2u l=1u
xaddrn addn p2 vcm 0 sg13_lv_nmos w=1.2u l=1u
xaddrnp addn p2b vcm vdd sg13_lv_pmos w=1.2u l=1u

* Differential voltages of Cs1 and Ccds for the model's noise runs, in series sources that load nothing:
* cs1diff is the voltage of Cs1, and ccdsdiff adds that of Ccds. Cs1 and Ccds are both 1 pF, so in p2
* ccdsdiff is the charge that X and Cf1 keep, in volts on 1 pF.
ecs1p cs1diff cs1half xint1.xnet.ap xint1.xnet.sump 1
ecs1n cs1half 0 xint1.xnet.sumn xint1.xnet.an 1
eccdsp ccdsdiff ccdshalf np xint1.xnet.sump 1
eccdsn ccdshalf cs1diff xint1.xnet.sumn nn 1

.include ota_loop.inc
.end
