* Two-phase clock generator

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss

* clock input buffer
Xclkb clkb clk vdd vss sg13g2_inv_1
Xclki clki clkb vdd vss sg13g2_inv_1

* cross-coupled phase gates
* Each early phase starts only after the gap tap of the other phase has fallen.
Xa1 a1 clkb g2 vdd vss sg13g2_nor2_1
Xa2 a2 clki g1 vdd vss sg13g2_nor2_1

* delay lines: late phase, comparator tap and gap tap
Xl1 a1 q1 c1 g1 vdd vss phase_delay
Xl2 a2 q2 c2 g2 vdd vss phase_delay

* early phase drivers, about 0.1 pF each
Xa1b a1b a1 vdd vss sg13g2_inv_1
Xa2b a2b a2 vdd vss sg13g2_inv_1
Xp1e p1e a1b vdd vss sg13g2_inv_2
Xp2e p2e a2b vdd vss sg13g2_inv_2
Xp1eb p1eb a1 vdd vss sg13g2_inv_2
Xp2eb p2eb a2 vdd vss sg13g2_inv_2

* late phase drivers, about 0.3 pF each
Xq1b q1b q1 vdd vss sg13g2_inv_1
Xq2b q2b q2 vdd vss sg13g2_inv_1
Xp1 p1 q1b vdd vss sg13g2_inv_4
Xp2 p2 q2b vdd vss sg13g2_inv_4
Xp1b p1b q1 vdd vss sg13g2_inv_4
Xp2b p2b q2 vdd vss sg13g2_inv_4

* comparator clock
* pc rises one slow stage after p1 has fallen, so the adder switches are off before the latch
* kicks back. It falls as p2 rises at the load, once the SR latch holds v, and stays low while clk
* is high. The latch thus resets while the adder's top plates are still tied to vcm in p2.
Xpc pc c1 p2 clki vdd vss sg13g2_nor3_1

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
Cw17 c1 vss 2f
Cw18 c2 vss 2f
.ends clockgen

* Delay line of one phase
* Each node is driven by a stage no faster than the stage it drives, so no fast, high-gain stage
* waits on a slow ramp. An RC node into a fast receiver stopped the whole-loop runs in the Newton
* iterations of its crossing (see doc/notes).
.subckt phase_delay in late comp gap vdd vss

* early lead, two slow stages
Xs1 n1 in vdd vss slow_inverter
Xs2 n2 n1 vdd vss slow_inverter
Xm1 n2b n2 vdd vss mid_inverter
Xo1 late n2b vdd vss sg13g2_inv_1

* comparator tap, one slow stage after the late phase
Xs3 n3 late vdd vss slow_inverter
Xm2 comp n3 vdd vss mid_inverter

* gap tap, four slow stages after the late phase
* The latch must decide within the gap: about 6 ns for 1 mV at slow_cold, after pc has risen.
Xs4 n4 n3 vdd vss slow_inverter
Xs5 n5 n4 vdd vss slow_inverter
Xs6 n6 n5 vdd vss slow_inverter
Xm3 n6b n6 vdd vss mid_inverter
Xo2 gap n6b vdd vss sg13g2_inv_1

* estimated wire loads
Cw1 n1 vss 1f
Cw2 n2 vss 1f
Cw3 n3 vss 1f
Cw4 n4 vss 1f
Cw5 n5 vss 1f
Cw6 n6 vss 1f
Cw7 n2b vss 1f
Cw8 n6b vss 1f
Cw9 comp vss 1f
.ends phase_delay

* delay stage, about 1.5 ns at tt into its twin
* L = 2 um sets the delay with gate capacitance alone. PMOS three times wider balances the edges.
.subckt slow_inverter out in vdd vss
XMn out in vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XMp out in vdd vdd sg13_lv_pmos w=0.45u l=2u ng=1
.ends slow_inverter

* taper stage between a slow stage and a kit cell
* L = 0.5 um: its edges are a few times faster than its input and a few times slower than a kit cell's.
.subckt mid_inverter out in vdd vss
XMn out in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp out in vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1
.ends mid_inverter
