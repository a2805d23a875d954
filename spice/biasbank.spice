.subckt biasbank imaster upper q0 q1 ix1 ix2 it1 it2 ifb vref vrefx upper_sel lower_sel va vdd vss

* MASTER MIRROR
* A finger is a string of eight w=0.5u l=10u rungs at imaster/20. At 35 nA, ff, 70 C a
* single rung would sit near V_GS = 0, and the string keeps the diode at about 4 U_T.
* The stacked cascode on the imaster line holds the top drain of every sink at nb, as in the master.
xmc1 imaster imaster mc vss sg13_lv_nmos w=10u l=10u ng=20
xmc2 mc imaster nb vss sg13_lv_nmos w=10u l=10u ng=20
xm1 nb nb m1 vss sg13_lv_nmos w=10u l=10u ng=20
xm2 m1 nb m2 vss sg13_lv_nmos w=10u l=10u ng=20
xm3 m2 nb m3 vss sg13_lv_nmos w=10u l=10u ng=20
xm4 m3 nb m4 vss sg13_lv_nmos w=10u l=10u ng=20
xm5 m4 nb m5 vss sg13_lv_nmos w=10u l=10u ng=20
xm6 m5 nb m6 vss sg13_lv_nmos w=10u l=10u ng=20
xm7 m6 nb m7 vss sg13_lv_nmos w=10u l=10u ng=20
xm8 m7 nb vss vss sg13_lv_nmos w=10u l=10u ng=20

* MASTER SINKS
* Each sink is whole fingers of the master, eight w=0.5u l=10u rungs, so that its ratio is a
* count of fingers at every corner. Sinks that shared the master's lower rungs under tops of
* another geometry ran 6 to 8% high at ss, 0 C. The stacked cascode on the imaster line holds
* the top drain of every sink at nb, as in the master, because this NMOS gains about 18 % from
* V_DS = 0.3 V to 0.8 V even at l=8u.

* bank feed, imaster/10: two fingers
xtbr1 tb nb tb1 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr2 tb1 nb tb2 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr3 tb2 nb tb3 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr4 tb3 nb tb4 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr5 tb4 nb tb5 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr6 tb5 nb tb6 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr7 tb6 nb tb7 vss sg13_lv_nmos w=1u l=10u ng=2
xtbr8 tb7 nb vss vss sg13_lv_nmos w=1u l=10u ng=2
xcb2 cb imaster tb vss sg13_lv_nmos w=2u l=20u ng=2
xcb1 pb imaster cb vss sg13_lv_nmos w=2u l=20u ng=2

* Q base group, imaster/20: one finger
xtqr1 tq nb tq1 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr2 tq1 nb tq2 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr3 tq2 nb tq3 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr4 tq3 nb tq4 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr5 tq4 nb tq5 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr6 tq5 nb tq6 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr7 tq6 nb tq7 vss sg13_lv_nmos w=0.5u l=10u ng=1
xtqr8 tq7 nb vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xcq2 cq imaster tq vss sg13_lv_nmos w=1u l=20u
xcq1 pq imaster cq vss sg13_lv_nmos w=1u l=20u

* Q group of q0, imaster/20: one finger
xt0r1 t0 nb t01 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r2 t01 nb t02 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r3 t02 nb t03 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r4 t03 nb t04 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r5 t04 nb t05 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r6 t05 nb t06 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r7 t06 nb t07 vss sg13_lv_nmos w=0.5u l=10u ng=1
xt0r8 t07 nb vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xc02 c0 imaster t0 vss sg13_lv_nmos w=1u l=20u
xc01 g0 imaster c0 vss sg13_lv_nmos w=1u l=20u
xsw0a pq q0i g0 vss sg13_lv_nmos w=0.15u l=0.3u
xsw0b vdd q0b g0 vss sg13_lv_nmos w=0.15u l=0.3u

* Q group of q1, imaster/10: two fingers
xt1r1 t1 nb t11 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r2 t11 nb t12 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r3 t12 nb t13 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r4 t13 nb t14 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r5 t14 nb t15 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r6 t15 nb t16 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r7 t16 nb t17 vss sg13_lv_nmos w=1u l=10u ng=2
xt1r8 t17 nb vss vss sg13_lv_nmos w=1u l=10u ng=2
xc12 c1 imaster t1 vss sg13_lv_nmos w=2u l=20u ng=2
xc11 g1 imaster c1 vss sg13_lv_nmos w=2u l=20u ng=2
xsw1a pq q1i g1 vss sg13_lv_nmos w=0.15u l=0.3u
xsw1b vdd q1b g1 vss sg13_lv_nmos w=0.15u l=0.3u

