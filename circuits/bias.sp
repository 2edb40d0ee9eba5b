* Suwara bias block
.subckt bias ib1 ib2 vbcm vcmi vdd vss

* Beta multiplier in weak inversion. M2 has K = 8 times the width of M1, so s2 - s1 = I0 R is
* close to VT ln(K), about 62 mV at tt, and I0 is near 0.2 uA a branch with R = 11 units of rppd.
* The PMOS unit is W 2 um L 4 um at 0.1 uA (0.05 uA/um, gm/ID about 20 at tt in the tables), and
* its VSG of 0.44 V at slow_cold leaves room for the M2 cascode.

* core PMOS mirror, two units a branch
xpd1 pg pg vdd vdd sg13_lv_pmos w=2u l=4u
xpd2 pg pg vdd vdd sg13_lv_pmos w=2u l=4u
xpo1 ng pg vdd vdd sg13_lv_pmos w=2u l=4u
xpo2 ng pg vdd vdd sg13_lv_pmos w=2u l=4u

* M1, two units at 0.05 uA/um (gm/ID above 20 at L = 4 um at every corner)
xm1a ng ng s1 vss sg13_lv_nmos w=2u l=4u
xm1b ng ng s1 vss sg13_lv_nmos w=2u l=4u

* M2, sixteen units
xm2a d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2b d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2c d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2d d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2e d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2f d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2g d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2h d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2i d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2j d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2k d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2l d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2m d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2n d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2o d2 ng s2 vss sg13_lv_nmos w=2u l=4u
xm2p d2 ng s2 vss sg13_lv_nmos w=2u l=4u

* M2 cascode, four units at half the density of M1
* Without it d2 follows vdd through pg, and the NMOS output conductance in weak inversion (near
* 30 %/V) moves I0 by 8 % from 1.08 V to 1.32 V. The cascode holds d2 about nVT ln(2) above ng,
* because only 0.1 V lies between pg and ng at slow_cold while M2 needs 4 VT at fast_hot.
xmc2a pg gc d2 vss sg13_lv_nmos w=2u l=4u
xmc2b pg gc d2 vss sg13_lv_nmos w=2u l=4u
xmc2c pg gc d2 vss sg13_lv_nmos w=2u l=4u
xmc2d pg gc d2 vss sg13_lv_nmos w=2u l=4u

* bias the cascode gate with two diodes at the density of M1, the lower one on s1
xpgc gc pg vdd vdd sg13_lv_pmos w=1u l=4u
xngca gca gca s1 vss sg13_lv_nmos w=1u l=4u
xngcb gc gc gca vss sg13_lv_nmos w=1u l=4u

* The resistors are units of 30 kOhm (rppd, 115 squares). Rc carries both branches and the
* cascode gate current, so s1 = 2.25 I0 Rc is PTAT with the ratio Rc / R and sets vcmi.

* R, eleven units
xr1 s2 r1 vss rppd w=0.5u l=14.05u b=3
xr2 r1 r2 vss rppd w=0.5u l=14.05u b=3
xr3 r2 r3 vss rppd w=0.5u l=14.05u b=3
xr4 r3 r4 vss rppd w=0.5u l=14.05u b=3
xr5 r4 r5 vss rppd w=0.5u l=14.05u b=3
xr6 r5 r6 vss rppd w=0.5u l=14.05u b=3
xr7 r6 r7 vss rppd w=0.5u l=14.05u b=3
xr8 r7 r8 vss rppd w=0.5u l=14.05u b=3
xr9 r8 r9 vss rppd w=0.5u l=14.05u b=3
xr10 r9 r10 vss rppd w=0.5u l=14.05u b=3
xr11 r10 s1 vss rppd w=0.5u l=14.05u b=3

