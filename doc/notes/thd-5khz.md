# THD at 5 kHz on the extracted core

## Failure

In the sign-off run of 24 December 2026 on commit 1a7ba77 (`signoff run signoff/hakea_band.toml`, both cores extracted), thd at tt comes to -38.8 dBc at 5 kHz against at most -40 dBc, and -41.4 to -46.8 dBc at the other three settings. On the first cut (schematic) the worst was -44.0 dBc. The same run gives a vref ripple of 2.1% of the c1 swing at 5 kHz, against 0.08 to 0.44% at the other settings.

## Cause

Not found yet. The regulated core was not run through thd on the schematic before it was drawn, so it is not known whether the drop comes from the new core or from the drawn parasitics. The vref ripple points at coupling onto vref, which was cut inside the core (doc/notes/regulator-extracted.md) but not measured again for distortion.

## Status

Open, in signoff/pending.
