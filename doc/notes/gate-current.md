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

## Status

Open, and the fix lies in the core. The tail units need about a third of their channel length at the same W/L, which by the square law brings the share to about 0.7% at ff_hot (an estimate, not simulated), or a gate buffer on it that feeds the copies' gates from the supply. Shorter units lose output resistance, which the lower range needs. The same holds to a lesser degree for ma, ix and n5 of the core. Outside the core, the follower's bias diode (ifb, six rungs of 0.3u/10u) and the bank master (nb) sit at 1.4% and 1.0% at ff_hot. The row stands in signoff/pending with these figures.
