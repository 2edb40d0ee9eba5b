# Noise estimate of the model

The model takes its noise from .noise of the first integrator in each held phase (the ota1 deck run
with noise = 1). ngspice has no periodic noise analysis, so this is an estimate.

## What was wrong at first

- The first runs read ngspice's onoise_total and got 9.4e-5 V² for the differential voltage of Cs1
  in p1 at tt, about 18 mV RMS. The spectrum of the same run (onoise_spectrum) is 12.4 nV/√Hz flat to
  about 30 MHz and rolls off above, which integrates to 1.2e-8 V², about 110 µV RMS, near the 91 µV of
  2kT/C for 1 pF. The deck now writes the spectrum, and model/extract.py integrates it with a power
  law between points (tests/test_model.py checks it on a one-pole spectrum, which must give kT/C).
- The first probe of Cs1 was one side, v(ap, sump). It carried the noise of vcmi, which is common to
  both sides and which the differential circuit rejects. Two series voltage-controlled sources in the
  ota1 deck now give the differential voltage of Cs1, and load nothing.
- Integrated from 10 Hz, the spectra held the OTA's flicker noise, which the holding CDS removes, and
  the noise of the 1 TOhm ties of the nodes without a DC path, which the clocked circuit does not
  have. The runs now start at the clock rate, 256 kHz. The white noise lost below it is under 0.1% of
  the total, since every spectrum is flat to a few MHz.
- The output noise of p2 was first referred to the input through Cf1/Cs1 (16 in power). The output
  carries the OTA's noise over the p2 feedback factor, so it is now referred through that factor,
  Cf1 Ccds / ((Cf1 + Cs1)(Ccds + Cin)), 0.52 at tt with the Cin that the fitted CDS gain gives.

## Figures

Model bench at tt, 2026-12-24, working tree after commit 5ddcfc1 (`signoff sim signoff/suwara.toml
model --corner tt`), input-referred a sample, differential:

| Part | RMS |
|---|---|
| Cs1 sampled in p1 | 94.6 µV |
| N stored on Ccds at the end of p1 (OTA noise and kT/C of Ch and Ccds) | 240.9 µV |
| OTA output in p2, over the feedback factor | 114.3 µV |
| total, holding CDS | 283 µV, 25.0 µV in band |

The in-band total is above the 22 µV that the architecture budgets, because the OTA's noise stored on
Ccds in p1 is larger than the budget's estimate of 9 µV in band for both OTA samples. The SNDR row
still holds at every corner (75.6 dB at slow_hot). A plain integrator has no sample of N stored on
Ccds, so the model gives it the Cs1 and p2 parts only, and its SNDR is the higher one whenever the OTA's
gain error is small, as it is with this OTA (about 48 to 50 dB from its DC curve). That is why the
stretch row cds_benefit reads below zero.
