# THD at 5 kHz on the extracted core

## Failure

In the sign-off run of 24 December 2026 on commit 1a7ba77 (`signoff run signoff/hakea_band.toml`, both cores extracted), thd at tt comes to -38.8 dBc at 5 kHz against at most -40 dBc, and -41.4 to -46.8 dBc at the other three settings. On the first cut (schematic) the worst was -44.0 dBc. The same run gives a vref ripple of 2.1% of the c1 swing at 5 kHz, against 0.08 to 0.44% at the other settings.

## Cause

The drawn cores couple their OTA nodes onto vref, which is a diode stack across the supply and has an impedance of some tens of MOhm at 5 kHz, so the coupling capacitance divides straight onto it. Through vref the ripple reaches both OTAs' inverting inputs and, through the vrefx buffer, Y1 and X2.

`signoff sim signoff/hakea_band.toml thd --corner tt --at upper=1 --at top=1` on commit 517bab7, once with `--schematic`: extracted -38.8 dBc (h2 -39.3 dBc, vref ripple 2.08%), schematic -44.5 dBc (h2 -45.9 dBc, ripple 1.11%). Trial runs on copies of the extracted run's folder (scratch copies, not in the repository): every coupling capacitor of the core removed, -43.4 dBc; every capacitor to a rail removed, -39.5 dBc; core 1 schematic with core 2 extracted, -39.8 dBc; core 2 schematic with core 1 extracted, -43.3 dBc; 1, 3 or 10 pF added on vref, -40.6, -41.6 and -41.9 dBc (ripple 1.54, 0.84 and 0.30%). The coupling onto vref accounts for about 3 dB and comes mostly from the second core, whose OTA input swings 41 mV against 26 mV on c1. The rest (about 2.7 dB to the schematic) spreads over many nets of both cores, none worth more than 0.8 dB.

## Fix

vref gets four capacitor units (5 pF): two to vss, two to vdd, so that it still splits a fast supply step as its stack does and starts near vdd/2 at power-up. The row vref_ripple holds the ripple at 1% of the c1 swing at all four settings. `signoff sim signoff/hakea_band.toml thd --corner tt` on the circuit of commit cdf1437, which adds the decoupling (extracted cores, the bench then still at the law's f0): -45.5, -47.6, -41.9 and -41.8 dBc at 200 Hz, 1 kHz lower, 1 kHz upper and 5 kHz, ripple 0.08, 0.34, 0.35 and 0.56%. The rest, about 2.7 dB to the schematic at 5 kHz, spreads over many nets of both cores.

The specification sets THD at f0, and the bench drove the law's f0, while the channel's f0 sits up to some percent away from it at tt. The bench now finds f0 with an .ac (the zero of the output's phase, as vds_margin does) and drives the transient there, still from the supply ramp, and stops if the transient did not start from 0 V.

## Tried with it, and taken back

Bias bank sinks built from whole master fingers met ib_range_ss_hv (+0.41% at ss, 1.32 V, 0 C, `signoff sim ... biasbank_range` on commit 773e352, schematic bank), but with them the sign-off run of .ci/run (revision a5f3a5e) found no operating point for f0_vs_q at ss_cold, 5 kHz, Q code 3, so the bank went back for this fix. It came back later with the channel benches solving at reltol 1e-4 (the note on the bank copies at ss, 0 C). The same run showed THD over mismatch (eight samples a setting, tt, at the channel's own f0) missing -40 dBc in 6 of 16 lower-range samples (worst -25.7 dBc) and 8 of 16 upper-range samples (worst -34.9 dBc), each on the second harmonic (design review, finding E1).

## Status

Met. In the sign-off run of .ci/run on commit 4864fff (extracted cores, the bench at the channel's own f0 of 208, 1016, 1002 and 4875 Hz): -46.4, -41.7, -47.6 and -42.0 dBc at 200 Hz, 1 kHz upper, 1 kHz lower and 5 kHz; vref ripple 0.08 to 0.57%.
