# The model's SNDR and the first integrator's offset

## Failure
With the near-tie terms of the dc bench's model in place (each integrator's charge gain and injection
offset a cycle, from model/decks/integrator1_charge.sp and the second walk), the model bench at fast_hot
printed sndr_db = 67.2 dB against the row's 74 dB, where the CI run of 371df87 printed 77.1 dB. Run here
with `signoff sim signoff/suwara.toml model --corner fast_hot`.

## Cause
The first integrator's charge run gives injection1 = -16.5 uV a cycle at fast_hot: the two levels that x1
visits (-116 and +8.7 mV) both fall by about 31 uV a pair of cycles over cycles 16 to 31. Referred to the
input (divided by b1 = 1/4) that is an offset of about -66 uV, and the model's bitstream carries it as a
DC term: `offset_uv` = -61 uV in the same run. The FFT counted every in-band bin outside the tone's
window, DC included, and a DC term of 61 uV against a tone of 0.25 V amplitude is -72 dB on its own.
With injection1 set to zero the same parameters gave 76.7 dB.

The drift is not a leak in proportion to x1 read as an offset. A variant of the charge deck with v
repeating +1, -1, -1, +1, so that x1 visits -117, +6, +131 and +6 mV (a mean near zero), showed all
three levels falling by the same 95 uV every four cycles (about -24 uV a cycle), whatever the level. The
charge run is on the extracted first integrator; which of its parasitics makes the offset was not looked
for. The walk gives a hold offset of 1.5 mV at the same corner. The variant was not kept: the model's own step from -117 mV to
the middle level and from +131 mV to it differ from the transistors' by about 1 mV in opposite senses,
so its fit left 0.75 mV of residual against 0.25 uV for the deck as kept.

## Fix
The offset is real and untrimmed, as the specification allows; the architecture budgets offset and
charge injection in the dc row (about 0.014 FS), and an offset of 66 uV is 1.3e-4 FS. The SNDR now leaves
out the three bins of the DC term's own main lobe, as the usual definition of SINAD leaves out DC, and
counts every other in-band bin outside the tone's window. The model bench prints the DC term as
`offset_uv`, input-referred, beside the SNDR. The limit of the sndr row is unchanged. With this
measurement the same fast_hot run printed sndr_db = 77.44 dB, sndr_plain_db = 79.32 dB and
cds_benefit_db = -1.88 dB (the plain integrator's SNDR had been cut by the same DC term: 66.1 dB).

## Test
`tests/test_model.py`, Spectrum.test_offset_is_not_noise: a tone in white noise gives the same SNDR within
0.01 dB with a 70 uV offset added, the offset is read back with its sign, a second tone at bin 4 (just
above the DC window) still lowers the SNDR, and a tone inside the DC window fails.

## The planted model fault
The planted circuit fault that moves the model (the OTA's PMOS cascode bias diode with its width and
length swapped) was caught by the sndr row through the same DC term. In the CI run of 002d8b9 the faulted
model has OTA1 at 27 to 29 dB of gain at the slow corners and an offset of 534 uV at tt and 290 uV at
slow_cold, and an SNDR of 77.1 dB at worst (slow_cold), so the sndr row no longer fails under it. The
fault stays in, listed as a miss in signoff/pending; a slip that moves the SNDR itself is still to be
planted beside it.
