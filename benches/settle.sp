Suwara settle: first integrator with bias, bench phases
* The input sits at u = +0.9 FS. v = -1 in cycle 0 lifts x1 by 237.5 mV, v = +1 in cycles 1 to 32
* walks it down in 12.5 mV steps to -162.5 mV, and v = -1 in cycle 33 gives a step of u - v of
* 1.9 FS, above the 1.7 FS that the loop can reach, whose settling is measured. Hold tracking and
* the residual at X are read over the walk from cycle 5, after the bias and CMFB have settled.
.include ../circuits/integrator1.sp

.param tclk=3.90625u gap=20n early=10n
.param u=0.9 fs=0.5

.include integrator1_bench.inc

* reference selects: dn in cycles 0 and 33, dp in cycles 1 to 32
vdp dp_s 0 pulse(0 {vdd} {tclk+tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {tclk} 32)
vdn dn_s 0 pulse(0 {vdd} {tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {33*tclk} 2)
rdp dp_s dp 1k
rdn dn_s dn 1k

* device under test
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xint1 vinp vinn vrefp vrefn vcm vcmi vbcm ib1 dp dn x1p x1n x1p x1n cmc cmc p1 p1b p1e p2 p2b p2e vdd 0 integrator1

* second OTA's reference current
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

.options method=gear reltol=1e-4
* Start: every node at 0 V with the sources at their levels (uic), as the long runs start. With all the
* phases open at t = 0 ngspice finds no operating point (gmin and source stepping fail) and its fallback
* to a transient started the walk from another state (x1 93 mV against 199 mV from zero at the end of
* cycle 1 at tt, with the CMFB of 50 fF). From zero, cycle 0 lifts x1 from 0 V as the walk above
* assumes, and from cycle 5 each walk step is the same 12.46 mV in both starts.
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