* BANK FOR IT2, IX1, IX2, IFB
* A finger is three w=0.15u l=10u rungs at imaster/160. Three rungs hold a copy within
* 0.3 % of the diode from V_SD = 0.5 V to 1.25 V. The narrow rung keeps gate tunnelling
* on pb small (w=0.5u fingers cost 1.8 % of I_B at ff, 70 C), and the diode runs at twice
* the unit current for the same reason.
xpb1 pb1 pb vdd vdd sg13_lv_pmos w=2.4u l=10u ng=16
xpb2 pb2 pb pb1 vdd sg13_lv_pmos w=2.4u l=10u ng=16
xpb3 pb pb pb2 vdd sg13_lv_pmos w=2.4u l=10u ng=16

* Every output takes all of its fingers in both ranges, because the cores divide by five
* in the lower range.
* it2, 8 u on 40 fingers
xa21 a21 pb vdd vdd sg13_lv_pmos w=6u l=10u ng=40
xa22 a22 pb a21 vdd sg13_lv_pmos w=6u l=10u ng=40
xa23 it2 pb a22 vdd sg13_lv_pmos w=6u l=10u ng=40

* ix1, 3 u on 15 fingers
xax11 ax11 pb vdd vdd sg13_lv_pmos w=2.25u l=10u ng=15
xax12 ax12 pb ax11 vdd sg13_lv_pmos w=2.25u l=10u ng=15
xax13 ix1 pb ax12 vdd sg13_lv_pmos w=2.25u l=10u ng=15

* ix2, 3 u on 15 fingers
xax21 ax21 pb vdd vdd sg13_lv_pmos w=2.25u l=10u ng=15
xax22 ax22 pb ax21 vdd sg13_lv_pmos w=2.25u l=10u ng=15
xax23 ix2 pb ax22 vdd sg13_lv_pmos w=2.25u l=10u ng=15

* ifb, 4 u on 20 fingers
xaf1 af1 pb vdd vdd sg13_lv_pmos w=3u l=10u ng=20
xaf2 af2 pb af1 vdd sg13_lv_pmos w=3u l=10u ng=20
xaf3 ifb pb af2 vdd sg13_lv_pmos w=3u l=10u ng=20

* BANK FOR IT1
* N groups of imaster/20 into eight fingers, it1 on 15 fingers, so it1 = 3 N u
xpq1 pq1 pq vdd vdd sg13_lv_pmos w=1.2u l=10u ng=8
xpq2 pq2 pq pq1 vdd sg13_lv_pmos w=1.2u l=10u ng=8
xpq3 pq pq pq2 vdd sg13_lv_pmos w=1.2u l=10u ng=8
xat1 at1 pq vdd vdd sg13_lv_pmos w=2.25u l=10u ng=15
xat2 at2 pq at1 vdd sg13_lv_pmos w=2.25u l=10u ng=15
xat3 it1 pq at2 vdd sg13_lv_pmos w=2.25u l=10u ng=15

* VREF
* Replicas of P3 and of the N4 unit carry one current and two PMOS diodes, each with bulk on
* source, split the gap between them. vref then follows (vdd - V_SG(P3) + V_GS(N4))/2, the
* centre of the X window. The lower diode is nine times longer, which lifts vref by about 40 mV,
* because the g2 sink under M2 of the second core sets the lower edge of its Y window at
* ss_cold. The branch current is set by the supply, not by imaster, because only a diode stack
* across the supply follows the window as vdd moves.
xvp va va vdd vdd sg13_lv_pmos w=8u l=4u ng=5 ; P3
xve1 vref vref va va sg13_lv_pmos w=0.15u l=10u             ; n-well on va, a pin for its junction
xve2 vb vb vref vref sg13_lv_pmos w=0.15u l=90u
xvnu vb vb vnm vss sg13_lv_nmos w=0.6u l=7.5u ; N4 unit
xvnl vnm vb vss vss sg13_lv_nmos w=0.3u l=30u

