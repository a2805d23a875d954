* vrefx buffer loop gain by Tian's double injection, and its output impedance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.param upper=1 top=1
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/biasbank.spice

.param imaster={35n+140n*top}
.param ib={imaster/(upper > 0.5 ? 4 : 20)}
* X2 node of the second CCCII, Rx2 = 2 n U_T/(k I_B) with n U_T = 31.6 mV and k = 1.5
.param rx2={2*31.6m/(1.5*ib)}

* SUPPLY AND MASTER CURRENT
vsup vdd 0 {vdd}
iim vdd im {imaster}
rim vdd im 10G

* LOGIC LEVELS
vup upper 0 {upper*vdd}
vq0 q0 0 0
vq1 q1 0 0

xdut im upper q0 q1 ix1 ix2 it1 it2 ifb vref vrefx upper_sel lower_sel va vdd 0 biasbank

* LEAF LOADS
xlit2 it2 it2 0 0 sg13_lv_nmos w=1u l=8u ng=2
xlix1 ix1 ix1 0 0 sg13_lv_nmos w=1u l=8u ng=2
xlix2 ix2 ix2 0 0 sg13_lv_nmos w=1u l=8u ng=2
xlit1 it1 it1 0 0 sg13_lv_nmos w=1u l=8u ng=2
xlifb ifb ifb 0 0 sg13_lv_nmos w=1u l=8u ng=2

* BUFFER LOAD
* wiring and the X2 node, whose other side rests at the vref level
cvref vref 0 1p
cvrefx vrefx 0 1p
rx2 vrefx ny2 {rx2}
vy2 ny2 0 0.55
iout 0 vrefx dc 0 ac 0

.control
set num_threads=1
op
let vr = v(vref)
alter vy2 dc = $&vr

* LOOP GAIN
* vtian has its plus side on tian_in, the amplifier input, so V is taken at tian_in and I is the
* current from tian_in through vtian. With that orientation the usual formula below gives T.
alter @v.xdut.vtian[acmag] = 1
ac dec 40 10 100meg
set vinj = $curplot
let v1 = v(xdut.tian_in)
let i1 = i(v.xdut.vtian)
alter @v.xdut.vtian[acmag] = 0
alter @i.xdut.itian[acmag] = 1
ac dec 40 10 100meg
let v2 = v(xdut.tian_in)
let i2 = i(v.xdut.vtian)
let tloop = -1/(1 - 1/(2*({$vinj}.i1*v2 - {$vinj}.v1*i2) + {$vinj}.v1 + i2))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac loop_gain_dc_db find tdb at=10
meas ac crossover_hz when tdb=0 fall=1
meas ac phase_at_crossover_deg find tph at=crossover_hz
let pm = 180 + phase_at_crossover_deg
echo "pm_deg = $&pm"

* OUTPUT IMPEDANCE
* the buffer alone, with the X2 resistance lifted
alter @i.xdut.itian[acmag] = 0
alter rx2 = 1e15
alter @iout[acmag] = 1
ac lin 1 1k 1k
let zout = mag(v(vrefx))/1000
echo "zout_1khz_kohm = $&zout"
.endc
.end
