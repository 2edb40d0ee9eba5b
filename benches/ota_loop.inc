* Shared part of the ota1 and ota2 benches: phases, supplies, loop breaks and the runs
* The bench that includes this file instantiates the bias block, its integrator network as xnet,
* the OTA as xota with outputs outpo, outno and cmco, the CMFB on outp, outn and cmc, and the next
* stage's load on outp and outn.
* mode 0 runs the clocks for the CMFB level, mode 1 holds p1 and mode 2 holds p2.
.param mode=0 cmcshift=0 noise=0
.csparam noise_run={noise}
.param on1={mode==2 ? 0 : vdd} off1={mode==1 ? vdd : 0}
.param on2={mode==1 ? 0 : vdd} off2={mode==2 ? vdd : 0}
.param hidn={mode==0 ? vdd : 0}
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 gminsteps=50 srcsteps=50
* rshunt: 1 TOhm from every node to ground. At slow_cold Newton's method found no operating point of
* the held phases without it, even from the guesses below. It is 60 times under the admittance of
* 1 pF at 10 Hz, and far under every other one above that.
* itl1, gminsteps, srcsteps: more Newton iterations and finer gmin and source steps for the operating
* point of the held phases, which leave every tolerance as it is. With ngspice's defaults the held p2
* found no operating point at ss, 1.32 V, -20 C with worst-case passives (ota1 bench).

* Operating-point guesses for the held phases, taken from the end of the clocked run
* From all nodes at 0 V, Newton's method finds no operating point for the held phases: the beta
* multiplier and the folded cascode start from their zero-current states. The first run (mode 0)
* uses none, since it starts from 0 V (uic).
.param ns_b_pg=0 ns_b_ng=0 ns_b_gc=0 ns_b_gca=0 ns_b_s1=0 ns_b_s2=0 ns_b_d2=0 ns_b_k=0 ns_vcmi=0 ns_ib1=0 ns_ib2=0 ns_vbcm=0 ns_o_bp=0 ns_o_bpc=0 ns_o_bnc=0 ns_o_bns=0 ns_o_tail=0 ns_o_foldp=0 ns_o_foldn=0 ns_o_topp=0 ns_o_topn=0 ns_outpo=0 ns_outno=0
.nodeset v(xbias.pg)={ns_b_pg}
.nodeset v(xbias.ng)={ns_b_ng}
.nodeset v(xbias.gc)={ns_b_gc}
.nodeset v(xbias.gca)={ns_b_gca}
.nodeset v(xbias.s1)={ns_b_s1}
.nodeset v(xbias.s2)={ns_b_s2}
.nodeset v(xbias.d2)={ns_b_d2}
.nodeset v(xbias.k)={ns_b_k}
.nodeset v(vcmi)={ns_vcmi}
.nodeset v(ib1)={ns_ib1}
.nodeset v(ib2)={ns_ib2}
.nodeset v(vbcm)={ns_vbcm}
.nodeset v(xota.bp)={ns_o_bp}
.nodeset v(xota.bpc)={ns_o_bpc}
.nodeset v(xota.bnc)={ns_o_bnc}
.nodeset v(xota.bns)={ns_o_bns}
.nodeset v(xota.tail)={ns_o_tail}
.nodeset v(xota.foldp)={ns_o_foldp}
.nodeset v(xota.foldn)={ns_o_foldn}
.nodeset v(xota.topp)={ns_o_topp}
.nodeset v(xota.topn)={ns_o_topn}
.nodeset v(outpo)={ns_outpo}
.nodeset v(outno)={ns_outno}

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

.control
set num_threads=1
set wr_singlescale
save v(cmc) v(outp) v(outn) v(vbcm) v(xbias.pg) v(xbias.ng) v(xbias.gc) v(xbias.gca) v(xbias.s1) v(xbias.s2) v(xbias.d2) v(xbias.k) v(vcmi) v(ib1) v(ib2) v(xota.bp) v(xota.bpc) v(xota.bnc) v(xota.bns) v(xota.tail) v(xota.foldp) v(xota.foldn) v(xota.topp) v(xota.topn) v(outpo) v(outno)

