# Gate current on the mirror gates

## Measurement

The `gate_leak` bench takes the operating point of the channel at Q code 0 and dumps, for every MOS device, the gate current of the PSP device inside the kit subcircuit (ige) with its parts towards source, drain and bulk (igs, igd, igb), next to the connections from `listing e`. The post step in benches/post.py finds each mirror's gate node, which is the gate of a diode-connected device that drives at least one more gate, and adds up the tunnelling current that the node loses:

- ige of every device whose gate sits on the node,
- less igd, igs and igb of every device whose drain, source or bulk sits on the node, since that part comes back.

The second term matters. A copy whose drain sits far above its gate (an output sink whose drain is switched to vdd, for example) tunnels from drain to gate and feeds the node. Adding magnitudes instead doubled the figure on it1, and the net figure agrees with the current balance of the node (bank output less diode current, 107 pA against 113 pA on it1 at ff_hot, bottom of the upper range, before the bank was resized).

The figure is the net current over the channel current of the node's diodes, which is the share by which the diode and every copy run low. vref counts as a mirror gate node, because its upper PMOS is a diode that also drives the cascodes of the follower and the OTA inputs. Q code 0 is used because it leaves pq with the smallest current. The row `gate_leak` holds the worst node to at most 1% at every corner and at both ends of both ranges.

## Results

Schematic, `signoff sim signoff/hakea_band.toml gate_leak --corner C --at upper=0,1 --at top=0,1`:

| Corner | Worst node | Worst figure | vref |
|---|---|---|---|
| ff_hot | it2 (1 kHz, lower range) | 5.35 to 6.50% | 0.36 to 0.40% |
| tt | it2 | 1.93 to 1.95% | 0.16 to 0.20% |
| ss_cold | it1 | 0.70 to 0.80% | 0.03 to 0.13% |

At ff_hot, top of the lower range:

| Node | Block | Net gate current | Bias current | Share |
|---|---|---|---|---|
| it2 | core 2, OTA tail | 2659 pA | 40.9 nA | 6.50% |
| it1 | core 1, OTA tail | 889 pA | 15.5 nA | 5.74% |
| ma | cores, M1 regulator load | 73 pA | 4.6 nA | 1.59% |
| ifb | follower bias diode | 299 pA | 21.5 nA | 1.39% |
| ix1, ix2 | cores, loop bias | 191 pA | 16.2 nA | 1.18% |
| n5 | core 1, lower-range fifth | 186 pA | 17.1 nA | 1.09% |
| nb | bank master | 1771 pA | 174 nA | 1.02% |
| pb | bank PMOS | 71 pA | 17.4 nA | 0.41% |

## Cause

In weak inversion both the channel charge and the drain current follow the same exponential, so the share is almost independent of the bias current (it2 runs 5.4% at 8.4 nA and 6.5% at 41 nA, both at ff_hot) and grows with W L over W/L, that is with the square of the channel length. The OTA tail node of each core carries about 2500 um2 of gate: the tail and output units are 4.8u/30u over 0.6u/60u, and each output has a second set of five such units in series for the lower range. Their tunnelling takes 6% of the tail current at ff_hot and 2% at tt.

## Attempts

In weak inversion the channel charge of a device falls linearly from source to drain, so a device that carries I over a length L holds Q = I L^2/(2 mu U_T) whatever its width, and a stack of rungs holds what one device of their total length would. A stack that carries no current holds its source-end charge over the whole length, twice that. So the share that a node loses goes with the square of the length of every device on its gate, and a copy divided by series stacking costs as much as it divides. This is an estimate from the device physics; the figures below are simulated.

1. Bank sinks made of whole master fingers (the fix of the bank copies at ss, 0 C, doc/notes/bank-copies-ss.md, taken back once and now in the bank). The long 0.88u/40u tops went, but nb moved only from 1.02% to 0.99% at ff_hot (top of the upper range): by the estimate above, the master's own twenty stacks and the vrefx buffer's output sink, 24 stacks at 1.2 imaster, hold about 85% of the charge on its gate. `signoff sim signoff/hakea_band.toml gate_leak --corner ff_hot` on the circuit of commit 773e352, extracted cores: 5.34 to 6.50%, it2 and it1 still the worst.
2. Trial on a copy of the core's schematic, with the bank of attempt 1: the gates of the sinks that the range leaves idle put on vss, `signoff sim ... gate_leak --schematic --corner ff_hot`. Upper range, with the lower range's ten series stacks off: 1.70 to 3.18%, it1 and it2 below 1%, the worst now ma of each core (3.18% at 1 kHz, 1.70% at 5 kHz), then ifb (1.39 to 1.46%), n5 (1.17 to 1.18%) and ix (1.18%). Lower range, with the upper sinks off: 5.19 to 5.99%, it2 and it1 still the worst, because the lower range's own five-unit stacks carry the charge.

3. Trial on a copy of the core's schematic: the idle sinks' gates on vss as in 2, and every NMOS of the core with a length of 24u or more shortened by 2.5 at the same W/L (widths held at 0.15u a finger at least, which raises W/L by a quarter on the narrow lower rungs), `signoff sim ... gate_leak --schematic --corner ff_hot,tt`. tt: 0.50 to 0.76%, within the row. ff_hot: 1.39 to 2.30%, the worst ma of each core (2.30% at 1 kHz, upper range, on 0.55 nA), then it2 and it1 in the lower range (1.48 to 1.59%), ifb (1.39 to 1.46%) and d3 of core 1 (1.09%); nb 0.99%. The cost is matching and Q: q_mismatch at tt, 5 kHz, 30 samples, schematic, gives Q of 1.57 to 1.90 (sigma/mean 3.95%) against 1.65 to 1.96 (3.10%) for the core of commit 773e352 in the same command, also on the schematic.

## Status

Open after three attempts. Shorter devices alone leave ff_hot at 2.3% and already cost a fifth more Q spread, since at the same W/L a quarter of the share costs twice the sigma. What is left is a gate buffer on each mirror node, which takes the tunnelling current from the supply instead of the diode, and it needs the core drawn again. Besides that, from the attempts: the idle sinks' gates switched to vss, the lower range's division by five taken without series stacks on it (for example from a tail diode of its own that the bank feeds at a fifth), and shorter lower rungs on ma, n5 and ix, where the square of the length trades against matching (at the same W/L, a quarter of the share costs twice the sigma). Outside the core, the follower's bias diode (ifb, six rungs of 0.3u/10u) sits at 1.39 to 1.46% at ff_hot. The row stands in signoff/pending with these figures.
