# THD over mismatch

## Failure

Without mismatch the channel meets -40 dBc at every setting (-41.7 to -47.6 dBc in the sign-off run on commit 4864fff, extracted cores). Over mismatch the lower range does not. The runs of this note up to the section on the extracted cores were made on the circuit of commit 9261d48, whose bank sinks still shared the master's lower rungs, and the trials on copies of it. On the schematic at tt, 200 Hz, 6 of 8 samples miss, every one on the second harmonic:

| Sample | thd (dBc) | h2 (dBc) | x2 at the operating point |
|---|---|---|---|
| none | -46.3 | -50.9 | -0.074 |
| 1 | -47.6 | -56.3 | -0.010 |
| 2 | -37.1 | -37.6 | +0.180 |
| 3 | -32.3 | -32.6 | -0.318 |
| 4 | -38.6 | -39.1 | +0.168 |
| 5 | -39.6 | -41.0 | +0.113 |
| 6 | -38.4 | -39.5 | +0.143 |
| 7 | -41.3 | -42.4 | -0.149 |
| 8 | -37.5 | -38.6 | -0.185 |

thd and h2 come from `signoff sim benches/thd_mismatch.toml thd --corner tt --schematic --samples 8 --at upper=0 --at top=0`, and x2 from the same command with the bench `offsets` (below).

At the bottom of the upper range (1 kHz) every one of 8 samples meets the row on the schematic: thd -42.5 to -47.3 dBc, h2 -43.7 to -63.8 dBc (same command, `--at upper=1 --at top=0`). The upper-range misses of the earlier sign-off run (worst -34.9 dBc at 1 kHz) were on the extracted cores of a revision whose bank was taken back. We did not run the extracted cores over mismatch, so whether the layout or that bank caused them is still open.

## The operating-point figure

A doublet whose DC input sits off its centre makes an even-order term. If the DC position is x0 = (I_a - I_b)/(I_a + I_b) and the signal swings a fraction s of the tail, h2/h1 is about x0 s/2. At s = 0.2 the row needs x0 under about 0.1.

benches/offsets.sp is the thd deck's circuit and sources with an `.op` in place of the transient. It prints for each core:

| Figure | Meaning |
|---|---|
| x1, x2 | DC position of the doublet of OTA1 and OTA2, (I_a - I_b)/(I_a + I_b) from the currents of xpa and xpb |
| t1, t2 | DC position of the translinear output pair, (I3 - I4)/(2 sqrt(I3 I4)) from xm3 and xm4 |
| z1p_na, y2_na, on1_na, on2_na | DC current into c1 from Z1+, the Y terminal of core 2, O1- and O2- |
| follower_na | DC current of the follower into x1, which Z1+ carries on to c1 |
| c1_balance_na | sum of the four currents into c1, left over for gate, junction and shunt currents (14 pA) |
| vin1_mv, vin2_mv, vrefx_mv, c1_vrefx_mv | DC inputs of the OTAs and the offset of vrefx |

benches/thd_mismatch.toml includes the sign-off configuration and adds stretch rows with eight samples for thd, its h2 and the offsets bench. It sits outside signoff/, so CI does not run it. Both benches carry the same element lines, so a sample draws the same mismatch in both: the run of sample k has `.option seed=k` and the mismatch library in either bench.

In the lower range x2 ranks the samples as h2 does (table above), and the worst sample is the one with the largest |x2|. A least-squares fit of the complex h2 (its phase taken from the thd record against the fundamental) on x2, t2 and x1 over the nine runs at 200 Hz gives |dh2/dx2| = 0.071, and the fit is within 0.7 dB of every sample whose h2 lies above -43 dBc. h2 reaches -40 dBc near |x2| = 0.14. The same fit at 1 kHz, upper range, gives 0.043 for x2, but there the values are small and nine runs do not pin four complex coefficients, so it is only a rough guide.

The offsets bench over eight samples (`--at upper=0,1 --at top=0,1`, schematic, tt, in its first version, which did not yet print t1 and t2):

| Setting | x2 range | x2 sigma |
|---|---|---|
| 200 Hz | -0.318 to +0.180 | 0.19 |
| 1 kHz, lower range | -0.161 to +0.163 | 0.12 |
| 1 kHz, upper range | -0.099 to +0.033 | 0.042 |
| 5 kHz | -0.058 to +0.021 | 0.025 |

x1 stays within -0.019 to +0.040 at all four settings, and t2 within -0.025 to +0.058 at 200 Hz and 1 kHz, upper range (the two settings where t2 was printed).

## Where the offset comes from

