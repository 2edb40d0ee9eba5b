* Quantizer testbench

* supplies, clock and common mode
Vddc vddc 0 {vdd}
Vddq vddq 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n 1.95213u 3.90625u)
Rclk clks clk 1k
Vcm vcms 0 {vcm}
Rcm vcms vcm 100

* adder inputs, stepped in the middle of each p2
* Each cycle applies one case of the sign and weight checks below, in mV of differential input.
Vvinp vinps 0 pwl(0 0.590000 3.92969u 0.590000 3.93069u 0.600500 7.83594u 0.600500 7.83694u 0.599500 11.74219u 0.599500 11.74319u 0.600000 15.64844u 0.600000 15.64944u 0.600000 19.55469u 0.600000 19.55569u 0.600000 23.46094u 0.600000 23.46194u 0.600000 27.36719u 0.600000 27.36819u 0.597000 31.27344u 0.597000 31.27444u 0.595000 35.17969u 0.595000 35.18069u 0.598500 39.08594u 0.598500 39.08694u 0.597500 42.99219u 0.597500 42.99319u 0.600000 46.89844u 0.600000 46.89944u 0.600000 50.80469u 0.600000 50.80569u 0.606500 54.71094u 0.606500 54.71194u 0.593500)
Rvinp vinps vinp 1k
Vvinn vinns 0 pwl(0 0.610000 3.92969u 0.610000 3.93069u 0.599500 7.83594u 0.599500 7.83694u 0.600500 11.74219u 0.600500 11.74319u 0.600000 15.64844u 0.600000 15.64944u 0.600000 19.55469u 0.600000 19.55569u 0.600000 23.46094u 0.600000 23.46194u 0.600000 27.36719u 0.600000 27.36819u 0.603000 31.27344u 0.603000 31.27444u 0.605000 35.17969u 0.605000 35.18069u 0.601500 39.08594u 0.601500 39.08694u 0.602500 42.99219u 0.602500 42.99319u 0.600000 46.89844u 0.600000 46.89944u 0.600000 50.80469u 0.600000 50.80569u 0.593500 54.71094u 0.593500 54.71194u 0.606500)
Rvinn vinns vinn 1k
Vx1p x1ps 0 pwl(0 0.600000 3.92969u 0.600000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.600000 11.74219u 0.600000 11.74319u 0.600500 15.64844u 0.600500 15.64944u 0.599500 19.55469u 0.599500 19.55569u 0.600000 23.46094u 0.600000 23.46194u 0.600000 27.36719u 0.600000 27.36819u 0.600500 31.27344u 0.600500 31.27444u 0.600500 35.17969u 0.600500 35.18069u 0.600000 39.08594u 0.600000 39.08694u 0.600000 42.99219u 0.600000 42.99319u 0.600500 46.89844u 0.600500 46.89944u 0.600500 50.80469u 0.600500 50.80569u 0.600000 54.71094u 0.600000 54.71194u 0.600000)
Rx1p x1ps x1p 1k
Vx1n x1ns 0 pwl(0 0.600000 3.92969u 0.600000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.600000 11.74219u 0.600000 11.74319u 0.599500 15.64844u 0.599500 15.64944u 0.600500 19.55469u 0.600500 19.55569u 0.600000 23.46094u 0.600000 23.46194u 0.600000 27.36719u 0.600000 27.36819u 0.599500 31.27344u 0.599500 31.27444u 0.599500 35.17969u 0.599500 35.18069u 0.600000 39.08594u 0.600000 39.08694u 0.600000 42.99219u 0.600000 42.99319u 0.599500 46.89844u 0.599500 46.89944u 0.599500 50.80469u 0.599500 50.80569u 0.600000 54.71094u 0.600000 54.71194u 0.600000)
Rx1n x1ns x1n 1k
Vx2p x2ps 0 pwl(0 0.600000 3.92969u 0.600000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.600000 11.74219u 0.600000 11.74319u 0.600000 15.64844u 0.600000 15.64944u 0.600000 19.55469u 0.600000 19.55569u 0.600500 23.46094u 0.600500 23.46194u 0.599500 27.36719u 0.599500 27.36819u 0.600000 31.27344u 0.600000 31.27444u 0.600000 35.17969u 0.600000 35.18069u 0.600500 39.08594u 0.600500 39.08694u 0.600500 42.99219u 0.600500 42.99319u 0.599100 46.89844u 0.599100 46.89944u 0.598900 50.80469u 0.598900 50.80569u 0.600000 54.71094u 0.600000 54.71194u 0.600000)
Rx2p x2ps x2p 1k
Vx2n x2ns 0 pwl(0 0.600000 3.92969u 0.600000 3.93069u 0.600000 7.83594u 0.600000 7.83694u 0.600000 11.74219u 0.600000 11.74319u 0.600000 15.64844u 0.600000 15.64944u 0.600000 19.55469u 0.600000 19.55569u 0.599500 23.46094u 0.599500 23.46194u 0.600500 27.36719u 0.600500 27.36819u 0.600000 31.27344u 0.600000 31.27444u 0.600000 35.17969u 0.600000 35.18069u 0.599500 39.08594u 0.599500 39.08694u 0.599500 42.99219u 0.599500 42.99319u 0.600900 46.89844u 0.600900 46.89944u 0.601100 50.80469u 0.601100 50.80569u 0.600000 54.71094u 0.600000 54.71194u 0.600000)
Rx2n x2ns x2n 1k

