# First cut of the drawn first integrator

The first integrator is drawn as one cell, integrator1, by `make layout` (layout/integrator1.py),
which writes build/gds/integrator1.gds. Each kit device is made from its PCell by its own KLayout
run (layout/pcell.py) and kept in build/pcells. The cell holds ota, cmfb and int1_net, with the
schematic circuits/integrator1.sp. Its picture, doc/integrator1_layout.png, is made from the GDS
by `$PYTHON_EXE layout/picture.py`, which needs KLayout's Python module.

## Floor plan

Every transistor, tap and the two kit inverters stand in one row, in groups that each have a tie
ring. Each terminal rises on Metal2 to a Metal3 track of its net in the channel above the row, so no
two wires of one layer cross. Above the channel, the 28 MIM units of Cs1, Cf1, Ccds and Ch (18.26 um
square) and 4 inner dummies form a core of 8 by 4, inside a ring of 28 dummy units tied to vss. The
p half holds columns 1 to 4 and the n half is its mirror image, so X (sump, sumn) and N (np, nn) are
mirror images in the array, in its trunks and in the channel. Within a half every capacitor has its
centroid at the centre of the half. The CMFB capacitors (Cc and Cs, 100 fF each) sit beside the
array. The input pair is common centroid (A B B A) with a dummy at each end, in its own well tied to
tail.

You can read the pins in the table below. The OTA outputs and cmc have pins of their own, so the
ota1 bench can break the loops there, and the level above straps them to the network's pins.

| Pin | Joined above to | Side |
|---|---|---|
| outp, outn | ota_outp, ota_outn | integrator network and CMFB sense |
| ota_outp, ota_outn | outp, outn | OTA output devices |
| cmc | cmfb_cmc | OTA common-mode gates |
| cmfb_cmc | cmc | CMFB output |

The estimated wire loads left the leaves. integrator2 and the benches that hold the leaves or the
schematic integrator1 (modulator, settle, ota1, ota2) carry them instead, with the inner nodes
named by their instance path. integrator1 now has its layout key in signoff/suwara.toml, so the
benches simulate its extracted netlist, and its estimated loads were taken out of
circuits/modulator.inc, benches/settle.sp and benches/ota1.sp to count its wiring once.

On the schematic at tt, after the move, ota1 and ota2 print their row figures unchanged to the
last digit, and startup and startup_dip are met as before. settle gives 0.873 us against 0.866 us
before. Its circuit is the same (ngspice's expanded listing puts every moved load on the node it
had), and the change follows the order in which the nodes are made.

## Guard rings and mirrors

Each ring is 0.3 um of Activ under Metal1 with a contact about every micron. It keeps 1.0 um from
the shapes inside it, because the ntap1 cells draw nBuLay and NBL.e applies. The NMOS groups and the
two inverters sit in p+ rings on vss, and the PMOS groups in n+ rings on vdd whose NWell fills the
ring and overhangs it by 0.3 um. The outer edges of neighbouring rings are 1.8 um apart (NW.b1).
Every ring of the row rises on Metal2 from a top corner to its net's track. The input pair keeps its
own well, tied to tail at its ends as before, inside a p+ ring on vss. A tail ring around the pair
was tried first, but it widens the well under the A gate bar (nn), which is longer than the B bar
(np), and that imbalance raised cds_residual_ratio at tt from 0.14 to 0.24. The capacitor array and
the CMFB capacitors stand in one p+ ring, which reaches the vss trunk of each half on Metal1 through
a Via1 and Via2 stack. The ties every 12 um stay inside the rings.

The folding sinks and the top sources are interdigitated across the halves. The fixed sinks xmsfp
and xmsfn are one eight-finger device in the p half with drains foldp, foldn, foldn, foldp, and the
common-mode sinks xmscp and xmscn are its mirror image in the n half. The top sources xmtopp and
xmtopn are two four-finger devices, one each side of the input pair, with drains topp, topn and
topn, topp. Both mirrors are then common centroid. The schematic is unchanged, because LVS merges
the 2 um fingers into the schematic's devices by total width (the sinks' fingers are 4 um in the
schematic). The fold and top nets now reach both halves and take a track each.

## Failures met