* Rc, twenty units
xrc1 s1 rc1 vss rppd w=0.5u l=14.05u b=3
xrc2 rc1 rc2 vss rppd w=0.5u l=14.05u b=3
xrc3 rc2 rc3 vss rppd w=0.5u l=14.05u b=3
xrc4 rc3 rc4 vss rppd w=0.5u l=14.05u b=3
xrc5 rc4 rc5 vss rppd w=0.5u l=14.05u b=3
xrc6 rc5 rc6 vss rppd w=0.5u l=14.05u b=3
xrc7 rc6 rc7 vss rppd w=0.5u l=14.05u b=3
xrc8 rc7 rc8 vss rppd w=0.5u l=14.05u b=3
xrc9 rc8 rc9 vss rppd w=0.5u l=14.05u b=3
xrc10 rc9 rc10 vss rppd w=0.5u l=14.05u b=3
xrc11 rc10 rc11 vss rppd w=0.5u l=14.05u b=3
xrc12 rc11 rc12 vss rppd w=0.5u l=14.05u b=3
xrc13 rc12 rc13 vss rppd w=0.5u l=14.05u b=3
xrc14 rc13 rc14 vss rppd w=0.5u l=14.05u b=3
xrc15 rc14 rc15 vss rppd w=0.5u l=14.05u b=3
xrc16 rc15 rc16 vss rppd w=0.5u l=14.05u b=3
xrc17 rc16 rc17 vss rppd w=0.5u l=14.05u b=3
xrc18 rc17 rc18 vss rppd w=0.5u l=14.05u b=3
xrc19 rc18 rc19 vss rppd w=0.5u l=14.05u b=3
xrc20 rc19 vss vss rppd w=0.5u l=14.05u b=3

* ib1 mirror, ten units (1.0 uA)
xpa1 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa2 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa3 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa4 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa5 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa6 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa7 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa8 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa9 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpa10 ib1 pg vdd vdd sg13_lv_pmos w=2u l=4u

* ib2 mirror, three units (0.3 uA)
* The second integrator's errors are shaped by the first, so OTA2 runs on 0.3 of OTA1's current.
* At five units (0.5 uA) the analog power was 25.5 uW at tt, over the power row (see doc/notes).
xpb1 ib2 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpb2 ib2 pg vdd vdd sg13_lv_pmos w=2u l=4u
xpb3 ib2 pg vdd vdd sg13_lv_pmos w=2u l=4u

* vbcm diode, two units (0.2 uA) at 0.25 uA/um like the OTA sinks
xpc1 vbcm pg vdd vdd sg13_lv_pmos w=2u l=4u
xpc2 vbcm pg vdd vdd sg13_lv_pmos w=2u l=4u
xnbcm vbcm vbcm vss vss sg13_lv_nmos w=0.8u l=2u

* vcmi follower, four units at half the density of M1
* Its VGS cancels that of M1 except for nVT ln(2) and a little DIBL, so vcmi tracks s1 about
* 35 mV above it at tt. Its sink copies the vbcm diode (0.2 uA).
xnf1 vdd ng vcmi vss sg13_lv_nmos w=2u l=4u
xnf2 vdd ng vcmi vss sg13_lv_nmos w=2u l=4u
xnf3 vdd ng vcmi vss sg13_lv_nmos w=2u l=4u
xnf4 vdd ng vcmi vss sg13_lv_nmos w=2u l=4u
xnfs vcmi vbcm vss vss sg13_lv_nmos w=0.8u l=2u

* decouple vcmi against the integrators' charge, 3 pF
xcmi vcmi vss cap_cmim w=45u l=45u

* Start-up: xps and xpsc pull ng and gc up while k is low. Once the core runs, xpk charges k to vdd
* and both turn off, leaving only leakage. The core must start with k at 0 V. After a power-down k
* is only discharged through the drain junction of xpk, so a short supply dip may not rearm it.
xps ng k vdd vdd sg13_lv_pmos w=0.5u l=2u
xpsc gc k vdd vdd sg13_lv_pmos w=0.5u l=2u
xpk k pg vdd vdd sg13_lv_pmos w=2u l=4u
xck k vss cap_cmim w=10u l=10u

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