In the lower range the DC current into c1 is shared out at the upper range's size, while O2-, which takes it up, has a fifth of its full scale (design review, finding E1). The offsets bench splits that current by source in each sample of the full run. As a fraction of O2-'s full scale (rms over the same eight samples, 200 Hz and 1 kHz upper range, schematic, tt):

| Source | Current, sd (nA) | Lower range | Upper range |
|---|---|---|---|
| follower, through X1 and Z1+ | 0.24 | 0.140 | 0.028 |
| Z1+ mirrors of core 1, beyond the X1 current | 0.18 | 0.114 | 0.023 |
| Y terminal of core 2 | 0.13 | 0.083 | 0.017 |
| O1- | 0.06 (lower), 0.28 (upper) | 0.038 | 0.034 |
| all, against x2 | | 0.188 against 0.177 | 0.040 against 0.041 |

The group table comes from copies made by `python3 benches/mismatch_groups.py DEST GROUP [PATTERN]`, with `signoff sim benches/thd_mismatch.toml offsets --corner tt --schematic --samples 8 --at upper=0,1 --at top=0` in each (eight samples, rms of x2 about its value without mismatch):

| Group with mismatch | Lower range (200 Hz) | Upper range (1 kHz) |
|---|---|---|
| follower | 0.160 | 0.032 |
| CCCII of core 1 | 0.174 | 0.035 |
| CCCII of core 2 | 0.126 | 0.030 |
| OTA of core 2 | 0.045 | 0.025 |
| bias bank | 0.023 | 0.023 |
| OTA of core 1 | 0.018 | 0.017 |

Narrowed with a pattern, at 200 Hz only:

| Devices with mismatch | Current, rms (nA) | x2, rms |
|---|---|---|
| follower: fold sink, reference leg and bias diode (xf, xr, xd) | 0.176 | 0.113 |
| follower: class-A and cancel copies with their cascodes (xpa, xpc, xca, xcc) | 0.092 | 0.059 |
| core 1: P3, N3, N4 and P4 mirrors that make Z+ | 0.207 | 0.128 |
| core 1: the I3 half of them (P3, P3a, N3, N3a) | 0.159 | 0.099 |
| core 1: the I4 half of them (N4, N4a, P4, P4a) | 0.123 | 0.076 |
| core 1: translinear loop M1 to M4 | 0.001 | 0.001 |
| core 2: loop bias (xpx, xpx1 and the sinks xbx, xbx1) | 0.132 (Y current) | 0.088 |

The offset is set by current mirrors, not by the doublets. In the follower the six-rung NMOS stacks of w=0.3u l=10u lead, and in core 1 the mirrors that build Z+ from I3 and I4. The Y current of core 2 is the difference between the loop-bias copies of I_x into M1 and under M2, and those four devices alone make all of core 2's share. OTA2's own mismatch adds 0.045 in the lower range, because its divided output (two PMOS fingers against five NMOS units in series) no longer matches its tail.

Note that a copy made by mismatch_groups.py does not draw the same samples as the full run, except for the follower. The follower is the first cell of the channel and its current matches the full run's in every sample, but Z1+ in the copy with only core 1's CCCII and Y2 in the copy with only core 2's CCCII do not (the other copies were not compared). The likely cause is that a device with mm_ok=0 draws no number, so every later device takes a shifted draw. A copy with every group on reproduces the full run exactly. The group figures above are therefore independent sets of eight samples, and only their spreads can be compared, not single samples. The note on Q spread over mismatch assumes the opposite.

## Fix tried: O2- undivided, Z2- divided by 25

With O2- at full scale in both ranges, the DC current on c1 moves the doublet of OTA2 no further in the lower range than in the upper one. To keep f0, Z2- then divides by 25 in the lower range instead of five. O- needs select pins of its own (on_upper, on_lower), because O1- must stay divided for Q. In core 2 they are tied to vdd and vss.

The first version, tried on a copy of the schematic, made I_X/25 on the P side from five P3 fingers in series and on the N side from 25 N4 units in series on N5. On the schematic at tt (`signoff sim benches/thd_mismatch.toml offsets --corner tt --schematic --samples 16 --at upper=0,1 --at top=0`):

- Without mismatch x2 at 200 Hz fell from -0.074 to -0.018.
- Over 16 samples, x2 at 200 Hz fell to -0.080 to +0.046 (rms 0.039, from 0.177), but 4 of the 16 found no operating point with the deck's abstol=1e-15 (samples 3, 6, 7 and 14). In the log of sample 3, gmin and source stepping failed and the transient start ended in "timestep too small" in the isolated well of M1 of core 1. In the upper range all 16 converged, with x2 rms 0.053.
- thd without mismatch at 200 Hz rose to -39.2 dBc (h2 -39.4 dBc), against -46.3 dBc before. Sample 1 gave -39.1 dBc. The remaining runs were stopped.

