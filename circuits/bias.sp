* Suwara bias block
.subckt bias ib1 ib2 vbcm vcmi vdd vss

* Beta multiplier in weak inversion. M2 has K = 8 times the width of M1, so s2 - s1 = I0 R is
* close to VT ln(K), about 62 mV at tt, and I0 is near 0.2 uA a branch with R = 11 units of rppd.
* The PMOS unit is W 2 um L 4 um at 0.1 uA (0.05 uA/um, gm/ID about 20 at tt in the tables), and
* its VSG of 0.44 V at slow_cold leaves room for the M2 cascode.

* core PMOS mirror
xpd pg pg vdd vdd sg13_lv_pmos w=4u l=4u ng=2         $ two units of W 2 um L 4 um, 0.2 uA
xpo ng pg vdd vdd sg13_lv_pmos w=4u l=4u ng=2         $ two units, matches the diode

* beta multiplier pair
xm1 ng ng s1 vss sg13_lv_nmos w=4u l=4u ng=2          $ two units, gm/ID above 20 at every corner
xm2 d2 ng s2 vss sg13_lv_nmos w=32u l=4u ng=16        $ sixteen units, K = 8

* M2 cascode
* Without it d2 follows vdd through pg, and the NMOS output conductance in weak inversion (near
* 30 %/V) moves I0 by 8 % from 1.08 V to 1.32 V. The cascode holds d2 about nVT ln(2) above ng,
* because only 0.1 V lies between pg and ng at slow_cold while M2 needs 4 VT at fast_hot.
xmc2 pg gc d2 vss sg13_lv_nmos w=8u l=4u ng=4         $ four units, half the density of M1

* cascode gate, two diodes on s1
xpgc gc pg vdd vdd sg13_lv_pmos w=1u l=4u             $ half a unit, 0.05 uA
xngca gca gca s1 vss sg13_lv_nmos w=1u l=4u           $ density of M1
xngcb gc gc gca vss sg13_lv_nmos w=1u l=4u            $ density of M1

* The resistors are built from the 30 kOhm unit of rppd (W 0.5 um, 115 squares in four legs). Rc
* carries both branches and the cascode gate current, so s1 = 2.25 I0 Rc is PTAT with the ratio
* Rc / R and sets vcmi. Each is one serpentine with the legs of its units. Joining N units removes
* N - 1 pairs of contact heads (about 140 Ohm) and adds N - 1 bends, so each leg is shortened to
* 14.05 um - 0.1137 um (N - 1) / N. That keeps R and Rc within 0.01 % of the series units at tt.
xr s2 s1 vss rppd w=0.5u l=13.947u b=43               $ eleven units, 44 legs
xrc s1 vss vss rppd w=0.5u l=13.942u b=79             $ twenty units, 80 legs

* output mirrors
* The second integrator's errors are shaped by the first, so OTA2 runs on 0.3 of OTA1's current.
* At five units (0.5 uA) the analog power was 25.5 uW at tt, over the power row.
xpa ib1 pg vdd vdd sg13_lv_pmos w=20u l=4u ng=10      $ ten units, 1.0 uA
xpb ib2 pg vdd vdd sg13_lv_pmos w=6u l=4u ng=3        $ three units, 0.3 uA

* vbcm diode
xpc vbcm pg vdd vdd sg13_lv_pmos w=4u l=4u ng=2       $ two units, 0.2 uA
xnbcm vbcm vbcm vss vss sg13_lv_nmos w=0.8u l=2u      $ 0.25 uA/um like the OTA sinks

* vcmi follower
* Its VGS cancels that of M1 except for nVT ln(2) and a little DIBL, so vcmi tracks s1 about
* 35 mV above it at tt.
xnf vdd ng vcmi vss sg13_lv_nmos w=8u l=4u ng=4       $ four units, half the density of M1
xnfs vcmi vbcm vss vss sg13_lv_nmos w=0.8u l=2u       $ copies the vbcm diode, 0.2 uA
xcmi vcmi vss cap_cmim w=45u l=45u                    $ 3 pF against the integrators' charge

* start-up
* k follows the core current. xpk pulls it to vdd while the core runs, and the weak sink xpks pulls it
* down to 0.35 V or lower whenever the core current is near zero, so xps and xpsc inject into ng and
* gc after a supply dip as at power-up. The sink's gate area on vss holds k low when vdd returns in a
* fast edge.
xpk k pg vdd vdd sg13_lv_pmos w=4u l=4u ng=2          $ two units, about seven times the sink at tt
xpks vss vss k k sg13_lv_pmos w=0.15u l=200u          $ about 30 nA at tt, own well on k
xps ng k vdd vdd sg13_lv_pmos w=0.5u l=2u             $ about 3 uA into ng at tt, far above the core
xpsc gc k vdd vdd sg13_lv_pmos w=0.5u l=2u            $ lifts the cascode gate with ng

* estimated wire loads
cwpg pg vss 5f
cwng ng vss 5f
cws1 s1 vss 5f
cws2 s2 vss 5f
cwd2 d2 vss 5f
cwgc gc vss 3f
cwk k vss 2f
cwib1 ib1 vss 10f
cwib2 ib2 vss 10f
cwbcm vbcm vss 10f
cwcmi vcmi vss 10f

.ends bias
