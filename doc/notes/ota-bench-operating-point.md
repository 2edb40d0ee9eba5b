# The OTA benches found no operating point, and refused leaky loops

## What was seen

1. The ota1 and ota2 benches hold one phase, take the operating point and run AC. From all nodes
   at 0 V, ngspice found no operating point for the held phases (gmin and source stepping failed),
   and the AC runs then worked from a wrong one. At slow_cold this stayed so with operating-point
   guesses for the bias and OTA nodes.
2. In the held p2 phase the adder's sampling node had no DC path at all: the bench loaded the
   OTA output with the adder's sampling switch and capacitor but not its reset switch to vcm.
3. At fast_hot the measurement refused the loop: "the loop gain is 0.935 at 10 Hz, so it never
   crosses unity" (ota1), 0.523 for ota2. Above 10 Hz the loop gain rose well above unity and
   crossed it again near 2 MHz.

## Cause

1. The beta multiplier and the folded cascode start from their zero-current states, and the held
   networks leave nodes joined only through off switches.
2. A bench omission: in the quantizer the bottom plates are reset to vcm in p2.
3. At 85 C the leakage of the switches at the summing node outweighs the feedback capacitors at
   10 Hz, so the loop gain falls under unity there. A crossing of unity from below bounds no
   phase margin; the measurement demanded a loop gain above unity at its first point.

## Fix

1. The benches take the final levels of the clocked run as .nodeset guesses for the held phases,
   and use `rshunt=1e12` (1 TOhm from every node to ground, 60 times under the admittance of 1 pF
   at 10 Hz). With both, the slow_cold run found its operating point (run by hand on a copy of the
   signoff run folder).
2. The benches load the OTA output with the adder's reset switches as well.
3. benches/measure.py reads the margin at every crossing of unity from above, refuses a loop that
   never exceeds unity, and reads the sign of the feedback where the loop gain peaks. Two tests
   cover it: a loop with a leak below 1 kHz keeps the margin of the same loop without it, and a
   loop under unity everywhere fails.

## Still seen

CI's run of 2026-12-23 notes that the settle and clockgen benches, which take an operating point
before their transients, reach it only through ngspice's transient fallback. Both measure after
the clocks have run (settle from its fifth p2 phase on, clockgen in its second cycle), so the
first state matters little there, but it is not a converged operating point.

## At 1.32 V and -20 C with slow transistors

The ota1 bench found no operating point of a held phase at ss_high_cold and ss_high_cold_wcs (crossings, 1.32 V,
-20 C; at ss_high_cold_wcs the held p2): dynamic and true gmin stepping and source stepping failed, and the
transient fallback stopped with 'timestep too small', so neither the bench nor the model bench, whose noise is that
deck's .noise, gave a figure there. With the adder's input switches of the present quantizer as the bench's load,
ss_high_cold found its operating point and ss_high_cold_wcs did not. Cause, not traced further: the held networks,
whose nodes are joined only through off switches, leave Newton's method at the edge of what ngspice's default 100
iterations and its stepping reach there. Fix: the benches' .options raise itl1 to 1000 and gminsteps and srcsteps
to 50 (benches/ota_loop.inc), which changes no tolerance. ss_high_cold_wcs then gives 42.0 dB, 89.4 deg and 88.6 deg,
and the figures of ss_high_cold stay as they were to the last digit (40.364 dB, 89.33 and 88.43 deg), in `signoff sim
crossings/crossings.toml ota1` on the working copy of the commit that mends the latch, 2026-12-26; the CI runs of
that commit and the next gave the locked corners' ota1 and ota2 figures of the runs before the change to five
significant digits (ota1_gain at slow_cold 43.1016 dB in CI's values, 43.1015 dB in the earlier run's log).
