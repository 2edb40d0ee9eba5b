* Suwara bias restart after a supply dip

* ramp vdd through 100 Ohm, every node from 0 V, then drop it to 0.3 V for 5 us
vramp src 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0.3 105.01u 0.3 105.02u {vdd})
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
tran 10n 250u 0 40n uic

* sample ib1 before the dip, 20 us after the supply returns and at the end
meas tran ib1_before find i(vm1) at=99u
meas tran ib1_early find i(vm1) at=125.02u
meas tran ib1_final find i(vm1) at=250u
meas tran idd_final find i(vmdd) at=250u
meas tran vcmi_final find v(vcmi) at=250u

* count a core that stays off after the dip as a full error
* lt, since the control language may read < as redirection
if ib1_final lt 0.5e-6
  let error_pct = 100
else
  let error_pct = 100 * abs(ib1_early - ib1_final) / ib1_final
end

* report the levels
let ib1_before_ua = ib1_before * 1e6
let ib1_early_ua = ib1_early * 1e6
let ib1_ua = ib1_final * 1e6
let idd_ua = idd_final * 1e6
let vcmi_v = vcmi_final
print error_pct ib1_before_ua ib1_early_ua ib1_ua vcmi_v idd_ua
.endc
.end
