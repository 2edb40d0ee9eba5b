* Folded-cascode OTA with PMOS input pair
* Sizes from doc/gmid_tables.csv (tt, |VDS| = 0.6 V), currents for ib = 1.0 uA.
* The output branches carry 2 uA and the tail 4 uA, so the output slews at 2 uA either way: at 1 uA
* the first integrator slewed for most of its settling time at slow_cold (see doc/notes).
* Devices with ng > 1 are one instance, so their fingers share one mismatch draw.
.subckt ota inp inn outp outn cmc ib vdd vss

* Reference diode
xmref ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1         $ 1.0 uA at 0.25 uA/um, L = 2 um, gm/ID 19

* PMOS bias from the reference
xmbn1 bp ib vss vss sg13_lv_nmos w=2u l=2u ng=1         $ 0.5 uA into the PMOS diode
xmbp1 bp bp vdd vdd sg13_lv_pmos w=2u l=2u ng=1         $ 0.25 uA/um, gm/ID 14, unit of the PMOS mirrors

* PMOS cascode bias
xmbn2 bpc ib vss vss sg13_lv_nmos w=1u l=2u ng=1        $ 0.25 uA
xmbp2 bpc bpc vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1    $ gm/ID near 6 at L = 10 um, VSG about 0.15 V above the cascodes

* NMOS cascode bias
xmbp3 bnc bp vdd vdd sg13_lv_pmos w=1u l=2u ng=1        $ 0.25 uA
xmbn3 bnc bnc bns vss sg13_lv_nmos w=0.5u l=1u ng=1     $ same density as the NMOS cascodes
xmbn4 bns bns vss vss sg13_lv_nmos w=1u l=2u ng=1       $ sets the folding nodes near one VGS at 0.25 uA/um

* Tail and input pair
xmtail tail bp vdd vdd sg13_lv_pmos w=16u l=2u ng=4     $ 4.0 uA, eight units
xminp foldn inp tail tail sg13_lv_pmos w=10u l=1u ng=2  $ 2.0 uA, gm/ID near 20 at L = 1 um, own well
xminn foldp inn tail tail sg13_lv_pmos w=10u l=1u ng=2  $ 2.0 uA, gm/ID near 20 at L = 1 um, own well

* Folding sinks, fixed half and common-mode half
xmsfp foldp ib vss vss sg13_lv_nmos w=8u l=2u ng=2      $ 2.0 uA mirrored from the reference
xmsfn foldn ib vss vss sg13_lv_nmos w=8u l=2u ng=2      $ 2.0 uA mirrored from the reference
xmscp foldp cmc vss vss sg13_lv_nmos w=8u l=2u ng=2     $ 2.0 uA at 0.25 uA/um, same density as vbcm
xmscn foldn cmc vss vss sg13_lv_nmos w=8u l=2u ng=2     $ 2.0 uA at 0.25 uA/um, same density as vbcm

* NMOS cascodes
xmncp outp bnc foldp vss sg13_lv_nmos w=4u l=1u ng=1    $ 2.0 uA, gm/ID near 20 at L = 1 um
xmncn outn bnc foldn vss sg13_lv_nmos w=4u l=1u ng=1    $ 2.0 uA, gm/ID near 20 at L = 1 um

* PMOS cascodes
xmpcp outp bpc topp vdd sg13_lv_pmos w=10u l=1u ng=2    $ 2.0 uA, gm/ID near 20 at L = 1 um
xmpcn outn bpc topn vdd sg13_lv_pmos w=10u l=1u ng=2    $ 2.0 uA, gm/ID near 20 at L = 1 um

* Top sources
xmtopp topp bp vdd vdd sg13_lv_pmos w=8u l=2u ng=4      $ 2.0 uA, four units
xmtopn topn bp vdd vdd sg13_lv_pmos w=8u l=2u ng=4      $ 2.0 uA, four units

.ends ota