* offset search shift, differential on x1, in V
* Current sources move x1p and x1n through their 1k source resistors. They add no node, so at zero
* shift the cases run exactly as before.
.param x1_shift=0
Ix1p 0 x1p {0.5e-3 * x1_shift}
Ix1n x1n 0 {0.5e-3 * x1_shift}

Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb pc vddc 0 clockgen
Xdut vinp vinn x1p x1n x2p x2n vcm pc p1 p1b p2 dout dp dn vddq 0 quantizer

* other gate loads on the phases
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

* reltol 1e-5: at 1e-4 the Newton tolerance on the latch nodes near 1 V is about 0.1 mV, the size of
* the smallest latch inputs here, and two 1 mV x2 cases read wrong from that alone (see doc/notes).
.options method=gear reltol=1e-5
.save v(vddq) v(p1) v(p2) v(p2e) v(pc) v(dout) v(xdut.sump) v(xdut.sumn) v(xdut.set) v(xdut.reset) i(vddq)

.control
set num_threads=1
* from 0 V (uic): at slow_cold ngspice finds no operating point with the clocks at their first levels;
* the first case is read two cycles after the start
tran 0.1n 59.59375u 0 5n uic
let half = 0.5 * v(vddq)[0]
* The latch has decided when one of its inverted outputs has risen: set or reset, both low in reset.
* Timing dout instead misses every cycle in which v keeps its value, since dout has no edge then.
let decided = (v(vddq) - v(xdut.set)) * (v(vddq) - v(xdut.reset)) / v(vddq)

* read v in the middle of each p2
meas tran v1 find v(dout) at=7.83594u
meas tran v2 find v(dout) at=11.74219u
meas tran v3 find v(dout) at=15.64844u
meas tran v4 find v(dout) at=19.55469u
meas tran v5 find v(dout) at=23.46094u
meas tran v6 find v(dout) at=27.36719u
meas tran v7 find v(dout) at=31.27344u
meas tran v8 find v(dout) at=35.17969u
meas tran v9 find v(dout) at=39.08594u
meas tran v10 find v(dout) at=42.99219u
meas tran v11 find v(dout) at=46.89844u
meas tran v12 find v(dout) at=50.80469u
meas tran v13 find v(dout) at=54.71094u
meas tran v14 find v(dout) at=58.61719u

