* Switched-capacitor common-mode feedback
* Cs holds vcm - vbcm from p2 and is placed across Cc in p1.
.subckt cmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss

* Cc, output to cmc, 100 fF a side
xccp outp cmc cap_cmim w=8.16u l=8.16u
xccn outn cmc cap_cmim w=8.16u l=8.16u

* Cs, 100 fF a side, top plate on the output side
* Each p1 moves Cs/(Cs + Cc) of the common-mode error onto Cc, half of it with Cs = Cc. With 50 fF (a
* third) the first integrator's output common mode was 0.30, 0.23 and 0.15 V low in the loop's first three
* cycles after power-up, and the latch, fed from the outputs, once decided too late for the store
* (doc/notes, common mode of the loop's start-up). Cs loads the outputs in p1 only, where the OTA holds;
* the p2 settling does not see it.
xcsp tp bp cap_cmim w=8.16u l=8.16u
xcsn tn bn cap_cmim w=8.16u l=8.16u

* Charge Cs to vcm - vbcm in p2
* Gates on the mid-rail nodes use L = 2 um, whose lower VT keeps them on at slow_cold.
xs2tpn tp p2 vcm vss sg13_lv_nmos w=0.5u l=2u
xs2tpp tp p2b vcm vdd sg13_lv_pmos w=0.5u l=2u
xs2tnn tn p2 vcm vss sg13_lv_nmos w=0.5u l=2u
xs2tnp tn p2b vcm vdd sg13_lv_pmos w=0.5u l=2u
xs2bp bp p2 vbcm vss sg13_lv_nmos w=0.5u l=0.5u
xs2bn bn p2 vbcm vss sg13_lv_nmos w=0.5u l=0.5u

* Place Cs across Cc in p1
xs1tpn tp p1 outp vss sg13_lv_nmos w=0.5u l=2u
xs1tpp tp p1b outp vdd sg13_lv_pmos w=0.5u l=2u
xs1tnn tn p1 outn vss sg13_lv_nmos w=0.5u l=2u
xs1tnp tn p1b outn vdd sg13_lv_pmos w=0.5u l=2u
xs1bp bp p1 cmc vss sg13_lv_nmos w=0.5u l=0.5u
xs1bn bn p1 cmc vss sg13_lv_nmos w=0.5u l=0.5u

.ends cmfb
