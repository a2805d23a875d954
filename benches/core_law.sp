Core alone, sqrt(gm/Rx) against I_B/(2 n U_T) at the bank's currents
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

* I_tail = I_B and I_x = k I_B/4 from ideal sources with 10 GOhm; in the lower range the core
* runs at five times the law's I_B and divides its outputs
bix vdd ix i = {division}*{k}/4*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*20e-12*{ftarget}
rix vdd ix 10g
bit vdd it i = {division}*4*pi*{n_typ}*8.617333e-5*(temper + 273.15)*20e-12*{ftarget}
rit vdd it 10g
vupper upper_sel 0 {upper*vdd}
vlower lower_sel 0 {vdd-upper*vdd}

* Terminals at 0.55 V through ammeters, small ac on x and ip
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
let rx_law = n_typ_v*ut/(2*ix)
let gm_law = ib/(2*k_v*n_typ_v*ut)
set rx_law = $&rx_law
set gm_law = $&gm_law
ac lin 1 10 10
* Rx is the X terminal's own, against the law at the current fed, which already holds the
* division of Z-; gm is the divided one. Rx is a resistance, so the ratio divides by it.
let rx_ratio = (1/real(-i(vx)))/$rx_law
let gm_ratio = real(i(vop))/$gm_law
let ratio = sqrt(gm_ratio/rx_ratio)
echo "rx_ratio = $&rx_ratio"
echo "gm_ratio = $&gm_ratio"
echo "ratio = $&ratio"
.endc
.end
