# The whole-loop run stopped with 'timestep too small'

## What was seen

The dc bench stopped at a clock edge with 'Timestep too small', at tt on the schematic, at times
that moved with every change of options: 43 us and 90 us with gear at reltol 1e-4, 50.8 us and
103.6 us with trapezoidal steps at reltol 1e-3, and anywhere from 0.8 us to 701 us in the other
settings tried. The node named in the message was nearly always vrefp, sometimes vrefn, vcm or
clk. A given deck stopped at the same time on every run, and raising itl4 to 100 did not move it.

Settings tried, each on copies of the signoff run folder, run by hand (14 cycles or all 288):
gmin 1e-10; rshunt 1e12; abstol 1e-10; vntol 5e-5 with abstol 1e-11 and rshunt 1e11; xmu 0.3,
0.4 and 0.45; gear with maxord 2 at reltol 1e-3 and 2e-3, and with trtol 20; KLU and Sparse
1.3; 1 pF of pad capacitance on every bench source node; itl4 100. Each moved the stop or
removed it in one run, and none removed it in every run.

## Cause

A dump of all nodes at the last accepted point showed every node in its range and the clock
generator's early delay in mid-transition: its rppd resistor charging the delay capacitor.
With the rppd resistors of the three RC delays replaced by ideal resistors of the same value, the
three decks that had stopped (at 9.8 us, 23.4 us and 50.8 us) all ran through. The kit's rppd
model (r3_cmc, with its end and thermal nodes) is the part that Newton's method could not
solve at those points; the node that the message names is only where the update was largest.

## Fix

The delay resistors in circuits/clockgen.sp are always-on transmission gates of long-channel
devices (0.15 um NMOS, 0.3 um PMOS, L = 2.5, 7.5 and 1.4 um), sized by the clockgen bench at tt
to the old delays: gap 29.6 to 33.7 ns for L = 7 to 8 um, early lead about 7 ns, pc 4 ns after p1.
The bias block keeps its rppd resistors, which carry DC only.

## Also found

- Without `quit` at the end of the control section, ngspice in batch mode ran the whole transient
  a second time after the control section, which doubled every dc run. benches/dc.sp ends its
  control section with `quit`.
- Trapezoidal steps at reltol 1e-3 took about a quarter of the CPU time of gear at reltol 1e-4
  for the same cycles (10 cycles at a 40 ns maximum step: 34 s against 138 s, five runs sharing
  the machine).
