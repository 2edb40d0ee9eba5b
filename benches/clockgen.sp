* Clock generator testbench

.param period = 3.90625u

* supply and clock
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n {period/2-1n} {period})
Rclk clks clk 1k

Xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clockgen

* estimated gate loads of int1_net, int2_net, cmfb and the quantizer
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cp1e p1e 0 0.1p
Cp1eb p1eb 0 0.1p
Cp2e p2e 0 0.1p
Cp2eb p2eb 0 0.1p
Cpc pc 0 20f

.options method=gear reltol=1e-4
.save v(vdd) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(pc) i(vdd)

.control
set num_threads=1
tran 0.1n 12u 0 2n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* measure the second full cycle
meas tran gap12 trig v(p1) val=$&half fall=2 targ v(p2) val=$&half rise=2
meas tran gap21 trig v(p2) val=$&half fall=2 targ v(p1) val=$&half rise=2
meas tran early1 trig v(p1e) val=$&half fall=2 targ v(p1) val=$&half fall=2
meas tran early2 trig v(p2e) val=$&half fall=2 targ v(p2) val=$&half fall=2
meas tran p1_width trig v(p1) val=$&half rise=2 targ v(p1) val=$&half fall=2
meas tran p2_width trig v(p2) val=$&half rise=1 targ v(p2) val=$&half fall=2
meas tran pc_after_p1 trig v(p1) val=$&half fall=2 targ v(pc) val=$&half rise=2
* pc falls as p2 rises, after the latch has decided; time from p2 rising to pc falling
meas tran p2_rise2 when v(p2)=$&half rise=2
meas tran pc_after_p2 trig v(p2) val=$&half rise=2 targ v(pc) val=$&half fall=1 td=$&p2_rise2
* separation of each late phase falling from the other early phase rising
meas tran p2_fall2 when v(p2)=$&half fall=2
meas tran p1_fall2 when v(p1)=$&half fall=2
meas tran early_gap21 trig v(p2) val=$&half fall=2 targ v(p1e) val=$&half rise=1 td=$&p2_fall2
meas tran early_gap12 trig v(p1) val=$&half fall=2 targ v(p2e) val=$&half rise=1 td=$&p1_fall2
meas tran iavg avg i(vdd) from=4.90625u to=8.8125u

* check the edges of the heaviest and the early loads
meas tran p1_rise trig v(p1) val=$&low rise=2 targ v(p1) val=$&high rise=2
meas tran p1_fall trig v(p1) val=$&high fall=2 targ v(p1) val=$&low fall=2
meas tran p1b_rise trig v(p1b) val=$&low rise=2 targ v(p1b) val=$&high rise=2
meas tran p1e_fall trig v(p1e) val=$&high fall=2 targ v(p1e) val=$&low fall=2

* report
let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let early1_ns = early1 * 1e9
let early2_ns = early2 * 1e9
let p1_width_us = p1_width * 1e6
let p2_width_us = p2_width * 1e6
let pc_after_p1_ns = pc_after_p1 * 1e9
let pc_after_p2_ns = pc_after_p2 * 1e9
let edge_ns = 1e9 * max(max(p1_rise, p1_fall), max(p1b_rise, p1e_fall))
let idd_ua = -iavg * 1e6
let early_gap_ns = 1e9 * min(early_gap12, early_gap21)
* the narrower gap and the shorter early lead, which the project's rows hold
let gap_ns = min(gap12_ns, gap21_ns)
let early_ns = min(early1_ns, early2_ns)
print gap_ns early_ns
print gap12_ns gap21_ns early1_ns early2_ns p1_width_us p2_width_us
print pc_after_p1_ns pc_after_p2_ns edge_ns idd_ua early_gap_ns
.endc
.end
