* Operating point of the core alone, for the show parser test. Run from tests/cases with the kit .spiceinit:
* ngspice -b show_core.sp writes show_core.txt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.option num_threads=1
.include ../../spice/ccccta.spice
vdd vdd 0 {vdd}
vy y 0 0.55
vx x 0 dc 0.55 ac 1
vzp zp 0 0.55
vzn zn 0 0.55
vip ip 0 dc 0.55
vin in 0 0.55
vop op 0 0.6
von on 0 0.55
iix 0 ix 10n
iit 0 it 20n
xd y x zp zn ip in op on ix it vdd 0 ccccta
.control
ac lin 1 10 10
ac lin 1 10 10
op
show n : vds vgs vdss ids > show_core.txt
.endc
.end
