* ota2: second OTA stability in both phase networks
* mode 0 runs the clocks for the CMFB level, mode 1 holds p1 and mode 2 holds p2.
.param mode=0 cmcshift=0
.param on1={mode==2 ? 0 : vdd} off1={mode==1 ? vdd : 0}
.param on2={mode==1 ? 0 : vdd} off2={mode==2 ? vdd : 0}
.param hidn={mode==0 ? vdd : 0}
.options method=gear reltol=1e-4

* Supply, references and common mode
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 100
vrefps vrefps 0 {vrefp}
rrefp vrefps vrefp 100
vrefns vrefns 0 {vrefn}
rrefn vrefns vrefn 100

* Input held at vcm
rinp vcms vinp 1k
rinn vcms vinn 1k

* Clocks, 256 kHz, 30 ns gaps, early phases 8 ns ahead
vp1 p1s 0 pulse({on1} {off1} 1.923u 1n 1n 1.982u 3.906u)
vp1b p1bs 0 pulse({vdd-on1} {vdd-off1} 1.923u 1n 1n 1.982u 3.906u)
vp1e p1es 0 pulse({on1} {off1} 1.915u 1n 1n 1.990u 3.906u)
vp1eb p1ebs 0 pulse({vdd-on1} {vdd-off1} 1.915u 1n 1n 1.990u 3.906u)
vp2 p2s 0 pulse({off2} {on2} 1.953u 1n 1n 1.922u 3.906u)
vp2b p2bs 0 pulse({vdd-off2} {vdd-on2} 1.953u 1n 1n 1.922u 3.906u)
vp2e p2es 0 pulse({off2} {on2} 1.953u 1n 1n 1.914u 3.906u)
vp2eb p2ebs 0 pulse({vdd-off2} {vdd-on2} 1.953u 1n 1n 1.914u 3.906u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k

* Bias; the diode on ib1 stands in for the first OTA's reference
xbias ib1 ib2 vbcm vcmi vdd 0 bias
xmib1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Second integrator, opened at the OTA outputs and at cmc; x1 held at vcm
xnet vinp vinn vcm vcmi np nn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 int2_net
xota nn np outpo outno cmco ib2 vdd 0 ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd 0 cmfb

* Loop breaks for Tian's method
vinjp outp outpo dc 0 ac 0
vinjn outn outno dc 0 ac 0
iinjp 0 outpo dc 0 ac 0
iinjn 0 outno dc 0 ac 0
vinjc cmco cmc dc 0 ac 0
iinjc 0 cmc dc 0 ac 0

* Ties for nodes without a DC path
* Inductors hold the levels exactly at DC and open above a few hertz. A 1 TOhm resistor
* would move these nodes by 0.1 to 0.2 V through the kit's gate tunnelling current.
ltienp np vcmi 1T
ltienn nn vcmi 1T
vcmct cmctie vbcm {cmcshift}
ltiecmc cmc cmctie 1T

* Next stage: adder share of x2 (4 of 13 of 0.3 pF), sampled in p1
xaddp addp p1 outp 0 sg13_lv_nmos w=0.6u l=1u
xaddpp addp p1b outp vdd sg13_lv_pmos w=0.6u l=1u
xaddn addn p1 outn 0 sg13_lv_nmos w=0.6u l=1u
xaddnp addn p1b outn vdd sg13_lv_pmos w=0.6u l=1u
xcaddp addp vcm cap_cmim w=7.2u l=7.2u
xcaddn addn vcm cap_cmim w=7.2u l=7.2u

.control
set num_threads=1
set wr_singlescale
save v(cmc) v(outp) v(outn) v(vbcm)

* Settle the bias and CMFB with running clocks, starting from zero
* ngspice finds no DC operating point for this deck with the clocks at their first levels, so the run
* starts from all nodes at 0 V, as after a fast supply edge.
tran 10n 78.125u 0 20n uic
meas tran cmcp1 find v(cmc) at=76.0u
meas tran cmcp2 find v(cmc) at=77.9u
meas tran cmtran find v(outp) at=77.9u
meas tran vbcmdc find v(vbcm) at=77.9u
let shift1 = cmcp1 - vbcmdc
let shift2 = cmcp2 - vbcmdc
set shift1 = $&shift1
set shift2 = $&shift2
echo cmc level p1 $&cmcp1 p2 $&cmcp2
destroy all

* Each held phase: OTA gain, then Tian's runs at the outputs and at cmc
foreach net 1 2
  if $net = 1
    alterparam mode=1
    alterparam cmcshift=$shift1
  else
    alterparam mode=2
    alterparam cmcshift=$shift2
  end
  reset
  save v(outpo) v(outno) i(vinjp) i(vinjn) v(np) v(nn) v(cmc) i(vinjc)
  op
  print v(outpo) v(outno) v(cmc) v(np)
  foreach run 1 2 3 4
    alter vinjp acmag=0
    alter vinjn acmag=0
    alter iinjp acmag=0
    alter iinjn acmag=0
    alter vinjc acmag=0
    alter iinjc acmag=0
    if $run = 1
      alter vinjp acmag=1
      alter vinjn acmag=-1
    end
    if $run = 2
      alter iinjp acmag=1
      alter iinjn acmag=-1
    end
    if $run = 3
      alter vinjc acmag=1
    end
    if $run = 4
      alter iinjc acmag=1
    end
    ac dec 40 10 1g
    wrdata stability_p{$net}_{$run}.txt v(outpo) v(outno) i(vinjp) i(vinjn) v(nn) v(np) v(cmc) i(vinjc)
    destroy all
  end
end
.endc
.end
