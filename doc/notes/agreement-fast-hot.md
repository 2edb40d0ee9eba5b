# Wrong decisions at fast_hot in the long runs

## What failed

The agreement bench of the CI run of commit 585844a met its limit at tt (5.7% and 4.2%) and at slow_hot
+0.25 FS (6.9%), but read 52% (-0.25 FS) and 56% (+0.25 FS) at fast_hot, although the dc row held there.
In the fast_hot +0.25 FS run, x1 and x2 swung to 250 mV and 540 mV, against about 160 mV and 170 mV
for the model started from the same state. In cycle 44 the adder's sum was +156 mV when pc rose, the
StrongARM latch decided for v = +1 and the decision store took it, but the store fell back to v = -1 when
pc fell, so the first integrator took the step of v = -1.

## Cause

A rerun of the first 50 cycles of that run with every quantizer node saved showed the store flipping
at the fall of pc in 6 cycles, each time inside one time step of 0.49 to 0.65 ns that carried the whole
latch reset. The same 50 cycles with a maximum step of 5 ns in place of 40 ns made no wrong decision, and
there the latch node that stays high never fell below 1.30 V, so the circuit itself holds its decision.
The large step is accepted because the step control judges every device's charges, the PSP devices'
included, against reltol times the larger of the charge and chgtol, and the latch's nodes (1 fF of wiring
and the gates on them) swing a charge under the default chgtol of 1e-14 C, so nothing in the step control
sees the reset. (An earlier form of this note said that the PSP devices give ngspice no truncation error.
They do: ngspice runs the same charge check on every node of an OSDI device.) The Newton solve of that step then lands the bistable store in its
other state.

Runs on copies of that folder, 50 cycles at fast_hot, +0.25 FS:

| Variant | Flips at the fall of pc | Analysis time |
|---|---|---|
| as in CI | 6 | 59.8 s |
| maximum step 5 ns | 0 | 207.9 s |
| trtol 2 | 0 | 100.8 s |
| chgtol 1e-16 | 0 | 109.1 s |
| breakpoints every 4 ns after each clock edge | 4 | 54.4 s |
| decision store on kit NOR2 cells of twice the drive | 4 | 53.9 s |
| 50 fF MIM hold capacitor on each node of the store | 0 | 55.3 s |

## Attempt and result

A 50 fF MIM hold capacitor on each node of the decision store removed the flips in those 50 cycles at no
cost in time (table above): its charge swing is above the tolerance, so a step that flips the store is
rejected. In the whole dc bench (`signoff sim signoff/suwara.toml dc`, eight corner runs and eight mismatch
runs) it made the stops far worse: of the 11 runs that ended before the rest were stopped, 10 stopped
with 'timestep too small' (both inputs at fast_hot, slow_cold and slow_hot, tt at +0.25 FS and three
mismatch samples), against 4 of 16 without it. The capacitors were taken out again.

The wrong decisions are therefore left in the long runs at fast_hot, and the agreement row stays in
signoff/pending with its figures. Every option that removed them (a maximum step of 5 ns, trtol 2,
chgtol 1e-16) costs 1.7 to 3.5 times the run's time, which the CI budget of 12,000 s of CPU can't take
for 26 whole-loop runs. The same time-step control lies under the stops of the dc row, so the two are one
problem of the long runs.
