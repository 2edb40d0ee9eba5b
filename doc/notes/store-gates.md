# Gates of the decision store

## Failure
With the step grid over the latch's clock, estimated wire loads were added where a kit cell drove a node
of its own capacitance alone: 5 fF on the output of the dc bench's inverter on dout (doutb), which the
design review had seen at 856 V in a Newton iterate, and 2 fF on the clock generator's n1b and n2. In the
tighter check run on that change (`make tighter` with nanwatch, all 18 long runs at once on eight cores),
two long runs stopped with 'timestep too small': tt -0.25 FS, mismatch sample 3, at 146.49 us, and
fast_hot +0.25 FS at 251.96 us, each about 10 ns after clk's fall, inside the grid's decision window.
Before the loads both had gone through 288 cycles. nanwatch's first non-finite evaluations were at the SR
latch's NOR gates (xsrn), dout's driver, the reference select dn and the quantizer's p2b inverter, with
terminals at 1e7 V, and the second integrator's CMFB switches went NaN from there. The other 16 runs were
stopped by hand about 25 minutes in, with 374 to 3,875 wild iterates each by then.

## Cause
The store, dout's driver and the reference selects were kit cells of 0.13 um channels switching in tens
of picoseconds at nodes of a few fF, stepped at 0.1 to 0.4 ns on the grid. One Newton iterate in such a
step can throw them by megavolts, and the kit's PSP model, evaluated by ngspice from the last iterate with
no limiting (the kit's ngspice notes), carries that iterate into every retry. The loads moved the clock's
edges by a fraction of a nanosecond, which moved where the iterates landed: the stops were there before,
not made by the loads.

## Fix
The SR latch (Xsrp, Xsrn), dout's driver (Xdout) and the reference selects (Xdp, Xdn) are gates of 0.5 um
channels, long_nor2 and long_inverter in circuits/quantizer.sp, sized like the clock generator's taper
stage for the nanoseconds they have between the decision and p2's rise. The StrongARM's output inverters
stay kit cells, so the latch's own load is as before. The quantizer bench at each corner after the change
(`signoff sim signoff/suwara.toml quantizer --corner tt,slow_cold,slow_hot,fast_hot --samples 0`):

| Corner | pc high (ns) | latest decision after pc rises (ns) | margin (ns) | pc's fall to p2e's rise (ns) | valid before p2 (ns) | cases held through pc's fall |
|---|---|---|---|---|---|---|
| tt | 10.39 | 3.43 | 6.96 | -3.30 | 6.76 | 14 of 14 |
| slow_cold | 11.65 | 3.79 | 7.87 | -3.45 | 7.50 | 14 of 14 |
| slow_hot | 15.46 | 3.54 | 11.92 | -4.85 | 11.58 | 14 of 14 |
| fast_hot | 10.29 | 3.82 | 6.48 | -3.37 | 6.35 | 14 of 14 |

The decisions come 0.1 to 0.2 ns later than with the kit cells, since the StrongARM's output inverters now
drive the larger gates of the store. All quantizer rows are met.

## Result
In the tighter check on commit e4a81fa (doc/notes, step control of the long runs) all 18 long runs went
through 288 cycles with the deck's options, and again with the grid halved and with reltol 1e-4. The
deck's runs threw 542 to 9,442 wild iterates each, at most 16 of them at the store, dout's driver and the
reference selects; their errors are at most 0.0003 FS, the agreement at the nominal corners 0.43 to 5.1%,
and one cycle in the 18 runs is a wrong decision (tt +0.25 FS, sample 3, start cycle 2), where the
StrongARM decides a -278 mV sum only as pc falls, at a latch input common mode of 0.20 V in the start-up,
and the slower store does not take it. From the loop records of the tighter check, the latch input's
common mode at pc's rise is 0.37 to 0.52 V over cycles 32 to 287 at the four corners, but -0.14 to 0.34 V
in cycles 0 to 3, and 0.10 to 0.21 V in cycle 2, where the StrongARM decides late. A short run of that
sample's deck (outside the project) shows why: the first integrator's output common mode is 0.31, 0.39,
0.47, 0.52 and 0.55 V and the second's 0.20, 0.29, 0.38, 0.45 and 0.49 V at pc's rise in cycles 0 to 4,
as their CMFB loops start: the switched-capacitor CMFB (circuits/cmfb.sp) moves each step of common-mode
error by Cs/(Cs + Cc) = 50 fF / 150 fF a cycle, so the error falls to about two thirds a cycle, as the
figures do (in a 12-cycle run of the same deck the first integrator's output common mode is 0.30, 0.23,
0.15, 0.09 and 0.06 V below the 0.61 V that it reaches by cycle 11). A start-up that brings the integrators' common mode up within the first cycle,
or a StrongARM input that resolves from 0.1 V, is the next step for it.
