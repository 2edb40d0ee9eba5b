* Suwara clock generator alone for 1000 cycles

.param tclk=3.90625u cycles=1000

* supply and clock: 1 kOhm source, 1 ns edges
vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 1k

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vdd 0 clockgen

* estimated gate loads of int1_net, int2_net, cmfb and the quantizer
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp1e p1e 0 0.1p
cp1eb p1eb 0 0.1p
cp2e p2e 0 0.1p
cp2eb p2eb 0 0.1p
cpc pc 0 20f

* the dc run's own options and steps
* The dc runs' step grid (benches/step_grid.py) is left out: it holds the step over the latch's decision
* and the SR latch's edges, which this bench does not hold, and the clock generator alone runs its 1000
* cycles at every corner without it (doc/notes on the step control of the long runs).
.options method=trap reltol=1e-3 klu rshunt=1e12
.tran 2n {cycles*tclk} 0 40n uic

.control
set num_threads=1
save v(p2)
run

* count the cycles run, also after a stop
let tend = time[length(time) - 1]
let cycles_run = floor(tend / 3.90625e-6 + 1e-3)
print cycles_run
rusage totiter tranpoints
quit
.endc
.end
