Suwara model block: the quantizer near its decision, driven alone
* The adder's inputs come from 1 kOhm sources at vcm and step in the middle of each p2, as in the
* quantizer bench. Each cycle holds one case, differential, in mV of (u, x1, x2):
*   0 (-50, 0, 0)   1 (0, 0, 0)       2 (+50, 0, 0)     3 (0, 0, 0)
*   4 (0, 6.25, 0)  5 (0, -0.15, 0)   6 (0, -6.25, 0)   7 (0, 0.15, 0)
*   8 (0, 0, 12.5)  9 (0, 0, 0.3)    10 (0, 0, -12.5)  11 (0, 0, -0.3)
* The large cases give the latch input (sump - sumn as pc rises, once the adder's input switches have
* opened) against u, x1 and x2. Each small case follows a large one: zero and about 0.2 mV of the latch
* input of either sign, after a decision of +1 and after one of -1, which bracket the latch's offset
* after either decision. The first decision of the run is already the circuit's (the clock generator
* starts within the first clock high), so no cycle is left out.
.include ../../circuits/quantizer.sp
.include ../../circuits/clockgen.sp

* supplies, clock and common mode
Vddc vddc 0 {vdd}
Vddq vddq 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n 1.95213u 3.90625u)
Rclk clks clk 1k
Vcm vcms 0 {vcm}
Rcm vcms vcm 100

* adder inputs, the cases above
Vvinp vinps 0 pwl(0 0.575000 3.92969u 0.575000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.625000 11.74219u 0.625000 11.74319u 0.600000)
Rvinp vinps vinp 1k
Vvinn vinns 0 pwl(0 0.625000 3.92969u 0.625000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.575000 11.74219u 0.575000 11.74319u 0.600000)
Rvinn vinns vinn 1k
Vx1p x1ps 0 pwl(0 0.600000 15.64844u 0.600000 15.64944u 0.603125 19.55469u 0.603125 19.55569u 0.599925 23.46094u 0.599925 23.46194u 0.596875 27.36719u 0.596875 27.36819u 0.600075 31.27344u 0.600075 31.27444u 0.600000)
Rx1p x1ps x1p 1k
Vx1n x1ns 0 pwl(0 0.600000 15.64844u 0.600000 15.64944u 0.596875 19.55469u 0.596875 19.55569u 0.600075 23.46094u 0.600075 23.46194u 0.603125 27.36719u 0.603125 27.36819u 0.599925 31.27344u 0.599925 31.27444u 0.600000)
Rx1n x1ns x1n 1k
Vx2p x2ps 0 pwl(0 0.600000 31.27344u 0.600000 31.27444u 0.606250 35.17969u 0.606250 35.18069u 0.600150 39.08594u 0.600150 39.08694u 0.593750 42.99219u 0.593750 42.99319u 0.599850)
Rx2p x2ps x2p 1k
Vx2n x2ns 0 pwl(0 0.600000 31.27344u 0.600000 31.27444u 0.593750 35.17969u 0.593750 35.18069u 0.599850 39.08594u 0.599850 39.08694u 0.606250 42.99219u 0.606250 42.99319u 0.600150)
Rx2n x2ns x2n 1k

Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vddc 0 clockgen
Xdut vinp vinn x1p x1n x2p x2n vcm pc p1 p1b p2 dout dp dn vddq 0 quantizer

* other gate loads on the phases, as in the quantizer bench
Cp1 p1 0 0.25p
Cp1b p1b 0 0.25p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cp1e p1e 0 0.1p
Cp1eb p1eb 0 0.1p
Cp2e p2e 0 0.1p
Cp2eb p2eb 0 0.1p
Cpc pc 0 5f

* reference switch gates of int1_net and the decimator input
Cdp dp 0 50f
Cdn dn 0 50f
Cdout dout 0 10f

* reltol 1e-5, as in the quantizer bench: the small cases move the latch input by 0.2 mV, and at 1e-4
* every one of them kept the decision before it
.options method=gear reltol=1e-5
.control
set num_threads=1
save v(pc) v(p2) v(xdut.sump) v(xdut.sumn) v(xdut.v) v(xdut.vb)
* from 0 V (uic), as the quantizer bench: no operating point with the clocks at their first levels;
* the run ends 70 ns after the last case's p2, once pc has fallen (it falls a gate before p2 falls)
tran 0.1n 47.945u 0 5n uic
let sum = v(xdut.sump) - v(xdut.sumn)
let store = v(xdut.v) - v(xdut.vb)
wrdata quantizer_ties.txt sum store v(pc) v(p2)
quit
.endc
.end
