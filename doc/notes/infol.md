# Input current follower: design notes

The follower holds iin at vref and copies the input current into out, which drives the X terminal of the first CCCII. A PMOS input device (xm1) has its source on iin and carries the class-A bias ib from xca plus the input current into the fold node. The fold sink takes 2 ib, so the output cascode xnf passes ib minus the input current into out, and the cancel copy xcc puts ib back into out. What leaves out is the input current. A low-gain PMOS amplifier compares iin with vref and drives the gate of xm1 (node drive).

The bias current ib comes from the bias bank at I_B/2 in both ranges, 4.4 to 22 nA at 27 C, and follows absolute temperature. Every NMOS current in the block is a copy of the ib diode, and every PMOS current is a copy of the PMOS diode in the reference leg.

| Device | Size | Role |
|---|---|---|
| xd1 to xd6 | 6 rungs of w=0.3u l=10u | ib diode |
| xf1 to xf6 | 6 rungs, two stacks | fold sink, 2 ib |
| xs1 to xs6 | 6 rungs | amplifier load sink, ib |
| xr1 to xr6 | 6 rungs | reference leg, ib |
| xnf, xnr | w=2u l=16u, gates on iin | cascodes of the fold sink and of the reference leg |
| xpr, xpa, xpc | 14 units of w=0.15u l=10u, two in series | PMOS diode, class-A bias, cancel copy, ib each |
| xpt | 22 units | amplifier tail, 1.57 ib |
| xca, xcc | w=4u l=2u, gates on vref | PMOS cascodes |
| xma, xmb | 2 units of w=0.5u l=0.5u | amplifier pair |
| xl1 | 14 units of w=0.5u l=0.5u | load diode from tail to mid |
| xl2 | 2 units of w=0.6u l=0.6u, n-well on mid | load diode from mid to drive |
| xm1 | 40 units of w=0.6u l=0.6u, n-well on iin | input device |

The block draws 4.57 ib from the supply (reference leg, class-A bias, cancel copy and tail), which is 100 nA at 22 nA.

## Drive node headroom at ss, 1.08 V, 0 C

In the previous revision the input device had its n-well on vdd and needed V_SG of 0.40 to 0.43 V at ss_cold. With vref at 0.50 V the drive node sat at 82 mV at 22 nA, the load sink under it ran at 41 mV of V_DS and carried 20 nA against 22 nA, and the DC error at iin reached 6.3 mV. The loop gain fell to 1.27 there.

We made these changes:

- xm1 sits in its own n-well on iin. Without the body effect its V_SG at ss_cold falls by about 0.1 V, and the loop gain rises from about A/n to about A, because the source of xm1 no longer drives the back gate against the amplifier.
- xm1 went from W/L = 7 to W/L = 40. drive now rests at 235 mV at ss_cold and 22 nA, and at 228 mV with the input at its positive peak.
- The bias diode and its copies became stacks of six w=0.3u l=10u rungs (see below). Such a stack needs about 0.21 V of drain at ss_cold and 22 nA, which drive and fold now give.

A larger xm1 would raise drive further, but its gate capacitance to iin puts a right-half-plane zero into the loop. At l=0.7u and the same W/L the V_DS margin rose to 17 mV, and the phase margin fell to 54 degrees in the block bench at tt and to 52.6 degrees in the channel, so we kept l=0.6u. Those variant runs were not kept.

## Level step in the amplifier load

The load diodes set the level that drive takes when sense equals vref. In the previous revision xl1 matched xmb and xl2 matched xm1, so mid sat at vref and drive at vref - V_SG(xm1). With its n-well on iin, V_SG(xm1) is small at ff_hot, and xl2, whose V_SD equals that V_SG, sits in triode while xm1 sits at about 115 mV. Already at W/L = 14 with matched load diodes, xl2 sat at 53 mV at ff_hot and 4.4 nA and the DC error there was -3.0 mV. At W/L = 40, V_SG(xm1) falls to 10 mV.

xl1 now runs 9.3 times sparser than xmb, so mid rests 63 to 80 mV above vref, and xl2 runs 8.6 times denser than xm1, so drive still rests at vref - V_SG(xm1). xl2 then sits at 92 mV at ff_hot and 4.4 nA. The two steps come from devices with their n-wells on different nodes, whose slope factors differ slightly. This and the triode that remains in xl1 and xl2 give the DC error of -2.2 mV at ff_hot and 4.4 nA.

## Bias stacks at ff, 70 C

At ff_hot an NMOS diode at a few nA sits in triode, and its copies, at a larger V_DS, carry more than the diode. The earlier diode of four w=1u l=8u rungs (two legs) sat at 98 mV at ff_hot and 5 nA, and its copies ran 7 to 10% high at 0.3 to 0.6 V. Six rungs of w=0.3u l=10u bring the diode to 90 mV at 5 nA (4.4 nA at 27 C) with a much smaller drain dependence, and in the block the copies run 1.9% above their ratio to ib at drain voltages of 0.44 to 0.55 V. Gate tunnelling on the ib node takes 1.3% of ib from the diode there and offsets part of the drain-voltage error. Seven rungs would cut the copy error by about a third and need about 12 mV more drain at ss_cold. Five rungs, tried in the block, raised it to 3.0% and gave 13 mV of margin back. The stack comparisons were single-stack and variant runs that were not kept.

The reference leg now runs a full stack at ib. A twelve-rung stack at ib/2 runs 0.06 to 1.2% low against the six-rung stacks over the corners, and that error appears twice in the output offset.

