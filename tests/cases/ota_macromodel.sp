* Linear OTA macromodel in the ota1 loop breaks
* The OTA's own gain is 100 (40 dB) and the capacitive feedback gives beta = 0.3, so the loop
* gain at 10 Hz is 29.5 dB. The measurement must read the OTA's 40 dB, not the loop's.

* input pole stage, 10 MHz
g1 0 mid nn np 1m
r1 mid 0 1k
c1 mid 0 15.915p

* output stage: 10 uS a side into 5 MOhm, so (outp - outn) / (inp - inn) = 100
gop 0 outpo mid 0 10u
gon outno 0 mid 0 10u
rop outpo 0 5meg
ron outno 0 5meg

* common-mode sinks driven by cmc
gcp outpo 0 cmco 0 10u
gcn outno 0 cmco 0 10u

* loop breaks, as in the ota1 bench
vinjp outp outpo dc 0 ac 0
vinjn outn outno dc 0 ac 0
iinjp 0 outpo dc 0 ac 0
iinjn 0 outno dc 0 ac 0
vinjc cmco cmc dc 0 ac 0
iinjc 0 cmc dc 0 ac 0

* feedback network, beta = 0.3 / (0.3 + 0.7)
cfp outp np 0.3p
cfn outn nn 0.3p
cinp np 0 0.7p
cinn nn 0 0.7p
clp outp 0 1p
cln outn 0 1p

* common-mode sense
ccp outp cmc 0.1p
ccn outn cmc 0.1p
ccmc cmc 0 20f

* ties for nodes with no DC path
lnp np 0 1T
lnn nn 0 1T
lcmc cmc 0 1T

.control
set num_threads=1
set wr_singlescale
op
foreach net 1 2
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
