# THD at 5 kHz on the extracted core

## Failure

In the sign-off run of 24 December 2026 on commit 1a7ba77 (`signoff run signoff/hakea_band.toml`, both cores extracted), thd at tt came to -38.8 dBc at 5 kHz against at most -40 dBc (h2 -39.3 dBc, h3 -48.9 dBc), and -41.4 to -46.8 dBc at the other three settings. The same run gave a vref ripple of 2.1% of the c1 swing at 5 kHz. The design review bounds that ripple at 1% of the c1 swing (finding R1), but no row held it.

## Cause

The drawn cores couple their OTA nodes onto vref, which is a diode stack across the supply and has an impedance of some tens of MOhm at 5 kHz, so the coupling capacitance divides straight onto it. Through vref the ripple reaches both OTAs' inverting inputs and, through the vrefx buffer, Y1 and X2.

`signoff sim signoff/hakea_band.toml thd --corner tt --at upper=1 --at top=1` on commit 517bab7, once with `--schematic`:

| Core | THD | h2 | vref ripple |
|---|---|---|---|
| extracted | -38.8 dBc | -39.3 dBc | 2.08% |
| schematic | -44.5 dBc | -45.9 dBc | 1.11% |

Trial runs on copies of the extracted run's folder, with the extracted core's capacitors scaled by group or one core put back to its schematic (scratch copies, not in the repository):

| Trial | THD | vref ripple |
|---|---|---|
| every coupling capacitor of the core removed | -43.4 dBc | 1.10% |
| every capacitor to vdd or vss removed | -39.5 dBc | 2.11% |
| core 1 schematic, core 2 extracted | -39.8 dBc | 1.91% |
| core 2 schematic, core 1 extracted | -43.3 dBc | 1.47% |
| core 1 schematic, core 2's coupling onto its vref pin removed | -42.5 dBc | 1.10% |
| 1, 3 or 10 pF added from vref to vss | -40.6, -41.6, -41.9 dBc | 1.54, 0.84, 0.30% |

The coupling onto vref accounts for about 3 dB, and most of it comes from the second core, whose OTA input swings 41 mV against 26 mV on c1. Beyond about 5 pF more capacitance buys nothing.

## Fix

vref gets four capacitor units (5 pF): two to vss, two to vdd, so that it still splits a fast supply step as its stack does and starts near vdd/2 at power-up. The row vref_ripple now holds the ripple at 1% of the c1 swing at all four settings.

`signoff sim signoff/hakea_band.toml thd --corner tt` with the decoupling (extracted cores):

| Setting | THD | h2 | h3 | vref ripple |
|---|---|---|---|---|
| lower range, 200 Hz | -45.5 dBc | -51.2 dBc | -46.9 dBc | 0.08% |
| lower range, 1 kHz | -47.6 dBc | -54.1 dBc | -48.7 dBc | 0.34% |
| upper range, 1 kHz | -41.9 dBc | -44.0 dBc | -46.0 dBc | 0.35% |
| upper range, 5 kHz | -41.8 dBc | -42.7 dBc | -49.1 dBc | 0.56% |

## What is left

The upper range keeps about 2 dB of margin, 2.7 dB less than the schematic at 5 kHz. With vref decoupled, the trials put the rest on no single net: removing the coupling capacitors of the second core's d4, of its x, y and g2, or of its d1 each gains 0.4 to 0.8 dB, and the first core's OTA nodes about 1.4 dB taken together.

## The bench at the channel's own f0

The specification sets THD at f0, and the bench drove the law's f0. Once the bias bank's copies were made exact (doc/notes/bank-copies-ss.md), I_B fell by about 3% at tt and the channel's f0 with it, to 971 Hz and 4692 Hz at the two ends of the upper range, so the tone sat 3 to 6.5% above the band-pass peak and the c1 swing was smaller than at f0. The bench now finds f0 with an .ac (the zero of the output's phase, as vds_margin does) and drives the transient there, still from the supply ramp, and stops if the transient did not start from 0 V. `signoff sim signoff/hakea_band.toml thd --corner tt --at upper=1 --at top=0,1 --samples 0` with both changes (extracted cores): -41.2 dBc at 1 kHz (h2 -43.5, h3 -45.1 dBc) and -41.5 dBc at 5 kHz (h2 -42.7, h3 -47.6 dBc), vref ripple 0.34 and 0.57%.

## THD over mismatch

Run with mismatch (eight samples a setting at tt, extracted cores, the bench still at the law's f0, a scratch configuration that adds a row with samples to signoff/hakea_band.toml), 5 of 16 lower-range samples missed -40 dBc (worst -28.2 dBc at 200 Hz) and 8 of 16 upper-range samples (worst -35.0 dBc at 1 kHz). Every miss is on the second harmonic, which follows the DC offsets that mismatch leaves in the loop and that move the OTAs off their centre. In the lower range OTA2 takes the offset on c1 at a fifth of its full scale, as the design review predicted (finding E1, about a third of samples). The stretch row thd_mismatch now prints this at every CI run, and the yield stands in signoff/pending until the core is changed.