* time p1 falling to the decision, and the decision to p2 rising, in each cycle
meas tran dec1 trig v(p1) val=$&half fall=1 td=6.75938u targ decided val=$&half fall=1 td=6.75938u
meas tran slack1 trig decided val=$&half fall=1 td=6.75938u targ v(p2) val=$&half rise=1 td=6.75938u
meas tran dec2 trig v(p1) val=$&half fall=1 td=10.66563u targ decided val=$&half fall=1 td=10.66563u
meas tran slack2 trig decided val=$&half fall=1 td=10.66563u targ v(p2) val=$&half rise=1 td=10.66563u
meas tran dec3 trig v(p1) val=$&half fall=1 td=14.57188u targ decided val=$&half fall=1 td=14.57188u
meas tran slack3 trig decided val=$&half fall=1 td=14.57188u targ v(p2) val=$&half rise=1 td=14.57188u
meas tran dec4 trig v(p1) val=$&half fall=1 td=18.47812u targ decided val=$&half fall=1 td=18.47812u
meas tran slack4 trig decided val=$&half fall=1 td=18.47812u targ v(p2) val=$&half rise=1 td=18.47812u
meas tran dec5 trig v(p1) val=$&half fall=1 td=22.38438u targ decided val=$&half fall=1 td=22.38438u
meas tran slack5 trig decided val=$&half fall=1 td=22.38438u targ v(p2) val=$&half rise=1 td=22.38438u
meas tran dec6 trig v(p1) val=$&half fall=1 td=26.29063u targ decided val=$&half fall=1 td=26.29063u
meas tran slack6 trig decided val=$&half fall=1 td=26.29063u targ v(p2) val=$&half rise=1 td=26.29063u
meas tran dec7 trig v(p1) val=$&half fall=1 td=30.19688u targ decided val=$&half fall=1 td=30.19688u
meas tran slack7 trig decided val=$&half fall=1 td=30.19688u targ v(p2) val=$&half rise=1 td=30.19688u
meas tran dec8 trig v(p1) val=$&half fall=1 td=34.10312u targ decided val=$&half fall=1 td=34.10312u
meas tran slack8 trig decided val=$&half fall=1 td=34.10312u targ v(p2) val=$&half rise=1 td=34.10312u
meas tran dec9 trig v(p1) val=$&half fall=1 td=38.00937u targ decided val=$&half fall=1 td=38.00937u
meas tran slack9 trig decided val=$&half fall=1 td=38.00937u targ v(p2) val=$&half rise=1 td=38.00937u
meas tran dec10 trig v(p1) val=$&half fall=1 td=41.91562u targ decided val=$&half fall=1 td=41.91562u
meas tran slack10 trig decided val=$&half fall=1 td=41.91562u targ v(p2) val=$&half rise=1 td=41.91562u
meas tran dec11 trig v(p1) val=$&half fall=1 td=45.82187u targ decided val=$&half fall=1 td=45.82187u
meas tran slack11 trig decided val=$&half fall=1 td=45.82187u targ v(p2) val=$&half rise=1 td=45.82187u
meas tran dec12 trig v(p1) val=$&half fall=1 td=49.72812u targ decided val=$&half fall=1 td=49.72812u
meas tran slack12 trig decided val=$&half fall=1 td=49.72812u targ v(p2) val=$&half rise=1 td=49.72812u
meas tran dec13 trig v(p1) val=$&half fall=1 td=53.63437u targ decided val=$&half fall=1 td=53.63437u
meas tran slack13 trig decided val=$&half fall=1 td=53.63437u targ v(p2) val=$&half rise=1 td=53.63437u
meas tran dec14 trig v(p1) val=$&half fall=1 td=57.54062u targ decided val=$&half fall=1 td=57.54062u
meas tran slack14 trig decided val=$&half fall=1 td=57.54062u targ v(p2) val=$&half rise=1 td=57.54062u
meas tran iavg avg i(vddq) from=4.90625u to=59.59375u