A scratch copy of the thd deck that also saved the Z2- currents (nominal, 200 Hz) showed why. The 25-unit string on N5 lags I4 by about 10 degrees at f0 (under 1 degree for the five-unit string before), so the even parts of the two class-AB halves of Z2- no longer cancel: h2 of the net Z2- current is -28 dB against -52 dB before, and c2 carries it to c1 through OTA2.

The second version keeps the five N4 units in series on N5 and makes the N5 diode five units in parallel, so that the string carries I4/25 with a short string and N5 at its full current. At 1 kHz, lower range (`signoff sim benches/thd_mismatch.toml thd --corner tt --schematic --samples 8 --at upper=0 --at top=1`, and the same on the circuit before the change):

| Sample | thd before (dBc) | h2 before (dBc) | thd, second version (dBc) | h2, second version (dBc) |
|---|---|---|---|---|
| none | -48.7 | -57.1 | -50.0 | -51.7 |
| 1 | -48.8 | -58.3 | -48.2 | -48.8 |
| 2 | -41.6 | -42.5 | -50.5 | -52.3 |
| 3 | -41.7 | -42.9 | -49.2 | -51.5 |
| 4 | -41.8 | -42.7 | -50.4 | -52.5 |
| 5 | -40.9 | -42.3 | -47.6 | -48.5 |
| 6 | -37.1 | -37.8 | -49.5 | -53.1 |
| 7 | -45.6 | -47.8 | -49.1 | -49.9 |
| 8 | -44.4 | -48.9 | -48.3 | -49.2 |

The change adds devices ahead of the OTA devices, so its sample k draws other numbers than sample k before, and only the two columns as a whole compare. x2 at this setting lies within -0.026 to +0.037 over the eight samples, against -0.161 to +0.163 before (`offsets`, `--samples 8 --at upper=0 --at top=1`).

At 200 Hz the operating point of the thd and offsets decks was not found without mismatch, and in 4 of 8 samples. The cause is the bench option abstol=1e-15: a scratch copy of the offsets deck with abstol at its default finds all eight (x2 within -0.035 to +0.051, t2 within 0.068 to 0.133, x1 up to 0.087), and the four that converged before give the same figures. f0_law and f0_vs_q, which keep the default, converge at every setting. THD at 200 Hz was therefore run from a scratch copy of the thd deck (not kept) with abstol=1e-12 on its .option line and `option abstol=1e-15` ahead of the transient, so that only the operating point and the .ac use the default, over eight samples and without a run free of mismatch:

| Sample | thd before (dBc) | thd, second version (dBc) | h2, second version (dBc) | x2 | t2 | x1 |
|---|---|---|---|---|---|---|
| 1 | -47.6 | -51.5 | -54.1 | -0.031 | +0.099 | +0.037 |
| 2 | -37.1 | -45.8 | -46.7 | +0.010 | +0.068 | +0.011 |
| 3 | -32.3 | -43.6 | -44.3 | -0.035 | +0.071 | -0.022 |
| 4 | -38.5 | -46.9 | -48.1 | +0.051 | +0.075 | -0.026 |
| 5 | -39.6 | -49.7 | -51.6 | +0.000 | +0.094 | +0.087 |
| 6 | -38.4 | -47.4 | -49.6 | +0.022 | +0.133 | +0.057 |
| 7 | -41.3 | -50.0 | -51.3 | -0.003 | +0.108 | +0.066 |
| 8 | -37.5 | -52.3 | -56.5 | +0.005 | +0.121 | +0.059 |

All eight meet the row (-43.6 to -52.3 dBc). x2, t2 and x1 come from the scratch offsets deck on the same draws. The column before is the 200 Hz table at the top of this note, whose sample k drew other numbers.

The rows that the change could move, on the schematic at tt (`signoff sim signoff/hakea_band.toml f0_law f0_vs_q --corner tt --schematic --at upper=0,1 --at top=0,1`): f0_law 0.992 to 1.048, f0_vs_q 0.42 to 2.80%, Q at codes 0 to 3 within 3.46 to 3.99, 1.80 to 1.97, 1.21 to 1.32 and 0.91 to 0.99. q_mismatch with 50 samples and function_typical were not run, and neither was any corner but tt.

The first version is not kept. The second is on the branch e1-layout (commit d4dc7c6), on top of commit 21a3a12. There each core has two more pins (on_upper, on_lower) on the gates of the six O- switches, tied to the range selects in core 1 and to vdd and vss in core 2, five PMOS fingers of 1.6u/4u in series off d3 with two switches, and four more N5 units beside N5. The core is drawn again there (two more rows, 47,587 um2 from 43,624 um2), and the thd bench finds its operating point and .ac at the default abstol and sets abstol=1e-15 only for the transient, which starts from the supply ramp. The block bench ccccta_block there reads the Z- gain of the lower range against a 25th.

