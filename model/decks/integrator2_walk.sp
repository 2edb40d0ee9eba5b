Suwara model block: second integrator walked over its output range
* x1 comes from 1 kOhm bench sources and changes in the middle of p2, while Cs2 is off it:
* +100 mV in cycles 0 to 5 lifts x2 to +600 mV, and -50 mV in cycles 6 to 29 walks it down to -600 mV.
* +150 mV in cycles 30 to 33 brings it back towards 0 in steps of the other sign, so that the charge
* gain of a step and the offset that each cycle adds can be told apart.
.include ../../circuits/integrator2.inc

.param tclk=3.90625u gap=20n early=10n
.param up=0.1 down=-0.05 back=0.15 tturn={5*tclk+3*tclk/4} tback={29*tclk+3*tclk/4}

* supplies, 100 Ohm common mode
vsup vdd 0 {vdd}
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 100

* x1 about vcm, 1 kOhm sources
vx1p x1p_s 0 pwl(0 {vcm+up/2} {tturn} {vcm+up/2} {tturn+1n} {vcm+down/2} {tback} {vcm+down/2} {tback+1n} {vcm+back/2})
rx1p x1p_s x1p 1k
vx1n x1n_s 0 pwl(0 {vcm-up/2} {tturn} {vcm-up/2} {tturn+1n} {vcm-down/2} {tback} {vcm-down/2} {tback+1n} {vcm-back/2})
rx1n x1n_s x1n 1k

* bench phases with their complements, 1 kOhm and 1 ns edges
vp1 p1_s 0 pulse(0 {vdd} {gap} 1n 1n {tclk/2-2*gap} {tclk})
vp1b p1b_s 0 pulse({vdd} 0 {gap} 1n 1n {tclk/2-2*gap} {tclk})
vp1e p1e_s 0 pulse(0 {vdd} {gap} 1n 1n {tclk/2-2*gap-early} {tclk})
vp1eb p1eb_s 0 pulse({vdd} 0 {gap} 1n 1n {tclk/2-2*gap-early} {tclk})
vp2 p2_s 0 pulse(0 {vdd} {tclk/2+gap} 1n 1n {tclk/2-2*gap} {tclk})
vp2b p2b_s 0 pulse({vdd} 0 {tclk/2+gap} 1n 1n {tclk/2-2*gap} {tclk})
vp2e p2e_s 0 pulse(0 {vdd} {tclk/2+gap} 1n 1n {tclk/2-2*gap-early} {tclk})
vp2eb p2eb_s 0 pulse({vdd} 0 {tclk/2+gap} 1n 1n {tclk/2-2*gap-early} {tclk})
rp1 p1_s p1 1k
rp1b p1b_s p1b 1k
rp1e p1e_s p1e 1k
rp1eb p1eb_s p1eb 1k
rp2 p2_s p2 1k
rp2b p2b_s p2b 1k
rp2e p2e_s p2e 1k
rp2eb p2eb_s p2eb 1k

* device under test with the bias block
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xint2 x1p x1n vcm vcmi vbcm ib2 x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integrator2

* first OTA's reference current
xload1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u

* next stage: the adder's x2 branch, four 19 fF units a side
xclqp x2p 0 cap_cmim w=7.2u l=7.2u
xclqn x2n 0 cap_cmim w=7.2u l=7.2u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(x2p) v(x2n) v(xint2.np) v(xint2.nn) v(p1e) v(p2) v(p2e)
tran 1n 132.8125u 0 10n
let x2 = v(x2p) - v(x2n)
let nres = v(xint2.np) - v(xint2.nn)
wrdata integrator2_walk.txt x2 nres v(p1e) v(p2) v(p2e)
quit
.endc
.end
