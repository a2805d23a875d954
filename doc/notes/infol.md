# Input current follower: design notes

The figures below are from the schematic, in standalone ngspice runs of the block benches benches/infol_dc.sp and benches/infol_loop.sp (and variants of them with the first-cut netlists) at the corner named. Those runs were not kept.

## NMOS input stage at ff, 70 C

The first cut used an NMOS common-gate input device, with a stack of two NMOS diodes setting the amplifier's output level. At ff, 70 C and I_fb = 0.875 nA an NMOS conducts these currents at V_GS close to zero. Diode-connected devices from w=0.15u l=10u to w=1u l=1u all sat between 18 and 44 mV, even with 0.5 V of source bias, so the stack fell into triode and the DC error at iin reached 35 mV.

We moved to a PMOS input device and a PMOS stack, whose diodes keep about 0.12 V there. The PMOS bulks stay on vdd, because with bulk on source the same devices drop to about 30 mV at that corner.

## Output resistance of the NMOS stacks

A stack of four w=0.5u l=8u units changes its current by about 4% over 0.5 V of drain voltage. In the first cut this put 6% of I_fb of offset on out. The fold sink and the PMOS reference leg now sit under cascodes whose gates are on vref, so both see the same drain voltage and the offset stays under 0.5% of I_fb at 22 nA.
