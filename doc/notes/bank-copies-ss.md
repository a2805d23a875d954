# Bias bank copies run high at ss, 0 C

## Failure

In the crossings run (`make crossings`, schematic with estimated wire loads) the biasbank_range bench gave ib_err_pct of +6.40% at ss, 1.32 V, 0 C with imaster at 35 nA and +5.36% at 175 nA, against the 2% of the ib_range row. With ss MOS and bcs passives at 1.2 V, 27 C it gave +5.94% and +4.93%. The fast crossings stay within 1.9%.

The same bench on the sign-off corners (`signoff sim signoff/hakea_band.toml biasbank_range --corner tt,ss_cold,ff_hot --at upper=1 --at top=0,1`) gives +2.92% and +2.13% at tt, +6.18% and +5.28% at ss_cold, and +0.25% and -1.70% at ff_hot. The row ib_range runs at ff_hot alone, so it does not show the miss.

## Cause

Every output of the bank (it1, it2, ix1, ix2, ifb) is off by the same amount, so the error sits in the NMOS copies of imaster and not in the PMOS banks. In a standalone operating point of the ss, 1.32 V, 0 C deck (35 nA), the bank feed xtb carried imaster/10 plus 6.1%, while the it2 output copied the PMOS bank diode within 0.06%.

The top rung of each NMOS sink is a finger of w=1u l=20u, and the master string is built from fingers of w=0.5u l=10u. The W/L is the same, but the two geometries do not carry the same current at ss, 0 C. In the same operating point, with xtb alone changed to fingers of w=0.5u l=10u, its copy fell from +6.1% to -35% (the other sinks on the shared rungs then take the difference).

## Fix

Every sink of the bank (the feed, the Q base group and the groups of q0 and q1) is now whole fingers of the master, eight w=0.5u l=10u rungs each, with no rungs shared: the feed and the q1 group two fingers, the Q base and q0 groups one. Their ratio to the master is then a count of fingers at every corner. The vrefx buffer's tail and sink were already built this way.

`signoff sim signoff/hakea_band.toml biasbank_range --corner ss_cold --at vdd=1.32` and `--corner tt,ss_cold,ff_hot` on the circuit of commit 40a7eb8 (schematic bank). Before: the sign-off run of .ci/run on commit 4864fff.

| Case | Before | After |
|---|---|---|
| ss, 1.32 V, 0 C (row ib_range_ss_hv) | +7.0 to +8.3% | -0.02 to +0.41% |
| ff_hot (row ib_range) | -0.94 to +1.36% | -1.03 to +0.93% |

The first time this bank was tried (commit 773e352, `signoff sim ... biasbank_range`, schematic bank), tt gave -0.38 to +0.01% and ss_cold -0.10 to +0.18%, against +2.13 to +2.92% and +5.28 to +6.18% before, and `make crossings` gave -1.20 to +0.41% over the four crossings. A Q group is now one finger of 40 um2 of gate where its top had been 70 um2; q_mismatch at tt, 5 kHz with 50 samples gave Q of 1.71 to 2.04 (sigma/mean 3.7%, extracted core, on that revision).

## Operating point at ss, 0 C, 5 kHz, Q code 3

With this bank the sign-off run of .ci/run on commit a5f3a5e found no operating point for f0_vs_q at ss_cold, 5 kHz, Q code 3: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with NaN on every node and the last trouble in the isolated p-well diode of the first core. The old bank converged on the same deck. The solution is not marginal, and the failure was Newton's. On a copy of that run's deck (operating point alone, extracted cores), the new bank failed under the default reltol of 1e-3 and with method=gear alone, and converged under reltol=1e-4 to vref = 549.338 mV, where the old bank gives 549.339 mV. A gmin of 1e-13 or 1e-12 also converged but moved vref by 0.1 and 1.1 mV through the diode stack of vref, so it was not taken.

The channel benches now set reltol=1e-4 for every run, as the transient benches already did. `signoff sim signoff/hakea_band.toml f0_vs_q --corner ss_cold` and `--corner tt,ff_hot` on commit 40a7eb8 (extracted cores) converge at every point, f0_vs_q 0.53 to 4.16% with all four Q codes in range at the three corners.
