# The whole-loop run stops with 'timestep too small'

## What was seen

Most runs of the dc bench stop before their 288 cycles with 'Timestep too small', on the
schematic at tt. Every stop seen (more than thirty, over the settings below) fell within 40 ns
after a clock edge, in the non-overlap gap, mostly the gap from p1 to p2. A given netlist with
given options stops at the same time on every run; any change to either moves the stop. The
node that the message names (vrefp, vrefn, vcm, clk, ib1) is only the first node that the
convergence test looks at: with `set ngdebug`, ngspice reported 'non-convergence, node vrefp is
nan', so the Newton update had become NaN as a whole. A `show all` of every device at the last
accepted point before one stop found no NaN and no value out of range, so the NaN arises inside
the Newton iterations of the failing point.

With the deck as it stands (trapezoidal steps, reltol 1e-3, KLU, rshunt 1e12, 40 ns maximum
step), the run for +0.25 FS at tt runs through, and the run for -0.25 FS stops at 896.5 us, in
cycle 230 of 288.

## Tried, each on copies of the signoff run folder, run by hand

- Options: gmin 1e-10; rshunt 1e12, 1e10 and 1e9; abstol 1e-10; vntol 5e-5 with abstol 1e-11
  and rshunt 1e11; xmu 0.3, 0.4 and 0.45; trtol 1 and 3; itl4 100; reltol 3e-4 and 5e-4;
  cshunt 1e-16; gear with maxord 2 at reltol 1e-3 and 2e-3; KLU and Sparse 1.3. Each moved the
  stop or removed it in one run; none removed it in both tt runs.
- Bench: 1 pF of pad capacitance on every source node. The stops moved.
- The clock generator's RC delays first used rppd resistors and receivers with L = 2 um. In dumps
  of all nodes at the last accepted point, a delay receiver was mid-transition at most stops.
  Ideal resistors in place of rppd, and then receivers with L = 0.5 um, each removed the stop of
  the deck they were tried on (three decks for the resistors, one for the receivers), and the
  delays now use long-channel transmission gates and L = 0.5 um receivers. Stops remained at
  other times, so neither was the whole cause.
- Ideal resistors in place of the bias block's rppd: the runs still stopped.
- The same clock generator alone, with the dc deck's options, ran 100 cycles without a stop.

- Two stops were looked at point by point, on copies of CI's run folders (fast_hot, -0.25 FS, at
  1.96 us; the same with a Schmitt-trigger receiver, at 1.99 us). At the last accepted point one
  of the delay receivers was in mid-transition, and in the second case the StrongARM latch was
  also still regenerating from equal inputs in the first cycle. A slow pass through a stage of
  high gain is common to every stop looked at. The kit's PSP 103 Verilog-A source calls no
  $limit (searched with grep), so ngspice limits none of its Newton steps, which may let one
  step from such a state reach voltages at which the model gives NaN. This is a reading of what
  was seen, not a proof. A Schmitt-trigger receiver made the stops come earlier and was not kept.

## State

The cause is not found. The rows that the dc and dc_start benches judge stay open in
signoff/pending with what each run gave; a stopped run gives no figure.

## Also found

- Without `quit` at the end of the control section, ngspice in batch mode ran the whole transient
  a second time after the control section, which doubled every dc run. benches/dc.sp ends its
  control section with `quit`.
- Trapezoidal steps at reltol 1e-3 took about a quarter of the CPU time of gear at reltol 1e-4
  for the same cycles (10 cycles at a 40 ns maximum step: 34 s against 138 s, five runs sharing
  the machine).
