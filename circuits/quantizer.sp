* Passive adder and comparator

.subckt quantizer vinp vinn x1p x1n x2p x2n vcm pc p1 p1b p2 dout dp dn vdd vss

* reset phase complement
Xp2b p2b p2 vdd vss sg13g2_inv_1

* adder units, 19.4 fF each, weights u : x1 : x2 = 1 : 8 : 4, 252 fF a side
* Top plates face the floating sums, so the bottom-plate parasitics load the driven side.
Xcpu1 sump bup cap_cmim w=3.6u l=3.6u
Xcpx11 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx12 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx13 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx14 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx15 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx16 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx17 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx18 sump bx1p cap_cmim w=3.6u l=3.6u
Xcpx21 sump bx2p cap_cmim w=3.6u l=3.6u
Xcpx22 sump bx2p cap_cmim w=3.6u l=3.6u
Xcpx23 sump bx2p cap_cmim w=3.6u l=3.6u
Xcpx24 sump bx2p cap_cmim w=3.6u l=3.6u
Xcnu1 sumn bun cap_cmim w=3.6u l=3.6u
Xcnx11 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx12 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx13 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx14 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx15 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx16 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx17 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx18 sumn bx1n cap_cmim w=3.6u l=3.6u
Xcnx21 sumn bx2n cap_cmim w=3.6u l=3.6u
Xcnx22 sumn bx2n cap_cmim w=3.6u l=3.6u
Xcnx23 sumn bx2n cap_cmim w=3.6u l=3.6u
Xcnx24 sumn bx2n cap_cmim w=3.6u l=3.6u

* input switches, closed in p1
* p1b turns the PMOS off one inverter before p1 turns the NMOS off, so the NMOS channel charge, which
* grows with the supply, stays on the floating bottom plates and pulls both sums down. L = 0.5 um and
* half the width per unit (0.075 um) keep that charge at a quarter: in the dc runs the latch input's
* common mode sits at 0.55 to 0.57 V, and at ss, 1.32 V and -20 C the input pair is still on.
* u's switch stays at the least width, 0.15 um for its one unit, so it carries twice the share of the
* others and u's weight moves against x1's and x2's; the model takes the weights from the quantizer's
* cases. NMOS and PMOS are equal so that their clock feedthrough cancels.
XMsupn vinp p1 bup vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMsupp vinp p1b bup vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMsunn vinn p1 bun vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMsunp vinn p1b bun vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMsx1pn x1p p1 bx1p vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMsx1pp x1p p1b bx1p vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMsx1nn x1n p1 bx1n vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMsx1np x1n p1b bx1n vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMsx2pn x2p p1 bx2p vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMsx2pp x2p p1b bx2p vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMsx2nn x2n p1 bx2n vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMsx2np x2n p1b bx2n vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

* reset switches to vcm, closed in p2
* The bottom plates' resets keep 0.15 um a unit at L = 1 um: they open as p2 ends, and in p1 the input
* switches drive those plates to the inputs, so their turn-off charge does not reach the sums. The top
* plates' resets open as p2 ends too; their charge stays on the floating sums and is part of the common
* mode that the dc runs read (0.55 to 0.57 V).
XMrupn vcm p2 bup vss sg13_lv_nmos w=0.15u l=1u ng=1
XMrupp vcm p2b bup vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMrx1pn vcm p2 bx1p vss sg13_lv_nmos w=1.2u l=1u ng=1
XMrx1pp vcm p2b bx1p vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMrx2pn vcm p2 bx2p vss sg13_lv_nmos w=0.6u l=1u ng=1
XMrx2pp vcm p2b bx2p vdd sg13_lv_pmos w=0.6u l=1u ng=1
XMrpn vcm p2 sump vss sg13_lv_nmos w=0.5u l=1u ng=1
XMrpp vcm p2b sump vdd sg13_lv_pmos w=0.5u l=1u ng=1
XMrunn vcm p2 bun vss sg13_lv_nmos w=0.15u l=1u ng=1
XMrunp vcm p2b bun vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMrx1nn vcm p2 bx1n vss sg13_lv_nmos w=1.2u l=1u ng=1
XMrx1np vcm p2b bx1n vdd sg13_lv_pmos w=1.2u l=1u ng=1
XMrx2nn vcm p2 bx2n vss sg13_lv_nmos w=0.6u l=1u ng=1
XMrx2np vcm p2b bx2n vdd sg13_lv_pmos w=0.6u l=1u ng=1
XMrnn vcm p2 sumn vss sg13_lv_nmos w=0.5u l=1u ng=1
XMrnp vcm p2b sumn vdd sg13_lv_pmos w=0.5u l=1u ng=1

