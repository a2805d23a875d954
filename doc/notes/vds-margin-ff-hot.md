# V_DS margin at ff_hot, bottom of the upper range

## Failure

With the core of regulated M1 drains, `vds_margin` (schematic, `signoff sim signoff/hakea_band.toml vds_margin --corner ff_hot`, 48 instants over one period at the measured f0, Q = 2, thd input) gives -64.2 mV at 1 kHz and -10.8 mV at 5 kHz. At ss_cold the same bench gives +4.2 mV at 5 kHz and +88.0 mV at 1 kHz, so the window there is met (run `--out build/vds_ss2`).

Devices below saturation at ff_hot, 1 kHz, worst instant of the period:

| Device | V_DS | V_DSsat | Margin |
|---|---|---|---|
| bank, top rungs of the Q and feed sinks (xtb, xtq, xt0, xt1) | 58 mV | 122 mV | -64 mV |
| core 2, regulator tail xpx2 (I_x/2) | 92 mV | 117 mV | -25 mV |
| core 2, I_x source into M1 (xpx1) | 100 mV | 117 mV | -16 mV |
| follower, input device xm1 and the fold sink xnf | 115 to 120 mV | 121 to 122 mV | -6 and -2 mV |

At 5 kHz the same bank rungs sit at -11 mV and everything else clears.

## Cause

- The master string of the bank is eight equal rungs on one gate. At imaster/20 a finger and 70 C the composite diode sits at about 4 U_T, and its inner node at U_T ln 8 above vss, so the top rung of the master keeps only 52 mV. Each sink copies that rung at the same drain voltage through its cascode, which is what makes the copy exact (ib_range is met at ff_hot), but the top rung of each copy is then as far from saturation as the master's.
- The regulator's tail xpx2 sees V_SD = V_SG(xpr) + V_GS(xfb) - V_SG(xab). At ff_hot every one of these is small, and the NMOS follower's V_GS falls most. The same sum sets ta - g1 at ss_cold, where the PMOS pair device xab is the tightest device of the window. In weak inversion any resizing moves both by n U_T ln(ratio), so what xpx2 gains at ff_hot (U_T = 29.5 mV) xab loses at ss_cold (U_T = 23.5 mV) in the ratio of the two U_T.
- xpx1 feeds d1, which the regulator holds at vdd - V_SG(xpr). Its V_SD is the replica diode's V_SG at I_x, about 100 mV at ff_hot.

## Attempts

1. vref from a replica of the core's own P3 fingers and N4 unit (committed). vref rose by 11 mV at ss_cold, which balanced the I_x sink under M2 against xab there and closed ss_cold (+4.2 mV at 5 kHz, from -6.7 mV). ff_hot did not move, since none of its failing devices depends on vref.
2. Operating point only, not committed: xpr three times weaker (l=12u), the two followers 11u wide and M2 and M4 twice as wide. At ff_hot, 1 kHz, xpx1 moved from -15.6 to +22.4 mV and xpx2 from -24.2 to -9.5 mV (DC margins). The same change costs xab about 24 mV at ss_cold, where the channel then found no operating point in that trial.
3. Operating point only, not committed: every string of the bank's master and Q sinks made 5.7 times weaker (0.3u/34u fingers). The top rung of the feed sink moved from 58 to 103 mV against 122 mV of V_DSsat, so closing it this way needs strings about 20 times weaker.

## Status

Open, and listed in signoff/pending. ss_cold and tt are met on the schematic. A fix that holds at both ends needs a second stage in the regulator (an NMOS common-source stage driving g1, so that the PMOS pair no longer works against g1 at ss_cold and ta can move down at ff_hot) and a level-shifted master diode in the bank. Both change the drawn core or the bank's bias and are not built.

With the bank's sinks rebuilt from whole master fingers (the note on bank copies at ss, 0 C), `signoff sim signoff/hakea_band.toml vds_margin --corner tt,ss_cold,ff_hot` on commit 2f048f7 (extracted cores) gives +29.7 mV at tt, -15.7 mV at ss_cold (5 kHz, xab of core 2) and -65.5 mV at ff_hot (1 kHz, the top rung xt0r1 of the q0 sink; -12.5 mV at 5 kHz). The sink's top rung is now the master's own finger, and it still copies the master's top rung at a V_DS that the cascode on imaster sets, so the mechanism above is unchanged.
