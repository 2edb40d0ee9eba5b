* First integrator network, holding CDS
* xp and xn are the OTA inputs (N); the summing nodes X are sump and sumn.
* The p half feeds back from outp, so xp goes to the OTA's inverting input.
.subckt int1_net vinp vinn vrefp vrefn vcm vcmi dp dn xp xn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* reference select complements
xinvdp dpb dp vdd vss sg13g2_inv_1
xinvdn dnb dn vdd vss sg13g2_inv_1

* Top plates (PLUS) face X, N and the hold node; bottom plates face driven nodes.

* Cs1, p half: 2 x 0.5 pF units (1 pF, sets kT/C)
xcs1p_a sump ap cap_cmim w=18.26u l=18.26u
xcs1p_b sump ap cap_cmim w=18.26u l=18.26u
* Cs1, n half
xcs1n_a sumn an cap_cmim w=18.26u l=18.26u
xcs1n_b sumn an cap_cmim w=18.26u l=18.26u

* input sampling, p1: transmission gates on a mid-rail node
* L = 0.5 um lowers VT for slow_cold; 1 pF settles in under 20 ns with R_on below 20 kOhm
xsinp_n ap p1 vinp vss sg13_lv_nmos w=2u l=0.5u
xsinp_p ap p1b vinp vdd sg13_lv_pmos w=4u l=0.5u
xsinn_n an p1 vinn vss sg13_lv_nmos w=2u l=0.5u
xsinn_p an p1b vinn vdd sg13_lv_pmos w=4u l=0.5u

* reference switches, p2 and v: PMOS alone at vrefp, NMOS alone at vrefn
* v = +1 (dp): ap to vrefp, an to vrefn; v = -1 (dn): ap to vrefn, an to vrefp
* W sized for R_on under 3 kOhm at slow_cold, far below the OTA loop's time constant
xsrpp ap dpb vrefp vdd sg13_lv_pmos w=4u l=0.13u
xsrpn ap dn vrefn vss sg13_lv_nmos w=2u l=0.13u
xsrnp an dnb vrefp vdd sg13_lv_pmos w=4u l=0.13u
xsrnn an dp vrefn vss sg13_lv_nmos w=2u l=0.13u

* summing node to vcmi, p1e (opens first: bottom-plate sampling)
* NMOS at 0.3 V has VGS near 0.8 V even at 1.08 V supply
xsxp sump p1e vcmi vss sg13_lv_nmos w=2u l=0.13u
xsxn sumn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u

* Cf1: 8 x 0.5 pF units a side (b1 = Cs1/Cf1 = 1/4)
xcf1p_a fp outp cap_cmim w=18.26u l=18.26u
xcf1p_b fp outp cap_cmim w=18.26u l=18.26u
xcf1p_c fp outp cap_cmim w=18.26u l=18.26u
xcf1p_d fp outp cap_cmim w=18.26u l=18.26u
xcf1p_e fp outp cap_cmim w=18.26u l=18.26u
xcf1p_f fp outp cap_cmim w=18.26u l=18.26u
xcf1p_g fp outp cap_cmim w=18.26u l=18.26u
xcf1p_h fp outp cap_cmim w=18.26u l=18.26u
xcf1n_a fn outn cap_cmim w=18.26u l=18.26u
xcf1n_b fn outn cap_cmim w=18.26u l=18.26u
xcf1n_c fn outn cap_cmim w=18.26u l=18.26u
xcf1n_d fn outn cap_cmim w=18.26u l=18.26u
xcf1n_e fn outn cap_cmim w=18.26u l=18.26u
xcf1n_f fn outn cap_cmim w=18.26u l=18.26u
xcf1n_g fn outn cap_cmim w=18.26u l=18.26u
xcf1n_h fn outn cap_cmim w=18.26u l=18.26u

* Cf1 joins X in p2 only, so it is isolated in p1 and keeps the state.
* The switch sits on the X side near vcmi, where an NMOS is a low resistance (under 1 kOhm)
* in series with 4 pF, about 4 ns, well inside the loop's 80 ns time constant.
xsfp fp p2 sump vss sg13_lv_nmos w=4u l=0.13u
xsfn fn p2 sumn vss sg13_lv_nmos w=4u l=0.13u

* Ccds between X and N in both phases: 2 x 0.5 pF a side
xccdsp_a xp sump cap_cmim w=18.26u l=18.26u
xccdsp_b xp sump cap_cmim w=18.26u l=18.26u
xccdsn_a xn sumn cap_cmim w=18.26u l=18.26u
xccdsn_b xn sumn cap_cmim w=18.26u l=18.26u

* Ch: top plate on the output, 2 x 0.5 pF a side
xchp_a hp outp cap_cmim w=18.26u l=18.26u
xchp_b hp outp cap_cmim w=18.26u l=18.26u
xchn_a hn outn cap_cmim w=18.26u l=18.26u
xchn_b hn outn cap_cmim w=18.26u l=18.26u

* Ch to N in p1e (holds the output at x1(k)); Ch to vcmi in p2e (samples x1(k+1))
* Both ends sit near vcmi, so short NMOS switches serve.
* Ch leaves N on p1e together with X, so X and N are both floating before the input gates open
* and their injection moves no charge onto Ccds.
xshp hp p1e xp vss sg13_lv_nmos w=1u l=0.13u
xshn hn p1e xn vss sg13_lv_nmos w=1u l=0.13u
xsvp hp p2e vcmi vss sg13_lv_nmos w=1u l=0.13u
xsvn hn p2e vcmi vss sg13_lv_nmos w=1u l=0.13u

.ends int1_net
