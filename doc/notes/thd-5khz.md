# THD at 5 kHz on the extracted core

## Failure

In the sign-off run of 24 December 2026 on commit 1a7ba77 (`signoff run signoff/hakea_band.toml`, both cores extracted), thd at tt comes to -38.8 dBc at 5 kHz against at most -40 dBc, and -41.4 to -46.8 dBc at the other three settings. On the first cut (schematic) the worst was -44.0 dBc. The same run gives a vref ripple of 2.1% of the c1 swing at 5 kHz, against 0.08 to 0.44% at the other settings.

## Cause

The drawn cores couple their OTA nodes onto vref, which is a diode stack across the supply and has an impedance of some tens of MOhm at 5 kHz, so the coupling capacitance divides straight onto it. Through vref the ripple reaches both OTAs' inverting inputs and, through the vrefx buffer, Y1 and X2.

`signoff sim signoff/hakea_band.toml thd --corner tt --at upper=1 --at top=1`, once with `--schematic`: extracted -38.8 dBc (h2 -39.3 dBc, vref ripple 2.08%), schematic -44.5 dBc (h2 -45.9 dBc, ripple 1.11%). Trial runs on copies of the extracted run's folder (scratch copies, not in the repository): every coupling capacitor of the core removed, -43.4 dBc; every capacitor to a rail removed, -39.5 dBc; core 1 schematic with core 2 extracted, -39.8 dBc; core 2 schematic with core 1 extracted, -43.3 dBc; 1, 3 or 10 pF added on vref, -40.6, -41.6 and -41.9 dBc (ripple 1.54, 0.84 and 0.30%). The coupling onto vref accounts for about 3 dB and comes mostly from the second core, whose OTA input swings 41 mV against 26 mV on c1. The rest (about 2.7 dB to the schematic) spreads over many nets of both cores, none worth more than 0.8 dB.

## Fix tried, not in this revision

Four capacitor units on vref (5 pF, two to vdd, two to vss) gave -41.8 dBc at 5 kHz and -41.9, -45.5 and -47.6 dBc at the other settings, ripple at most 0.56% (`signoff sim ... thd --corner tt`, extracted). It was committed together with bias bank sinks built from whole master fingers (which met ib_range_ss_hv at +0.41%) and a thd bench that drives the channel's own f0 (-41.2 and -41.5 dBc in the upper range). The sign-off run of .ci/run on that revision (a5f3a5e) found no operating point for f0_vs_q at ss_cold, 5 kHz, Q code 3 (gmin and source stepping and the transient operating point all failed, with NaN on the follower's bias stack), also when that code runs alone, so the circuit went back to this revision. A scratch run of that deck with this revision's bias bank and the decoupling converges at code 3 (f0 4480 Hz), so the new bank sinks, not the decoupling, leave the operating point without a solution there. The same run showed THD over mismatch (eight samples a setting, tt) missing -40 dBc in 6 of 16 lower-range and 8 of 16 upper-range samples, each on the second harmonic (design review, finding E1).

## Status

Open, in signoff/pending.
