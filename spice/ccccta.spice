.subckt ccccta y x zp zn ip in op on ix it upper lower vdd vss
* The bias bank feeds the core at the upper range's currents in both ranges. In the lower range
* every output that sets a filter coefficient is divided by five here, by PMOS fingers only.
* NMOS rungs in series do not divide accurately in this kit (a five-rung stack gave 0.71 of a
* fifth at ff, 70 C), so no NMOS copy is ever split.

* LOOP BIAS
* Long NMOS units (0.3u/60u) keep the diode near 4 U_T at 3.3 nA, ff, 70 C. Each copy sits under
* a cascode from the stacked diode, so copy and diode see one V_DS.
xbxc ix ix bxm vss sg13_lv_nmos w=1u l=2u
xbx bxm bxm vss vss sg13_lv_nmos w=0.3u l=60u
xbx1c g2 ix bx1 vss sg13_lv_nmos w=1u l=2u             ; I_x sink under M2
xbx1 bx1 bxm vss vss sg13_lv_nmos w=0.3u l=60u
xbx2c px ix bx2 vss sg13_lv_nmos w=1u l=2u             ; I_x into the PMOS mirror
xbx2 bx2 bxm vss vss sg13_lv_nmos w=0.3u l=60u
xbx3c r1 ix bx3 vss sg13_lv_nmos w=1u l=2u             ; I_x into the P3 replica
xbx3 bx3 bxm vss vss sg13_lv_nmos w=0.3u l=60u
xpx px px vdd vdd sg13_lv_pmos w=2u l=4u
xpx1 d1 px vdd vdd sg13_lv_pmos w=2u l=4u              ; I_x into M1
xpx2 ta px vdd vdd sg13_lv_pmos w=1u l=4u              ; I_x/2, tail of the regulator

* TRANSLINEAR LOOP
* NMOS in isolated p-wells with bulk on source, PMOS bulk on source, so both halves follow
* exp(dV/(n U_T)). W/L = 1/6 keeps M3 in weak inversion at the 38 nA peak.
xm1 d1 g1 y y sg13_lv_nmos w=1u l=6u
xm3 d3 g1 x x sg13_lv_nmos w=1u l=6u
xiso1 y vdd vss isolbox l=8u w=4u
xiso3 x vdd vss isolbox l=8u w=4u
xm2 g2 g2 y y sg13_lv_pmos w=4u l=2u                   ; 3.7 U_T at 3.3 nA, ff, 70 C
xm4 d4 g2 x x sg13_lv_pmos w=4u l=2u

* M1 DRAIN REGULATION
* At ff, 70 C an NMOS at 3.3 nA sits near V_GS = 25 mV, so M1 cannot be a diode: its drain
* would sit in triode while M3's drain sits on P3. The amplifier holds d1 at r1, a replica of
* the P3 level at I_x, and drives g1 wherever that takes (below d1 when hot, above it when
* cold). M1 and M3 then share V_DS, and both stay saturated at every corner.
xpr r1 r1 vdd vdd sg13_lv_pmos w=4u l=2u ng=5          ; same fingers as P3
xaa ma d1 ta ta sg13_lv_pmos w=4u l=2u
xab g1 r1 ta ta sg13_lv_pmos w=4u l=2u
xal ma ma vss vss sg13_lv_nmos w=0.3u l=30u
xal1 g1 ma vss vss sg13_lv_nmos w=0.3u l=30u
xcc g1 d1 cap_cmim w=5u l=5u                           ; Miller capacitor of the regulation loop

* X CURRENT MIRRORS
* PMOS copies need no cascode: their drain dependence is under 1% over 0.5 V.
xp3 d3 d3 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xp3a n3c d3 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xn3c n3c n3c n3 vss sg13_lv_nmos w=1u l=2u
xn3 n3 n3 vss vss sg13_lv_nmos w=0.3u l=60u
xn3ac zp n3c n3a vss sg13_lv_nmos w=1u l=2u
xn3a n3a n3 vss vss sg13_lv_nmos w=0.3u l=60u          ; sinks I3 from Z+
* N4 takes M4's drain directly, because a stacked diode there would close the window at
* ss_cold. Its copies sit near the X level instead: the cascode of N4a copies M3 on g1.
xn4 d4 d4 vss vss sg13_lv_nmos w=0.3u l=60u
xn4ac p4 g1 n4a vss sg13_lv_nmos w=1u l=6u
xn4a n4a d4 vss vss sg13_lv_nmos w=0.3u l=60u
xn4b zn d4 vss vss sg13_lv_nmos w=0.3u l=60u           ; sinks I4 from Z-
xp4 p4 p4 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xp4a zp p4 vdd vdd sg13_lv_pmos w=4u l=2u ng=5         ; sources I4 into Z+