* StrongARM latch, reset while pc is low
* L = 0.5 um on the input pair puts it in moderate inversion at 0.6 V and slow_cold (gm/ID about 8).
* W = 4 um gives it the gm to decide 1 mV within pc's 8.8 ns at ss, 1.32 V and -20 C, and with the
* cross-coupled devices at 1 x 0.26 um it keeps the offset spread within the quantizer rows' bound.
* The tail is long and the tail node carries a MIM unit. With a short tail the node fell by
* several volts in the first Newton iterate of a pc edge, the cross-coupled pair carried the
* overshoot out to hundreds of volts, and the run ended in NaN (see doc/notes).
XMtail tail pc vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xctail tail vss cap_cmim w=3.6u l=3.6u
XMinp xp sump tail vss sg13_lv_nmos w=4u l=0.5u ng=1
XMinn xn sumn tail vss sg13_lv_nmos w=4u l=0.5u ng=1
XMnp outp outn xp vss sg13_lv_nmos w=1u l=0.26u ng=1
XMnn outn outp xn vss sg13_lv_nmos w=1u l=0.26u ng=1
XMpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1
XMpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1
XMrop outp pc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMron outn pc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* xp and xn reset three times faster than the outputs. When pc fell, the loser's output rose and
* turned on the winner's NMOS while the winner's xn was still low, the winner's output dipped
* through the output inverter's threshold and the SR latch lost the decision at fast_hot.
XMrxp xp pc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrxn xn pc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch output inverters
* Inverters give both latch outputs the same load in either state of v. Loaded straight by the
* SR gates, whose input capacitance follows the stored v, the latch favoured one decision by
* several mV. They are gates of 0.5 um channels, as the store's: as kit cells they switched in tens of
* picoseconds as pc fell and p2 rose, and there one Newton iterate threw them and the latch to kilovolts
* and long runs stopped. At the widths of dout's driver their gates slowed the latch's decision by up
* to 1.7 ns, and at start-up, with the latch input's common mode near 0.24 V, one decision came as pc
* fell and the store did not take it (doc/notes, reset of the StrongARM).
Xbp set outp vdd vss light_inverter
Xbn reset outn vdd vss light_inverter

* decision store
* outp falls when sump is above sumn, which sets v.
* The store, dout's driver and the reference selects are gates of 0.5 um channels: they have
* nanoseconds between the decision and p2's rise, and kit cells there switched in tens of
* picoseconds at nodes of a few fF, which the long runs' steps of 0.1 to 0.4 ns could not follow
* (one Newton iterate threw the SR latch to megavolts and a run stopped; see doc/notes).
Xsrp vb set v vdd vss long_nor2
Xsrn v reset vb vdd vss long_nor2
Xdout dout vb vdd vss long_inverter

* reference selects, low outside p2
Xdp dp p2b vb vdd vss long_nor2
Xdn dn p2b v vdd vss long_nor2

* estimated wire loads
Cw1 sump vss 5f
Cw2 sumn vss 5f
Cw3 outp vss 1f
Cw4 outn vss 1f
Cw5 xp vss 1f
Cw6 xn vss 1f
Cw7 v vss 1f
Cw8 vb vss 1f
Cw9 p2b vss 5f
Cw10 dout vss 5f
Cw11 dp vss 5f
Cw12 dn vss 5f
Cw13 set vss 1f
Cw14 reset vss 1f
.ends quantizer

* logic gate of the store, estimated at about 0.3 ns into its 15 fF at tt (not simulated alone)
* L = 0.5 um, as the clock generator's taper stage: edges a few times slower than a kit cell's.
* The series PMOS are six times the NMOS width, so the two edges are about alike.
.subckt long_nor2 y a b vdd vss
XMna y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMnb y b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMpa mid a vdd vdd sg13_lv_pmos w=1.8u l=0.5u ng=1
XMpb y b mid vdd sg13_lv_pmos w=1.8u l=0.5u ng=1
.ends long_nor2

* latch output inverter, minimum widths: 0.3 um^2 of gate against 0.24 um^2 for the kit's inv_1
.subckt light_inverter y a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1
.ends light_inverter

* dout's driver, the same channels: the sizes of the clock generator's mid_inverter, defined again here
* so that the quantizer's file stands alone as one block
.subckt long_inverter y a vdd vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1
.ends long_inverter
