* Suwara dc: the whole modulator for a DC input, 288 cycles
.include ../circuits/modulator.inc

.param dcin=0.25 fs=0.5 tclk=3.90625u cycles=288

* supply, reference and common mode: 100 Ohm sources, ramped up together in 1 us
* Stepped to full supply at once from zero, every gate resolved its first state in the same few
* Newton iterates, and one run stopped there (see doc/notes).
.param tramp=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vrp vrefp_s 0 pwl(0 0 {tramp} {vrefp})
rrp vrefp_s vrefp 100
vrn vrefn_s 0 pwl(0 0 {tramp} {vrefn})
rrn vrefn_s vrefn 100
vcms vcm_s 0 pwl(0 0 {tramp} {vcm})
rcm vcm_s vcm 100

* DC input and clock: 1 kOhm sources, 1 ns edges
vip vinp_s 0 pwl(0 0 {tramp} {vcm + dcin*fs/2})
rip vinp_s vinp 1k
vin vinn_s 0 pwl(0 0 {tramp} {vcm - dcin*fs/2})
rin vinn_s vinn 1k
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 1k

* Step grid over the latch's clock edges: the step is held under about half a nanosecond while pc
* rises, the latch decides, pc falls and p2 rises at the run's corner, where a step that carried an edge
* of the logic let the SR latch land in its other state (doc/notes on the step control of the long runs).
* The dc bench writes the corner's grid below the next line (benches/step_grid.py).
* step grid: one PWL source at the run's corner

* modulator and the decimator's input gate as its load
xmod vinp vinn vrefp vrefn vcm clk dout vdd 0 modulator
xload doutb dout vdd 0 sg13g2_inv_1
* the decimator's first flip-flop and its wire on the gate's output, which alone had a few aF and
* took Newton iterates of hundreds of volts (design review, S7)
cload doutb 0 5f

.options method=trap reltol=1e-3 klu rshunt=1e12
* rshunt: 1 TOhm from every node to ground, a leakage floor for the nodes that float between phases
* (the bottom plates of Cs1 in the gaps, the hold nodes); it moves 1 pF by about 1 uV a cycle.
* No operating point: ngspice finds none with the clocks at their first levels, so the run starts
* from zero (uic) and the 32 settling cycles include the bias start-up.
* Maximum step 40 ns, as the design review asks for every long run; the clock source's breakpoints
* set the steps at every edge. The run ends 100 ns after the last clock edge, so that p2 falls
* for the 288th time inside it.
.tran 2n {cycles*tclk+100n} 0 40n uic
.meas tran idd_avg avg i(vsup) from={32*tclk} to={cycles*tclk}
.meas tran power_uw param='-idd_avg*vdd*1e6'

.control
set num_threads=1
save v(dout) v(xmod.p2) v(xmod.pc) v(xmod.xquant.set) v(xmod.xquant.reset) v(xmod.xquant.v) v(xmod.xquant.vb) v(xmod.xquant.sump) v(xmod.xquant.sumn) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vinp) v(vinn) v(vrefp) v(vrefn) i(vsup)
run
let store = v(xmod.xquant.v) - v(xmod.xquant.vb)
let sum = v(xmod.xquant.sump) - v(xmod.xquant.sumn)
let common = (v(xmod.xquant.sump) + v(xmod.xquant.sumn)) / 2
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let vindiff = v(vinp) - v(vinn)
let vrefdiff = v(vrefp) - v(vrefn)
wrdata loop.txt v(dout) v(xmod.p2) v(xmod.pc) v(xmod.xquant.set) v(xmod.xquant.reset) store sum common x1 x2 vindiff vrefdiff
rusage totiter traniter tranpoints trancuriters time
* quit here, or batch mode runs the whole transient a second time after the control section
quit
.endc
.end
