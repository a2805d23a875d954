.subckt ccccta y x zp zn ip in op on ix it upper lower vdd vss
* The bias bank feeds the core at the upper range's currents in both ranges. In the lower range
* every output that sets a filter coefficient is divided by five here, by PMOS fingers only:
* NMOS rungs in series do not divide accurately in this kit (a five-rung stack gave 0.71 of a
* fifth at ff, 70 C), so no NMOS copy is ever split.

* LOOP BIAS
* NMOS units are self-cascoded stacks: 2.4u/30u over 0.3u/60u. At 3.3 nA, ff, 70 C the stack
* still copies within 4% from 0.4 V to 0.68 V of drain, and its output conductance is half
* that of two equal rungs, which matters in the lower range, where every conductance on c1
* and c2 weighs five times more against the divided gm.
xbxu ix ix bxm vss sg13_lv_nmos w=2.4u l=30u
xbxl bxm ix vss vss sg13_lv_nmos w=0.3u l=60u
xbx1u g2 ix bx1m vss sg13_lv_nmos w=2.4u l=30u          ; I_x sink under M2
xbx1l bx1m ix vss vss sg13_lv_nmos w=0.3u l=60u
xbx2u px ix bx2m vss sg13_lv_nmos w=2.4u l=30u          ; I_x into the PMOS mirror
xbx2l bx2m ix vss vss sg13_lv_nmos w=0.3u l=60u
xbx3u r1 ix bx3m vss sg13_lv_nmos w=2.4u l=30u          ; I_x into the P3 replica
xbx3l bx3m ix vss vss sg13_lv_nmos w=0.3u l=60u
xbx4 fd1 ix vss vss sg13_lv_nmos w=0.3u l=30u           ; follower bias, value not critical
xbx5 fr1 ix vss vss sg13_lv_nmos w=0.3u l=30u
xpx px px vdd vdd sg13_lv_pmos w=2u l=4u
xpx1 d1 px vdd vdd sg13_lv_pmos w=2u l=4u               ; I_x into M1
xpx2 ta px vdd vdd sg13_lv_pmos w=1u l=4u               ; I_x/2, tail of the regulator

* TRANSLINEAR LOOP
* NMOS in isolated p-wells with bulk on source, PMOS bulk on source, so both halves follow
* exp(dV/(n U_T)). M3 at W/L = 1/2 stays in weak inversion at the 38 nA peak.
xm1 d1 g1 y y sg13_lv_nmos w=3u l=6u
xm3 d3 g1 x x sg13_lv_nmos w=3u l=6u
xiso1 y vdd vss isolbox l=8u w=4u
xiso3 x vdd vss isolbox l=8u w=4u
xm2 g2 g2 y y sg13_lv_pmos w=12u l=2u                   ; 2.7 U_T at 3.3 nA, ff, 70 C
xm4 d4 g2 x x sg13_lv_pmos w=12u l=2u

* M1 DRAIN REGULATION
* At ff, 70 C an NMOS at 3.3 nA sits near V_GS = 0, so a diode-connected M1 would run in
* triode while M3's drain sits on P3. The amplifier instead holds d1 at r1, a replica of the P3
* level at I_x, and drives g1 wherever that takes (below d1 when hot, above it when cold), so
* M1 and M3 share V_DS and both stay saturated at every corner. The followers move both inputs
* down into the range of the PMOS pair at 1.08 V. xcc splits the poles of g1 and d1.
xpr r1 r1 vdd vdd sg13_lv_pmos w=4u l=2u ng=5           ; same fingers as P3
xfa vdd sense fd1 vss sg13_lv_nmos w=8u l=1u
xfb vdd r1 fr1 vss sg13_lv_nmos w=8u l=1u
xaa ma fd1 ta ta sg13_lv_pmos w=3u l=2u
xab g1 fr1 ta ta sg13_lv_pmos w=3u l=2u
xalu ma ma alm vss sg13_lv_nmos w=0.3u l=60u
xall alm ma vss vss sg13_lv_nmos w=0.3u l=60u
xal1u g1 ma al1m vss sg13_lv_nmos w=0.3u l=60u
xal1l al1m ma vss vss sg13_lv_nmos w=0.3u l=60u
xcc g1 d1 cap_cmim w=5u l=5u

* Tian probe, plus side on the amplifier input
vtian sense d1 dc 0 ac 0
itian vss sense dc 0 ac 0

* X CURRENT MIRRORS
* PMOS copies need no cascode: their drain dependence is under 1% over 0.5 V. The NMOS units
* of N3 and N4 are a quarter of the bias units, because their gates carry the X signal and the
* phase lag of Z- at f0 raises Q.
xp3 d3 d3 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xp3a n3 d3 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xn3u n3 n3 n3m vss sg13_lv_nmos w=1.2u l=15u
xn3l n3m n3 vss vss sg13_lv_nmos w=0.3u l=30u
xn3au zp n3 n3am vss sg13_lv_nmos w=1.2u l=15u          ; sinks I3 from Z+
xn3al n3am n3 vss vss sg13_lv_nmos w=0.3u l=30u
* N4 takes M4's drain directly, because anything stacked on it would close the window at
* ss_cold. N4a feeds P4 through a cascode on g1, which holds its drain near the X level like
* the drain of N4b.
xn4u d4 d4 n4m vss sg13_lv_nmos w=1.2u l=15u
xn4l n4m d4 vss vss sg13_lv_nmos w=0.3u l=30u
xn4ac p4 g1 n4a vss sg13_lv_nmos w=1u l=6u
xn4au n4a d4 n4am vss sg13_lv_nmos w=1.2u l=15u
xn4al n4am d4 vss vss sg13_lv_nmos w=0.3u l=30u
xn4bu zn d4 n4bm vss sg13_lv_nmos w=1.2u l=15u          ; sinks I4 from Z-
xn4bl n4bm d4 vss vss sg13_lv_nmos w=0.3u l=30u
xp4 p4 p4 vdd vdd sg13_lv_pmos w=4u l=2u ng=5
xp4a zp p4 vdd vdd sg13_lv_pmos w=4u l=2u ng=5          ; sources I4 into Z+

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
* The output sinks are the same units as the two tails, so each carries I_a + I_b
xntu it it ntm vss sg13_lv_nmos w=4.8u l=30u ng=2
xntl ntm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xntau sa it ntam vss sg13_lv_nmos w=2.4u l=30u
xntal ntam it vss vss sg13_lv_nmos w=0.3u l=60u
xntbu sb it ntbm vss sg13_lv_nmos w=2.4u l=30u
xntbl ntbm it vss vss sg13_lv_nmos w=0.3u l=60u
xnopu op it nopm vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopl nopm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonu on it nonm vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonl nonm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2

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
xc17 ix vss cparasitic c=2f
xc18 it vss cparasitic c=3f
.ends ccccta
