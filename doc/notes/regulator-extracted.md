# Regulator and Q on the drawn core

## Failure

The schematic core carried wire loads of 2 to 4 fF a node. The drawn core puts 130 to 195 fF on each node of the M1 drain regulator (d1, g1, ma, ta, r1) and 150 to 260 fF on the OTA loads (a, b) and the X mirrors (d3, d4, n3, p4, n5). On the extracted core, with the channel otherwise unchanged:

- The regulator's phase margin fell from 47.8 to 58.9 degrees (schematic) to 9.3 degrees at ss_cold, 1 kHz and 14.7 degrees at ff_hot, 5 kHz (`stability`, extracted core, runs `--out build/st_ssx` and `build/st_ffx`).
- Q at code 0 rose from 4.74 (schematic) to 6.16 at ff_hot, 5 kHz, so f0_vs_q gave no figure there (`f0_vs_q --corner ff_hot --at top=1 --at upper=1`, extracted).

## Cause

- The regulator is a two-stage loop in which M1 is the second stage, with only I_x to give it gm, and Miller compensation across M1. With 37 fF of Miller capacitance against about 0.2 pF on each of d1 and g1, its second pole sat below the crossover.
- Q rises with the phase lag of the two integrators at f0. Scaling the extracted capacitance of the core on copies of the ff_hot, 5 kHz run showed where it comes from (runs on copies, not kept): with the regulator's nodes at 0.3 of their capacitance Q at code 0 was still 6.0, with every node at 0.3 it was 5.05, and at 0.1 it was 4.84, so the lag comes from the OTA loads and the X mirrors, not from the regulator. It grows with f0 at a given core current: at ff_hot, 1 kHz, Q at code 0 is 4.42 with the core at the top setting's currents and 4.83 at a fifth of them.

## Fix

- The Miller capacitor grew from 5u to 17u square (0.43 pF) and the regulator's tail fell from I_x/2 to I_x/4. Attempts on the extracted netlist at ff_hot, 5 kHz, before the layout was redrawn: 10u square gave 33.5 degrees, 14u square 40.8 degrees, 14u with the tail halved 47.7 degrees, and a faster load mirror (1u/4u instead of two 0.3u/60u rungs) made it worse (-1.5 degrees), because the slow mirror had been halving the first stage's gm at the crossover. With the redrawn core, stability is 53.5 to 56.9 degrees at ss_cold and 49.6 to 52.8 degrees at ff_hot over the four settings (`stability`, extracted, `--out build/st_ssx2` and `build/st_ffx2`).
- A resistor of rhigh (0.5u by 29.5u) in series with C2 leads by 2 pi f R C, which cancels a lag that grows with f0. On copies of the extracted ff_hot runs, Q at code 0 came to 4.87, 4.64, 4.28 and 3.70 at the four settings, with f0 moving by at most 4.1% over the codes. The same resistor in series with C1 gave the same Q.
