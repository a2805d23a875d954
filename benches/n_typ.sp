Slope factor of the OTA input device, for the law
* One 2u/2u unit of the doublet, bulk on vss, source at the tail node of a mid-range OTA
.option num_threads=1
.param vtail = 0.48

vdd vdd 0 {vdd}
vs s 0 {vtail}
vd d 0 1.0
vg g 0 0.5
xm d g s 0 sg13_lv_nmos w=2u l=2u
btemp temperature 0 v = temper
rtemp temperature 0 1

.control
dc vg 0.4 0.8 0.001
let id = -i(vd)
let slope = deriv(ln(id))
* Weak inversion near 0.4 nA, the unit current of the big device at I_B = 8.75 nA
meas dc gm_over_id find slope when id=0.4e-9
let ut = 8.617333e-5*(v(temperature)[0] + 273.15)
let n_typ = 1/(gm_over_id*ut)
echo "n_typ = $&n_typ"
.endc
.end
