* Two-phase clock generator

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss

* clock input buffer
Xclkb clkb clk vdd vss sg13g2_inv_1
Xclki clki clkb vdd vss sg13g2_inv_1

* cross-coupled phase gates
* Each phase starts only after the late copy of the other phase has fallen and passed the gap delay.
Xa1 a1 clkb g2 vdd vss sg13g2_nor2_1
Xa2 a2 clki g1 vdd vss sg13g2_nor2_1

* late phases
* The late phase rises with the early one and falls one early delay after it.
Xe1 e1 a1 vdd vss early_delay
Xe2 e2 a2 vdd vss early_delay
Xo1 q1 a1 e1 vdd vss sg13g2_or2_1
Xo2 q2 a2 e2 vdd vss sg13g2_or2_1

* non-overlap delays
Xg1 g1 q1 vdd vss gap_delay
Xg2 g2 q2 vdd vss gap_delay

* early phase drivers, about 0.1 pF each
Xa1b a1b a1 vdd vss sg13g2_inv_1
Xa2b a2b a2 vdd vss sg13g2_inv_1
Xp1e p1e a1b vdd vss sg13g2_inv_2
Xp2e p2e a2b vdd vss sg13g2_inv_2
Xp1eb p1eb a1 vdd vss sg13g2_inv_2
Xp2eb p2eb a2 vdd vss sg13g2_inv_2

* phase drivers, about 0.3 pF each
Xq1b q1b q1 vdd vss sg13g2_inv_1
Xq2b q2b q2 vdd vss sg13g2_inv_1
Xp1 p1 q1b vdd vss sg13g2_inv_4
Xp2 p2 q2b vdd vss sg13g2_inv_4
Xp1b p1b q1 vdd vss sg13g2_inv_4
Xp2b p2b q2 vdd vss sg13g2_inv_4

* comparator clock
* pc rises about 2 ns after p1 has fallen at the load, so the adder switches are fully off when the latch
* kicks back into the adder. It falls as p2 rises, once the SR latch holds v, and stays low while clk is
* high (the gap after p2 and all of p1). The latch thus resets while the adder's top plates are still
* tied to vcm in p2. Reset at the end of p2, as first drawn, kicked the top plates just as they were
* left floating, by an amount that followed the last decision (see doc/notes).
Xpcd p1late p1 vdd vss pc_delay
Xpcn pcn p1late p2 clki vdd vss sg13g2_or3_1
Xpc pc pcn vdd vss sg13g2_inv_2

* estimated wire loads
Cw1 a1 vss 2f
Cw2 a2 vss 2f
Cw3 q1 vss 2f
Cw4 q2 vss 2f
Cw5 g1 vss 2f
Cw6 g2 vss 2f
Cw7 p1 vss 10f
Cw8 p1b vss 10f
Cw9 p2 vss 10f
Cw10 p2b vss 10f
Cw11 p1e vss 5f
Cw12 p1eb vss 5f
Cw13 p2e vss 5f
Cw14 p2eb vss 5f
Cw15 pc vss 5f
Cw16 clk vss 2f
Cw17 p1late vss 2f
.ends clockgen

* RC delay
* The resistor is an always-on transmission gate of long-channel devices. With kit rppd resistors
* here, whole-loop runs stopped in the gaps with 'timestep too small'; with them replaced, three
* such runs went through, though stops remain at other times (see doc/notes). The gate's
* resistance spreads more over the corners than rppd would, which the clockgen rows bound.
.subckt rc_delay out in vdd vss params: lr=4u cw=6u
Xdrv drv in vdd vss sg13g2_inv_1
* PMOS twice as wide as the NMOS, so the two halves share the swing more evenly
XMrn drv vdd rc vss sg13_lv_nmos w=0.15u l={lr} ng=1
XMrp drv vss rc vdd sg13_lv_pmos w=0.3u l={lr} ng=1
Xc rc vss cap_cmim w={cw} l={cw}
* slow-edge receiver
* Narrow devices keep the crowbar current low while the RC node crosses mid-rail. With L = 2 um here a
* whole-loop run stopped with 'timestep too small' while a receiver crossed; L = 0.5 um removed that
* stop (see doc/notes).
XMn rcb rc vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp rcb rc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xout out rcb vdd vss sg13g2_buf_1
Cw1 rcb vss 1f
.ends rc_delay

* early lead, about 5 ns at tt
.subckt early_delay out in vdd vss
Xd out in vdd vss rc_delay lr=2.5u cw=5.2u
.ends early_delay

* pc after p1, about 2 ns at tt
.subckt pc_delay out in vdd vss
Xd out in vdd vss rc_delay lr=1.4u cw=4u
.ends pc_delay

* non-overlap gap, about 27 ns at tt
.subckt gap_delay out in vdd vss
Xd out in vdd vss rc_delay lr=7.5u cw=8.23u
.ends gap_delay
