# Analog power over the power row after the OTA change

## What was seen

After the OTA's output branches went from 1 uA to 2 uA (see the note on OTA slewing), the dc
bench gave 25.46 uW at tt for +0.25 FS (`signoff sim signoff/suwara.toml dc --corner tt`, on the
schematic), over the power row's 25 uW.

## Cause

Both OTAs share one subcircuit, so OTA2 doubled its current with OTA1, though only OTA1 needed
it for settling. OTA2 ran on ib2 = 0.5 uA.

## Fix

The bias block's ib2 mirror has three units in place of five (0.3 uA), so OTA2 runs on 0.3 of
OTA1's current. The errors of the second integrator are shaped by the first, and OTA2 keeps its
margins: ota2_pm 87.1 deg and ota2_cm_pm 83.2 deg at worst (fast_hot), in CI's run of 2026-12-23.

## After the fix

18.4 uW at tt for +0.25 FS in CI's run of 2026-12-23. The -0.25 FS run stops before its end
(see the note on the whole-loop stops), so the power row is still open.
