# Whole-loop stops at the latch tail, and the lean clock generator

## Ideal phases, again

With the clock generator replaced by ideal phase sources (0.5 ns edges through 100 Ohm, a diagnosis
only, in a deck outside the product), the eight dc runs at the four corners gave six runs through
and two stops, both at tt (+0.25 FS at 1119.2 us, -0.25 FS at 44.9 us). Each ran at about 200 s of
CPU, with eight runs sharing the machine. Both stops fell 7.35 ns after the falling clock edge,
in the middle of the 0.5 ns rise of pc, so the loop stops without the clock generator too.

## Where the stop starts

The tt stop at 44.9 us was rerun under the OSDI watch, with a variant that prints every device
whose terminals leave -0.4 to 1.6 V. ngspice took steps of 100 ps and then 200 ps across the pc
edge. In the first Newton iterate at pc = 0.84 V the latch's tail node, which sat at 0.62 V,
went to -0.90 V, and the drains of the input pair went to -2.6 and -2.8 V. In the next iterates
the cross-coupled pair carried the overshoot out to +778 and -651 V, and a few iterates later the
switch gates of the adder read 8e22 V and the PSP model returned NaN.

The short tail (W = 1 um, L = 0.13 um) sinks about 100 uA once pc is up, and the tail node holds a
few fF. Across a 200 ps step that is several volts of charge, which the linearised tail device
cannot see stop at 0 V.

## Fix in the quantizer

The tail is now W = 0.5 um, L = 1 um, and the tail node carries one 19 fF MIM unit, so the same
step moves it by a fraction of a volt. With the tail cap, the input pair also has to recharge the
tail from xp and xn while pc is low, and at fast_hot the winner's output then dipped through the
output inverter's threshold as the loser's output was reset, which cleared the decision as p2
rose (every bit read -1 or +1 at fast_hot in run C below). xp and xn are now reset by devices
three times wider (W = 1 um), so they are up before the outputs are. The quantizer rows are met
at every corner after both changes (0 wrong decisions, at least 6.5 ns from the decision to p2).

The same logic was made leaner: the latch outputs go through inverters into a NOR SR latch, dout
is the inverse of vb, and the reference selects are NOR gates of p2b and the stored value
(63 PSP instances in place of 73).

## Lean clock generator

The clock generator is now one delay line of eight slow stages on the buffered clock, tapped
through taper stages into NOR and NAND gates: p1e and p2e come from the clock and the tap after
six stages, p1 and p2 from the taps after two and eight. It has no cross-coupled gates and 66
PSP instances (86 before). With the gap tap after four stages (gap 9.0 ns at fast_hot), both
fast_hot runs fell into an overload cycle or stopped; the gap tap is after six stages now (12.9 ns
at fast_hot, with p1e and p2e rising at least 9.4 ns after the other late phase has fallen).

## Start from a ramp

With the supply, references and inputs stepped to full value at t = 0, one slow_cold run stopped
at 0.66 ns, while every gate resolved its first state at once. The dc deck now ramps them up
together in 1 us, as a real supply comes up.

## Runs

Runs of `signoff sim signoff/suwara.toml dc` (and dc_start, and dc with `--samples 4` at tt) on
the schematic unless the row says otherwise, eight runs sharing the machine. Run O used a copy of
the configuration, outside the repository, that names the variant's files in [[cell]] entries. A
stop is 'timestep too small'.

| Run | Loop | Through | Stops and failures |
|---|---|---|---|
| A | old clock generator, new tail with cap | 4 of 8 dc | slow_cold at 0.66 ns and 966.8 us, slow_hot at 158.2 and 353.5 us |
| B | lean clock generator with a four-stage gap, leaner quantizer logic, ramp | 5 of 8 dc, 8 of 8 mismatch, 1 of 2 dc_start | slow_hot both, fast_hot -0.25 FS, dc_start +0.25 FS; fast_hot -0.25 FS drifted into overload before its stop |
| C | lean clock generator with a six-stage gap | 4 of 8 dc, 1 of 2 dc_start | slow_hot both (1115.3 and 298.8 us), dc_start -0.25 FS (837.9 us); both fast_hot runs read every bit the same (the SR latch cleared at p2) |
| F | run C with the wider xp and xn resets, integrator1 extracted (fast_hot, slow_hot) | 3 of 4 | slow_hot -0.25 FS at 494.2 us |
| O | old clock generator and latch logic with the new tail and resets, integrator1 extracted (fast_hot, slow_hot) | 4 of 4 | none, at about 450 to 510 s a run |
| CI of b57013a | run F's loop, all 18 runs | 14 of 18 | slow_cold +0.25 FS at 220.7 us and -0.25 FS at 95.7 us, slow_hot -0.25 FS at 494.2 us, mismatch sample 1 at +0.25 FS at 29.3 us |

The lean clock generator was kept over run O's for its CPU (380 to 420 s a run against 450 to
510 s). In the CI run, the 14 runs that went through all meet the dc limit, at 0.0086 FS at worst
(fast_hot +0.25 FS), and both dc_start runs meet their row. The mismatch stop at 29.3 us starts in
the comparator clock's NOR3 gate: pc rises through its stack of three PMOS devices, whose inner
nodes hold almost no capacitance, and in the first wild iterate pc read 6.7 V.

## Reading

Every stop looked at starts with one Newton iterate in which a small node that a strong device
charges or discharges within one step overshoots a rail, and the overshoot is multiplied through
the next gates of high gain. After the redesign of the tail, the slow_hot stops started at the
taper stage of the clock generator's lead tap (lead_n at 1.66 V in the first iterate, then the
p1 line at -2.0 V). The kit's PSP model limits none of its Newton steps, so every switching node
is a place where it can happen, and fewer stages make it rarer without removing it. This note is
the third recorded attempt for the dc, dc_mismatch and dc_start rows.