## Cascode gates on iin

The fold node swings with the signal, because the signal current flows through xnf. With the gates of xnf and xnr on vref, 32 um2 of gate coupled that swing into vref, which is a high-impedance node shared with the cores. At 5 kHz the vref swing per ampere of input doubled against the previous revision, and the deviation of the band-pass shape rose from 0.77 to 1.47 dB (function bench, tt, upper range). Both gates now sit on iin, which rests within a few mV of vref, and the deviation is 0.81 dB.

The price is phase margin. fold now follows iin as a source follower and couples into drive through xm1. With l=0.7u the block phase margin fell from 62 to 64 degrees to 52 to 60 degrees when the gates moved to iin, which is one reason xm1 went back to l=0.6u. A capacitor that holds fold would restore it (1 pF on fold gave 67 degrees at tt), but fold carries up to 30 mV of signal and such a capacitor would take about 10% of the signal current at 5 kHz (an estimate).

## Figures

From the schematic with estimated wire loads, in `signoff sim signoff/hakea_band.toml infol_dc --corner CORNER --out build/follower` and the same command for infol_loop, at each corner. The bench sets vref at 0.50, 0.55 and 0.64 V (ss_cold, tt, ff_hot), scales ib with absolute temperature from 4.4 and 22 nA at 27 C, and holds the top point at 22 nA at 0 C. The source is the channel's, 1 GOhm and 1 pF to 0.53 V. The earlier benches held vref at 0.55 V at every corner and ran ib at 0.875 and 22 nA. The DC error at the peaks is taken with the rated input of 0.2 I_B = 0.4 ib, and the offset is out minus the current that enters the pin, so the DC current of the source does not count as offset.

| Figure | ss_cold 4.0 nA | ss_cold 22 nA | tt 4.4 nA | tt 22 nA | ff_hot 5.0 nA | ff_hot 25 nA |
|---|---|---|---|---|---|---|
| DC error at rest (mV) | 0.11 | 0.05 | -0.56 | -0.39 | -2.15 | -1.33 |
| DC error at the peak (mV) | -3.7 | -3.8 | -4.7 | -4.7 | -7.1 | -6.2 |
| gain out/iin at 10 Hz | 0.9964 | 0.9960 | 0.9966 | 0.9965 | 0.9963 | 0.9967 |
| large-signal gain over the peaks | 0.9961 | 0.9958 | 0.9964 | 0.9963 | 0.9961 | 0.9966 |
| output offset (% of ib) | -0.29 | -0.53 | -0.21 | -0.23 | 0.32 | -0.01 |
| input resistance at 10 Hz (MOhm) | 2.08 | 0.39 | 2.09 | 0.42 | 2.17 | 0.43 |
| drive at rest (mV) | 284 | 235 | 421 | 370 | 628 | 569 |
| worst bias copy against ib (%) | -0.42 | -1.22 | 0.58 | -0.55 | 1.87 | -0.54 |
| worst V_DS - V_DSsat (mV) | 90 (xnf) | 14 (xs1) | 39 (xnf) | 82 (xnf) | -24 (xnf) | 22 (xnf) |
| loop gain | 2.54 | 2.52 | 2.60 | 2.56 | 2.64 | 2.62 |
| phase margin (deg) | 64.2 | 58.4 | 62.9 | 57.2 | 62.9 | 55.2 |
| crossover (kHz) | 38 | 204 | 37 | 185 | 37 | 182 |
| supply current (nA) | 18.2 | 99.2 | 20.2 | 99.9 | 23.4 | 114.4 |

The V_DS margin is the worst over rest and both peaks. It counts the output rungs of the stacks and every device that is not diode-connected, and leaves out the diodes and the inner rungs. xnf and xca sit at V_GS = V_DS only because iin and out rest at their gate voltage, so they count. At tt and ff_hot the smallest margins belong to xnf at the positive peak, where it carries 0.6 ib at V_DS = V_GS. The margin is required at ss_cold only.

The previous revision, in the same benches and runs (`--out build/follower_old`), gave at ss_cold and 22 nA a DC error of 6.3 mV, drive at 82 mV, a V_DS margin of -67 mV on xs1 and a loop gain of 1.27, and -16 mV of margin at 4.0 nA. At the other five points the loop gain was 2.18 to 2.39 with phase margins of 100 to 105 degrees.

In the channel, `signoff sim signoff/hakea_band.toml stability --corner CORNER --at upper=0,1 --at top=0,1 --out build/follower` gave a follower phase margin of 55.9 to 64.7 degrees over the three corners and four settings. At tt, `function --at upper=0,1` gave 0.73 and 0.81 dB and `thd --at upper=0,1 --at top=0,1` gave -46.7 to -44.4 dBc (`--out build/follower_fn`), and `supply` gave 1.196 uA.

## Open points

- The V_DS margin at ss_cold and 22 nA is 14 mV on the load sink at the positive peak. Mismatch was not run on the block.
- The bias copies run 1.87% above their ratio at ff_hot and 4.4 nA, close to the 2% we aim for.
- The n-wells of xm1 (on iin) and xl2 (on mid) have no diode to the substrate in the schematic, like the other PMOS with bulk on source.
- xnf and xnr put 64 um2 of gate on iin. Their tunnelling current enters the offset figure above, but it has not been looked at separately on the channel.
- The NMOS input stage of the first cut lost its diodes to triode at ff_hot, which is why the input device is a PMOS. The PMOS mirror diode keeps about 0.18 V at ff_hot and 4.4 nA.