* Settle the bias and CMFB with running clocks, starting from zero
* ngspice finds no DC operating point for this deck with the clocks at their first levels, so the run
* starts from all nodes at 0 V, as after a fast supply edge.
tran 10n 78.125u 0 20n uic
meas tran cmcp1 find v(cmc) at=76.0u
meas tran cmcp2 find v(cmc) at=77.9u
meas tran cmtran find v(outp) at=77.9u
meas tran vbcmdc find v(vbcm) at=77.9u
meas tran fin_b_pg find v(xbias.pg) at=77.9u
meas tran fin_b_ng find v(xbias.ng) at=77.9u
meas tran fin_b_gc find v(xbias.gc) at=77.9u
meas tran fin_b_gca find v(xbias.gca) at=77.9u
meas tran fin_b_s1 find v(xbias.s1) at=77.9u
meas tran fin_b_s2 find v(xbias.s2) at=77.9u
meas tran fin_b_d2 find v(xbias.d2) at=77.9u
meas tran fin_b_k find v(xbias.k) at=77.9u
meas tran fin_vcmi find v(vcmi) at=77.9u
meas tran fin_ib1 find v(ib1) at=77.9u
meas tran fin_ib2 find v(ib2) at=77.9u
meas tran fin_vbcm find v(vbcm) at=77.9u
meas tran fin_o_bp find v(xota.bp) at=77.9u
meas tran fin_o_bpc find v(xota.bpc) at=77.9u
meas tran fin_o_bnc find v(xota.bnc) at=77.9u
meas tran fin_o_bns find v(xota.bns) at=77.9u
meas tran fin_o_tail find v(xota.tail) at=77.9u
meas tran fin_o_foldp find v(xota.foldp) at=77.9u
meas tran fin_o_foldn find v(xota.foldn) at=77.9u
meas tran fin_o_topp find v(xota.topp) at=77.9u
meas tran fin_o_topn find v(xota.topn) at=77.9u
meas tran fin_outpo find v(outpo) at=77.9u
meas tran fin_outno find v(outno) at=77.9u
let shift1 = cmcp1 - vbcmdc
let shift2 = cmcp2 - vbcmdc
set shift1 = $&shift1
set shift2 = $&shift2
echo cmc level p1 $&cmcp1 p2 $&cmcp2
alterparam ns_b_pg=$&fin_b_pg
alterparam ns_b_ng=$&fin_b_ng
alterparam ns_b_gc=$&fin_b_gc
alterparam ns_b_gca=$&fin_b_gca
alterparam ns_b_s1=$&fin_b_s1
alterparam ns_b_s2=$&fin_b_s2
alterparam ns_b_d2=$&fin_b_d2
alterparam ns_b_k=$&fin_b_k
alterparam ns_vcmi=$&fin_vcmi
alterparam ns_ib1=$&fin_ib1
alterparam ns_ib2=$&fin_ib2
alterparam ns_vbcm=$&fin_vbcm
alterparam ns_o_bp=$&fin_o_bp
alterparam ns_o_bpc=$&fin_o_bpc
alterparam ns_o_bnc=$&fin_o_bnc
alterparam ns_o_bns=$&fin_o_bns
alterparam ns_o_tail=$&fin_o_tail
alterparam ns_o_foldp=$&fin_o_foldp
alterparam ns_o_foldn=$&fin_o_foldn
alterparam ns_o_topp=$&fin_o_topp
alterparam ns_o_topn=$&fin_o_topn
alterparam ns_outpo=$&fin_outpo
alterparam ns_outno=$&fin_outno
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

  * Noise of each held phase for the model (noise = 1): Cs1 and Ccds in p1, and in p2 Cs1 alone and
  * with Ccds
  * The runs start at the clock rate: below it the holding CDS removes the OTA's flicker noise, and
  * the ties of the nodes without a DC path add noise that the clocked circuit does not have.
  if noise_run = 1
    delete all
    save all
    noise v(cs1diff) vinjp dec 20 256k 100g
    setplot noise1
    wrdata noise_p{$net}_cs1.txt onoise_spectrum
    destroy all
    if $net = 1
      noise v(ccdsdiff,cs1diff) vinjp dec 20 256k 100g
      setplot noise1
      wrdata noise_p1_ccds.txt onoise_spectrum
    else
      noise v(ccdsdiff) vinjp dec 20 256k 100g
      setplot noise1
      wrdata noise_p2_x.txt onoise_spectrum
    end
    destroy all
    continue
  end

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