* the latch's clock in each case: pc's high time, the decision after pc rises, pc's fall against p2e's
* rise, and the store just before pc falls, which must be the bit read in the middle of p2
meas tran pch1 trig v(pc) val=$&half rise=1 td=6.75938u targ v(pc) val=$&half fall=1 td=6.75938u
meas tran pcd1 trig v(pc) val=$&half rise=1 td=6.75938u targ decided val=$&half fall=1 td=6.75938u
meas tran pce1 trig v(pc) val=$&half fall=1 td=6.75938u targ v(p2e) val=$&half rise=1 td=6.75938u
meas tran pcf1 when v(pc)=$&half fall=1 td=6.75938u
let before_time = pcf1 - 0.3n
meas tran pcb1 find v(dout) at=$&before_time
meas tran pch2 trig v(pc) val=$&half rise=1 td=10.66563u targ v(pc) val=$&half fall=1 td=10.66563u
meas tran pcd2 trig v(pc) val=$&half rise=1 td=10.66563u targ decided val=$&half fall=1 td=10.66563u
meas tran pce2 trig v(pc) val=$&half fall=1 td=10.66563u targ v(p2e) val=$&half rise=1 td=10.66563u
meas tran pcf2 when v(pc)=$&half fall=1 td=10.66563u
let before_time = pcf2 - 0.3n
meas tran pcb2 find v(dout) at=$&before_time
meas tran pch3 trig v(pc) val=$&half rise=1 td=14.57188u targ v(pc) val=$&half fall=1 td=14.57188u
meas tran pcd3 trig v(pc) val=$&half rise=1 td=14.57188u targ decided val=$&half fall=1 td=14.57188u
meas tran pce3 trig v(pc) val=$&half fall=1 td=14.57188u targ v(p2e) val=$&half rise=1 td=14.57188u
meas tran pcf3 when v(pc)=$&half fall=1 td=14.57188u
let before_time = pcf3 - 0.3n
meas tran pcb3 find v(dout) at=$&before_time
meas tran pch4 trig v(pc) val=$&half rise=1 td=18.47812u targ v(pc) val=$&half fall=1 td=18.47812u
meas tran pcd4 trig v(pc) val=$&half rise=1 td=18.47812u targ decided val=$&half fall=1 td=18.47812u
meas tran pce4 trig v(pc) val=$&half fall=1 td=18.47812u targ v(p2e) val=$&half rise=1 td=18.47812u
meas tran pcf4 when v(pc)=$&half fall=1 td=18.47812u
let before_time = pcf4 - 0.3n
meas tran pcb4 find v(dout) at=$&before_time
meas tran pch5 trig v(pc) val=$&half rise=1 td=22.38438u targ v(pc) val=$&half fall=1 td=22.38438u
meas tran pcd5 trig v(pc) val=$&half rise=1 td=22.38438u targ decided val=$&half fall=1 td=22.38438u
meas tran pce5 trig v(pc) val=$&half fall=1 td=22.38438u targ v(p2e) val=$&half rise=1 td=22.38438u
meas tran pcf5 when v(pc)=$&half fall=1 td=22.38438u
let before_time = pcf5 - 0.3n
meas tran pcb5 find v(dout) at=$&before_time
meas tran pch6 trig v(pc) val=$&half rise=1 td=26.29063u targ v(pc) val=$&half fall=1 td=26.29063u
meas tran pcd6 trig v(pc) val=$&half rise=1 td=26.29063u targ decided val=$&half fall=1 td=26.29063u
meas tran pce6 trig v(pc) val=$&half fall=1 td=26.29063u targ v(p2e) val=$&half rise=1 td=26.29063u
meas tran pcf6 when v(pc)=$&half fall=1 td=26.29063u
let before_time = pcf6 - 0.3n
meas tran pcb6 find v(dout) at=$&before_time
meas tran pch7 trig v(pc) val=$&half rise=1 td=30.19688u targ v(pc) val=$&half fall=1 td=30.19688u
meas tran pcd7 trig v(pc) val=$&half rise=1 td=30.19688u targ decided val=$&half fall=1 td=30.19688u
meas tran pce7 trig v(pc) val=$&half fall=1 td=30.19688u targ v(p2e) val=$&half rise=1 td=30.19688u
meas tran pcf7 when v(pc)=$&half fall=1 td=30.19688u
let before_time = pcf7 - 0.3n
meas tran pcb7 find v(dout) at=$&before_time
meas tran pch8 trig v(pc) val=$&half rise=1 td=34.10312u targ v(pc) val=$&half fall=1 td=34.10312u
meas tran pcd8 trig v(pc) val=$&half rise=1 td=34.10312u targ decided val=$&half fall=1 td=34.10312u
meas tran pce8 trig v(pc) val=$&half fall=1 td=34.10312u targ v(p2e) val=$&half rise=1 td=34.10312u
meas tran pcf8 when v(pc)=$&half fall=1 td=34.10312u
let before_time = pcf8 - 0.3n
meas tran pcb8 find v(dout) at=$&before_time
meas tran pch9 trig v(pc) val=$&half rise=1 td=38.00937u targ v(pc) val=$&half fall=1 td=38.00937u
meas tran pcd9 trig v(pc) val=$&half rise=1 td=38.00937u targ decided val=$&half fall=1 td=38.00937u
meas tran pce9 trig v(pc) val=$&half fall=1 td=38.00937u targ v(p2e) val=$&half rise=1 td=38.00937u
meas tran pcf9 when v(pc)=$&half fall=1 td=38.00937u
let before_time = pcf9 - 0.3n
meas tran pcb9 find v(dout) at=$&before_time
meas tran pch10 trig v(pc) val=$&half rise=1 td=41.91562u targ v(pc) val=$&half fall=1 td=41.91562u
meas tran pcd10 trig v(pc) val=$&half rise=1 td=41.91562u targ decided val=$&half fall=1 td=41.91562u
meas tran pce10 trig v(pc) val=$&half fall=1 td=41.91562u targ v(p2e) val=$&half rise=1 td=41.91562u
meas tran pcf10 when v(pc)=$&half fall=1 td=41.91562u
let before_time = pcf10 - 0.3n
meas tran pcb10 find v(dout) at=$&before_time
meas tran pch11 trig v(pc) val=$&half rise=1 td=45.82187u targ v(pc) val=$&half fall=1 td=45.82187u
meas tran pcd11 trig v(pc) val=$&half rise=1 td=45.82187u targ decided val=$&half fall=1 td=45.82187u
meas tran pce11 trig v(pc) val=$&half fall=1 td=45.82187u targ v(p2e) val=$&half rise=1 td=45.82187u
meas tran pcf11 when v(pc)=$&half fall=1 td=45.82187u
let before_time = pcf11 - 0.3n
meas tran pcb11 find v(dout) at=$&before_time
meas tran pch12 trig v(pc) val=$&half rise=1 td=49.72812u targ v(pc) val=$&half fall=1 td=49.72812u
meas tran pcd12 trig v(pc) val=$&half rise=1 td=49.72812u targ decided val=$&half fall=1 td=49.72812u
meas tran pce12 trig v(pc) val=$&half fall=1 td=49.72812u targ v(p2e) val=$&half rise=1 td=49.72812u
meas tran pcf12 when v(pc)=$&half fall=1 td=49.72812u
let before_time = pcf12 - 0.3n
meas tran pcb12 find v(dout) at=$&before_time
meas tran pch13 trig v(pc) val=$&half rise=1 td=53.63437u targ v(pc) val=$&half fall=1 td=53.63437u
meas tran pcd13 trig v(pc) val=$&half rise=1 td=53.63437u targ decided val=$&half fall=1 td=53.63437u
meas tran pce13 trig v(pc) val=$&half fall=1 td=53.63437u targ v(p2e) val=$&half rise=1 td=53.63437u
meas tran pcf13 when v(pc)=$&half fall=1 td=53.63437u
let before_time = pcf13 - 0.3n
meas tran pcb13 find v(dout) at=$&before_time
meas tran pch14 trig v(pc) val=$&half rise=1 td=57.54062u targ v(pc) val=$&half fall=1 td=57.54062u
meas tran pcd14 trig v(pc) val=$&half rise=1 td=57.54062u targ decided val=$&half fall=1 td=57.54062u
meas tran pce14 trig v(pc) val=$&half fall=1 td=57.54062u targ v(p2e) val=$&half rise=1 td=57.54062u
meas tran pcf14 when v(pc)=$&half fall=1 td=57.54062u
let before_time = pcf14 - 0.3n
meas tran pcb14 find v(dout) at=$&before_time