**Residual at X twenty times the schematic's.** The first extracted settle run at tt gave
cds_residual_ratio 2.37 against 0.11 on the schematic, while settling (0.89 us) was met. Runs of
copies of the extracted netlist with chosen coupling capacitors removed showed that the coupling
of N to its neighbours caused it: np had 2.6 fF to vcmi and nn 12.5 fF. A first fix that put
supply tracks beside N made it worse (ratio 2.76), with np at 48.7 fF to the supplies and nn at
37.4 fF, so even a quiet capacitance on N must be equal on both halves. The cause was the track
order of the channel. The A B B A gates made the spans of np and nn overlap, so they took two
tracks, and the packing gave the two halves different neighbours. The likely mechanism, not
measured, is that N floats in p2 and its common mode moves between the phases, which moves charge
through any capacitance of N differently on the two sides. The fix joins the B gates on the lower gate bar and the A gates on a higher bar
that passes over the B devices, so np rises left of the centre and nn right of it. The N track is
then one track for both halves, between the vdd and vss tracks, and every other p and n pair
shares a track too. After the fix np has 82.9 fF and nn 83.4 fF, and sump 81.0 fF and sumn
81.2 fF.

**DRC on the first draft.** The first draft had seven rule groups open, all fixed in the script:
Via1 enclosure at the inverter rails (the rail extensions were 0.2 um high), a Via1 off the 5 nm
grid, the TopMetal1 enclosure of the dummy units' TopVia1 (TV1.d), and the latch-up distances
LU.a and LU.b, which now get a tie every 12 um of devices.

## Results

All figures in the first two tables are from `signoff run signoff/integrator1.toml -j 2` of
2026-12-23 on the source that was committed as b57013a, which ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation of the kit's KLayout deck, antennas aside |
| lvs | match |
| pex | 1595 fF of wiring, cell 66903 um2 |
| fault integrator1_ch_on_n | caught by lvs |

The settle row runs benches/settle_integrator1.sp on the extracted netlist, with ib and vbcm from
bench currents and vcmi from a 0.292 V source through 150 kOhm with 3 pF (the bias block's tt
level and output).

| Corner | settling_us (at most 1.6) | hold_slope_error_pct | cds_residual_ratio |
|---|---|---|---|
| tt | 0.905 | 0.34 | 0.134 |
| slow_cold | 1.040 | 0.31 | 0.168 |
| slow_hot | 1.144 | 0.42 | 0.120 |
| fast_hot | 0.834 | 0.36 | 0.181 |

The same bench on the schematic at tt (`signoff sim signoff/integrator1.toml settle --corner tt
--schematic`) gives 0.804 us and a ratio of 0.111.

A copy of the project with integrator1 as a [[cell]] of signoff/suwara.toml and the estimated loads
of integrator1 removed ran ota1 and settle at tt on the extracted cell (`signoff sim
signoff/suwara.toml ota1 settle --corner tt -j 2`, on the source that was committed as b57013a):
ota1_gain 48.0 dB, ota1_pm 89.9 deg, ota1_cm_pm 90.4 deg, settling 0.945 us, hold slope error
0.34% and CDS residual ratio 0.135.

## Not done yet

The bench's ibias scales both bench currents. At 0.7 times the current the row is still met, but
over the budget of 1.3 us that the architecture sets for that case, so settling needs more OTA
current or a faster OTA before this is closed (`signoff sim signoff/integrator1.toml settle
--corner slow_cold,slow_hot --at ibias=0.7,1.3 -j 2`, on the source that was committed as b57013a).

| Corner | ibias | settling_us | cds_residual_ratio |
|---|---|---|---|
| slow_cold | 0.7 | 1.380 | 0.163 |
| slow_cold | 1.3 | 0.850 | 0.184 |
| slow_hot | 0.7 | 1.482 | 0.118 |
| slow_hot | 1.3 | 0.954 | 0.127 |

In the settle_integrator1 bench vcmi is one level at every corner, where the bias block's level is
PTAT.

## Guard rings and interdigitated mirrors: the first time, taken out again

