Suwara model block: first integrator stepped back and forth about one level
* The input sits at u = 0 and v alternates, +1 in even cycles and -1 in odd ones, so that x1 steps by
* -b1 vref and +b1 vref in turn and comes back to the same two levels. A change of those levels from
* one pair of cycles to the next is the offset that each cycle adds (charge injection above all), and the
* size of a step against b1 vref is the charge gain, each apart from the OTA's error, which is the same
* at every visit of a level. On the first walk, whose x1 falls by the same step in every cycle, the two
* are not told apart from an error that grows with x1. The outputs' common mode and vcmi settle over the
* first 16 cycles, and x1 drifts with them, so the fit takes the 16 cycles after. Its steps of either sign
* also give the share of the last step that the held output of p1 leaves out, which the walk's steps,
* all alike, can't tell from an offset.
.include ../../circuits/integrator1.sp

.param tclk=3.90625u gap=20n early=10n
.param u=0 fs=0.5

.include ../../benches/integrator1_bench.inc

* reference selects: dp in even cycles, dn in odd cycles
vdp dp_s 0 pulse(0 {vdd} {tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {2*tclk})
vdn dn_s 0 pulse(0 {vdd} {tclk+tclk/2+gap+2n} 1n 1n {tclk/2-2*gap} {2*tclk})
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
save v(x1p) v(x1n) v(p1e) v(p2) v(p2e)
tran 1n 125u 0 10n
let x1 = v(x1p) - v(x1n)
wrdata integrator1_charge.txt x1 v(p1e) v(p2) v(p2e)
quit
.endc
.end