## The fix on the extracted cores

`signoff sim benches/thd_mismatch.toml thd --corner tt --samples 8 --at upper=0,1 --at top=0` on commit d4dc7c6 (both cores extracted, bench at the channel's own f0):

| Sample | 200 Hz thd (dBc) | 200 Hz h2 (dBc) | 1 kHz upper thd (dBc) | 1 kHz upper h2 (dBc) |
|---|---|---|---|---|
| none | -45.4 | -46.3 | -40.9 | -43.1 |
| 1 | -43.1 | -43.6 | -39.2 | -40.9 |
| 2 | -46.3 | -48.8 | -42.6 | -51.8 |
| 3 | -45.2 | -46.7 | -43.4 | -53.0 |
| 4 | -46.2 | -46.9 | -40.2 | -41.9 |
| 5 | -45.2 | -46.4 | -38.6 | -40.4 |
| 6 | -45.7 | -46.7 | -41.5 | -44.1 |
| 7 | -45.4 | -46.9 | -41.3 | -51.3 |
| 8 | -44.0 | -44.7 | -42.7 | -47.3 |

Every 200 Hz sample meets the row, where the extracted cores of the taken-back revision a5f3a5e (the earlier bank, without the fix) missed in 6 of 16 lower-range samples. In the upper range, which the fix leaves alone, 2 of 8 samples miss at 1 kHz, both on h2, with the nominal run at -40.9 dBc.

Without mismatch, `signoff sim signoff/hakea_band.toml thd --corner tt` on the same commit gives -45.4, -40.9, -47.9 and -41.2 dBc at 200 Hz, 1 kHz upper, 1 kHz lower and 5 kHz, against -45.1, -41.2, -46.9 and -41.5 dBc with the bank of commit 40a7eb8 and the core before the change. The upper range is not changed by the fix, but its margin at 1 kHz is under 1 dB on the extracted cores, where the schematic has 6 dB (the note on THD at 5 kHz).

## Power-up at ff_hot

`signoff sim signoff/hakea_band.toml powerup --corner ss_cold,tt,ff_hot --at upper=0` on commit d4dc7c6 (extracted cores): c1 settles 2.26 mV from vrefx at ss_cold, 3.19 mV at tt and 10.94 mV at ff_hot, against the 10 mV of the row powerup_c1, which the sign-off run on commit 4864fff met with 5.05 mV at most. vrefx stays within 0.12 mV of vref. The offset does not depend on the Q code or the Z2+ gain, so it is the DC balance of Z2-, which c2 holds at zero: v1 - vrefx is Rx2 times the X current that the P and N halves of Z2- leave over. An offset of that size needs the two halves of the divided Z- to differ by a large fraction at ff, 70 C. Operating points on copies of the f0_law deck at ff_hot, 200 Hz (extracted cores of d4dc7c6, scratch copies, not kept) split it up. With zero-volt sources in the P3 diode, the N5 feed and the two divided paths of core 2, I3 is 4.71 nA and the feed of N5 (I4) 3.28 nA. The P path carries 191 pA, I3/25 plus 1.3%, and the N path 173 pA, I4/25 plus 32%, so the string of five N4 units on the N5 diode copies far too high at ff, 70 C, and the X current that balances c2 shifts v1 by 11.2 mV. Every Z- switch at 1 um in place of 0.3 um gave 10.59 mV against 10.96 mV, so off-switch leakage is a small part. N5 and its string built from units of a fifth of the W/L (0.15u/9.4u over 0.15u/75u), so that each N5 unit runs at the current density of the single unit before, gave 9.05 mV. The same operating point with the core of commit 21a3a12 gives 5.07 mV.

## Status

Not in the design. The fix takes the lower range's THD over mismatch to 8 of 8 samples at 200 Hz on the extracted cores, but it misses powerup_c1 at ff_hot by 0.94 mV, so it is kept on a branch (e1-layout) with its drawn core. Next: a division of I4 by 25 that holds at ff, 70 C, where the N4 string on the N5 diode copies 32% high, then powerup at ff_hot and the full sign-off. What h2 is left at 200 Hz follows t2, which the Z2- division at 25 moves to 0.07 to 0.13 against 0.001 to 0.06 before, and x1. A second route, larger follower stacks and Z+ mirrors (0.11 and 0.13 of x2 at 200 Hz), was not tried. No row of the sign-off holds THD over mismatch, since 32 transient runs would add about 18 minutes to CI; benches/thd_mismatch.toml keeps the rows for a run by hand.
