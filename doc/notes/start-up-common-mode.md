# Common mode of the loop's start-up

## Failure
In the CI run of 8ae8a04, and again in the CI runs of 23731bb and fbb7e3e, one cycle of the 18 long runs
was a wrong decision: tt +0.25 FS, mismatch sample 3, start cycle 2. The adder's sum there was -278 mV,
far outside the near-tie threshold, but the latch input's common mode was 0.20 V, the StrongARM's reset
output rose only 6 ns after pc and reached 1.0 V as pc fell, and the store, pulled halfway, fell back to
its old state (doc/notes, gates of the decision store). The row decisions_mismatch failed on it.

## Cause
Every long run starts from all nodes at 0 V (uic) with the supplies ramped in 1 us, as a power-up does.
The integrators' switched-capacitor CMFB (circuits/cmfb.sp) then brings their output common mode up from
where the OTAs leave it: in each p1 it places Cs, charged to vcm - vbcm in p2, across Cc, and so moves
Cs/(Cs + Cc) of the common-mode error onto Cc. With Cs = 50 fF and Cc = 100 fF that is a third a cycle,
so the first integrator's output common mode was 0.30, 0.23 and 0.15 V below its final 0.61 V at pc's
rise in cycles 0 to 2, and the second's further below. The adder's top plates are reset to vcm and its
bottom plates move from vcm to the inputs, so the latch input's common mode follows the integrators'
outputs down; the StrongARM's NMOS input pair is barely on at 0.1 to 0.2 V.

## Fix
Cs = Cc = 100 fF a side (the MIM unit of Cc, 8.16 um square, in circuits/cmfb.sp and in the drawn first
integrator), which moves half of the error a cycle. The CMFB then holds 200 fF a side, under the 0.4 pF
that the architecture allows it. Cs is across the outputs in p1 only, where the OTAs hold their outputs, so
the p2 settling that the settle row and the bias budget judge does not see it.

Short runs judged the change before the long ones: copies of the 18 long runs' folders of the CI run of
fbb7e3e (all nodes from 0 V, the deck and the mismatch samples as in CI), cut to their first 12 cycles,
with the CMFB's Cs changed in their netlists (the extracted first integrator and the cmfb cell), each run
once, and judged with the dc bench's decision measure (benches/measure.py, the near-tie threshold of the
nominal corners and of the mismatch samples as in the dc bench):

| Cs a side | wrong decisions, 18 runs, cycles 0 to 11 | lowest latch input common mode at pc's rise, cycle 2 | in cycle 3 |
|---|---|---|---|
| 50 fF (as built) | 1 (tt +0.25 FS sample 3, cycle 2, at 0.196 V) | 0.057 V (fast_hot -0.25 FS) | 0.195 V |
| 100 fF | 0 | 0.160 V (fast_hot -0.25 FS); the failing run 0.296 V | 0.270 V |
| 200 fF | 0 | 0.269 V (fast_hot -0.25 FS) | 0.341 V |

100 fF was taken: it ends the wrong decision with the same unit as Cc, so the drawn CMFB keeps one cap
size, and it adds 50 fF a side to the outputs' p1 load where 200 fF would add 150 fF. With it the drawn
first integrator passed DRC, LVS and the settle row (`signoff run signoff/integrator1.toml`, SIGNOFF PASS),
and the ota1 bench at the four corners (`signoff sim signoff/suwara.toml ota1`, on the schematic) met ota1_gain (42.3 dB at least), ota1_pm (89.6 deg at least) and
ota1_cm_pm (88.6 deg at least).

## Result
The long runs with it are recorded in doc/notes, step control of the long runs, and in the CPU of a CI run.

## The start cycle at the latch's threshold
With the StrongARM's output inverters of 0.5 um channels (doc/notes, reset of the StrongARM), the tighter check's
reltol 1e-4 run of slow_hot +0.25 FS on commit 76365fb lost start cycle 1: the latch input's common mode was 0.25 V
and the StrongARM decided just as pc fell. Each start crosses the range in which the latch decides late, so some
start cycle can fall where the decision comes as pc falls.

One attempt, outside CI: copies of the 18 long runs of the CI run of 76365fb and of that reltol 1e-4 deck, cut to
their first 12 cycles, with the CMFB's Cs at 200 fF (11.62 um squares in the extracted first integrator and in the
cmfb cell), judged with the dc bench's decision measure:

| Cs a side | reltol 1e-4 slow_hot +0.25 FS, cycle 1 | wrong decisions, 18 runs, cycles 0 to 11 |
|---|---|---|
| 100 fF (as built) | decided as pc fell at 0.25 V, lost | 0 |
| 200 fF | decided 7.4 ns before pc fell at 0.31 V | 3 (slow_hot -0.25 FS and tt -0.25 FS samples 2 and 3, cycle 1 at 0.24 to 0.29 V, decided 0.3 to 0.8 ns before pc fell) |

A faster common-mode start moves the crossing onto other runs' cycle 1 and does not remove it, so Cs stays at
100 fF. What removes it is a latch that is not clocked until its input's common mode is up, or one that decides
in time down to about 0.2 V; start-up-decision stays open in signoff/pending.
