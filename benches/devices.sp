Weak-inversion facts of the sg13_lv devices that set the style of the loop and the mirrors
.option num_threads=1

vdd vdd 0 {vdd}

* DIODES AT 1 NA, BULK ON SOURCE
in1 0 dn 1n
xn1 dn dn 0 0 sg13_lv_nmos w=1u l=6u
ip1 dp 0 1n
xp1 dp dp 0 0 sg13_lv_pmos w=1u l=6u

* DRAIN DEPENDENCE OF A LONG NMOS
vgl gl 0 0.05
vdl dl 0 0.15
xn2 dl gl 0 0 sg13_lv_nmos w=1u l=10u

* LOOP NMOS AT THE LOWEST LOOP CURRENT
* M1 size, saturated at V_DS = 0.3 V, gate swept
vd3 d3 0 0.3
vg3 g3 0 0
xn3 d3 g3 0 0 sg13_lv_nmos w=3u l=6u

* SELF-CASCODED NMOS UNIT, DIODE AND COPY AT 0.68 V
in4 0 d4 3.3n
xn4u d4 d4 m4 0 sg13_lv_nmos w=2.4u l=30u
xn4l m4 d4 0 0 sg13_lv_nmos w=0.3u l=60u
vc4 c4 0 0.68
xc4u c4 d4 mc4 0 sg13_lv_nmos w=2.4u l=30u
xc4l mc4 d4 0 0 sg13_lv_nmos w=0.3u l=60u

* FIVE RUNGS IN SERIES AGAINST ONE
in5 0 d5 8.75n
xn5 d5 d5 0 0 sg13_lv_nmos w=0.6u l=60u
vc5 c5 0 0.55
xr51 c5 d5 r51 0 sg13_lv_nmos w=0.6u l=60u
xr52 r51 d5 r52 0 sg13_lv_nmos w=0.6u l=60u
xr53 r52 d5 r53 0 sg13_lv_nmos w=0.6u l=60u
xr54 r53 d5 r54 0 sg13_lv_nmos w=0.6u l=60u
xr55 r54 d5 0 0 sg13_lv_nmos w=0.6u l=60u

* P3 AND N4 AT THE 38 NA PEAK
ip6 dp6 0 38n
xp6 dp6 dp6 vdd vdd sg13_lv_pmos w=8u l=4u ng=5
in7 0 dn7 38n
xn7u dn7 dn7 mn7 0 sg13_lv_nmos w=0.6u l=7.5u
xn7l mn7 dn7 0 0 sg13_lv_nmos w=0.3u l=30u

.control
op
let nmos_vgs_1na_mv = 1000*v(dn)
let pmos_vsg_1na_mv = -1000*v(dp)
echo "nmos_vgs_1na_mv = $&nmos_vgs_1na_mv"
echo "pmos_vsg_1na_mv = $&pmos_vsg_1na_mv"
let unit_diode_mv = 1000*v(d4)
let unit_copy_pct = 100*(-i(vc4)/3.3e-9 - 1)
echo "unit_diode_mv = $&unit_diode_mv"
echo "unit_copy_pct = $&unit_copy_pct"
let fifth_ratio = 5*(-i(vc5))/8.75e-9
echo "fifth_ratio = $&fifth_ratio"
let p3_vsg_mv = 1000*(v(vdd) - v(dp6))
let n4_vgs_mv = 1000*v(dn7)
echo "p3_vsg_mv = $&p3_vsg_mv"
echo "n4_vgs_mv = $&n4_vgs_mv"
let low = -i(vdl)
alter vdl dc = 1.0
op
let nmos_drain_gain_pct = 100*(-i(vdl)/op1.low - 1)
echo "nmos_drain_gain_pct = $&nmos_drain_gain_pct"
dc vg3 -0.3 0.5 0.001
let id3 = -i(vd3)
meas dc loop_vgs find v(g3) when id3=3.3e-9
let loop_nmos_vgs_mv = 1000*loop_vgs
echo "loop_nmos_vgs_mv = $&loop_nmos_vgs_mv"
.endc
.end