* report
* ngspice's control language reads > and < as redirection, so the comparisons use gt and lt.
let sign_u_pos = v1 gt half
let sign_u_neg = v2 lt half
let sign_x1_pos = v3 gt half
let sign_x1_neg = v4 lt half
let sign_x2_pos = v5 gt half
let sign_x2_neg = v6 lt half
let weight_x1_over_u6 = v7 gt half
let weight_u10_over_x1 = v8 lt half
let weight_x2_over_u3 = v9 gt half
let weight_u5_over_x2 = v10 lt half
let weight_x1_over_x2_1p8 = v11 gt half
let weight_x2_2p2_over_x1 = v12 lt half
let decision_1mv_ns = 1e9 * max(dec13, dec14)
let decision_ns = dec1
let decision_ns = max(decision_ns, dec2)
let decision_ns = max(decision_ns, dec3)
let decision_ns = max(decision_ns, dec4)
let decision_ns = max(decision_ns, dec5)
let decision_ns = max(decision_ns, dec6)
let decision_ns = max(decision_ns, dec7)
let decision_ns = max(decision_ns, dec8)
let decision_ns = max(decision_ns, dec9)
let decision_ns = max(decision_ns, dec10)
let decision_ns = max(decision_ns, dec11)
let decision_ns = max(decision_ns, dec12)
let decision_ns = max(decision_ns, dec13)
let decision_ns = max(decision_ns, dec14)
let decision_ns = 1e9 * decision_ns
let valid_before_p2_ns = slack1
let valid_before_p2_ns = min(valid_before_p2_ns, slack2)
let valid_before_p2_ns = min(valid_before_p2_ns, slack3)
let valid_before_p2_ns = min(valid_before_p2_ns, slack4)
let valid_before_p2_ns = min(valid_before_p2_ns, slack5)
let valid_before_p2_ns = min(valid_before_p2_ns, slack6)
let valid_before_p2_ns = min(valid_before_p2_ns, slack7)
let valid_before_p2_ns = min(valid_before_p2_ns, slack8)
let valid_before_p2_ns = min(valid_before_p2_ns, slack9)
let valid_before_p2_ns = min(valid_before_p2_ns, slack10)
let valid_before_p2_ns = min(valid_before_p2_ns, slack11)
let valid_before_p2_ns = min(valid_before_p2_ns, slack12)
let valid_before_p2_ns = min(valid_before_p2_ns, slack13)
let valid_before_p2_ns = min(valid_before_p2_ns, slack14)
let valid_before_p2_ns = 1e9 * valid_before_p2_ns
let idd_ua = -iavg * 1e6
let checks_passed = sign_u_pos + sign_u_neg + sign_x1_pos + sign_x1_neg + sign_x2_pos + sign_x2_neg
let checks_passed = checks_passed + weight_x1_over_u6 + weight_u10_over_x1 + weight_x2_over_u3
let checks_passed = checks_passed + weight_u5_over_x2 + weight_x1_over_x2_1p8 + weight_x2_2p2_over_x1
let wrong_decisions = 12 - checks_passed
print wrong_decisions
print sign_u_pos sign_u_neg sign_x1_pos sign_x1_neg sign_x2_pos sign_x2_neg
print weight_x1_over_u6 weight_u10_over_x1 weight_x2_over_u3 weight_u5_over_x2 weight_x1_over_x2_1p8 weight_x2_2p2_over_x1
print decision_ns decision_1mv_ns valid_before_p2_ns idd_ua