A second cut (branch guard-rings, commit 9c1c05d) drew a p+ ring on vss around each NMOS group, the
input pair and the capacitor array, an n+ ring on vdd around each PMOS group, and the folding sinks and
top sources interdigitated as common-centroid 8-finger devices. It passed DRC, LVS (85 devices and 24
ports) and the settle row of signoff/integrator1.toml (1.150 us at slow_hot), with 1716 fF of wiring
against 1595 fF and a cell of 354.7 x 207.8 um. Its CI run (`bash .ci/run` on a clean clone of 9c1c05d,
2026-12-24) ended SIGNOFF FAIL for signoff/suwara.toml: with the new extracted netlist the tt dc run at
-0.25 FS stopped with 'timestep too small' at 435.6 us, so function_tt and power had no figure, 4 of the
8 dc runs and 4 of the 8 mismatch runs stopped, and the planted model fault no longer failed the sndr
row. The layout was taken out again until the stops of the long runs are solved, since every change of
the extracted netlist moves them.

## Guard rings and interdigitated mirrors drawn again

With the long runs' step grid, the store's gates and the CMFB's Cs = Cc (doc/notes, step control of the long
runs, gates of the decision store, common mode of the loop's start-up), the rings and the interdigitated
mirrors of 9c1c05d are drawn again, on the layout with the CMFB's Cs of 100 fF. `signoff run
signoff/integrator1.toml` on that layout, 2026-12-25, before the settle deck's start from zero, ended SIGNOFF
PASS: DRC with no violation, LVS with 85 devices and 24 ports matched, 1720 fF of wiring (1595 fF without the
rings), a cell of 357.1 x 207.8 um (74,205 um2), the settle row at 0.835 to 1.149 us (slow_hot the longest),
and the layout fault caught by LVS.

The CI run of that source (`bash .ci/run` on a clean clone of commit b78e467, branch layout-matching,
2026-12-25, nproc 8, "AMD EPYC", 14,140 s of CPU in 34.9 minutes) ended SIGNOFF PASS for
signoff/integrator1.toml (settle 0.839 to 1.150 us, slow_hot the longest, with the settle deck now started
from zero; 1720 fF of wiring) and SIGNOFF FAIL for signoff/suwara.toml: 17 of the 18 long runs went through
288 cycles with no wrong decision (dc 0.00041 FS at worst, tt +0.25 FS; agreement 0.26 to 9.48 %, fast_hot
-0.25 FS the highest; power 17.76 uW; dc_start 0.00040 FS), but the mismatch sample 2 at +0.25 FS stopped with
'timestep too small' at 1060.56 us, in cycle 271, 18.5 ns after clk's fall as pc fell and p2 rose, so
dc_mismatch and decisions_mismatch had no figure there. The same deck under nanwatch stopped at the same
time; its fatal iterate put the StrongARM's outputs and their kit-cell inverters at 4,914 and 7,703 V, the SR
latch at up to 7,505 V and the reference selects' p2b input at 462 V. It is the edge where the two other stops
of this session came (doc/notes, reset of the StrongARM): one Newton iterate that diverges as pc falls and p2
rises. The planted model fault's SNDR on this layout is 80.23 dB at tt, 77.87 dB at slow_cold, 79.87 dB at
slow_hot and 79.27 dB at fast_hot (the unfaulted model 79.27, 79.74, 78.59 and 78.27 dB), so it stays a
listed miss: the fault moves the model's offset, which the SNDR leaves out (doc/notes, the model's offset and
SNDR), and no figure of the SNDR. The layout stays on branch layout-matching until that edge is made robust.

## Result

The StrongARM's output inverters were then made gates of 0.5 um channels (doc/notes, reset of the StrongARM),
at minimum widths after the wider ones decided late in a start cycle. The CI run of the layout with them
(`bash .ci/run` on a clean clone of commit 76365fb, 2026-12-25, nproc 8, "AMD EPYC", 12,570 s of CPU in 30.8
minutes) ended SIGNOFF OPEN for signoff/suwara.toml, with every row met and only the listed model-fault miss,
and SIGNOFF PASS for signoff/integrator1.toml: DRC with no violation, LVS with 85 devices and 24 ports
matched, 1720 fF of wiring, the settle row at 0.839 to 1.150 us alone and 0.707 to 1.364 us with the bias
block. All 18 long runs went through 288 cycles with no wrong decision (dc 0.00041 FS at worst, agreement
1.85 to 8.94 %, fast_hot +0.25 FS the highest). The planted model fault's SNDR is 80.23 dB at tt, 77.87 dB at
slow_cold, 79.87 dB at slow_hot and 79.27 dB at fast_hot, a listed miss as before, and the fault int2_cs2_doubled
(Cs2 of two units) fails the sndr row at 54.6 to 56.3 dB. The layout landed with that run.
