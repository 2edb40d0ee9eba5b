# Bias start-up without its start-up circuit

The start-up circuit pulls ng and the cascode gate gc up through xps and xpsc while the node k is low.
A copy of the core current pulls k up and a weak sink pulls it down, so the injectors turn off once
the core runs and turn on again whenever its current falls near zero. At tt, slow_hot and fast_hot,
where the core also starts without them, ib1 is the same either way to four digits.

## What was seen

To check that the startup testbench can catch a start-up fault, the testbench was run with xps and
xpsc removed. The core did not stay off at every corner. At small currents the loop gain of a
weak-inversion beta multiplier is K = 8, so leakage alone grows into the full current once it is
large enough. Leakage in long-channel NMOS of this kit is in the nA range at tt and above.

| Corner | ib1 30 us after the start (uA) | ib1 at 200 us (uA) | Result without the start-up circuit |
|---|---|---|---|
| tt | 0.034 | 0.964 | 96% error, fails |
| slow_cold | 0.00002 | 0.00001 | never starts, fails |
| slow_hot | 1.019 | 1.019 | starts from leakage, passes |
| fast_hot | 1.288 | 1.288 | starts during the ramp, passes |

These figures come from `signoff sim signoff/suwara.toml startup --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3`
on a copy of the tree with xps and xpsc deleted.

## Consequence

The testbench proves the start-up circuit at tt and slow_cold only. The planted fault, which puts the
source of xps on vss, fails the startup row at tt, slow_cold and slow_hot and passes at fast_hot.
A start-up fault can therefore go unseen at the hot corners, and you should keep at least one
cold or typical corner in every run that judges it.
