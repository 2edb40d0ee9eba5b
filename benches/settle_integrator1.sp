Suwara settle_integrator1: the drawn first integrator alone, bench phases and bench bias
* The input and reference selects are those of the settle bench: u = +0.9 FS, v = -1 in cycle 0,
* v = +1 in cycles 1 to 32 and v = -1 in cycle 33, whose step of 1.9 FS is measured.
* ib, vbcm and vcmi come from bench sources in place of the bias block. ibias scales both currents
* for the crossing runs at 0.7 and 1.3 times.
.include ../circuits/integrator1.sp

.param tclk=3.90625u gap=20n early=10n
.param u=0.9 fs=0.5
.param ibias=1 vcmi_level=0.292

.include integrator1_bench.inc

* OTA reference current, a mirror output of 50 MOhm
iib vdd ib dc {ibias*1u}
rib vdd ib 50meg

* CMFB level: 0.2 uA into a copy of the bias block's vbcm diode, so it follows the corner as there
ibcm vdd vbcm dc {ibias*0.2u}
rbcm vdd vbcm 50meg
xnbcm vbcm vbcm 0 0 sg13_lv_nmos w=0.8u l=2u

* virtual-ground level: the bias block's tt level through the follower's output resistance and its 3 pF
vcmis vcmi_s 0 {vcmi_level}
rcmi vcmi_s vcmi 150k
xcmi vcmi 0 cap_cmim w=45u l=45u

* reference selects: dn in cycles 0 and 33, dp in cycles 1 to 32
vdp dp_s 0 pulse(0 {vdd} {tclk+tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {tclk} 32)
vdn dn_s 0 pulse(0 {vdd} {tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {33*tclk} 2)
rdp dp_s dp 1k
rdn dn_s dn 1k

* device under test, its OTA outputs and cmc strapped to the network's
xint1 vinp vinn vrefp vrefn vcm vcmi vbcm ib dp dn x1p x1n x1p x1n cmc cmc p1 p1b p1e p2 p2b p2e vdd 0 integrator1

.options method=gear reltol=1e-4
* Start: every node at 0 V with the sources at their levels (uic), as the long runs start. With all the
* phases open at t = 0 ngspice finds no operating point (gmin and source stepping fail) and its fallback
* to a transient started the walk from another state (x1 115 mV against 206 mV from zero at the end of
* cycle 1, tt, drawn cell). From zero, cycle 0 lifts x1 from 0 V as the walk above assumes, and from
* cycle 5 each walk step is the same 12.46 mV in both starts.
.control
set num_threads=1
save v(x1p) v(x1n) v(xint1.xnet.sump) v(xint1.xnet.sumn) v(xint1.np) v(xint1.nn) v(p1e) v(p2) v(p2e)
tran 1n 132.8125u 0 10n uic
let x1 = v(x1p) - v(x1n)
let xres = v(xint1.xnet.sump) - v(xint1.xnet.sumn)
let nres = v(xint1.np) - v(xint1.nn)
wrdata settle.txt x1 xres nres v(p1e) v(p2) v(p2e)
.endc
.end
