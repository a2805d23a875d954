Weak-inversion facts of the sg13_lv devices that set the mirror style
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

.control
op
let nmos_vgs_1na_mv = 1000*v(dn)
let pmos_vsg_1na_mv = -1000*v(dp)
echo "nmos_vgs_1na_mv = $&nmos_vgs_1na_mv"
echo "pmos_vsg_1na_mv = $&pmos_vsg_1na_mv"
let low = -i(vdl)
alter vdl dc = 1.0
op
let nmos_drain_gain_pct = 100*(-i(vdl)/op1.low - 1)
echo "nmos_drain_gain_pct = $&nmos_drain_gain_pct"
.endc
.end
