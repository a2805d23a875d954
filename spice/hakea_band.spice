.subckt hakea_band iin ibp ilp imaster upper q0 q1 vdd vss

* INPUT FOLLOWER
xfol iin x1 vref ifb fol_mid vdd vss infol

* BIQUAD
* Y1 sits on vrefx, because Y1 draws the mismatch of its two loop-bias copies and vref carries gate current only
xcc1 vrefx x1 c1 vss c1 vref ibp c1 ix1 it1 upper_sel lower_sel d11 sense1 vdd vss ccccta
xcc2 c1 vrefx vrefx c2 c2 vref ilp c1 ix2 it2 upper_sel lower_sel d12 sense2 vdd vss ccccta

* Tian probes of the M1 drain regulators, + on the amplifier input
vtian1 sense1 d11 dc 0 ac 0
itian1 vss sense1 dc 0 ac 0
vtian2 sense2 d12 dc 0 ac 0
itian2 vss sense2 dc 0 ac 0

* N-WELL JUNCTIONS OF THE LOOP PMOS
* M2 and M4 of each core sit in wells on y and x. The extracted core has no well diode, so the
* junctions are placed here, as the kit's deep n-well diode (the nearest model of an n-well to
* substrate junction) at the drawn wells: two of 9.36u by 8.06u on y, one on x.
xjy1a vrefx vss ddnwpsub w=9.36u l=8.06u
xjy1b vrefx vss ddnwpsub w=9.36u l=8.06u
xjx1 x1 vss ddnwpsub w=9.36u l=8.06u
xjy2a c1 vss ddnwpsub w=9.36u l=8.06u
xjy2b c1 vss ddnwpsub w=9.36u l=8.06u
xjx2 vrefx vss ddnwpsub w=9.36u l=8.06u

* N-WELL JUNCTIONS OF THE BANK AND THE FOLLOWER
* The vref stack's PMOS sit in wells on bank_va (xve1) and vref (xve2), the follower's xl2 and xm1
* in wells on fol_mid and iin. Each well is the device's active area plus the kit's NW.c
* enclosure of 0.31u on every side, fingers in one row and no tap. They are placed here and
* not in their cells, because the sign-off refuses ddnwpsub inside a cell.
xjva bank_va vss ddnwpsub w=0.77u l=11.3u
xjvref vref vss ddnwpsub w=0.77u l=91.3u
xjmid fol_mid vss ddnwpsub w=1.22u l=2.88u
xjiin iin vss ddnwpsub w=1.22u l=40.12u

* BIAS
xbias imaster upper q0 q1 ix1 ix2 it1 it2 ifb vref vrefx upper_sel lower_sel bank_va vdd vss biasbank

* PHASE LEAD OF THE SECOND INTEGRATOR
* The drawn cores lag by a phase that grows with f0, so Q at code 0 came to 6.0 at 5 kHz, ff_hot,
* against 3.7 at 200 Hz. A resistor in series with C2 leads by 2 pi f R C (0.05 rad at 5 kHz),
* which takes Q at code 0 to 3.7 to 4.9 at ff_hot over the four settings (f0_vs_q, extracted).
xr2 c2 c2b vss rhigh w=0.5u l=29.5u

* INTEGRATING CAPACITORS
* 16 units of 28.8 um square, 1.249 pF each (1.5 fF/um2 plus 40 aF/um of edge)
xc1u1 c1 vss cap_cmim w=28.8u l=28.8u
xc1u2 c1 vss cap_cmim w=28.8u l=28.8u
xc1u3 c1 vss cap_cmim w=28.8u l=28.8u
xc1u4 c1 vss cap_cmim w=28.8u l=28.8u
xc1u5 c1 vss cap_cmim w=28.8u l=28.8u
xc1u6 c1 vss cap_cmim w=28.8u l=28.8u
xc1u7 c1 vss cap_cmim w=28.8u l=28.8u
xc1u8 c1 vss cap_cmim w=28.8u l=28.8u
xc1u9 c1 vss cap_cmim w=28.8u l=28.8u
xc1u10 c1 vss cap_cmim w=28.8u l=28.8u
xc1u11 c1 vss cap_cmim w=28.8u l=28.8u
xc1u12 c1 vss cap_cmim w=28.8u l=28.8u
xc1u13 c1 vss cap_cmim w=28.8u l=28.8u
xc1u14 c1 vss cap_cmim w=28.8u l=28.8u
xc1u15 c1 vss cap_cmim w=28.8u l=28.8u
xc1u16 c1 vss cap_cmim w=28.8u l=28.8u
xc2u1 c2b vss cap_cmim w=28.8u l=28.8u
xc2u2 c2b vss cap_cmim w=28.8u l=28.8u
xc2u3 c2b vss cap_cmim w=28.8u l=28.8u
xc2u4 c2b vss cap_cmim w=28.8u l=28.8u
xc2u5 c2b vss cap_cmim w=28.8u l=28.8u
xc2u6 c2b vss cap_cmim w=28.8u l=28.8u
xc2u7 c2b vss cap_cmim w=28.8u l=28.8u
xc2u8 c2b vss cap_cmim w=28.8u l=28.8u
xc2u9 c2b vss cap_cmim w=28.8u l=28.8u
xc2u10 c2b vss cap_cmim w=28.8u l=28.8u
xc2u11 c2b vss cap_cmim w=28.8u l=28.8u
xc2u12 c2b vss cap_cmim w=28.8u l=28.8u
xc2u13 c2b vss cap_cmim w=28.8u l=28.8u
xc2u14 c2b vss cap_cmim w=28.8u l=28.8u
xc2u15 c2b vss cap_cmim w=28.8u l=28.8u
xc2u16 c2b vss cap_cmim w=28.8u l=28.8u

* VREF DECOUPLING
* vref is a diode stack of tens of MOhm, and the drawn cores couple their OTA nodes onto it: the
* ripple came to 2.1% of the c1 swing at 5 kHz and lowered THD to -38.8 dBc there (extracted).
* Four capacitor units (5 pF) take it to about 0.5%. Half go to vdd, so that vref still splits a
* fast supply step as its stack does, and starts near vdd/2 at power-up.
xcv1 vref vss cap_cmim w=28.8u l=28.8u
xcv2 vref vss cap_cmim w=28.8u l=28.8u
xcv3 vdd vref cap_cmim w=28.8u l=28.8u
xcv4 vdd vref cap_cmim w=28.8u l=28.8u

* WIRE LOADS
* Capacitor plates and the routes between the two cores
xw1 c1 vss cparasitic c=40f
xw2 c2 vss cparasitic c=30f
xw3 x1 vss cparasitic c=15f
xw4 vrefx vss cparasitic c=30f
xw5 vref vss cparasitic c=30f
xw6 ix1 vss cparasitic c=10f
xw7 ix2 vss cparasitic c=10f
xw8 it1 vss cparasitic c=10f
xw9 it2 vss cparasitic c=10f
xw10 ifb vss cparasitic c=10f
.ends hakea_band
