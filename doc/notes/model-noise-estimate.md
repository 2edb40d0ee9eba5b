# Noise estimate of the model

The model takes its noise from .noise of the first integrator in each held phase (the ota1 deck run
with noise = 1). ngspice has no periodic noise analysis, so this is an estimate. Each capacitor keeps
the noise of its own voltage when its switches open, so the deck reads the differential voltage of
each capacitor whose charge the loop keeps:

| Phase | Voltage read | Enters the loop as |
|---|---|---|
| p1 | Cs1 | the input's sample |
| p1 | Ccds | the stored OTA error, which the holding CDS subtracts at X in p2 |
| p2 | Cs1 and Ccds together (both 1 pF) | the charge that X hands to Cf1 |

A plain integrator has no Ccds, so the model gives it Cs1 in both phases.

## What was wrong on the way

Each step below was run at tt on the extracted first integrator, 2026-12-24, with
`signoff sim signoff/suwara.toml model --corner tt` from the working tree.

1. ngspice's onoise_total read 9.4e-5 V² for the voltage of Cs1 in p1, about 18 mV RMS. The spectrum
   of the same run (onoise_spectrum) is 12.4 nV/√Hz flat to about 30 MHz and rolls off above, which
   integrates to about 1e-8 V², near 2kT/C for 1 pF. The deck now writes the spectra, and
   model/extract.py integrates them with a power law between points (tests/test_model.py checks it on
   a one-pole spectrum, which must give kT/C).
2. A probe of one side of Cs1, v(ap, sump), carried the noise of vcmi, which is common to both sides.
   Series voltage-controlled sources in the ota1 deck now give differential voltages and load
   nothing.
3. Integrated from 10 Hz, the spectra held the OTA's flicker noise, which the holding CDS removes,
   and the noise of the 1 TOhm ties of the nodes without a DC path. The runs now start at the clock
   rate, 256 kHz. Every spectrum is flat to a few MHz, so the white noise lost below 256 kHz is under
   0.1% of the total.
4. The first complete estimate read N against ground in p1 and the OTA output in p2, the latter
   referred to the input through a feedback factor that took the OTA's input capacitance from the
   fitted CDS gain. N against ground carries the switch noise of X up to several GHz, which leaves Ccds'
   charge unchanged, and the fitted CDS gain differed between the schematic (0.95 to 1.08) and the
   extracted cell (1.5). The schematic then read 500 to 630 µV a sample and the extracted cell 280 to
   320 µV, so the model's SNDR on the schematic fell to 70.7 dB at slow_hot against 75.6 dB extracted.
   The CI run of commit 585844a used this estimate.
5. A probe of Cf1's own plate, which floats in p1, left the held p1 phase with no operating point
   at tt and slow_hot. Reading the output against X instead carried the same GHz switch noise as in
   step 4 (248 µV RMS, half of it above 500 MHz). The deck now reads Cs1 and Ccds together in p2, whose
   sum is the charge that Cf1 takes, and needs no probe on a floating plate.

## Figures

At tt on the extracted cell, input-referred a sample, differential:

| Part | RMS |
|---|---|
| Cs1 in p1 | 94.6 µV (2kT/C of 1 pF is 91.0 µV) |
| Ccds in p1 | 115.3 µV |
| Cs1 and Ccds in p2 | 139.2 µV |
| total, holding CDS | 204 µV a sample, 18.0 µV in band |
| total, plain integrator (Cs1 in p1 and p2) | 160 µV a sample |

The schematic of the first integrator gives 18.6 µV in band at tt, against 18.0 µV extracted. Both
are near the 22 µV that the architecture budgets for the whole in-band noise. A plain integrator has no
sample of the OTA stored on Ccds, so its noise is lower, and with this OTA's gain (48 to 51 dB from its
DC curve) there is little error left for the holding CDS to remove. That is why the stretch row
cds_benefit reads below zero.
