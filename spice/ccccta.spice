.subckt ccccta y x zp zn ip in op on ix it upper lower d1 sense vdd vss
* The bias bank feeds the core at the upper range's currents in both ranges. In the lower range
* every output that sets a filter coefficient is divided by five here: two of ten PMOS fingers
* stay on the output, and the NMOS side switches from a full unit to five units in series. Each
* range thus has a copy of its own, so mismatch is not multiplied by the division.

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
xpx2 ta px vdd vdd sg13_lv_pmos w=0.5u l=4u             ; I_x/4, tail of the regulator

* TRANSLINEAR LOOP
* NMOS in isolated p-wells with bulk on source, PMOS bulk on source, so both halves follow
* exp(dV/(n U_T)). M3 at W/L = 1/2 stays in weak inversion at the 38 nA peak.
xm1 d1 g1 y y sg13_lv_nmos w=3u l=6u
xm3 d3 g1 x x sg13_lv_nmos w=3u l=6u
* Isolated wells as drawn: M1 in two halves, one well each, on either side of M3's well
xiso1a y vdd vss isolbox l=12.18u w=6.6u
xiso1b y vdd vss isolbox l=12.18u w=6.6u
xiso3 x vdd vss isolbox l=20.06u w=6.6u
xm2 g2 g2 y y sg13_lv_pmos w=12u l=2u                   ; 2.7 U_T at 3.3 nA, ff, 70 C
xm4 d4 g2 x x sg13_lv_pmos w=12u l=2u

* M1 DRAIN REGULATION
* At ff, 70 C an NMOS at 3.3 nA sits near V_GS = 0, so a diode-connected M1 would run in
* triode while M3's drain sits on P3. The amplifier instead holds d1 at r1, a replica of the P3
* level at I_x, and drives g1 wherever that takes (below d1 when hot, above it when cold), so
* M1 and M3 share V_DS and both stay saturated at every corner. The followers move both inputs
* down into the range of the PMOS pair at 1.08 V. xcc splits the poles of g1 and d1. The
* follower's gate (sense) and d1 are separate pins, joined outside the cell, so that the loop
* can be opened for its gain at every level, drawn or not.
xpr r1 r1 vdd vdd sg13_lv_pmos w=8u l=4u ng=5           ; same fingers as P3
xfa vdd sense fd1 vss sg13_lv_nmos w=8u l=1u
xfb vdd r1 fr1 vss sg13_lv_nmos w=8u l=1u
xaa ma fd1 ta ta sg13_lv_pmos w=3u l=2u
xab g1 fr1 ta ta sg13_lv_pmos w=3u l=2u
xalu ma ma alm vss sg13_lv_nmos w=0.3u l=60u
xall alm ma vss vss sg13_lv_nmos w=0.3u l=60u
xal1u g1 ma al1m vss sg13_lv_nmos w=0.3u l=60u
xal1l al1m ma vss vss sg13_lv_nmos w=0.3u l=60u
xcc g1 d1 cap_cmim w=17u l=17u                         ; 0.43 pF, set against the drawn d1 and g1 loads

* X CURRENT MIRRORS
* PMOS copies need no cascode: their drain dependence is under 1% over 0.5 V. PMOS fingers are
* 1.6u/4u for matching (about 2% a finger). The NMOS units of N3 and N4 have a light upper rung,
* because d4 carries the X signal and the phase lag of Z- at f0 raises Q.
xp3 d3 d3 vdd vdd sg13_lv_pmos w=8u l=4u ng=5
xp3a n3 d3 vdd vdd sg13_lv_pmos w=8u l=4u ng=5
xn3u n3 n3 n3m vss sg13_lv_nmos w=0.6u l=7.5u
xn3l n3m n3 vss vss sg13_lv_nmos w=0.3u l=30u
xn3au zp n3 n3am vss sg13_lv_nmos w=0.6u l=7.5u
xn3al n3am n3 vss vss sg13_lv_nmos w=0.3u l=30u
xn4u d4 d4 n4m vss sg13_lv_nmos w=0.6u l=7.5u
xn4l n4m d4 vss vss sg13_lv_nmos w=0.3u l=30u
xn4ac p4 g1 n4a vss sg13_lv_nmos w=1u l=6u
xn4au n4a d4 n4am vss sg13_lv_nmos w=0.6u l=7.5u
xn4al n4am d4 vss vss sg13_lv_nmos w=0.3u l=30u
xp4 p4 p4 vdd vdd sg13_lv_pmos w=8u l=4u ng=5
xp4a zp p4 vdd vdd sg13_lv_pmos w=8u l=4u ng=5
xp4d n5 p4 vdd vdd sg13_lv_pmos w=8u l=4u ng=5             ; I4 again, for the lower range's fifth
xn5u n5 n5 n5m vss sg13_lv_nmos w=0.6u l=7.5u
xn5l n5m n5 vss vss sg13_lv_nmos w=0.3u l=30u