* Z- DIVISION
* Z- = I3 - I4 in the upper range and I3/5 + 4 I4/5 - I4 in the lower range, so four fingers
* of P3 hand over to four fingers of P4.
xp3b zn d3 vdd vdd sg13_lv_pmos w=0.8u l=2u
xp3c sp3 d3 vdd vdd sg13_lv_pmos w=3.2u l=2u ng=4
xswp3a zn lower sp3 vdd sg13_lv_pmos w=0.3u l=0.3u
xswp3b vss upper sp3 vdd sg13_lv_pmos w=0.3u l=0.3u
xp4c sp4 p4 vdd vdd sg13_lv_pmos w=3.2u l=2u ng=4
xswp4a zn upper sp4 vdd sg13_lv_pmos w=0.3u l=0.3u
xswp4b vss lower sp4 vdd sg13_lv_pmos w=0.3u l=0.3u

* OTA TAIL
xntc it it ntm vss sg13_lv_nmos w=2u l=2u
xnt ntm ntm vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xntac sa it nta vss sg13_lv_nmos w=1u l=2u
xnta nta ntm vss vss sg13_lv_nmos w=0.3u l=60u
xntbc sb it ntb vss sg13_lv_nmos w=1u l=2u
xntb ntb ntm vss vss sg13_lv_nmos w=0.3u l=60u
* The output sinks are the same units as the two tails, so each carries I_a + I_b
xnopc op it nop vss sg13_lv_nmos w=2u l=2u
xnop nop ntm vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonc on it non vss sg13_lv_nmos w=2u l=2u
xnon non ntm vss vss sg13_lv_nmos w=0.6u l=60u ng=2

* DOUBLET INPUT PAIRS
* Units of 2u/2u in the ratio 11:3 (3.67 against 2 + sqrt 3), so k = 1.485
xma1 a ip sa vss sg13_lv_nmos w=22u l=2u ng=11
xma2 b in sa vss sg13_lv_nmos w=6u l=2u ng=3
xmb1 a ip sb vss sg13_lv_nmos w=6u l=2u ng=3
xmb2 b in sb vss sg13_lv_nmos w=22u l=2u ng=11

* OTA LOADS AND OUTPUTS
* O+ = 2 I_a - I_t and O- = 2 I_b - I_t, so the signal path has PMOS copies only. In the lower
* range four of the ten fingers on each output come from the other load, which gives
* (6 I_a + 4 I_b) - (I_a + I_b) = (2 I_a - I_t)/5.
xpa a a vdd vdd sg13_lv_pmos w=2u l=4u ng=5
xpb b b vdd vdd sg13_lv_pmos w=2u l=4u ng=5
xpa1 op a vdd vdd sg13_lv_pmos w=2.4u l=4u ng=6
xpb1 on b vdd vdd sg13_lv_pmos w=2.4u l=4u ng=6
xpa2 spa a vdd vdd sg13_lv_pmos w=1.6u l=4u ng=4
xswpaa op lower spa vdd sg13_lv_pmos w=0.3u l=0.3u
xswpab on upper spa vdd sg13_lv_pmos w=0.3u l=0.3u
xpb2 spb b vdd vdd sg13_lv_pmos w=1.6u l=4u ng=4
xswpba on lower spb vdd sg13_lv_pmos w=0.3u l=0.3u
xswpbb op upper spb vdd sg13_lv_pmos w=0.3u l=0.3u

* WIRE LOADS
xc1 g1 vss cparasitic c=3f
xc2 g2 vss cparasitic c=3f
xc3 d3 vss cparasitic c=4f
xc4 d4 vss cparasitic c=4f
xc5 x vss cparasitic c=4f
xc6 y vss cparasitic c=4f
xc7 a vss cparasitic c=4f
xc8 b vss cparasitic c=4f
xc9 sa vss cparasitic c=2f
xc10 sb vss cparasitic c=2f
xc11 px vss cparasitic c=2f
xc12 n3 vss cparasitic c=2f
xc13 p4 vss cparasitic c=3f
xc14 d1 vss cparasitic c=3f
xc15 r1 vss cparasitic c=2f
xc16 ta vss cparasitic c=2f
xc17 bxm vss cparasitic c=2f
xc18 ntm vss cparasitic c=3f
.ends ccccta