* the latch's clock with margin: the least pc high time less the latest decision after pc rises, the
* least time from pc's fall to p2e's rise (negative where p2e rises first), and the cases whose store
* held through pc's fall
let pc_high_ns = pch1
let pc_high_ns = min(pc_high_ns, pch2)
let pc_high_ns = min(pc_high_ns, pch3)
let pc_high_ns = min(pc_high_ns, pch4)
let pc_high_ns = min(pc_high_ns, pch5)
let pc_high_ns = min(pc_high_ns, pch6)
let pc_high_ns = min(pc_high_ns, pch7)
let pc_high_ns = min(pc_high_ns, pch8)
let pc_high_ns = min(pc_high_ns, pch9)
let pc_high_ns = min(pc_high_ns, pch10)
let pc_high_ns = min(pc_high_ns, pch11)
let pc_high_ns = min(pc_high_ns, pch12)
let pc_high_ns = min(pc_high_ns, pch13)
let pc_high_ns = min(pc_high_ns, pch14)
let pc_high_ns = 1e9 * pc_high_ns
let decision_after_pc_ns = pcd1
let decision_after_pc_ns = max(decision_after_pc_ns, pcd2)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd3)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd4)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd5)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd6)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd7)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd8)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd9)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd10)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd11)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd12)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd13)
let decision_after_pc_ns = max(decision_after_pc_ns, pcd14)
let decision_after_pc_ns = 1e9 * decision_after_pc_ns
let pc_margin_ns = pc_high_ns - decision_after_pc_ns
let pc_fall_to_p2e_ns = pce1
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce2)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce3)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce4)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce5)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce6)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce7)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce8)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce9)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce10)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce11)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce12)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce13)
let pc_fall_to_p2e_ns = min(pc_fall_to_p2e_ns, pce14)
let pc_fall_to_p2e_ns = 1e9 * pc_fall_to_p2e_ns
let held_through_pc_fall = 0
let held_through_pc_fall = held_through_pc_fall + ((pcb1 gt half) eq (v1 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb2 gt half) eq (v2 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb3 gt half) eq (v3 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb4 gt half) eq (v4 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb5 gt half) eq (v5 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb6 gt half) eq (v6 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb7 gt half) eq (v7 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb8 gt half) eq (v8 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb9 gt half) eq (v9 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb10 gt half) eq (v10 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb11 gt half) eq (v11 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb12 gt half) eq (v12 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb13 gt half) eq (v13 gt half))
let held_through_pc_fall = held_through_pc_fall + ((pcb14 gt half) eq (v14 gt half))
print pc_high_ns decision_after_pc_ns pc_margin_ns pc_fall_to_p2e_ns held_through_pc_fall

