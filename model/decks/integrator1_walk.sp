Suwara model block: first integrator walked over its output range
* The input sits at u = +0.8 FS. v = -1 in cycles 0 and 1 lifts x1 by 225 mV each, v = +1 in
* cycles 2 to 30 walks it down in 25 mV steps to -275 mV, and v = -1 in cycle 31 gives the step
* of u - v of 1.8 FS whose settling is read. The loop's largest step at -6 dBFS is 1.5 FS.
.include ../../circuits/integrator1.sp

.param tclk=3.90625u gap=20n early=10n
.param u=0.8 fs=0.5

.include ../../benches/integrator1_bench.inc

* reference selects: dn in cycles 0, 1 and 31 (two sources in series), dp in cycles 2 to 30
vdp dp_s 0 pulse(0 {vdd} {2*tclk+tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {tclk} 29)
vdn dn_s dn_m pulse(0 {vdd} {tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {tclk} 2)
vdnlast dn_m 0 pulse(0 {vdd} {31*tclk+tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {tclk} 1)
rdp dp_s dp 1k
rdn dn_s dn 1k

* device under test
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xint1 vinp vinn vrefp vrefn vcm vcmi vbcm ib1 dp dn x1p x1n x1p x1n cmc cmc p1 p1b p1e p2 p2b p2e vdd 0 integrator1

* second OTA's reference current
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(x1p) v(x1n) v(xint1.xnet.sump) v(xint1.xnet.sumn) v(xint1.np) v(xint1.nn) v(p1e) v(p2) v(p2e)
tran 1n 125u 0 10n
let x1 = v(x1p) - v(x1n)
let xres = v(xint1.xnet.sump) - v(xint1.xnet.sumn)
let nres = v(xint1.np) - v(xint1.nn)
wrdata integrator1_walk.txt x1 xres nres v(p1e) v(p2) v(p2e)
quit
.endc
.end
