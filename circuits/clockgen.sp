* Two-phase clock generator

.subckt clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd vss

* clock input buffer
Xclkb clkb clk vdd vss sg13g2_inv_1
Xclki clki clkb vdd vss sg13g2_inv_1

* delay line on the clock, both edges alike
* Each node is driven by a stage no faster than the stage it drives, and each tap reaches the
* gates through a taper stage, so no fast, high-gain stage waits on a slow ramp.
Xs1 d1 clki vdd vss slow_inverter
Xs2 d2 d1 vdd vss slow_inverter
Xs3 d3 d2 vdd vss slow_inverter
Xs4 d4 d3 vdd vss slow_inverter
Xs5 d5 d4 vdd vss slow_inverter
Xs6 d6 d5 vdd vss slow_inverter
Xs7 d7 d6 vdd vss slow_inverter
Xs8 d8 d7 vdd vss slow_inverter

* tapers: lead, comparator, gap and gap plus lead taps
Xt2 lead_n d2 vdd vss mid_inverter
Xt3 comp d3 vdd vss mid_inverter
Xt6 gap_n d6 vdd vss mid_inverter
Xt8 late_n d8 vdd vss mid_inverter

* early phases
* p1e is high while the clock and its gap tap are both high, p2e while both are low.
Xp1e p1e clkb gap_n vdd vss sg13g2_nor2_2
Xp1eb p1eb p1e vdd vss sg13g2_inv_1
Xp2eb p2eb clkb gap_n vdd vss sg13g2_nand2_1
Xp2e p2e p2eb vdd vss sg13g2_inv_2

* late phases, two slow stages after the early ones
* The gap between the late phases is six slow stages: with four, at fast_hot the loop fell into
* an overload cycle and stopped (see doc/notes).
Xn1 n1 lead_n late_n vdd vss sg13g2_nor2_1
Xn1b n1b n1 vdd vss sg13g2_inv_1
Xp1 p1 n1b vdd vss sg13g2_inv_4
Xp1b p1b n1 vdd vss sg13g2_inv_4
Xn2b n2b lead_n late_n vdd vss sg13g2_nand2_1
Xn2 n2 n2b vdd vss sg13g2_inv_1
Xp2 p2 n2b vdd vss sg13g2_inv_4
Xp2b p2b n2 vdd vss sg13g2_inv_4

* comparator clock
* pc rises one slow stage after p1 has fallen, so the adder switches are off before the latch
* kicks back. It falls as p2 rises at the load, once the SR latch holds v, and stays low while clk
* is high. The latch thus resets while the adder's top plates are still tied to vcm in p2.
Xpc pc comp p2 clki vdd vss sg13g2_nor3_1

* estimated wire loads
Cw1 clkb vss 2f
Cw2 clki vss 2f
Cw3 lead_n vss 2f
Cw4 comp vss 2f
Cw5 gap_n vss 2f
Cw6 late_n vss 2f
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
Cw17 n1 vss 2f
Cw18 n2b vss 2f
Cw19 d1 vss 1f
Cw20 d2 vss 1f
Cw21 d3 vss 1f
Cw22 d4 vss 1f
Cw23 d5 vss 1f
Cw24 d6 vss 1f
Cw25 d7 vss 1f
Cw26 d8 vss 1f
Cw27 n1b vss 2f
Cw28 n2 vss 2f
.ends clockgen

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
