Core block alone, Rx, gm and Z gains against the law at the bank's currents
.include spice/hakea_band.spice
.include benches/n_typ.inc
.param upper=1 top=1
.param ftarget={upper>0.5?(top>0.5?5000:1000):(top>0.5?1000:200)}
.param division={upper>0.5?1:5}
.param k = 1.5
.csparam ftarget_v = {ftarget}
.csparam n_typ_v = {n_typ}
.csparam k_v = {k}
.csparam division_v = {division}
.option num_threads=1

vdd vdd 0 {vdd}
btemp temperature 0 v = temper
rtemp temperature 0 1

* Bias from ideal sources with 10 GOhm, as the bank delivers them: the upper range's currents
* in both ranges, I_tail = I_B and I_x = k I_B/4 with I_B five times the law's in the lower range
bix vdd ix i = {division}*{k}/4*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*20e-12*{ftarget}
rix vdd ix 10g
bit vdd it i = {division}*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*20e-12*{ftarget}
rit vdd it 10g
vupper upper_sel 0 {upper*vdd}
vlower lower_sel 0 {vdd-upper*vdd}

* Terminals held at 0.55 V through ammeters, with a small ac drive on x and ip
vy y 0 0.55
vx x 0 dc 0.55 ac 1
vzp zp 0 0.55
vzn zn 0 0.55
vip ip 0 dc 0.55 ac 1
vin in 0 0.55
vop op 0 0.55
von on 0 0.55
xdut y x zp zn ip in op on ix it upper_sel lower_sel d1 d1 vdd 0 ccccta

.control
op
let ut = 8.617333e-5*(v(temperature) + 273.15)
let ib = 4*pi*n_typ_v*ut*20e-12*ftarget_v
let ix = division_v*k_v*ib/4
let x_offset_pct = 100*i(vx)/ix
let rx_law = n_typ_v*ut/(2*ix)
let gm_law = ib/(2*k_v*n_typ_v*ut)
set rx_law = $&rx_law
set gm_law = $&gm_law
set division = $&division_v
echo "x_offset_pct = $&x_offset_pct"
ac lin 1 10 10
* Rx is the X terminal's own; gm and the Z- gain are the divided ones that the filter sees
let rx = 1/real(-i(vx))
let gm = real(i(vop))
let rx_ratio = rx/$rx_law
let gm_ratio = gm/$gm_law
let zp_gain = real(i(vzp))*rx
let zn_gain = $division*real(-i(vzn))*rx
echo "rx_ratio = $&rx_ratio"
echo "gm_ratio = $&gm_ratio"
echo "zp_gain = $&zp_gain"
echo "zn_gain = $&zn_gain"
.endc
.end