* VREFX BUFFER
* Two-stage Miller amplifier in unity gain, tail imaster/10, output stage 1.2 imaster.
* The sink is three times what the tracking error needs in steady state: at power-up, with c1
* near 0 V and a Z2+ gain of 1.03 or more, a 0.4 imaster sink let vrefx run up to 0.96 V and stay.
xbs1 tail nb bs1 vss sg13_lv_nmos w=1u l=10u ng=2
xbs2 bs1 nb bs2 vss sg13_lv_nmos w=1u l=10u ng=2
xbs3 bs2 nb bs3 vss sg13_lv_nmos w=1u l=10u ng=2
xbs4 bs3 nb bs4 vss sg13_lv_nmos w=1u l=10u ng=2
xbs5 bs4 nb bs5 vss sg13_lv_nmos w=1u l=10u ng=2
xbs6 bs5 nb bs6 vss sg13_lv_nmos w=1u l=10u ng=2
xbs7 bs6 nb bs7 vss sg13_lv_nmos w=1u l=10u ng=2
xbs8 bs7 nb vss vss sg13_lv_nmos w=1u l=10u ng=2
xbi1 d1 tian_in tail vss sg13_lv_nmos w=4u l=4u
xbi2 d2 vref tail vss sg13_lv_nmos w=4u l=4u
xbl1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u
xbl2 d2 d1 vdd vdd sg13_lv_pmos w=1u l=4u
xbo vrefx d2 vdd vdd sg13_lv_pmos w=24u l=4u ng=24 ; 24 load fingers at 24 times their current, so d2 rests at d1
xbo1 vrefx nb bo1 vss sg13_lv_nmos w=12u l=10u ng=24
xbo2 bo1 nb bo2 vss sg13_lv_nmos w=12u l=10u ng=24
xbo3 bo2 nb bo3 vss sg13_lv_nmos w=12u l=10u ng=24
xbo4 bo3 nb bo4 vss sg13_lv_nmos w=12u l=10u ng=24
xbo5 bo4 nb bo5 vss sg13_lv_nmos w=12u l=10u ng=24
xbo6 bo5 nb bo6 vss sg13_lv_nmos w=12u l=10u ng=24
xbo7 bo6 nb bo7 vss sg13_lv_nmos w=12u l=10u ng=24
xbo8 bo7 nb vss vss sg13_lv_nmos w=12u l=10u ng=24
xcc d2 vrefx cap_cmim w=18u l=18u

* Tian probe, plus side on the amplifier input
vtian tian_in vrefx dc 0 ac 0
itian vss tian_in dc 0 ac 0

* SWITCH DRIVERS
* Steering switches and their drivers carry the prefix xsw, which the V_DS margin bench leaves out
* l=1u keeps the off device of each inverter to a few nA at ff, 70 C
xswu1 lower_sel upper vdd vdd sg13_lv_pmos w=0.6u l=1u
xswu2 lower_sel upper vss vss sg13_lv_nmos w=0.3u l=1u
xswu3 upper_sel lower_sel vdd vdd sg13_lv_pmos w=0.6u l=1u
xswu4 upper_sel lower_sel vss vss sg13_lv_nmos w=0.3u l=1u
xsw01 q0b q0 vdd vdd sg13_lv_pmos w=0.6u l=1u
xsw02 q0b q0 vss vss sg13_lv_nmos w=0.3u l=1u
xsw03 q0i q0b vdd vdd sg13_lv_pmos w=0.6u l=1u
xsw04 q0i q0b vss vss sg13_lv_nmos w=0.3u l=1u
xsw11 q1b q1 vdd vdd sg13_lv_pmos w=0.6u l=1u
xsw12 q1b q1 vss vss sg13_lv_nmos w=0.3u l=1u
xsw13 q1i q1b vdd vdd sg13_lv_pmos w=0.6u l=1u
xsw14 q1i q1b vss vss sg13_lv_nmos w=0.3u l=1u

* WIRE LOADS
xcw1 imaster vss cparasitic c=10f
xcw2 nb vss cparasitic c=20f
xcw3 pb vss cparasitic c=20f
xcw4 pq vss cparasitic c=10f
xcw5 it2 vss cparasitic c=5f
xcw6 ix1 vss cparasitic c=5f
xcw7 ix2 vss cparasitic c=5f
xcw8 it1 vss cparasitic c=5f
xcw9 ifb vss cparasitic c=5f
xcw10 vref vss cparasitic c=5f
xcw11 vrefx vss cparasitic c=5f
xcw12 d1 vss cparasitic c=3f
xcw13 d2 vss cparasitic c=3f
xcw14 tail vss cparasitic c=2f
xcw15 va vss cparasitic c=2f
xcw16 vb vss cparasitic c=2f
xcw17 g0 vss cparasitic c=2f
xcw18 g1 vss cparasitic c=2f
xcw24 lower_sel vss cparasitic c=3f
xcw25 upper_sel vss cparasitic c=3f
xcw26 q0b vss cparasitic c=2f
xcw27 q0i vss cparasitic c=2f
xcw28 q1b vss cparasitic c=2f
xcw29 q1i vss cparasitic c=2f
.ends biasbank
