# Bias start-up without its start-up circuit

The start-up circuit pulls ng and the cascode gate gc up through xps and xpsc while the node k is low.
Once the core runs, xpk charges k to vdd and both injectors turn off. At tt, slow_hot and
fast_hot, where the core also starts without them, the bias supply current is the same within about 1 nA either way.

## What was seen

To check that the startup testbench can catch a start-up fault, the testbench was run with xps and
xpsc removed. The core did not stay off at every corner. At small currents the loop gain of a
weak-inversion beta multiplier is K = 8, so leakage alone grows into the full current once it is
large enough. Leakage in long-channel NMOS of this kit is in the nA range at tt and above.

| Corner | ib1 30 us after the start (uA) | ib1 at 200 us (uA) | Result without the start-up circuit |
|---|---|---|---|
| tt | 0.75 | 0.96 | 22% error, fails |
| slow_cold | 0.00003 | 0.00001 | never starts, fails |
| slow_hot | 1.02 | 1.02 | starts from leakage, passes |
| fast_hot | 1.29 | 1.29 | starts during the ramp, passes |

## Consequence

The testbench proves the start-up circuit at tt and slow_cold only. The planted fault, which puts the
source of xps on vss, fails the startup row at tt, slow_cold and slow_hot and passes at fast_hot.
A start-up fault can therefore go unseen at the hot corners, and you should keep at least one
cold or typical corner in every run that judges it.
