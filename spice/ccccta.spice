.subckt ccccta y x zp zn ip in op on ix it vdd vss
* NMOS in this kit gain about 5% of drain current per 100 mV of V_DS in weak inversion.
* Every NMOS copy is therefore a stacked-diode cascode, so that input and output see the same V_DS.

* LOOP BIAS
xnxr ix ix nxm vss sg13_lv_nmos w=2u l=2u
xnx nxm nxm vss vss sg13_lv_nmos w=0.5u l=10u
xnx1c g2 ix nx1 vss sg13_lv_nmos w=2u l=2u
xnx1 nx1 nxm vss vss sg13_lv_nmos w=0.5u l=10u
xnx2c px ix nx2 vss sg13_lv_nmos w=2u l=2u
xnx2 nx2 nxm vss vss sg13_lv_nmos w=0.5u l=10u
xpx px px vdd vdd sg13_lv_pmos w=2u l=4u
xpx1 gr px vdd vdd sg13_lv_pmos w=2u l=4u

* TRANSLINEAR LOOP
* NMOS in isolated p-wells with bulk on source, PMOS bulk on source, so both halves follow
* exp(dV/(n U_T)). W/L = 1/6 keeps V_GS near 80 mV at 0.66 nA and weak inversion at 16.5 nA.
xm1 g1 g1 y y sg13_lv_nmos w=1u l=6u
xm3 d3 g1 x x sg13_lv_nmos w=1u l=6u
xiso1 y vdd vss isolbox l=8u w=4u
xiso3 x vdd vss isolbox l=8u w=4u
xm2 g2 g2 y y sg13_lv_pmos w=8u l=2u
xm4 d4 g2 x x sg13_lv_pmos w=8u l=2u
* Replica diode on top of M1 drives the cascode of M3, which then holds d3 at g1.
* M3 sees the V_DS of M1, so triode and drain-induced errors cancel in the loop.
xmr gr gr g1 vss sg13_lv_nmos w=2u l=2u
xm3c d3c gr d3 vss sg13_lv_nmos w=2u l=2u

* X CURRENT MIRRORS
* Wide PMOS keep V_SG low at the 38 nA peak
xp3 d3c d3c vdd vdd sg13_lv_pmos w=8u l=2u
xp3a n3 d3c vdd vdd sg13_lv_pmos w=8u l=2u
xp3b zn d3c vdd vdd sg13_lv_pmos w=8u l=2u
xn4r d4 d4 n4m vss sg13_lv_nmos w=4u l=2u
xn4 n4m n4m vss vss sg13_lv_nmos w=1u l=10u
xn4ac p4 d4 n4a vss sg13_lv_nmos w=4u l=2u
xn4a n4a n4m vss vss sg13_lv_nmos w=1u l=10u
xn4bc zn d4 n4b vss sg13_lv_nmos w=4u l=2u
xn4b n4b n4m vss vss sg13_lv_nmos w=1u l=10u
xp4 p4 p4 vdd vdd sg13_lv_pmos w=8u l=2u
xp4a zp p4 vdd vdd sg13_lv_pmos w=8u l=2u
xn3r n3 n3 n3m vss sg13_lv_nmos w=4u l=2u
xn3 n3m n3m vss vss sg13_lv_nmos w=1u l=10u
xn3ac zp n3 n3a vss sg13_lv_nmos w=4u l=2u
xn3a n3a n3m vss vss sg13_lv_nmos w=1u l=10u

* OTA TAIL
xntr it it ntm vss sg13_lv_nmos w=4u l=2u
xnt ntm ntm vss vss sg13_lv_nmos w=2u l=10u ng=2
xntac sa it nta vss sg13_lv_nmos w=2u l=2u
xnta nta ntm vss vss sg13_lv_nmos w=1u l=10u
xntbc sb it ntb vss sg13_lv_nmos w=2u l=2u
xntb ntb ntm vss vss sg13_lv_nmos w=1u l=10u

* DOUBLET INPUT PAIRS
* Units of 2u/2u in the ratio 11:3 (3.67 against 2 + sqrt 3), so k = 1.485
xma1 a ip sa vss sg13_lv_nmos w=22u l=2u ng=11
xma2 b in sa vss sg13_lv_nmos w=6u l=2u ng=3
xmb1 a ip sb vss sg13_lv_nmos w=6u l=2u ng=3
xmb2 b in sb vss sg13_lv_nmos w=22u l=2u ng=11

* OTA LOADS AND OUTPUTS
xpa a a vdd vdd sg13_lv_pmos w=4u l=2u
xpa1 op a vdd vdd sg13_lv_pmos w=4u l=2u
xpa2 na a vdd vdd sg13_lv_pmos w=4u l=2u
xpb b b vdd vdd sg13_lv_pmos w=4u l=2u
xpb1 on b vdd vdd sg13_lv_pmos w=4u l=2u
xpb2 nb b vdd vdd sg13_lv_pmos w=4u l=2u
xnar na na nam vss sg13_lv_nmos w=4u l=2u
xna nam nam vss vss sg13_lv_nmos w=1u l=10u
xna1c on na na1 vss sg13_lv_nmos w=4u l=2u
xna1 na1 nam vss vss sg13_lv_nmos w=1u l=10u
xnbr nb nb nbm vss sg13_lv_nmos w=4u l=2u
xnb nbm nbm vss vss sg13_lv_nmos w=1u l=10u
xnb1c op nb nb1 vss sg13_lv_nmos w=4u l=2u
xnb1 nb1 nbm vss vss sg13_lv_nmos w=1u l=10u

* WIRE LOADS
xc1 g1 vss cparasitic c=3f
xc2 g2 vss cparasitic c=3f
xc3 d3c vss cparasitic c=4f
xc4 d4 vss cparasitic c=4f
xc5 x vss cparasitic c=4f
xc6 y vss cparasitic c=4f
xc7 a vss cparasitic c=4f
xc8 b vss cparasitic c=4f
xc9 sa vss cparasitic c=2f
xc10 sb vss cparasitic c=2f
xc11 px vss cparasitic c=2f
xc12 n3 vss cparasitic c=2f
xc13 p4 vss cparasitic c=2f
xc14 na vss cparasitic c=2f
xc15 nb vss cparasitic c=2f
xc16 gr vss cparasitic c=2f
xc17 nxm vss cparasitic c=2f
xc18 ntm vss cparasitic c=2f
.ends ccccta