* latch offset by bisection on the x1 shift
* Each trial is a fresh run from 0 V with the shift held from the start, read in the first p2. The
* run keeps its mismatch sample across alterparam and reset. The switches' turn-off charge follows the
* signal and raises the gain from x1 to the latch input to about 1.4 at tt, not 8/13: a shift of
* +-50 mV on x1 spans about +-70 mV there, and 11 halvings leave a bracket under 0.1 mV.
* Keep the search state in the const plot, which every tran plot sees.
setplot const
let shift_low = -0.05
let shift_high = 0.05
let sum_low = 0
let sum_high = 0
let found_low = 0
let found_high = 0
let trial = 0
repeat 13

  * try both ends first, then the middle of the bracket
  if trial eq 0
    let shift = shift_low
  else
    if trial eq 1
      let shift = shift_high
    else
      let shift = 0.5 * (shift_low + shift_high)
    end
  end

  * run one cycle at this shift
  alterparam x1_shift = $&shift
  reset
  tran 0.1n 3.95u 0 5n uic

  * read the sum 1 ns before pc rises, and the decision in p2
  let level = 0.5 * v(vddq)[0]
  let sum_now = v(xdut.sump) - v(xdut.sumn)
  meas tran pc_rise when v(pc)=$&level rise=1 td=2u
  let sample_time = pc_rise - 1n
  meas tran trial_sum find sum_now at=$&sample_time
  meas tran trial_dout find v(dout) at=3.92969u

  * narrow the bracket
  if trial_dout gt level
    let shift_high = shift
    let sum_high = trial_sum
    let found_high = 1
    echo offset search: shift $&shift V, sum $&trial_sum V, v +1
  else
    let shift_low = shift
    let sum_low = trial_sum
    let found_low = 1
    echo offset search: shift $&shift V, sum $&trial_sum V, v -1
  end
  destroy $curplot
  let trial = trial + 1
end

* report the middle of the last bracket
* Without both decisions over the range the bracket means nothing, so no figure is printed.
if found_low * found_high gt 0
  let latch_offset_mv = 500 * (sum_low + sum_high)
  let bracket_mv = 1000 * (sum_high - sum_low)
  echo offset search: last bracket $&bracket_mv mV wide at the latch input
  print latch_offset_mv
else
  echo offset search: the decision did not change over x1 shifts of -50 to +50 mV, so there is no latch offset figure
end
.endc
.end
