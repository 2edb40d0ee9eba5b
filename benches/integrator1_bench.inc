* First integrator benches: supplies, references, input, bench phases and the next stage
* The deck sets tclk, gap, early, u and fs, drives dp and dn, and holds the device under test.

* supplies and references, 100 Ohm sources
vsup vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 100
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 100
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 100

* input, 1 kOhm sources
vip vinp_s 0 {vcm + u*fs/2}
rip vinp_s vinp 1k
vin vinn_s 0 {vcm - u*fs/2}
rin vinn_s vinn 1k

* bench phases, 1 kOhm and 1 ns edges
vp1 p1_s 0 pulse(0 {vdd} {gap} 1n 1n {tclk/2-2*gap} {tclk})
vp1b p1b_s 0 pulse({vdd} 0 {gap} 1n 1n {tclk/2-2*gap} {tclk})
vp1e p1e_s 0 pulse(0 {vdd} {gap} 1n 1n {tclk/2-2*gap-early} {tclk})
vp2 p2_s 0 pulse(0 {vdd} {tclk/2+gap} 1n 1n {tclk/2-2*gap} {tclk})
vp2b p2b_s 0 pulse({vdd} 0 {tclk/2+gap} 1n 1n {tclk/2-2*gap} {tclk})
vp2e p2e_s 0 pulse(0 {vdd} {tclk/2+gap} 1n 1n {tclk/2-2*gap-early} {tclk})
rp1 p1_s p1 1k
rp1b p1b_s p1b 1k
rp1e p1e_s p1e 1k
rp2 p2_s p2 1k
rp2b p2b_s p2b 1k
rp2e p2e_s p2e 1k

* next stage: the second integrator's Cs2 and the adder's x1 branch
xcl2p x1p 0 cap_cmim w=12.91u l=12.91u
xcl2n x1n 0 cap_cmim w=12.91u l=12.91u
xclqp x1p 0 cap_cmim w=10.33u l=10.33u
xclqn x1n 0 cap_cmim w=10.33u l=10.33u