* Z- DIVISION
* Five P3 fingers against N4b in the upper range, one finger against five units in series in the
* lower range. The five units hang on N5, a copy of I4 through P4, because on d4 their gates
* would double the lag of Z- in the upper range.
xp3b zn d3 vdd vdd sg13_lv_pmos w=1.6u l=4u
xp3c sp3 d3 vdd vdd sg13_lv_pmos w=6.4u l=4u ng=4
xswp3a zn lower sp3 vdd sg13_lv_pmos w=0.3u l=0.3u
xswp3b vss upper sp3 vdd sg13_lv_pmos w=0.3u l=0.3u
xn4bu sn4u d4 n4bm vss sg13_lv_nmos w=0.6u l=7.5u
xn4bl n4bm d4 vss vss sg13_lv_nmos w=0.3u l=30u
xswn4a zn upper sn4u vss sg13_lv_nmos w=0.3u l=0.3u
xswn4b vdd lower sn4u vss sg13_lv_nmos w=0.3u l=0.3u
xn4f1u sn4l n5 n4f1m vss sg13_lv_nmos w=0.6u l=7.5u
xn4f1l n4f1m n5 n4f1 vss sg13_lv_nmos w=0.3u l=30u
xn4f2u n4f1 n5 n4f2m vss sg13_lv_nmos w=0.6u l=7.5u
xn4f2l n4f2m n5 n4f2 vss sg13_lv_nmos w=0.3u l=30u
xn4f3u n4f2 n5 n4f3m vss sg13_lv_nmos w=0.6u l=7.5u
xn4f3l n4f3m n5 n4f3 vss sg13_lv_nmos w=0.3u l=30u
xn4f4u n4f3 n5 n4f4m vss sg13_lv_nmos w=0.6u l=7.5u
xn4f4l n4f4m n5 n4f4 vss sg13_lv_nmos w=0.3u l=30u
xn4f5u n4f4 n5 n4f5m vss sg13_lv_nmos w=0.6u l=7.5u
xn4f5l n4f5m n5 vss vss sg13_lv_nmos w=0.3u l=30u
xswn4c zn lower sn4l vss sg13_lv_nmos w=0.3u l=0.3u
xswn4d vdd upper sn4l vss sg13_lv_nmos w=0.3u l=0.3u

* OTA TAIL
* The output sinks are the same units as the two tails, so each carries I_a + I_b
xntu it it ntm vss sg13_lv_nmos w=4.8u l=30u ng=2
xntl ntm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xntau sa it ntam vss sg13_lv_nmos w=2.4u l=30u
xntal ntam it vss vss sg13_lv_nmos w=0.3u l=60u
xntbu sb it ntbm vss sg13_lv_nmos w=2.4u l=30u
xntbl ntbm it vss vss sg13_lv_nmos w=0.3u l=60u
* Each output sinks through two full units in the upper range or five in series in the lower
xnopu snopu it nopm vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopl nopm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xswnopa op upper snopu vss sg13_lv_nmos w=0.3u l=0.3u
xswnopb vdd lower snopu vss sg13_lv_nmos w=0.3u l=0.3u
xnopf1u snopl it nopf1m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopf1l nopf1m it nopf1 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnopf2u nopf1 it nopf2m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopf2l nopf2m it nopf2 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnopf3u nopf2 it nopf3m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopf3l nopf3m it nopf3 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnopf4u nopf3 it nopf4m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopf4l nopf4m it nopf4 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnopf5u nopf4 it nopf5m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnopf5l nopf5m it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xswnopc op lower snopl vss sg13_lv_nmos w=0.3u l=0.3u
xswnopd vdd upper snopl vss sg13_lv_nmos w=0.3u l=0.3u
xnonu snonu it nonm vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonl nonm it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xswnona on upper snonu vss sg13_lv_nmos w=0.3u l=0.3u
xswnonb vdd lower snonu vss sg13_lv_nmos w=0.3u l=0.3u
xnonf1u snonl it nonf1m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonf1l nonf1m it nonf1 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonf2u nonf1 it nonf2m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonf2l nonf2m it nonf2 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonf3u nonf2 it nonf3m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonf3l nonf3m it nonf3 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonf4u nonf3 it nonf4m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonf4l nonf4m it nonf4 vss sg13_lv_nmos w=0.6u l=60u ng=2
xnonf5u nonf4 it nonf5m vss sg13_lv_nmos w=4.8u l=30u ng=2
xnonf5l nonf5m it vss vss sg13_lv_nmos w=0.6u l=60u ng=2
xswnonc on lower snonl vss sg13_lv_nmos w=0.3u l=0.3u
xswnond vdd upper snonl vss sg13_lv_nmos w=0.3u l=0.3u

* DOUBLET INPUT PAIRS
* Widths in the ratio 11:3 (3.67 against 2 + sqrt 3), so k = 1.485. Fingers of 1u/2u, an even
* count of each device, so the two drawn rows are common-centroid.
xma1 a ip sa vss sg13_lv_nmos w=22u l=2u ng=22
xma2 b in sa vss sg13_lv_nmos w=6u l=2u ng=6
xmb1 a ip sb vss sg13_lv_nmos w=6u l=2u ng=6
xmb2 b in sb vss sg13_lv_nmos w=22u l=2u ng=22

* OTA LOADS AND OUTPUTS
* O+ = 2 I_a - I_t and O- = 2 I_b - I_t, so the signal path has PMOS copies only. Each output
* has ten fingers of its load, eight of them steered to vss in the lower range.
xpa a a vdd vdd sg13_lv_pmos w=4u l=7u ng=5
xpb b b vdd vdd sg13_lv_pmos w=4u l=7u ng=5
xpa1 op a vdd vdd sg13_lv_pmos w=1.6u l=7u ng=2
xpa2 spa a vdd vdd sg13_lv_pmos w=6.4u l=7u ng=8
xswpaa op lower spa vdd sg13_lv_pmos w=0.3u l=0.3u
xswpab vss upper spa vdd sg13_lv_pmos w=0.3u l=0.3u
xpb1 on b vdd vdd sg13_lv_pmos w=1.6u l=7u ng=2
xpb2 spb b vdd vdd sg13_lv_pmos w=6.4u l=7u ng=8
xswpba on lower spb vdd sg13_lv_pmos w=0.3u l=0.3u
xswpbb vss upper spb vdd sg13_lv_pmos w=0.3u l=0.3u

.ends ccccta
