* Second integrator network, plain
* xp and xn are the summing nodes and OTA inputs; the p half feeds back from outp.
.subckt int2_net x1p x1n vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* Cs2 = Cf2 = 0.25 pF a side (b2 = 1); one 0.25 pF unit each, top plate toward the OTA input
xcs2p sp bp cap_cmim w=12.91u l=12.91u
xcs2n sn bn cap_cmim w=12.91u l=12.91u
xcf2p xp outp cap_cmim w=12.91u l=12.91u
xcf2n xn outn cap_cmim w=12.91u l=12.91u

* sample x1, p1: transmission gates on a mid-rail node
* L = 0.5 um for a lower VT at slow_cold; 0.25 pF needs only tens of kOhm
xsx1p_n bp p1 x1p vss sg13_lv_nmos w=1u l=0.5u
xsx1p_p bp p1b x1p vdd sg13_lv_pmos w=2u l=0.5u
xsx1n_n bn p1 x1n vss sg13_lv_nmos w=1u l=0.5u
xsx1n_p bn p1b x1n vdd sg13_lv_pmos w=2u l=0.5u

* bottom plates to vcm, p2: the charge Cs2 (x1 - vcm) moves into Cf2
xsvcmp_n bp p2 vcm vss sg13_lv_nmos w=1u l=0.5u
xsvcmp_p bp p2b vcm vdd sg13_lv_pmos w=2u l=0.5u
xsvcmn_n bn p2 vcm vss sg13_lv_nmos w=1u l=0.5u
xsvcmn_p bn p2b vcm vdd sg13_lv_pmos w=2u l=0.5u

* top plates: vcmi in p1e, summing node in p2e; both near vcmi, so NMOS alone
xsip sp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xsin sn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u
xssp sp p2e xp vss sg13_lv_nmos w=1u l=0.13u
xssn sn p2e xn vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cwbp bp vss 10f
cwbn bn vss 10f
cwsp sp vss 10f
cwsn sn vss 10f
cwxp xp vss 15f
cwxn xn vss 15f
cwop outp vss 30f
cwon outn vss 30f
.ends int2_net
