* Suwara bias start-up from a supply ramp

* ramp vdd through 100 Ohm, every node from 0 V
vramp src 0 pwl(0 0 10u {vdd})
rsup src vdd 100
vmdd vdd vddb 0

xbias ib1 ib2 vbcm vcmi vddb 0 bias

* load ib1 and ib2 with the two OTAs, biased at vcmi and vbcm, through ammeters
vm1 ib1 load1 0
vm2 ib2 load2 0
xota1 vcmi vcmi out1p out1n vbcm load1 vdd 0 ota
xota2 vcmi vcmi out2p out2n vbcm load2 vdd 0 ota

.options method=gear reltol=1e-4
.save i(vm1) i(vm2) i(vmdd) v(vcmi) v(vbcm)

.control
set num_threads=1
* start from 0 V with no operating point
tran 10n 200u 0 40n uic

* sample ib1 20 us after the ramp and at the end
meas tran ib1_early find i(vm1) at=30u
meas tran ib1_final find i(vm1) at=200u
meas tran ib2_final find i(vm2) at=200u
meas tran idd_final find i(vmdd) at=200u
meas tran vcmi_final find v(vcmi) at=200u
meas tran vbcm_final find v(vbcm) at=200u

* count a core that never started as a full error
* lt, since the control language may read < as redirection
if ib1_final lt 0.5e-6
  let error_pct = 100
else
  let error_pct = 100 * abs(ib1_early - ib1_final) / ib1_final
end

* report the final levels
let ib1_ua = ib1_final * 1e6
let ib2_ua = ib2_final * 1e6
let idd_ua = idd_final * 1e6
let vcmi_v = vcmi_final
let vbcm_v = vbcm_final
print error_pct ib1_ua ib2_ua vcmi_v vbcm_v idd_ua
.endc
.end
